# ---------------------------------------------------------------------------
# Makefile    SOAR build, tests and sign-off
# ---------------------------------------------------------------------------

CONFIG  = signoff/soar.toml
BENCHES = stability frontend headroom latch startup clock por lvlshift linearity
CORNER  = tt
STDCELL = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell

.PHONY: all check test typical convert signoff clean

all: check build/soar_cal_cosim.vvp build/soar_cal_cells.spice

# calibration logic for d_cosim, power-up count shortened to 16 cycles
build/soar_cal_cosim.vvp: rtl/soar_cal_cosim.sv rtl/soar_cal.sv
	mkdir -p build
	iverilog -g2012 -o $@ -P soar_cal_cosim.COUNT_BITS=4 $^

# calibration logic as kit standard cells, full count
build/soar_cal_cells.spice: rtl/soar_cal.sv scripts/synth.tcl scripts/cells.tcl
	mkdir -p build
	TMPDIR=/tmp yosys -q -l build/soar_cal_synth.log -c scripts/synth.tcl -- build/soar_cal_netlist.v
	tclsh scripts/cells.tcl build/soar_cal_netlist.v $(STDCELL)/spice/sg13g2_stdcell.spice $@ \
	  clk_cal pd por clk_ok $(foreach i,0 1 2 3 4 5 6,dec$(i)) cal \
	  $(foreach i,$(shell seq 0 34),trim$(i)) valid

# the whole converter at typical
convert: build/soar_cal_cosim.vvp
	signoff sim $(CONFIG) convert --corner $(CORNER)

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
