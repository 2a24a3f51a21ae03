# ---------------------------------------------------------------------------
# Makefile    SOAR build, tests and sign-off
# ---------------------------------------------------------------------------

CONFIG  = signoff/soar.toml
BENCHES = stability frontend headroom latch startup clock por lvlshift linearity
CORNER  = tt
STDCELL = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell

.PHONY: all check test typical crossings convert signoff layout layout-png clean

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

# ---------------------------------------------------------------------------
# Crossings, outside CI
# ---------------------------------------------------------------------------
# Each block's shortest bench at the corners that the ranges allow beyond
# the three sign-off corners, without mismatch. Run with make -j.
CROSSING_BENCHES = stability latch startup clock por lvlshift headroom frontend linearity
CROSSINGS        = slow_cold_high fast_hot_low slow_hot fast_cold passive_fast passive_slow
slow_cold_high   = $(CONFIG) --corner ss_cold --at vdd=3.465
fast_hot_low     = $(CONFIG) --corner ff_hot --at vdd=3.135
slow_hot         = $(CONFIG) --corner ss_cold --at temp=85
fast_cold        = $(CONFIG) --corner ff_hot --at temp=0
passive_fast     = crossings/passives.toml --corner ss_passive_bcs
passive_slow     = crossings/passives.toml --corner ff_passive_wcs
CROSSING_LOGS    = $(foreach c,$(CROSSINGS),$(foreach b,$(CROSSING_BENCHES),build/crossings/$(c).$(b).log))

crossings: $(CROSSING_LOGS)
	@grep -hE '^(row|[a-z]+ [a-z_]+.*: )' $^ | cut -c1-300 > build/crossings/summary.txt
	@grep -H '^exit' $^ | grep -v 'exit 0$$' || true
	@cat build/crossings/summary.txt

# A missed row is recorded with the rest, so the exit code goes into the log.
build/crossings/%.log: build/soar_cal_cosim.vvp
	@mkdir -p build/crossings
	signoff sim $($(word 1,$(subst ., ,$*))) $(word 2,$(subst ., ,$*)) --samples 0 -j 1 \
	  --out build/crossings/$* > $@.part 2>&1; echo "exit $$?" >> $@.part
	@mv $@.part $@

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

# ---------------------------------------------------------------------------
# Layout, outside CI
# ---------------------------------------------------------------------------
# CELLS is the folder that holds soar_l2.tcl and soar_preamp.tcl. Magic runs
# in build/layout, so that no cell file of a former run is read by mistake.
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LYP     = $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp
CELLS   = layout

layout: build/layout/soar_core.gds

layout-png: doc/soar_core.png

build/layout/soar_core.gds: layout/soar_core.tcl layout/routes.tcl layout/kit.py $(CELLS)/soar_l2.tcl $(CELLS)/soar_preamp.tcl
	mkdir -p build/layout
	rm -f $@
	cd build/layout && SOAR_CELLS=$(abspath $(CELLS)) \
	  magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath layout/soar_core.tcl) < /dev/null > soar_core.log 2>&1 \
	  || { tail -n 20 soar_core.log; exit 1; }
	@grep '^soar_core:' build/layout/soar_core.log
	test -s $@

doc/soar_core.png: build/layout/soar_core.gds scripts/layout_png.py
	klayout -b -r scripts/layout_png.py -rd gds=$< -rd png=$@ -rd lyp=$(LYP)

clean:
	rm -rf build runs

# ---------------------------------------------------------------------------
# Datasheet, outside CI
# ---------------------------------------------------------------------------
# RUN is a sign-off run folder that holds spec/values.csv and the benches'
# run folders. The model's spectrum needs the model bench in that run.
RUN = build/signoff/soar

.PHONY: datasheet datasheet-plots

datasheet:
	tclsh scripts/datasheet.tcl $(RUN) doc/datasheet_tables.rst

datasheet-plots:
	tclsh scripts/plots.tcl $(RUN) doc
