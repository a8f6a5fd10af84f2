# Build, test and sign-off rules of the column readout

SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all rtl pytest signoff test frame clean

all: rtl

rtl: build/sequencer.vvp

# Logic for ngspice co-simulation
build/sequencer.vvp: rtl/sequencer.sv
	mkdir -p build
	iverilog -g2012 -o $@ $<

pytest:
	python3 -m pytest -q tests

# Every configuration, whole; the open items are printed after the verdicts
signoff: rtl
	@status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

test: rtl pytest signoff

# The sixteen-pixel frame at typical, and a plot of its output
frame: rtl
	$(SIGNOFF) sim signoff/readout.toml frame --corner tt
	python3 tools/plot_frame.py build/signoff/readout.sim.frame/spec/frame/tt/frame_wave.txt doc/frame.png

clean:
	rm -rf build
