# ------------------------------------------------------------------------------
# Makefile -- bobpga jobs
# ------------------------------------------------------------------------------
CONFIG    := signoff/bobpga.toml
CROSSINGS := crossings/bobpga.toml
BENCHES   := function gain bandwidth im3 noise offset power stability startup unit
CORNERS_X := ss_hot_low ff_hot_low ff_cold ss_res_bcs ff_res_wcs
RECORD    := build/crossings/record.txt

.PHONY: main tests unit crossings signoff

# whole amplifier through power-up, code changes and shutdown, typical corner
main:
	signoff sim $(CONFIG) function --corner tt

# bench measurements against stand-ins with known answers
tests:
	python3 tests/run_tests.py

# one unit at the corners that bound the common-mode window
unit:
	signoff sim $(CONFIG) unit --corner tt
	signoff sim $(CONFIG) unit --corner slow
	signoff sim $(CONFIG) unit --corner slow --at temp=85 --at vdd=1.08
	signoff sim $(CONFIG) unit --corner fast --at vdd=1.08

# every bench once at each crossing; misses and errors are recorded, not stopped on
crossings:
	@mkdir -p $(dir $(RECORD))
	@echo "crossings run of $$(git describe --always --dirty 2>/dev/null)" > $(RECORD)
	@for corner in $(CORNERS_X); do \
	  for bench in $(BENCHES); do \
	    signoff sim $(CROSSINGS) $$bench --corner $$corner --samples 0 > $(RECORD).one 2>&1; \
	    echo "== $$bench at $$corner, exit $$?" >> $(RECORD); \
	    grep -E "^(row|$$bench )|rror|Not a sign-off" $(RECORD).one >> $(RECORD); \
	  done; \
	done
	@rm -f $(RECORD).one
	@grep -c "missed" $(RECORD) | xargs echo "rows missed at the crossings:"
	@echo "record in $(RECORD)"

# the whole sign-off, as CI runs it
signoff:
	signoff run $(CONFIG)
