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

The table lists each row of the specification with its latest figure. Every figure comes from the schematic (transistor netlists with estimated wire loads), and no layout is extracted yet. A row marked pending is listed in signoff/pending with its reason.

| Row | Limit | Figure | Run |
|---|---|---|---|
| bandwidth | at least 5 GHz | pending | frontend bench |
| group_delay_spread | at most 5 ps | pending | frontend bench |
| stability | at most 1.0 dB | pending | stability bench |
| headroom | at most 5 % | pending | headroom bench |
| transition_error | at most 0.2 LSB | pending | linearity bench |
| conversion_typical, conversion | 0 code errors | pending | convert bench, not built |
| wake_up | at most 150 ns | pending | convert bench, not built |
| active_power | at most 200 mW | pending | convert bench, not built |
| power_down_current | at most 20 uA | pending | pdcurrent bench, not built |
| bias_startup | at most 150 ns | pending | startup bench |
| model_enob, model_agreement | at least 2.6 bit, at most 0.1 LSB | pending | model, not built |
| logic rows | 0 failures, no negative slack | pending | soar_cal, not built |

## Use

Two commands cover the normal work on a fresh machine, from the project's root:

```
make typical     # every bench once at the typical corner
make test        # the project's own tests of its measurement scripts
```

`bash .ci/run` installs what is missing, builds, runs the tests and the whole sign-off, and prints the pending list.

## Tools

The project needs the sign-off command `signoff`, which runs the benches at the corners of the specification and judges every row. Only its last line SIGNOFF PASS means signed off; SIGNOFF OPEN means that every failure is on the pending list. It also needs ngspice 45, Tcl 8.6 with tcllib, GNU make and the IHP SG13G2 kit under PDK_ROOT.

## Layout of the repository

| Folder | Contents |
|---|---|
| cir/ | one SPICE subcircuit a block |
| bench/ | ngspice benches |
| scripts/ | Tcl measurements and command benches |
| signoff/ | sign-off configuration, locked limits and the pending list |
| tests/ | tests of the measurement scripts, with their inputs in tests/cases/ |
| doc/ | design review and failure log |
