# ------------------------------------------------------------------------------
# Makefile -- bobpga jobs
# ------------------------------------------------------------------------------
CONFIG    := signoff/bobpga.toml
CROSSINGS := crossings/bobpga.toml
BENCHES   := function gain bandwidth im3 noise offset power stability startup unit fullscale overload window
CORNERS_X := ss_hot_low ff_hot_low ff_cold ss_res_bcs ff_res_wcs ss_hot_low_bcs ff_cold_high_wcs \
             ff_cold_high_bcs ss_cold_high
RECORD    := build/crossings/record.txt

.PHONY: main tests unit crossings signoff layout rc rc-runs FORCE

# whole amplifier through power-up, code changes and shutdown, typical corner
main: layout
	signoff sim $(CONFIG) function --corner tt

# bench measurements against stand-ins with known answers
tests:
	python3 tools/mos_geometry.py --check netlist/*.sp
	python3 tests/run_tests.py
	$(MAKE) --no-print-directory model-tests
	python3 tests/test_model_bench.py
	python3 tests/test_gain_bench.py
	python3 tests/test_layout_builds.py
	python3 tests/test_rc_record.py

.PHONY: model-tests model-params model-sweep
PARAMS ?= build/model/tt/bobpga.params

# real-number model against its own testbench; the incomplete file lacks gm2 7, and the
# regenerative one has a negative output conductance at b = 0
model-tests:
	@mkdir -p build/model
	grep -v '^gm2 *7 ' tests/model/known.params > build/model/incomplete.params
	sed 's/^go2 *0 .*/go2 0 -20e-6/' tests/model/known.params > build/model/regenerative.params
	iverilog -g2012 -o build/model/bobpga_tb.vvp model/bobpga.sv tests/model/bobpga_tb.sv
	vvp -n build/model/bobpga_tb.vvp +bobpga_params=tests/model/known.params

# model parameters at tt from the model bench, for model-sweep
model-params:
	signoff sim $(CONFIG) model --corner tt
	@mkdir -p build/model/tt
	cp build/signoff/bobpga.sim.model/spec/model/tt/bobpga.params build/model/tt/bobpga.params

# model two-tone gain and IM3 at every code pair, too long for CI
model-sweep:
	@test -f $(PARAMS) || { echo "model-sweep: parameter file $(PARAMS) not found"; exit 1; }
	@mkdir -p build/model
	iverilog -g2012 -o build/model/model_sweep.vvp model/bobpga.sv bench/model_sweep.sv
	vvp -n build/model/model_sweep.vvp +bobpga_params=$(PARAMS) > build/model/sweep.txt
	@tail -n 1 build/model/sweep.txt

# one unit at the corners that bound the common-mode window
unit:
	signoff sim $(CONFIG) unit --corner tt
	signoff sim $(CONFIG) unit --corner slow
	signoff sim $(CONFIG) unit --corner slow --at temp=85 --at vdd=1.08
	signoff sim $(CONFIG) unit --corner fast --at vdd=1.08

# every bench once at each crossing, benches side by side (make -j); misses and errors
# are recorded, not stopped on
crossings: $(BENCHES:%=build/crossings/%.txt)
	@cat $^ > $(RECORD)
	@echo "rows missed at the crossings: $$(grep -c ', missed' $(RECORD))"
	@echo "runs that exited non-zero (a missed row or an error): $$(grep -c 'exit [1-9]' $(RECORD))"
	@echo "record in $(RECORD)"

build/crossings/%.txt: layout
	@mkdir -p $(dir $@)
	@: > $@
	@for corner in $(CORNERS_X); do \
	  signoff sim $(CROSSINGS) $* --corner $$corner --samples 0 > $@.log 2>&1; \
	  echo "== $* at $$corner, exit $$?" >> $@; \
	  grep -E "^(row|$* )|rror" $@.log >> $@; \
	done
	@rm -f $@.log

# drawn core and bias extracted with wire resistance (rc) against capacitance only
# (c), on the GDS files that are there; outside CI
RC_JOBS     ?= 3
RC_BENCHES  := gain bandwidth function
RC_CORNERS  := tt fast ff_res_wcs
RC_CROSSING := ff_res_wcs
# rc runs and the function bench take longest, so they start first
RC_RUNS     := $(foreach variant,rc c,$(foreach bench,function gain bandwidth,\
                 $(foreach corner,$(RC_CORNERS),build/rc/$(variant)-$(bench)-$(corner).exit)))

rc_part   = $(word $(2),$(subst -, ,$(1)))
rc_config = $(if $(filter rc,$(call rc_part,$(1),1)),build/rc/)$(if \
              $(filter $(RC_CROSSING),$(call rc_part,$(1),3)),$(CROSSINGS),$(CONFIG))

rc:
	@case "$(RC_JOBS)" in 1|2|3) ;; *) echo "rc: RC_JOBS is 1, 2 or 3, not '$(RC_JOBS)'"; exit 1 ;; esac
	@for gds in build/layout/core.gds build/layout/bias.gds; do \
	  test -f $$gds || { echo "rc: $$gds not found; make layout draws it"; exit 1; }; done
	rm -rf build/rc
	@mkdir -p build/rc/$(dir $(CONFIG)) build/rc/$(dir $(CROSSINGS))
	python3 tools/rc_config.py $(CONFIG) build/rc/$(CONFIG)
	python3 tools/rc_config.py $(CROSSINGS) build/rc/$(CROSSINGS)
	$(MAKE) --no-print-directory -j $(RC_JOBS) rc-runs
	python3 tools/rc_record.py build/rc --benches $(RC_BENCHES) --corners $(RC_CORNERS)

rc-runs: $(RC_RUNS)

# A run's exit status goes to its .exit file, so that one failed run does not stop
# the others. rc_record.py fails on it.
build/rc/%.exit:
	signoff sim $(call rc_config,$*) $(call rc_part,$*,2) --corner $(call rc_part,$*,3) \
	  --samples 0 -j 1 --out build/rc/$* > build/rc/$*.log 2>&1; echo $$? > $@

FORCE:

# drawn core and bias, then doc/layout.png of the two side by side
layout:
	rm -f build/layout/core.gds build/layout/bias.gds
	$(PYTHON_EXE) layout/core.py
	$(PYTHON_EXE) layout/bias.py
	$(PYTHON_EXE) layout/floorplan.py

# the whole sign-off, as CI runs it
signoff: layout
	signoff run $(CONFIG)

# datasheet curves and figures at typical, then the plots in doc/
# ds_extras runs once nominal and once over its mismatch samples, three at a time. The
# samples wait for the single runs, so make -j3 never holds more than three simulations.
DATASHEET  := doc/datasheet.toml
DS_BENCHES := ds_gain_curves ds_two_tone ds_noise ds_startup ds_extras
DS_SAMPLES := build/signoff/datasheet.sim.ds_extras.mismatch

.PHONY: datasheet datasheet-mismatch $(DS_BENCHES:%=datasheet-%)

datasheet: datasheet-mismatch
	/usr/bin/python3 doc/plots.py

datasheet-mismatch: $(DS_BENCHES:%=datasheet-%)
	signoff sim $(DATASHEET) ds_extras --corner tt -j 3 --out $(DS_SAMPLES)

$(DS_BENCHES:%=datasheet-%): datasheet-%:
	signoff sim $(DATASHEET) $* --corner tt --samples 0 -j 1
