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

The table lists each row of the specification with its worst figure over the three corners (tt 3.3 V 27 C, ss_cold 3.135 V 0 C, ff_hot 3.465 V 85 C). Every figure of a transistor row comes from the schematic, that is kit transistor netlists with estimated wire loads, in the CI run of commit 6b83539 (`.ci/run` on a fresh clone with an empty HOME, which runs `signoff run signoff/soar.toml` and `signoff run signoff/soar_core.toml`). Every row that fc35f71's CI run also held gave the same figure there, to the printed precision. The drawn core is not yet in these figures (section Layout). HBT self-heating is off in every block (doc/failures.rst, entry 13). A row marked pending is listed in signoff/pending with its reason.

| Row | Limit | Figure | Bench | Status |
|---|---|---|---|---|
| bandwidth | at least 5 GHz, extracted | 8.23 GHz (ss_cold, schematic) | frontend | pending (extracted_core): 4.69 GHz at ss_cold on the extracted core |
| group_delay_spread | at most 5 ps, 30 samples | 2.87 ps (ss_cold) | frontend | met |
| stability | at most 1.0 dB | 0.41 dB (tt) | stability | met |
| headroom | at most 5 % | 3.00 % (ss_cold) | headroom | met |
| transition_error | at most 0.2 LSB, 30 samples | 0.086 LSB (ss_cold) | linearity | met |
| offset_before_trim | reported | 59.9 mV worst | linearity | reported |
| converter_offset | reported | -0.42 to 0.48 LSB | linearity | reported |
| converter_gain_error | reported | -6.0 to 7.9 % | linearity | reported |
| conversion_typical | 0 code errors at tt | 0 | convert | met |
| conversion | 0 code errors | 0 at every corner | convert | met |
| wake_up | at most 150 ns | 125.19 ns (ss_cold) | convert | met |
| active_power | at most 200 mW at tt | 173.1 mW | convert | met |
| power_down_current | at most 20 uA at ff_hot | 4.12 uA | pdcurrent | met |
| bias_startup | at most 150 ns | 7.3 ns (ss_cold) | startup | met |
| model_enob | at least 2.6 bit, 10 samples | 2.66 bit (ss_cold, sample 7), 28 of 30 runs | model | pending: sample 8 stops at tt and ss_cold |
| model_enob_3gs | reported, at least 2.5 bit | 2.66 bit (ss_cold, sample 7), 28 of 30 runs | model | reported |
| model_agreement | at most 0.1 LSB, 10 samples | 0.078 LSB (ss_cold, sample 9), 28 of 30 runs | model | pending: sample 8 stops at tt and ss_cold |
| logic_reset | no unknown output | 0 | logic | met |
| logic_bench | 0 failures | 0 | logic | met |
| logic_setup_slack | no negative slack | 0.795 ns (slow corner) | flow | met |
| logic_hold_slack | no negative slack | 0.052 ns (fast corner) | flow | met |
| logic_route_violations | no violation | 0 | flow | met |

The model rows come from the model, with parameters from the schematic bank in the same run, the logic rows from Icarus and the flow rows from the routed soar_cal. signoff gives the model rows no figure, because sample 8 gave none at tt and at ss_cold (doc/failures.rst, entry 50), so their figures are the worst of the other 28 runs, read from the bench's logs of that run, and both rows are pending. The model's thresholds pass through each channel's trimmed threshold on the transistors, so model_agreement measures how far the model's own SAR lands from the bank's, one trim step (0.064 LSB) for each code that differs. The lowest ENOB comes from samples whose L1 offset (about 23 mV, common to all channels and reported only as converter offset) shifts the 190 mV sine toward one end of the range.

The project's own rows are held at every corner unless a sample count is given.

