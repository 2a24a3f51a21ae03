Design review
=============

1. Result
---------

The architecture was reviewed twice before design work, from the specification and the plan alone, then again after the first cut and after the plan was revised. The table below keeps each finding with its fix and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 30 20

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR1
     - critical
     - Clock at level 1 puts the master's clock pair 0.97 V into forward V_CB at ss_cold, so the master cannot track.
     - Clock at level 2, latch data at level 1 through an emitter follower.
     - headroom max_vcb, latch bench
   * - DR2
     - critical
     - Trim of 0.05 mA reaches only 20 mV against a largest offset near 33 mV, and offset binary gives an asymmetric range.
     - Symmetric steering of all five bits, at least 45 mV at every corner, unit current tracking Gm.
     - linearity trim_range_mv and inl_lsb over 30 samples
   * - DR3
     - major
     - L2 collectors at VCC give V_CE of 1.97 V at ss_cold, above the model's 1.6 V.
     - Per-channel collector rail one VBE below VCC, stage-1 and stage-2 clamps.
     - headroom max_vce and max_vcb at every corner
   * - DR4
     - major
     - 11 pF of sink gates on 0.6 mA take 50 to 110 ns to settle.
     - Wake-up drive in soar_bias, off in power-down.
     - startup settle_ns at every corner
   * - DR5
     - major
     - The cal switch in series with each L2S base makes a pole near 11 GHz.
     - Switch budgeted as its own pole, rest of the chain built to 11 GHz.
     - frontend bw_ghz with the switches as transistors
   * - DR6
     - major
     - Switching logic in power-down draws about 12 uA from VDD, unseen by d_cosim.
     - clk_cal stopped at the pin by a static gate on raw pd, logic as standard cells in pdcurrent.
     - pdcurrent at ff_hot, whole soar_cal as kit cells
   * - DR7
     - major
     - A supply ramp with pd low leaves soar_cal's flops random, so valid can rise untrimmed.
     - soar_por ORed with pd ahead of the reset synchroniser.
     - convert from a supply ramp; logic reset test (unknown_outputs)
   * - DR8
     - major
     - A late 2 GHz clock lets the SAR decide on stale latch states.
     - clk_ok from an amplitude detector gates the SAR and valid.
     - soar_cal Icarus test (late, held and falling clk_ok); clock bench clkok_drop_ns
   * - DR9
     - major
     - HBT area mismatch adds 0.8 to 2.1 ps of group-delay spread outside the budget.
     - Budget line of 1.5 ps, degeneration for at most 5 % Gm droop, peak-fT density.
     - frontend gd_spread_ps over 30 samples at every corner
   * - DR10
     - minor
     - Run budgets add to 164 CPU-min before extraction and faults.
     - CI budget carried in the plan, faults on short rows.
     - CI time recorded at each landing
   * - DR11
     - major
     - With pd low, a supply ramp releases soar_por near 2.6 V and calibration ends before VCC is up.
     - Power-up count of 2^16 clk_cal cycles after soar_por, supply ramp bounded to 200 us.
     - por bench por_vcc_v and por_vdd_v; soar_cal Icarus test with the full count
   * - DR12
     - major
     - dec and trim crossed in the top level pass every row, since no bench closes the loop under mismatch.
     - Packing and polarity fixed, convert under a mismatch sample checks each channel's residual.
     - mismatch bench trim_residual_lsb and trim_spread; planted fault dec_reversed
   * - DR13
     - major
     - Leaking trim flops and floating c2c outputs in power-down are not counted.
     - soar_c2c holds its output at vss in power-down, whole soar_cal in pdcurrent.
     - latch bench c2c_pd_v; pdcurrent at ff_hot
   * - DR14
     - major
     - An undefined dp/dn load lets a terminated line cut the swing to about 50 mV.
     - Unterminated line of at most 150 fF with at least 250 mV per line.
     - latch out_swing_mv; convert out_swing_mv with 150 fF on all fourteen lines
   * - DR15
     - major
     - A count gated by pd cannot run while pd is held, so valid comes 262 us late.
     - Count from clk_cal ahead of the pd gate, reset by soar_por alone.
     - soar_cal Icarus test, power-up with pd held high past the count
   * - DR16
     - major
     - A cross-coupled pair driven through followers puts 2 VBE across the off device.
     - Cross-coupled pairs driven from their own collectors with at most 0.3 V swing.
     - headroom max_vce over the latch
   * - DR17
     - major
     - A held clock gives a DC amplitude detector full output, so clk_ok rises on a dead clock.
     - AC-coupled detector input, SAR restarts if clk_ok falls.
     - clock bench held and stopped cases; soar_cal Icarus test
   * - DR18
     - minor
     - The SAR residual is one-sided and the budget ignored the end-point frame.
     - Half-step branch in cal mode, range +/-50 mV at typical with 0.125 mA.
     - linearity inl_lsb and trim_range_mv
   * - DR19
     - minor
     - 0.5 mA into 500 ohm is exactly the 250 mV limit before rppd spread.
     - 600 ohm loads for 300 mV.
     - latch out_swing_mv at every corner
   * - DR20
     - major
     - frontend held each channel at its nominal threshold with its trim at mid-code, so a channel sat off balance by its own offset, which lowers its delay by about 4 ps at 50 mV.
     - frontend trims every channel by the SAR in cal mode first, holds the codes, and takes each AC at the nominal threshold. The stage-2 cascode then cut the delay's sensitivity to HBT area.
     - frontend gd_spread_ps over 30 samples at every corner
   * - DR21
     - major
     - The stage-2 pair reached 1.548 V of V_CE at ff, 0 C, 3.465 V, a combination that no sign-off corner holds.
     - Stage-2 cascode. hbt_vce and hbt_vcb hold at every combination of 0 and 85 C with 3.135 and 3.465 V.
     - headroom at twelve combinations in CI
   * - DR22
     - critical
     - CI used 270 CPU-minutes, over 120 minutes on two cores.
     - Budgets a bench, .ci/run prints its CPU total. Not met yet: convert, mismatch, frontend and linearity are each over their budget (doc/failures.rst, entries 35, 36, 42 and 43), and the README gives the last total.
     - .ci/run CPU total at each landing
   * - DR23
     - major
     - In power-down and just after release the latch's master clock device sat 0.54 to 0.65 V into forward V_BC at ss_cold.
     - soar_clkbuf loads return to its rail, which keeps the power-down levels within the 0.3 V rule. headroom's power-down case goes through soar_clkbuf.
     - headroom power-down case, convert at ss_cold
   * - DR24
     - minor
     - trim_range gave the mean reach, which hides an asymmetric DAC.
     - The smaller of the up and down reach about the untrimmed threshold, taken from the trimmed threshold less the trim code from zero trim in the channel's mean step.
     - linearity trim_range_mv over 30 samples; tests/test_linearity.tcl with an asymmetric DAC in both directions
   * - DR25
     - minor
     - linearity read decisions at the preamplifier, so the latch's offset was neither trimmed nor measured.
     - Static decisions are read at the master latch with the master tracking, in the SAR of both benches and in linearity's threshold sweeps.
     - linearity inl_lsb, frontend trim
   * - DR26
     - minor
     - bias_settle gave 28.04 ns at ss, 85 C against 28 ns.
     - Ladder top mirror with short PMOS gates on one unit (27.3 ns there). A two-unit mirror first met it too, but made convert stop at ff_hot and ss_cold.
     - make crossings (startup at ss, 85 C)
   * - DR27
     - critical
     - The bench budgets did not add up to the CI cap.
     - Budget table adds up to 119 CPU-minutes now and 189 with the rest.
     - .ci/run CPU total at each landing
   * - DR28
     - major
     - The crossings ran only the short block benches, and no crossing of trim_range was run.
     - make crossings runs frontend and linearity too, and crossings/passives.toml adds passives against transistors.
     - make crossings
   * - DR29
     - major
     - Capacitance-only extraction cannot see route resistance on the shared L1 lines.
     - Route test on the layout script's point lists, within 2 % in squares.
     - tests/test_routes.tcl on layout/routes.tcl, which layout/soar_core.tcl draws (the slices themselves are not drawn yet)
   * - DR30
     - major
     - A model bench built from separate analyses would take 60 to 90 s a run against 30 s.
     - One sweep for all seven thresholds, few AC points, one latch for regeneration.
     - model bench (scripts/model.tcl), its time a run in the README; the 30 s budget is not met (doc/failures.rst, entry 49)
   * - DR31
     - major
     - Once the core is drawn, a patch to soar_l2 or soar_preamp no longer reaches the simulated netlist.
     - Circuit faults go into blocks that stay schematic.
     - faults lvlshift_weak_driver (lvlshift_delay) and ladder_long_segment (model_enob) in signoff/soar.toml
   * - DS1
     - major
     - The datasheet left clock coupling and level, power-down input drive and vcm's level unstated, and the README gave bandwidth and model rows as met.
     - Ports, conditions and pending rows state them.
     - datasheet sections 2, 3, 7, 11
