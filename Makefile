# bamboo-bias build and test

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := bias_core startup trim_array mirror_bank cmp_preamp cmp_latch cal_ramp drivers supply_monitor
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlists sar layout plots unit test pending signoff datasheet calibrate model-params records sar-reset flow clean

all: netlists sar layout

# leaf netlists
# undo_type memory keeps parallel xschem runs from clashing on ~/.xschem
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $<
	@grep -q '^\.subckt $*' $@

# layout of the drawn blocks, one Magic run a block
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN := bias_core startup trim_array mirror_bank
LAYOUTS := $(DRAWN:%=build/layout/%.gds)

layout: $(LAYOUTS)

build/layout/%.gds: layout/draw.tcl
	@rm -rf build/layout/$* && mkdir -p build/layout/$*
	cd build/layout/$* && BLOCKS=$* magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath layout/draw.tcl) > draw.log 2>&1
	@test -s build/layout/$*/$*.gds || { tail -20 build/layout/$*/draw.log; exit 1; }
	cp build/layout/$*/$*.gds $@

# layout plots in doc/, committed; the klayout module is in the machine's PYTHON_EXE
PYTHON_EXE ?= python3
plots: $(DRAWN:%=doc/layout_%.png)

doc/layout_%.png: build/layout/%.gds doc/layout_png.py
	$(PYTHON_EXE) doc/layout_png.py $*

# SAR controller for d_cosim
# vlnggen names its library after the first .v argument and writes a bare .so for .sv sources, so we rename it
sar: build/sar/sar_wrap.so

build/sar/sar_wrap.so: rtl/sar_ctrl.sv rtl/sar_wrap.sv
	@mkdir -p build/sar
	cd build/sar && rm -f .so && ngspice -b vlnggen -- -Wall --top-module sar_wrap $(abspath $^) && mv .so sar_wrap.so

# unit tests of the project's own code
unit: all
	tclsh tests/run.tcl

# sign-off of every configuration
# The drawn blocks' configurations run beside the whole circuit's on two cores each, to fill
# the cores that its longest runs leave idle; their logs are printed after it.
BLOCK_CONFIGS := $(filter-out signoff/bamboo_bias.toml,$(CONFIGS))

signoff: all
	@mkdir -p build/signoff
	@status=0; pids=""; \
	for config in $(BLOCK_CONFIGS); do \
	  signoff run -j 2 $$config > build/signoff/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	signoff run signoff/bamboo_bias.toml || status=1; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(BLOCK_CONFIGS); do cat build/signoff/$$(basename $$config .toml).log; done; \
	exit $$status

# datasheet and its plots in doc/, from the last full sign-off
datasheet:
	/usr/bin/python3 scripts/datasheet.py build/signoff doc

# committed model parameters against those that the sign-off run's model bench wrote
# the open items, printed ahead of the run
pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

test: pending unit signoff datasheet
	tclsh scripts/check_params.tcl model/params build/signoff/bamboo_bias/spec/model $(CORNERS)

# main job: the whole circuit calibrating, printed at the typical corner
# The calibrate bench runs at its rows' own corners, because the 34 kohm and 65 kohm rows
# hold only at ss_cold and ff_hot. JOBS=N limits the cores.
CALIBRATE_LOG := build/signoff/bamboo_bias.sim.calibrate/spec/calibrate/tt/run.log

calibrate: all
	signoff sim signoff/bamboo_bias.toml calibrate --samples 0 $(if $(JOBS),-j $(JOBS))
	@grep -E '^(iout[0-7]_ua|code|ready_us|error_pct|supply_ua) = ' $(CALIBRATE_LOG)

# logic checks outside signoff, in build/logic and build/flow
sar-reset:
	tclsh scripts/sar_reset.tcl

flow:
	tclsh scripts/flow.tcl

# records too long for CI, from the model: trim law and calibration yield at every corner
records:
	tclsh scripts/model_records.tcl

# model parameters for the logic bench and the model's records, one model bench run a corner
CORNERS := tt ss_cold ss_hot ff_cold ff_hot

model-params: all
	@mkdir -p model/params
	@for corner in $(CORNERS); do \
	  signoff sim signoff/bamboo_bias.toml model --corner $$corner --out build/model/$$corner || exit 1; \
	  test -s build/model/$$corner/spec/model/$$corner/model_params.txt || { echo "no model parameters at $$corner" >&2; exit 1; }; \
	  { echo "# $$corner: written by make model-params from the model bench (scripts/model_bench.tcl) on the loop with its drawn blocks extracted"; \
	    cat build/model/$$corner/spec/model/$$corner/model_params.txt; } > model/params/$$corner.txt; \
	done

clean:
	rm -rf build
