CONFIG := signoff/slokara.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := sparam large quiescent ports powerdown wakeup
BLOCKS := block_input_match block_interstage block_combiner block_cell block_bias
CORNER ?= tt

.PHONY: all blocks test check pending clean

all:
	@for bench in $(BENCHES); do \
	  signoff sim $(CONFIG) $$bench --corner $(CORNER) --samples 0 || status=1; \
	done; exit $${status:-0}

blocks:
	signoff sim $(CONFIG) $(BLOCKS) --corner $(CORNER)

test:
	tclsh tests/all.tcl

check: test
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done
	@$(MAKE) --no-print-directory pending

pending:
	@echo "open items (signoff/pending):"
	@grep -v '^#' signoff/pending | sed '/^$$/d; s/^/  /'

clean:
	rm -rf build
