# culvert_outbuf build, simulation and sign-off
SHELL := /bin/bash
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
export TMPDIR ?= /tmp

.PHONY: build encoder pattern sim test pytest signoff sizing clean

build: encoder pattern

encoder: build/encoder/slew_encoder.sp

# the committed spice/slew_encoder.sp must equal this build (signoff's rebuilt check)
build/encoder/slew_encoder.sp: rtl/slew_encoder.sv rtl/synth_encoder.tcl tools/spice_netlist.py
	mkdir -p build
	yosys -q -c rtl/synth_encoder.tcl > build/encoder.log 2>&1 || { cat build/encoder.log; exit 1; }

pattern: build/pattern/link_pattern.inc

build/pattern/link_pattern.inc: benches/link_pattern.py
	$(PYTHON) benches/link_pattern.py $@

# main job: the link bench at typical, both ranges
sim: build
	signoff sim signoff/culvert_outbuf.toml link --corner tt --at vddio_nom=1.8,3.3

pytest: build
	$(PYTHON) -m pytest -q tests

signoff: build
	@status=0; \
	for config in $(CONFIGS); do \
	    signoff run -j $$(nproc) $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

test: pytest signoff

sizing:
	for script in sizing/driver.py sizing/skew_devices.py sizing/divider.py \
	              sizing/level_shifter.py sizing/vddio_detectors.py; do \
	    [ -f $$script ] && $(PYTHON) $$script || exit 1; \
	done

clean:
	rm -rf build
