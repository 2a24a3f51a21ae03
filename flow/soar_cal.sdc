# ---------------------------------------------------------------------------
# soar_cal.sdc    soar_cal constraints, clk_cal at 250 MHz
# ---------------------------------------------------------------------------

set period 4.0

# ---------------------------------------------------------------------------
# Clock
# ---------------------------------------------------------------------------
# No clock is declared behind the two OR gates on clk_cal (the pd gate and
# the power-up count's stop gate). The timer carries clk_cal through both, so
# every flop is timed against clk_cal with its gate in the latency.
create_clock -name clk_cal -period $period [get_ports clk_cal]
set_clock_uncertainty -setup 0.10 [get_clocks clk_cal]
set_clock_uncertainty -hold  0.05 [get_clocks clk_cal]
set_clock_transition  0.15        [get_clocks clk_cal]

# ---------------------------------------------------------------------------
# Derate
# ---------------------------------------------------------------------------
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -late  -net_delay  1.05

# ---------------------------------------------------------------------------
# Power-up count's stop gate
# ---------------------------------------------------------------------------
# The done flag feeds back into its own clock through the stop gate. The
# timer would cut that loop at an arc of its own choosing, so the flag's arc
# through the gate is disabled here by name. The flag rises on a rising edge
# of clk_cal and must settle before clk_cal falls, or the gate's output
# glitches, so it is held to half a period. The timer warns that the gate's
# pin is no valid endpoint and times it as an internal one.
set stop_gate [get_cells -of_objects [get_pins -of_objects [get_nets powerup_clock] -filter "direction == output"]]
set stop_flag {}
foreach pin [get_pins -of_objects [get_nets powerup_done] -filter "direction == input"] {
    if {[get_full_name [get_cells -of_objects $pin]] eq [get_full_name $stop_gate]} {
        set stop_flag $pin
    }
}
if {$stop_flag eq ""} {
    error "soar_cal.sdc: the power-up count's stop gate was not found"
}
set stop_output [get_pins -of_objects $stop_gate -filter "direction == output"]
set_max_delay [expr {$period / 2}] -to $stop_flag
set_disable_timing -from [get_property $stop_flag lib_pin_name] \
    -to [get_property $stop_output lib_pin_name] $stop_gate

# ---------------------------------------------------------------------------
# Drive and load
# ---------------------------------------------------------------------------
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk_cal]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports {pd por clk_ok dec[*]}]
set_load 0.02 [all_outputs]

# ---------------------------------------------------------------------------
# Asynchronous inputs
# ---------------------------------------------------------------------------
# clk_ok and dec[6:0] enter two-flop synchronisers. They keep one period from
# the pin to the first stage, so that stage stays close to its pin, and have
# no hold check because their timing against clk_cal is random.
set_input_delay 0.0 -clock clk_cal [get_ports {clk_ok dec[*]}]
set_max_delay $period -ignore_clock_latency -from [get_ports {clk_ok dec[*]}]
set_false_path -hold -from [get_ports {clk_ok dec[*]}]

# pd and por are asynchronous resets. Their assertion is not timed, because it
# clears the flops at any phase. Their release reaches the sequencer only
# through the reset synchroniser, and the other flops that they clear directly
# are held by their own data (cal reloads 0 until awake rises, and a late
# release of the power-up count costs one of its 65536 cycles). pd's one edge
# through the clock gate comes together with the reset.
set_false_path -from [get_ports {pd por}]

# ---------------------------------------------------------------------------
# Outputs
# ---------------------------------------------------------------------------
# cal, trim and valid drive the trim DACs, the cal switches and the level
# shifter. They are held to settle 1 ns before the next clk_cal edge.
set_output_delay -max 1.0 -clock clk_cal [all_outputs]
set_output_delay -min 0.0 -clock clk_cal [all_outputs]
