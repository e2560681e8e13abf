CONFIG := signoff/slokara.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := sparam large quiescent ports powerdown wakeup kick envelope model_wakeup
BLOCKS := block_input_match block_interstage block_combiner block_cell block_bias
# block decks, outside CI
BLOCK_CONFIG := bench/blocks.toml
CORNER ?= tt
PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= python3
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

# crossings of the ranges, outside CI
CROSSING_CONFIG := bench/crossings.toml
CROSSINGS := slow_cold_high_supply fast_hot_low_supply slow_devices_fast_passives fast_devices_slow_passives
CROSSING_BENCHES := $(BLOCKS) sparam ports quiescent powerdown wakeup kick

# sweeps of the model and of the transistors, outside CI
SWEEP_CORNERS := tt slow_cold slow_hot
SATURATION_CORNERS := tt slow_hot
# loads other than 100 ohm, outside CI: a load pull, and 2:1 at four phases and 100 ohm under drive
LOADPULL_CORNERS := tt slow_hot
VSWR_CORNERS := tt fast_cold
MATCH_CORNERS := slow_cold slow_hot fast_hot
# the cascodes' peak VCE at the 11 dBm drive into 2:1 and 3:1, outside CI
STRESS_CORNERS := fast_cold
# kicked envelope records into 100 ohm, 2:1 and 3:1 at four phases and 100 + j100 ohm, outside CI
ENVELOPE_CORNERS := tt slow_cold slow_hot fast_hot fast_cold
ENVELOPE_CORNER ?= fast_cold

.PHONY: all blocks crossings model-sweeps saturation loadpull stability load-stress envelope plots test layout check pending clean

# large runs its four drives side by side when it runs alone
all: layout
	@for bench in $(BENCHES); do \
	  LARGE_RUNS=$${LARGE_RUNS:-4} signoff sim $(CONFIG) $$bench --corner $(CORNER) --samples 0 || status=1; \
	done; exit $${status:-0}

blocks:
	signoff sim $(BLOCK_CONFIG) $(BLOCKS) --corner $(CORNER)

crossings: layout
	@mkdir -p build/crossings
	@for corner in $(CROSSINGS); do \
	  for bench in $(CROSSING_BENCHES); do \
	    log=build/crossings/$$corner.$$bench.log; \
	    signoff sim $(CROSSING_CONFIG) $$bench --corner $$corner --samples 0 > $$log 2>&1 || status=1; \
	    cat $$log; \
	  done; \
	done; exit $${status:-0}

model-sweeps: layout
	@mkdir -p build/sweeps
	@for corner in $(SWEEP_CORNERS); do \
	  log=build/sweeps/large_$$corner.log; \
	  LARGE_RUNS=$${LARGE_RUNS:-4} signoff sim $(CONFIG) large --corner $$corner --samples 0 --out build/sweeps/large_run_$$corner > $$log 2>&1 || status=1; \
	  cat $$log; \
	  tclsh bench/model_sweeps.tcl $$(dirname $$(find build/sweeps/large_run_$$corner -path "*/large/$$corner/command.log")) build/sweeps \
	    > build/sweeps/model_sweep_$$corner.log 2>&1 || status=1; \
	  cat build/sweeps/model_sweep_$$corner.log; \
	done; exit $${status:-0}

saturation: layout
	@mkdir -p build/sweeps
	@for corner in $(SATURATION_CORNERS); do \
	  log=build/sweeps/saturation_$$corner.log; \
	  LARGE_RUNS=$${LARGE_RUNS:-4} signoff sim bench/sweeps.toml saturation --corner $$corner --samples 0 --out build/sweeps/saturation_run_$$corner > $$log 2>&1 || status=1; \
	  cat $$log; \
	  cp $$(find build/sweeps/saturation_run_$$corner -path "*/saturation/$$corner/saturation.csv") build/sweeps/saturation_$$corner.csv || status=1; \
	done; exit $${status:-0}

