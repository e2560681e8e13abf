CONFIG := signoff/slokara.toml
BENCHES := sparam large quiescent ports powerdown wakeup
CORNER ?= tt

.PHONY: all test check pending clean

all:
	@for bench in $(BENCHES); do \
	  signoff sim $(CONFIG) $$bench --corner $(CORNER) --samples 0 || status=1; \
	done; exit $${status:-0}

test:
	tclsh tests/all.tcl

check: test
	signoff run $(CONFIG)
	@$(MAKE) --no-print-directory pending

pending:
	@echo "open items (signoff/pending):"
	@grep -v '^#' signoff/pending | sed '/^$$/d; s/^/  /'

clean:
	rm -rf build
