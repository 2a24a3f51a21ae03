# ---------------------------------------------------------------------------
# test_soar_cal.tcl    Icarus testbench of the calibration logic
# ---------------------------------------------------------------------------

set cal_build [file join $harness::root build soar_cal]
file mkdir $cal_build

# compile and run the testbench, return its FAIL lines and failure count
proc cal_bench {bits} {
    global cal_build
    set root  $harness::root
    set image [file join $cal_build soar_cal_tb_$bits.vvp]
    file delete $image
    exec iverilog -g2012 -Wall -o $image -P soar_cal_tb.COUNT_BITS=$bits \
        [file join $root tests soar_cal_tb.sv] [file join $root rtl soar_cal.sv] 2>@1
    set output [exec vvp -n $image 2>@1]
    set lines {}
    foreach line [split $output \n] {
        if {[string match "FAIL *" $line] || [string match "failures = *" $line]} {
            lappend lines $line
        }
    }
    return [join $lines \n]
}

# short count for every case, then the full 2^16 count
harness::check soar_cal_short {cal_bench 6}  {failures = 0}
harness::check soar_cal_full  {cal_bench 16} {failures = 0}

# co-simulation wrapper, built as the converter bench loads it
harness::check soar_cal_cosim {
    set image [file join $cal_build soar_cal_cosim.vvp]
    file delete $image
    exec iverilog -g2012 -Wall -o $image -P soar_cal_cosim.COUNT_BITS=4 \
        [file join $harness::root rtl soar_cal_cosim.sv] [file join $harness::root rtl soar_cal.sv] 2>@1
    file exists $image
} 1