# one set of loads, LOADS=set, at the corners of a list side by side, each with its drives
# LARGE_RUNS at a time (the third argument unless LARGE_RUNS is given)
define loads_run
	@mkdir -p build/sweeps
	@LOADS=$(1) LARGE_RUNS=$${LARGE_RUNS:-$(3)} signoff sim bench/sweeps.toml loads --corner $(subst $(space),$(comma),$(2)) \
	  --samples 0 --out build/sweeps/loads_run_$(1) > build/sweeps/loads_$(1).log 2>&1 || status=1; \
	cat build/sweeps/loads_$(1).log; \
	for corner in $(2); do \
	  cat build/sweeps/loads_run_$(1)/spec/loads/$$corner/command.log || status=1; \
	done; exit $${status:-0}
endef
comma := ,
space := $(subst ,, )

# seven loads, four drives each, at tt and slow_hot: 56 runs of 7 ns, eight at a time
loadpull: layout
	$(call loads_run,pull,$(LOADPULL_CORNERS),4)

# 2:1 at four phases and 100 ohm at tt and fast_cold, and 100 ohm at the other corners, the
# 11 dBm drive and the top drive of large, 20 ns a record
stability: layout
	$(call loads_run,vswr,$(VSWR_CORNERS),4)
	$(call loads_run,match,$(MATCH_CORNERS),2)

# the 11 dBm drive into 100 ohm, 2:1 and 3:1 at four phases: nine runs of 7 ns a corner
load-stress: layout
	$(call loads_run,stress,$(STRESS_CORNERS),2)

# the +3 dB drive at every corner, and the 0 and +5 dB drives as well at ENVELOPE_CORNER, each
# corner LARGE_RUNS runs at a time
envelope: layout
	@mkdir -p build/sweeps
	@ENVELOPE_LOADS=sweep ENVELOPE_CORNER=$(ENVELOPE_CORNER) LARGE_RUNS=$${LARGE_RUNS:-2} \
	  signoff sim bench/sweeps.toml envelope_loads --corner $(subst $(space),$(comma),$(ENVELOPE_CORNERS)) \
	  --samples 0 --out build/sweeps/envelope_run > build/sweeps/envelope.log 2>&1 || status=1; \
	cat build/sweeps/envelope.log; \
	for corner in $(ENVELOPE_CORNERS); do \
	  cat build/sweeps/envelope_run/spec/envelope_loads/$$corner/command.log || status=1; \
	done; exit $${status:-0}

# datasheet plots from runs at tt and the sweeps above
plots: layout
	signoff sim $(CONFIG) sparam --corner tt --samples 0
	signoff sim $(CONFIG) wakeup --corner tt --samples 0
	tclsh doc/plots.tcl -sparam build/signoff/slokara.sim.sparam/spec/sparam/tt/sparam.raw \
	  -wakeup build/signoff/slokara.sim.wakeup/spec/wakeup/tt/wakeup.raw -sweeps build/sweeps

test:
	tclsh tests/all.tcl

layout: build/gds/pa_array.gds

# magic keeps going after a Tcl error, so the copy fails when no GDS was written
build/gds/pa_array.gds: layout/pa_array.tcl layout/npn_cell.py layout/resistor_block.py circuit/pa_array.sp
	rm -rf build/layout
	mkdir -p build/layout build/gds
	cd build/layout && PYTHON_EXE=$(PYTHON_EXE) magic -dnull -noconsole -rcfile $(MAGICRC) \
	  ../../layout/pa_array.tcl < /dev/null > magic.log 2>&1
	cp build/layout/pa_array.gds $@

# large runs two drives at a time beside the other benches
check: test layout
	@for config in $(CONFIGS); do LARGE_RUNS=$${LARGE_RUNS:-2} signoff run $$config || exit 1; done
	@$(MAKE) --no-print-directory pending

pending:
	@echo "open items (signoff/pending):"
	@grep -v '^#' signoff/pending | sed '/^$$/d; s/^/  /'

clean:
	rm -rf build