| Row | Limit | Figure | Bench |
|---|---|---|---|
| hbt_vce | at most 1.5 V, at 0 and 85 C with 3.135 and 3.465 V | 1.454 V (ff, 0 C, 3.465 V) | headroom |
| hbt_vcb | at most 0.3 V forward, at 0 and 85 C with 3.135 and 3.465 V | 0.297 V (ff, 0 C, 3.465 V) | headroom |
| latch_swing | at least 250 mV | 334 mV (ff_hot) | latch |
| latch_resolve | at most 250 ps | 157 ps (ss_cold) | latch |
| c2c_high, c2c_low | at least 1.08 V, at most 0.12 V | 1.200 V, 21 uV | latch |
| bias_settle | at most 28 ns | 22.4 ns (ss_cold) | startup |
| trim_range | at least 45 mV, 30 samples | 45.9 mV (ff_hot) | linearity |
| clock_swing | at least 250 mV | 296 mV (ff_hot) | clock |
| clkok_running, clkok_drop | clk_ok high when running, low within 10 ns | 1, 3.24 ns (ss_cold) | clock |
| por_vcc_low, por_vcc_high | release from 2.7 to 3.05 V | 2.80 to 2.95 V | por |
| por_vdd_low, por_vdd_high | release from 0.85 to 1.05 V | 0.95 to 1.01 V | por |
| por_current, por_brownout | at most 2 uA, asserts again below 2.7 V | 1.58 uA (ff_hot), 1 | por |
| lvlshift_delay | at most 2 ns into 0.5 pF | 1.07 ns (ss_cold) | lvlshift |
| output_swing | at least 250 mV a line | 339 mV (ff_hot) | convert |
| cal_test | 0 failed cases | 0 | logic |
| trim_residual | at most 0.2 LSB, 2 samples at tt | 0.067 LSB | mismatch |
| trim_spread | at least 6 steps, 2 samples at tt | 10 and 15 | mismatch |

linearity reads every decision at the master latch with the master tracking, as soar_cal does. trim_range is the smaller of the reach to code 31 and to code 0 about the untrimmed threshold, which is taken from the trimmed threshold less the channel's trim code from zero trim in its mean step, so offset_before_trim is that threshold's distance from ideal.

The whole-converter bench, convert, runs the converter from a supply ramp with the calibration logic co-simulated in Icarus behind kit standard cells. In it the logic's power-up count is shortened to 16 cycles, because 262 us is beyond a transient of the whole circuit, and the full count is covered by the logic's own Icarus test. Its power figure does not contain the co-simulated logic's own power. pdcurrent holds the macro in power-down with both clocks running and the whole of soar_cal as kit standard cells in transistors, synthesised by Yosys at build time, with the power-up count taken as ended by an initial condition on its done flop.

## Crossings

`make -j 3 crossings` runs each block's shortest bench without mismatch at six corners beyond the three of sign-off: ss at 0 C and 3.465 V, ff at 85 C and 3.135 V, ss at 85 C and 3.135 V, ff at 0 C and 3.465 V, and the two corners of crossings/passives.toml, in which rppd and MIM sit at the opposite extreme to the HBTs and MOS (ss with fast passives at 0 C and 3.135 V, ff with slow passives at 85 C and 3.465 V). frontend and linearity run there too, and headroom adds its own twelve supply and temperature combinations at each. The table gives the figures of the run made on this landing's circuits (`make -j 6 crossings`, schematic, without mismatch). linearity and frontend were run again at the six crossings after they took their present form (SAR by lone operating points, linearity reading at the master latch with the reach about the untrimmed threshold). That changed the trim_range column, given here from the second run, and no other figure at the printed precision; the other benches did not change between the two runs.

| Crossing | Least bandwidth | Peaking | bias_settle | trim_range | Worst V_CE, V_CB | Gain error |
|---|---|---|---|---|---|---|
| ss, 0 C, 3.465 V | 9.01 GHz | 0.37 dB | 22.2 ns | 55.0 mV | 1.442 V, 0.251 V | +7.4 % |
| ff, 85 C, 3.135 V | 10.04 GHz | 0.30 dB | 22.2 ns | 47.0 mV | 1.396 V, 0.236 V | -9.8 % |
| ss, 85 C | 6.64 GHz | 0.09 dB | 27.3 ns | 47.8 mV | 1.323 V, 0.225 V | -14.0 % |
| ff, 0 C | 14.34 GHz | 0.76 dB | 18.2 ns | 55.5 mV | 1.454 V, 0.297 V | +13.7 % |
| ss, fast passives | 8.34 GHz | 0.34 dB | 18.6 ns | 47.6 mV | 1.453 V, 0.255 V | -0.8 % |
| ff, slow passives | 10.38 GHz | 0.33 dB | 26.5 ns | 49.6 mV | 1.453 V, 0.324 V, missed | -2.9 % |

Every other row of the latch, clock, por and lvlshift benches was met at every crossing, and linearity's transition error stayed below 0.001 LSB without mismatch. One case is open. With slow passives at ff, 0 C and 3.465 V, channel 7's input-quad signal device reaches 0.324 V of forward V_CB with the input 1 LSB beyond the negative end of the range, against the project's 0.3 V (hbt_vcb). That combination found no operating point in the earlier run, so it gave no figure before; it is listed in doc/failures.rst, entry 44. The converter's gain error follows VBE over temperature, because the ladder current is VBE over an rppd, and is reported only.

## Layout

