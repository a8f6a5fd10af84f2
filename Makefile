# Build, test and sign-off rules of the column readout

SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all rtl layout layout-picture pytest signoff test frame wrong-start clean

all: rtl

rtl: build/sequencer.vvp

# Logic for ngspice co-simulation
build/sequencer.vvp: rtl/sequencer.sv
	mkdir -p build
	iverilog -g2012 -o $@ $<

# The drawn column core, always redrawn from its script, and its picture for the docs
layout:
	$${PYTHON_EXE:-python3} tools/draw_core.py build/gds/column_core.gds

layout-picture: layout
	$${PYTHON_EXE:-python3} tools/plot_layout.py build/gds/column_core.gds doc/core_layout.png

pytest:
	python3 -m pytest -q tests

# Every configuration, whole and side by side; the readout takes most cores, since its frames are the longest
# runs. The logs are printed after the verdicts are in, then the open items.
CORES_readout ?= 6
CORES ?= 2

signoff: rtl layout
	@mkdir -p build; pids=""; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); cores=$(CORES); [ $$name = readout ] && cores=$(CORES_readout); \
	  $(SIGNOFF) run $$config -j $$cores > build/$$name.signoff.log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/$$(basename $$config .toml).signoff.log; echo; done; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

test: rtl pytest signoff

# The sixteen-pixel frame at typical, on the extracted core, and a plot of its output
frame: rtl layout
	$(SIGNOFF) sim signoff/readout.toml frame --corner tt --at cap4p=0 --out build/frame
	python3 tools/plot_frame.py build/frame/spec/frame/tt_cap4p_0.0/frame_wave.txt doc/frame.png

clean:
	rm -rf build

# The bias bench started with uic, outside CI: its start check must void both runs
wrong-start:
	mkdir -p build/wrong_start
	sed -e 's/^\( *\)tran 10n 8.5u$$/\1tran 10n 8.5u uic/' -e 's#^\.include #.include ../../benches/#' \
		-e 's#benches/\.\./circuits/#circuits/#' benches/bias.sp > build/wrong_start/bias.sp
	printf 'include = "signoff/readout.toml"\n[[bench]]\nname = "bias_uic"\ndeck = "build/wrong_start/bias.sp"\n' \
		> build/wrong_start/wrong_start.toml
	$(SIGNOFF) sim build/wrong_start/wrong_start.toml bias_uic --corner tt --at vcom=0.7,1.0 -j 2 --out build/wrong_start/run
