# ---------------------------------------------------------------------------
# Makefile    SOAR build, tests and sign-off
# ---------------------------------------------------------------------------

CONFIG  = signoff/soar.toml
BENCHES = stability frontend headroom latch startup linearity
CORNER  = tt

.PHONY: all check test typical signoff clean

all: check

# sources that need no compiling yet
check:
	signoff validate $(CONFIG)
	tclsh tests/all.tcl --syntax
	tclsh scripts/lint.tcl

test:
	tclsh tests/all.tcl

# every bench once at one corner
typical:
	@for bench in $(BENCHES); do \
	  echo "=== $$bench ($(CORNER))"; \
	  signoff sim $(CONFIG) $$bench --corner $(CORNER) || exit 1; \
	done

signoff:
	signoff run $(CONFIG)

clean:
	rm -rf build runs
