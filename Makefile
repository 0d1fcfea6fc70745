# culvert_outbuf build, simulation and sign-off
SHELL := /bin/bash
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
export TMPDIR ?= /tmp

# Python packages live in .venv, made from requirements.txt by the first target that needs
# them. Its bin folder leads PATH, so the python3 that signoff's benches call is that one too.
VENV := $(CURDIR)/.venv
PYTHON := $(VENV)/bin/python3
export PATH := $(VENV)/bin:$(PATH)

.PHONY: build encoder pattern layout sim test pytest signoff release sizing leg-table crossings cube flow clean

build: $(VENV)/installed encoder pattern layout

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --disable-pip-version-check -q -r requirements.txt
	touch $@

encoder: build/encoder/slew_encoder.sp

# the committed spice/slew_encoder.sp must equal this build (signoff's rebuilt check)
build/encoder/slew_encoder.sp: rtl/slew_encoder.sv rtl/leg_table.svh rtl/synth_encoder.tcl tools/spice_netlist.py | $(VENV)/installed
	mkdir -p build
	yosys -q -c rtl/synth_encoder.tcl > build/encoder.log 2>&1 || { cat build/encoder.log; exit 1; }

pattern: build/pattern/link_pattern.inc

build/pattern/link_pattern.inc: benches/link_pattern.py | $(VENV)/installed
	$(PYTHON) benches/link_pattern.py build/pattern

layout: build/gds/p_corner_detector.gds build/gds/threshold_divider.gds

build/gds/p_corner_detector.gds: layout/corner_detectors.py spice/p_corner_detector.sp \
                                 spice/n_corner_detector.sp spice/clocked_comparator.sp | $(VENV)/installed
	$(PYTHON) layout/corner_detectors.py build/gds

build/gds/threshold_divider.gds: layout/threshold_divider.py layout/corner_detectors.py spice/threshold_divider.sp | $(VENV)/installed
	$(PYTHON) layout/threshold_divider.py build/gds

# main job: the link bench at typical, both ranges
sim: build
	signoff sim signoff/culvert_outbuf.toml link --corner tt --at vddio_nom=1.8,3.3

# stock OpenROAD flow on the encoder, in build/encoder_flow
flow: $(VENV)/installed
	$(PYTHON) flow/encoder/run.py

pytest: build
	$(PYTHON) -m pytest -q tests

# signoff passes on SIGNOFF OPEN, where every failing row stands in signoff/pending;
# release allows nothing open
signoff release: build
	@status=0; \
	for config in $(CONFIGS); do \
	    signoff run $(if $(filter release,$@),--release) -j $$(nproc) $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

test: pytest signoff

sizing: $(VENV)/installed
	for script in sizing/driver.py sizing/skew_devices.py sizing/comparator.py sizing/divider.py \
	              sizing/level_shifter.py sizing/vddio_detectors.py sizing/output_stage.py; do \
	    [ -f $$script ] && $(PYTHON) $$script || exit 1; \
	done

# The encoder's leg table, outside CI: the output stage at every code over the PVT cube,
# then the detector bench at the same points, then rtl/leg_table.svh. The detector rows expect
# the codes of their own corner, so most of them miss at these points and signoff sim exits
# non-zero; its status is printed, and sizing/leg_table.py fails on any point whose run did not end,
# so the folders of earlier runs are cleared first.
LEG_CORNERS := tt ss_hot_low ff_cold_high sf fs
leg-table: build
	$(PYTHON) sizing/cube_legs.py --subset
	rm -rf build/sizing/leg_table
	mkdir -p build/sizing
	for corner in $(LEG_CORNERS); do \
	    signoff sim signoff/culvert_outbuf.toml detector --corner $$corner --samples 0 \
	        --at temp=-40,27,85 --at vdd=1.62,1.98 --at vddio_scale=0.9,1.1 --at vddio_nom=1.8,3.3 \
	        -j $$(nproc) --out build/sizing/leg_table/$$corner > build/sizing/leg_table_$$corner.log 2>&1; \
	    echo "$$corner: signoff sim exit $$?, log build/sizing/leg_table_$$corner.log"; \
	done
	$(PYTHON) sizing/leg_table.py build/sizing/leg_table --write

