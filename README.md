# SOAR

SOAR is a 3-bit, 2 GS/s flash ADC hard macro in IHP SG13G2 for the burst receiver of a direct-sampling radio. It trims the offsets of its seven comparators at every power-up and is meant to deliver valid codes within 150 ns of power-down release. The analog core runs from 3.3 V (vcc) and the calibration logic from 1.2 V (vdd).

The input passes a 100 ohm termination and one shared pair of npn13G2 emitter followers (L1). Each of the seven channels has its own second-level followers for the signal (L2S, behind the calibration switches) and for its pair of ladder taps (L2T). A double-differential Cherry-Hooper preamplifier compares the two, a 5-bit trim DAC injects into its first stage, and a clocked ECL master-slave latch drives one CML thermometer line and a CML-to-CMOS converter for the calibration logic.

```
 vinp/vinn --[100R]--> L1 (shared) --+--> L2S_k --[cal switch]--+
                                     |                          +--> PRE_k --> LATCH_k --+--> dp/dn[k]
 ladder taps tap_k, tap_8-k --------------> L2T_k -------------+       ^        ^        +--> C2C_k --> dec[k]
                                                                   TRIM_k    clock buffer
 bias cell, start-up, wake-up drive --> every sink
 soar_cal (250 MHz): pd or por, clk_ok, dec[6:0] -> cal, trim[34:0], valid
```

## Results

The table lists each row of the specification with its worst figure over the three corners (tt 3.3 V 27 C, ss_cold 3.135 V 0 C, ff_hot 3.465 V 85 C). Every figure comes from the schematic, that is kit transistor netlists with estimated wire loads, in the CI run of `signoff run signoff/soar.toml` on this landing. No layout is drawn or extracted yet. HBT self-heating is off in every block (doc/failures.rst, entry 13). A row marked pending is listed in signoff/pending with its reason.

| Row | Limit | Figure | Bench | Status |
|---|---|---|---|---|
@LOCKED@

The project's own rows are held at every corner unless a sample count is given.

| Row | Limit | Figure | Bench |
|---|---|---|---|
@OWN@

The whole-converter bench, convert, runs the converter from a supply ramp with the calibration logic co-simulated in Icarus behind kit standard cells. In it the logic's power-up count is shortened to 16 cycles, because 262 us is beyond a transient of the whole circuit, and the full count is covered by the logic's own Icarus test. Its power figure does not contain the co-simulated logic's own power. pdcurrent holds the macro in power-down with both clocks running and the whole of soar_cal as kit standard cells in transistors, synthesised by Yosys at build time, with the power-up count taken as ended by an initial condition on its done flop.

## Blocks

Each block is one subcircuit under cir/, and cir/soar_adc.spice connects them. The currents below were read from a transient at tt.

| Cell | Function | mA at tt |
|---|---|---|
| soar_l1 | 100 ohm termination, vcm generator, shared L1 followers | 4.05 |
| soar_l2 | signal followers behind bootstrapped cal switches, tap followers, rail diode | 1.78 a channel |
| soar_preamp | double-differential Cherry-Hooper with emitter-follower feedback | 2.61 a channel |
| soar_trimdac | 5-bit symmetric current steering with a cal-mode half step | 0.09 a channel |
| soar_latch | ECL master-slave latch and 600 ohm line driver | 1.39 a channel |
| soar_c2c | CML-to-CMOS converter, output at vss in power-down | 0.07 a channel |
| soar_ladder | rppd ladder of 25 mV segments on a replica of L1 | 0.89 |
| soar_bias | VBE/R reference, start-up and nbias line driver | 0.79 |
| soar_clkbuf | clock termination, CML buffer, level-2 followers, AC-coupled clk_ok detector | 5.03 with the latches' clock current |
| soar_por | VCC and VDD detectors from delta-VBE pairs, with hysteresis | 0.0012 |
| soar_lvlshift | VDD-to-VCC level shifter with output buffers, for pd and cal | leakage only |
| soar_cal | calibration logic (rtl/soar_cal.sv), 87 flops in kit standard cells | |

The calibration logic takes its decisions and drives its trim codes on these buses.

| Signal | Channel k (1 to 7) | Meaning |
|---|---|---|
| dec[k-1] | from soar_c2c of channel k | 1 when the input is above the channel's threshold |
| trim[5k-1:5k-5] | to soar_trimdac of channel k, bit 5k-1 the most significant | a higher code moves the threshold up |

## Use

Two commands cover the normal work on a fresh machine, from the project's root:

```
make convert     # builds the logic, then runs the whole converter at typical
make test        # the project's own tests of its scripts and of the calibration logic
```

`make typical` runs every block bench once at the typical corner. `bash .ci/run` installs what is missing, builds, runs the tests and the whole sign-off, and prints the pending list. @CITIME@

## Tools

The project needs the sign-off command `signoff`, which runs the benches at the corners of the specification and judges every row. Only its last line SIGNOFF PASS means signed off; SIGNOFF OPEN means that every failure is on the pending list. It also needs ngspice 45 with its Icarus interface (d_cosim), Icarus Verilog 13, Yosys, Tcl 8.6 with tcllib, GNU make and the IHP SG13G2 kit under PDK_ROOT.

## Layout of the repository

| Folder | Contents |
|---|---|
| cir/ | one SPICE subcircuit a block |
| bench/ | ngspice benches |
| rtl/ | calibration logic in SystemVerilog and its d_cosim wrapper |
| scripts/ | Tcl measurements, command benches, synthesis and netlisting |
| signoff/ | sign-off configuration, locked limits and the pending list |
| tests/ | tests of the scripts and the logic, inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | design review and failure log |