soar_core, the seven channel slices, is drawn in Magic by layout/soar_core.tcl (with layout/soar_l2.tcl, layout/soar_preamp.tcl and the route table layout/routes.tcl) from the kit's device generators and its npn13G2 cell, and `make layout` writes build/layout/soar_core.gds. One slice, soar_l2 under soar_preamp, is placed seven times at an 80 um pitch. The L1 outputs reach the slices as mirrored trees on TopMetal2 and TopMetal1, 140 squares to every slice, and each slice's two ladder taps enter straight below it. signoff/soar_core.toml checks the drawing: DRC in the kit's KLayout deck, LVS, extraction (capacitance only) and the slice delay spread, and tests/test_routes.tcl holds every L1 branch and tap route equal in squares within 2 %. doc/soar_core.png is made from the built GDS by `make layout-png` (scripts/layout_png.py).

The converter's benches still simulate the schematic slices, because the extracted core misses the bandwidth row at ss_cold. In scratch runs of frontend without mismatch, with soar_core listed in signoff/soar.toml under its layout key, the extracted core gave 5.72 GHz of least bandwidth at tt, 6.38 GHz at ff_hot and 4.69 GHz at ss_cold, against 5 GHz (doc/failures.rst, entry 46). The figures of the Results table are therefore all from the schematic.

## Blocks

Each block is one subcircuit under cir/, and cir/soar_adc.spice connects them. cir/soar_core.spice holds the seven channel slices, each one soar_l2 and one soar_preamp, as the cell that is drawn. The static benches' bank uses it, while soar_adc still lists the fourteen slice blocks, because with soar_core in their place the whole converter stopped at ss_cold (doc/failures.rst, entry 47). The currents of soar_bias and soar_ladder below come from the startup bench at tt in that CI run, and the others from a convert transient at tt of an earlier landing, before the ladder mirror and the preamplifier's degeneration changed; neither change moves a supply current.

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

`make typical` runs every block bench once at the typical corner. `make datasheet` and `make datasheet-plots` write the tables and plots of doc/datasheet.rst from a sign-off run folder (RUN, by default build/signoff/soar). The datasheet in this landing does not yet hold them. `bash .ci/run` installs what is missing, builds, runs the tests and the whole sign-off, and prints the pending list and its own CPU total. The CI run of fc35f71 took 41.2 minutes on 8 cores with 253.7 CPU-minutes (d590619 before it: 37.6 minutes, 241.0 CPU-minutes, with the same figures), against the 130 of the plan (SOAR architecture, section 8). A CI run of the earlier landing 39d70a0 pinned to two cores took 110.9 minutes with 221.1 CPU-minutes, so that landing fit two cores within 120 minutes with little room, while the plan's CPU budget is not met (doc/failures.rst, entries 36, 42, 43 and 45). The model bench (30 runs of about 64 s at tt, against 30 s a run, entry 49), its fault ladder_long_segment (30 more runs), the flow (about 1.7 CPU-minutes) and the fault lvlshift_weak_driver (3 short runs) came after it, and the CI run of 6b83539 took 77.2 minutes on 8 cores with 365.5 CPU-minutes, over what two cores run in 120 minutes. The five whole-converter runs start last, after the 90 mismatch runs each of the frontend and linearity benches, and their time-out is 30 minutes.

## Tools

The project needs the sign-off command `signoff`, which runs the benches at the corners of the specification and judges every row. Only its last line SIGNOFF PASS means signed off; SIGNOFF OPEN means that every failure is on the pending list. It also needs ngspice 45 with its Icarus interface (d_cosim), Icarus Verilog 13, Yosys, OpenROAD with OpenROAD-flow-scripts under FLOW_HOME (platform ihp-sg13g2), Tcl 8.6 with tcllib, GNU make and the IHP SG13G2 kit under PDK_ROOT. The datasheet's plots need gnuplot.

## Layout of the repository

| Folder | Contents |
|---|---|
| cir/ | one SPICE subcircuit a block |
| bench/ | ngspice benches |
| rtl/ | calibration logic in SystemVerilog, its d_cosim wrapper and the real-number model (soar_model.sv) |
| flow/ | configuration and SDC of soar_cal in the stock OpenROAD flow |
| scripts/ | Tcl measurements, command benches, synthesis and netlisting |
| signoff/ | sign-off configuration, locked limits and the pending list |
| tests/ | tests of the scripts and the logic, inputs in tests/cases/, planted faults in tests/faults/ |
| layout/ | Magic scripts of the drawn core and its route table |
| doc/ | datasheet, design review, failure log and the picture of the core |
