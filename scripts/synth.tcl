# ---------------------------------------------------------------------------
# synth.tcl    soar_cal onto the kit's standard cells, for yosys -c
# ---------------------------------------------------------------------------

yosys -import

set liberty $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set output [lindex $argv 0]

read_verilog -sv rtl/soar_cal.sv
synth -top soar_cal -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge

# constants from tie cells, then one net a port
hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
splitnets -ports
opt_clean -purge
insbuf -buf sg13g2_buf_1 A X
opt_clean -purge

tee -o build/soar_cal_cells.txt stat -liberty $liberty
write_verilog -noattr -noexpr $output
