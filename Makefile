# Build, test and sign-off rules of the column readout

SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all rtl pytest signoff test frame wrong-start clean

all: rtl

rtl: build/sequencer.vvp

# Logic for ngspice co-simulation
build/sequencer.vvp: rtl/sequencer.sv
	mkdir -p build
	iverilog -g2012 -o $@ $<

# The drawn column core, always redrawn from its script
layout:
	$${PYTHON_EXE:-python3} tools/draw_core.py build/gds/column_core.gds

pytest:
	python3 -m pytest -q tests

# Every configuration, whole; the open items are printed after the verdicts
signoff: rtl layout
	@status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

test: rtl pytest signoff

# The sixteen-pixel frame at typical, and a plot of its output
frame: rtl
	$(SIGNOFF) sim signoff/readout.toml frame --corner tt
	python3 tools/plot_frame.py build/signoff/readout.sim.frame/spec/frame/tt/frame_wave.txt doc/frame.png

clean:
	rm -rf build

# The bias bench started with uic, outside CI: its start check must void both runs
wrong-start:
	mkdir -p build/wrong_start
	sed -e 's/^tran 10n 8.5u$$/tran 10n 8.5u uic/' -e 's#^\.include #.include ../../benches/#' \
		-e 's#benches/\.\./circuits/#circuits/#' benches/bias.sp > build/wrong_start/bias.sp
	printf 'include = "signoff/readout.toml"\n[[bench]]\nname = "bias_uic"\ndeck = "build/wrong_start/bias.sp"\n' \
		> build/wrong_start/wrong_start.toml
	$(SIGNOFF) sim build/wrong_start/wrong_start.toml bias_uic --corner tt --at vcom=0.7,1.0 -j 2 --out build/wrong_start/run
