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
| bandwidth | at least 5 GHz | 7.64 GHz (ss_cold) | frontend | met |
| group_delay_spread | at most 5 ps, 30 samples | 6.62 ps (ss_cold) | frontend | pending, missed |
| stability | at most 1.0 dB | 0.50 dB (tt) | stability | met |
| headroom | at most 5 % | 3.48 % (ss_cold) | headroom | met |
| transition_error | at most 0.2 LSB, 30 samples | 0.069 LSB | linearity | met |
| offset_before_trim | reported | 51.0 mV worst | linearity | reported |
| converter_offset | reported | -0.40 to 0.47 LSB | linearity | reported |
| converter_gain_error | reported | -5.9 to 7.6 % | linearity | reported |
| bias_startup | at most 150 ns | 7.7 ns (ss_cold) | startup | met |
| conversion_typical, conversion | 0 code errors | none | convert, not built | pending |
| wake_up | at most 150 ns | none | convert, not built | pending |
| active_power | at most 200 mW | none | convert, not built | pending |
| power_down_current | at most 20 uA | none | pdcurrent, not built | pending |
| model_enob, model_agreement | at least 2.6 bit, at most 0.1 LSB | none | model, not built | pending |
| logic rows | 0 failures, no negative slack | none | soar_cal, not built | pending |

The project's own rows are held at every corner as well.

| Row | Limit | Figure | Bench |
|---|---|---|---|
| hbt_vce | at most 1.5 V | 1.475 V (ss_cold) | headroom |
| hbt_vcb | at most 0.3 V forward | 0.289 V (ff_hot) | headroom |
| latch_swing | at least 250 mV | 334 mV (ff_hot) | latch |
| latch_resolve | at most 250 ps | 157 ps (ss_cold) | latch |
| c2c_high, c2c_low | at least 1.08 V, at most 0.12 V | 1.200 V, 21 uV | latch |
| bias_settle | at most 28 ns | 23.0 ns (ss_cold) | startup |
| trim_range | at least 45 mV, 30 samples | 46.7 mV | linearity |

## Blocks

Each block is one subcircuit under cir/. The currents below were read from a transient at tt.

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

The clock buffer, power-on reset, level shifters, calibration logic and top level are not built yet.

## Use

Two commands cover the normal work on a fresh machine, from the project's root:

```
make typical     # every bench once at the typical corner (the whole converter once it exists)
make test        # the project's own tests of its measurement scripts
```

`bash .ci/run` installs what is missing, builds, runs the tests and the whole sign-off, and prints the pending list. It took 29 minutes on 8 cores for this landing, mostly in the 90 mismatch runs each of the frontend and linearity benches.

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