# Each block's shortest bench at the crossings of the specified ranges, outside CI.
# The logs under build/crossings are read by hand; signoff's verdicts there mean nothing.
CROSSING_CORNERS := ss_cold_low ff_hot_low ss_hot_low_mim_high ff_cold_high_mim_low
crossings: build
	mkdir -p build/crossings
	rm -f build/crossings/*.failed
	for corner in $(CROSSING_CORNERS); do \
	    signoff sim crossings/crossings.toml detector link --corner $$corner --samples 0 \
	        --at vddio_nom=1.8,3.3 -j 2 --out build/crossings/$$corner \
	        > build/crossings/$$corner.log 2>&1 || { echo "$$corner: signoff sim failed"; touch build/crossings/$$corner.failed; } & \
	done; \
	signoff sim crossings/crossings.toml link_ripple --corner ss_hot_low \
	    --at vdd=1.62 --at vddio_scale=1.1 --at vddio_nom=1.8 -j 1 --out build/crossings/ripple_core_low \
	    > build/crossings/ripple_core_low.log 2>&1 || { echo "ripple_core_low: signoff sim failed"; touch build/crossings/ripple_core_low.failed; } & \
	signoff sim crossings/crossings.toml link_ripple --corner ff_cold_high \
	    --at vdd=1.98 --at vddio_scale=0.9 --at vddio_nom=1.8 -j 1 --out build/crossings/ripple_core_high \
	    > build/crossings/ripple_core_high.log 2>&1 || { echo "ripple_core_high: signoff sim failed"; touch build/crossings/ripple_core_high.failed; } & \
	wait
	grep -h "^\(detector\|link\|link_ripple\) " build/crossings/*.log
	! ls build/crossings/*.failed 2>/dev/null

# The PVT-cube points of crossings/cube.toml, outside CI: link slews on 24 bits at seven
# points, then link_ripple jitter at seven. The logs under build/cube are read by hand.
CUBE_SLEWS := tt:-40:1.62:1.1:1.8 tt:85:1.98:0.9:1.8 ss_hot_low:-40:1.62:1.1:1.8 \
              tt:-40:1.62:0.9:3.3 ff_cold_high:85:1.62:1.1:3.3 ff_cold_high:-40:1.62:0.9:3.3 \
              ss_hot_low:85:1.98:0.9:3.3
CUBE_JITTER := tt:-40:1.62:1.1:1.8 ss_hot_low:85:1.98:1.1:1.8 ff_cold_high:85:1.98:1.1:3.3 \
               tt:85:1.98:0.9:1.8 ss_hot_low:85:1.98:0.9:1.8 tt:-40:1.98:0.9:1.8 ss_hot_low:-40:1.98:0.9:1.8
cube: build
	mkdir -p build/cube
	rm -f build/cube/*.failed
	for bench in link link_ripple; do \
	    points="$(CUBE_SLEWS)"; extra="--at bits=24 --at ripple_mv=0"; \
	    [ $$bench = link ] || { points="$(CUBE_JITTER)"; extra=""; }; \
	    for point in $$points; do \
	        IFS=: read corner temp vdd scale nominal <<< "$$point"; \
	        name=$${bench}_$${corner}_$${temp}_$${vdd}_$${scale}_$${nominal}; \
	        signoff sim crossings/cube.toml $$bench --corner $$corner --samples 0 $$extra \
	            --at temp=$$temp --at vdd=$$vdd --at vddio_scale=$$scale --at vddio_nom=$$nominal \
	            -j 1 --out build/cube/$$name > build/cube/$$name.log 2>&1 \
	            || { echo "$$name: signoff sim failed"; touch build/cube/$$name.failed; } & \
	    done; \
	done; \
	wait
	grep -h "^link\(_ripple\)\? " build/cube/*.log
	! ls build/cube/*.failed 2>/dev/null

clean:
	rm -rf build
