Design failures
===============

Each entry gives the failure as it was met, its cause and the fix. Figures come from the schematic unless stated.

1. Junction areas in the wrong unit
-----------------------------------

The L2 followers' AC gain fell to 0.36, supply ramps drew 10 to 30 mA, and c2c outputs never switched in transient. Every MOS had ``as`` and ``ad`` written with ``u`` (1e-6 m\ :sup:`2`) instead of ``p`` (um\ :sup:`2`), which made each junction about a million times too large. Areas are now written in ``p`` in every cell and bench.

2. Bias core above the V_CE limit
---------------------------------

The VBE/R core device of soar_bias sat at VBE + VGS, about 1.7 V. A diode-connected cascode now holds it at V_CE of about VBE.

3. Bias follower offset
-----------------------

The nbias follower runs at 2.4 V of V_DS and its level-shift replica at 1 V, so nbias sat 15 mV high and a unit sink carried 61 uA instead of 51 uA. The follower now runs 20 % denser than the replica to cancel the DIBL difference.

4. Bias start-up overshoot
--------------------------

At wake-up the core overshot and lifted nbias above its final value, so the line took 26 to 27 ns to settle within 1 %. A 0.15 pF capacitor from the PMOS mirror gate to VCC and a longer follower bring it to 22 to 23 ns at every corner.

5. Ladder over budget
---------------------

The unit sink carries about 20 % more at V_DS of 2.2 V than at 1 V (DIBL at l = 0.5 um), so the ladder drew 1.07 mA. It now uses 7 bottom units, 6 replica units and 57.5 ohm segments.

6. Stage-2 device with no current
---------------------------------

A cut-off stage-2 device of the preamplifier left its collector diode with no current, so the device saw about 2 VBE. A one-unit bleed on each stage-2 collector and a 150 ohm common load drop brought the worst V_CE from 1.54 V to 1.46 V at ss_cold.

7. Trim reach too short
-----------------------

With a 0.6 um by 1 um unit device the trim reached only +/-35 mV, because narrow devices carry less current than their width suggests and the stage-1 Gm was higher than estimated. The unit was sized from a simulated threshold sweep (0.95 um), which reaches 52.7 mV or more at tt over 30 samples.

8. Latch track device in forward V_CB
-------------------------------------

The master's track device saw 0.36 to 0.43 V of forward V_CB, because its base is at level 2 while the preamplifier output sits near VCC - VBE - 0.33 V. The master clock pair is now shifted down 0.2 V by a bypassed resistor. A collector resistor tried first made V_CB worse (0.48 V), since it lowers the collector.

9. Latch hold pair near the V_CB limit
--------------------------------------

The hold pairs reached 0.295 V of forward V_CB with a 0.25 V swing plus the internal collector drop. Master and slave now swing 0.2 V on 500 ohm loads.

10. Self-heating stall in a rail diode
--------------------------------------

A diode-connected npn13G2 as the master rail stopped the transient at ff_hot with 'timestep too small'. The rail is now a 1.75 kohm rppd.

11. c2c input HBT at 2 VBE
--------------------------

A diode-loaded HBT collector with no current rises to within a threshold of VCC, so the off device of a bipolar c2c input would see about 2 VBE. The c2c input pair is hv nmos.

12. Cal switches load the L1 emitters
-------------------------------------

The frontend bench first gave 4.27 GHz at tt. The seven hv pmos cal switches of w = 24 um on each L1 emitter were the cause, since replacing them by 100 ohm resistors restored the L1 response to beyond 12 GHz. The switches are now w = 8 um (5.0 GHz at ss_cold), and the L1 sinks sit behind 300 ohm to hide their drain capacitance.

13. Operating point lost at ff_hot
----------------------------------

Under mismatch at ff_hot the frontend bench ran for more than 14 minutes a sample and then failed its operating point ('The temperature limiting function received NaN', then gmin and source stepping failed). The cause is the kit's self-heating network of npn13G2 inside Newton's iterations over the whole bank at 85 C. With selft=0 on every HBT the same sample converges in 4.5 s. Self-heating is therefore off in every block and bench, which leaves out a rise of at most about 10 K (L1 at 1.6 mW) and shifts matched pairs alike.

14. Latch clock-hold devices above 1.5 V
----------------------------------------

In the headroom bench the master clock-hold device reached 1.519 V of V_CE at ss_cold, and the slave's 1.495 V, hidden behind it. An off clock-hold device sees its rail less the low clock level, and the seven latches draw 0.7 mA through the clock-centre diodes, which lowers the clock further. Both rails were lowered (master 2.1 kohm, slave 1.35 kohm), giving 1.41 V at worst.

15. Cal switch pole and gate loading
------------------------------------

With w = 8 um switches the least bandwidth was still 4.98 GHz at ss_cold. Stage by stage at ss_cold, the cal switch pole lay at 8.3 GHz and the L1 pole at 16 GHz, both set mostly by the switch's own gate capacitance (about 14 fF in each of seven channels). The signal switch gates are now fed from cal through 52 kohm, so above a few hundred MHz each gate follows its channel, and a 12 fF capacitor across each degeneration resistor of the quad places a zero near 12 GHz. The least bandwidth rose to 7.62 GHz at ss_cold. A 13 kohm gate resistor first raised settle_ps to 344, since the gate's recovery coupled a tail into the follower base. Wider switches and a resistor between each L2 emitter and its sink both lowered the bandwidth and were dropped.

16. Preamplifier input pair at 1.502 V
--------------------------------------

With the input 125 mV a side beyond mid-scale, the quad's signal devices reached 1.502 V of V_CE at ss_cold. The stage-1 load fell from 1 kohm to 850 ohm and the common drop rose from 100 to 170 ohm, so the collector level at balance is kept and the swing at the range ends is smaller (1.47 V at ss_cold, 0.28 V forward V_CB at ff_hot). The feedback resistors rose to 36 kohm to keep a DC gain of about 5.

17. Group-delay spread under mismatch
-------------------------------------

The first full run over 30 mismatch samples a corner (CI run of this landing, schematic) gave a spread of preamplifier group delay at 1 GHz of up to 5.95 ps at tt, 6.62 ps at ss_cold and 4.98 ps at ff_hot, against 5 ps. The spread without mismatch is 0.5 ps, so HBT area and sink mismatch dominate, beyond the 2.5 ps that the plan gave them. This is the first recorded attempt at the row, which stays pending. Three ss_cold samples also found no operating point (gmin, source and transient stepping all failed) and print no figure.

18. Simulator notes inside figure lines
---------------------------------------

Three linearity samples stopped with a missing trim decision, because ngspice's note 'Starting dynamic gmin stepping' landed inside a printed line (``sar_4_1 = -1Note: ...``). The bench now writes its figures to a file of their own, and a missing figure still fails the run.

19. Input termination at 64 ohm a side
--------------------------------------

The rppd termination of soar_l1, drawn as 4 x 0.72 um, simulates to 64 ohm at tt because its end resistance was left out, so the differential termination was 128 ohm. It is now 4 x 0.5 um, 49.9 ohm at tt.

20. Power-on reset released early
---------------------------------

On a VCC ramp soar_por released near 0.8 V, since with every device off the comparator nodes followed VCC through junction capacitance. The stage after the VCC comparator is now skewed toward its pull-down, with a small capacitor on its output. Its saturated copy transistor also held the output only to about VCC - 1.15 V, which a plain inverter read as high, so the output is now sensed by a PMOS referred to VCC with a current-source load.

21. Power-on reset lag and current
----------------------------------

The release trailed the ramp by 100 to 280 mV, from 8 um detector gates and a 37 fF node. Short gates and hysteresis on the comparator output itself brought it within the window at every corner. The current reached 1.96 uA at ff_hot against 2 uA, and every detector resistor was scaled by 1.25 to give 1.58 uA.

22. Level-2 clock 140 mV low
----------------------------

The first soar_clkbuf put the clock centre 140 mV below VCC - 2 VBE, from the low-side drop of its CML loads and the VBE of its high-current followers and rail diode. Each load is now a divider between vcc and the rail, and the rail diode is Nx = 8. The centre now lies within 12 mV of VCC - 2 VBE at every corner. The detector's reference HBT also reached 0.24 V forward V_CB at ss_cold with the clock held, and a lower common resistor (2.5 kohm) brought it to 0.12 V.

23. Co-simulated logic hung on a wide port
------------------------------------------

The first whole-converter run stalled at the start of the transient. The Icarus interface of ngspice 45 stores each port in one 32-bit word and hangs on a wider port (a counter of 33 bits hung where 32 ran). The wrapper now has one input bus and two output buses of 5 and 32 bits.

24. Whole-converter transient too slow
--------------------------------------

The first 20 ns of convert took 68 s. With XSPICE devices present ngspice cuts the truncation tolerance to 1, and the sparse solver was in use. KLU and the analog tolerance kept for the bridges (xtrtol = 7), with a largest step of 20 ps, brought it to 29 s.

25. No valid in the first whole-converter run
---------------------------------------------

valid never rose, because soar_por stayed asserted for the whole 412 ns run. Its detectors run at tenths of a microampere and release about 0.4 us after a 20 ns supply ramp (0.39 to 0.42 us over the three corners, soar_por alone), so the power-up count never started. This is harmless on silicon, where the supply ramp is far slower and the count adds 262 us, but the bench's time line was too short. pd is now released at 520 ns, and the sampling clock starts at 440 ns so that the quiet first part stays cheap.

26. Time step too small under KLU
---------------------------------

With KLU, the ss_cold run of convert stopped 17 ns after pd release with a time step too small at a stage-2 follower of channel 1's preamplifier, and the first pdcurrent run at ff_hot stopped the same way at an L1 follower. Both benches now use the sparse solver, which costs about a fifth more time than KLU on convert. The ss_cold run of convert still stops, 20 ns after pd release at a stage-2 follower of channel 4, so the stop is not the solver's. It stays open, with conversion, wake_up and output_swing at ss_cold in the pending list.

27. Code sweep short of channel 7
---------------------------------

With the termination at 50 ohm the input sweep reaches exactly +/-250 mV at the pins, and in four linearity samples channel 7 at code 31 lay beyond it (150 mV, a large positive offset and the trim's reach), so no transition was found and the sample gave no figure. Sweeps of +/-350 mV, and then +/-300 mV, at codes 0 and 31 found those transitions, but the bias cell lost its operating point at the negative end in ss_cold sample 18, since one side of the input then lies 150 mV below its common mode, beyond the input range. The sweeps stay at +/-250 mV, and a threshold beyond either end is now taken at the end, so the trim reach printed for that channel is a lower bound.

28. Group-delay spread with the 50 ohm termination
--------------------------------------------------

With the termination corrected, the spread of preamplifier group delay at 1 GHz over 30 samples rose to 7.17 ps at ss_cold, 6.36 ps at tt and 5.44 ps at ff_hot (CI run of this landing, schematic), against 5 ps. Its cause was not studied. The change was a correction of the termination, not an attempt at this row, so entry 17 stays its only recorded attempt, and the row stays pending.

29. Power-down current with the count still running
---------------------------------------------------

The first pdcurrent run read 131 uA, nearly all from VDD. Its initial condition set the output net of the count's done flop, which the flop's own slave latch overrode at the first step, so the power-up count kept clocking at 250 MHz. The netlister now names each flop after its output, and the bench sets the done flop's slave latch itself (net5 high, net2 low). The count then stays stopped, and the run reads 4.12 uA at ff_hot.

30. Whole converter stopped at ss_cold, attempts 2 to 4
-------------------------------------------------------

The ss_cold run of convert still stops with a time step too small (entry 26 was the first attempt). Every stop falls 8 to 22 ns after pd release, while the bias lines come up, and most fall 10 to 30 ps after a sampling-clock edge, at a preamplifier, latch or bias-cell HBT. The stop is the simulator's reaction to the analog circuit alone, because it came the same with the co-simulated logic replaced by fixed sources. All runs below are scratch copies of the signoff deck, each from the supply ramp.

- Attempt 2, solver settings under gear: a Newton limit of 50 and of 100 iterations, gmin of 1e-11, a shunt of 1e12 and of 1e11 ohm on every node, abstol of 1e-11 with vntol of 50 uV, a pivot ratio of 0.01 and of 0.1, and a largest step of 100 ps. Each run stopped between 529 and 555 ns. A reltol of 1e-3 reached 723 ns at ss_cold, but then stopped at tt too, at 804 ns.
- Attempt 3, trapezoidal integration: ss_cold ran through, with 0 code errors, valid 125.2 ns after pd release and a least line swing of 347.8 mV, but ff_hot then stopped at 533 ns in the bias cell.
- Attempt 4, the sampling clock as the sum of its first three odd harmonics, which has 35 ps edges and no corners: all three corners stopped near 528 ns, so the stop does not come from the breakpoints at the source's edges.

The converter cut down to channel 4 alone, with the bias cell, clock buffer, L1 and ladder and the logic as fixed sources, ran to 600 ns at ss_cold without a stop, and so did channels 1 to 4 and channels 4 to 7, while all seven stopped at 535 ns. The bench stays with gear, which runs at tt and ff_hot. The cause is still open. The next step is to add channels back to the four-channel circuit until the stop returns.

31. Frontend samples without an operating point at ss_cold
----------------------------------------------------------

In two of the 30 ss_cold mismatch draws (samples 16 and 18) the frontend bench finds no operating point. The sparse solver meets a singular matrix at a latch node (channel 1's master rail, channel 7's slave load), and every fallback fails, the transient operating point included, which ends with every node at NaN. The point itself is sound, because a DC sweep of the input reaches it with V_CE at most 1.46 V and forward V_CB at most 0.18 V, and nodesets taken from that sweep make the plain Newton solve converge at once onto the same point. Nodesets on part of the circuit, a pivot ratio of 0.01, KLU, more iterations, more gmin and source steps, node damping and a wider bias cascode each rescued one point but moved the failure to another input level or to another sample, so the bench is unchanged. A seeded operating point (a sweep through the seven threshold levels, then each AC from that level's node voltages) is the next step. Note also that every solve of this bench needs gmin stepping at every corner.

32. Mismatch runs of convert over their time-out
------------------------------------------------

In the CI run after entry 31 both mismatch runs of convert were still running after their 30 minutes, and gave no trim figure. Each of the five whole-converter runs took 20 to 30 minutes, depending on the load beside it. With a largest step of 20 ps the 440 ns before the sampling clock starts took about 22,000 time points, a third of the run, although nothing moves there but soar_por and the power-up count. The largest step is now 100 ps. Under the clock the steps stay near 10 ps, and a scratch run at tt gave the same figures as before (0 code errors, wake 125.2 ns, 172.3 mW, 355.7 mV, trim residual 0.027 LSB).

33. Bias settling at slow and hot
---------------------------------

At ss, 85 C and 3.135 V, a crossing outside the sign-off corners, the startup bench gave 28.04 ns of bias settling against 28 ns. The unit current is lowest there (41 uA), and the ladder taps settled last, from two slow tails: the 4 % overshoot of nbias decaying with about 5 ns, and the ladder's top mirror, whose 0.8 pF of PMOS gates hung on one unit of current. The mirror now takes two units on a PMOS diode of twice the width, which gives 26.5 ns there and 17.6 to 25.6 ns at the three corners and the other crossings (`signoff sim signoff/soar.toml startup --corner ss_cold --at temp=85`, schematic). A smaller damping capacitor on the reference's PMOS gate (55 fF in place of 0.15 pF) brought that crossing to 21.2 ns, but then convert stopped at ff_hot 12 ns after pd release with a time step too small at the reference's HBT, so the capacitor stays at 0.15 pF.

The two-unit mirror did not stand. With it and with soar_clkbuf without its power-down hold, convert stopped with a time step too small at 531 ns at ff_hot and at 547 ns at ss_cold, while the one-unit mirror ran through at all three corners with 0 code errors (ss_cold for the first time, valid 125.19 ns after pd release, least line swing 348.5 mV; scratch copies of `signoff sim signoff/soar.toml convert`, schematic). The mirror is back at one unit, and the crossing at ss, 85 C gives 28.04 ns again against 28 ns. Then the mirror's PMOS gates were shortened from 1 um to 0.5 um at the same W/L, a quarter of the gate area on the same one unit. That gave 27.34 ns at ss, 85 C and 21.5 to 22.4 ns at the three corners, with the ladder current unchanged (0.890 mA at tt), and convert ran through at all three corners with 0 code errors together with the preamplifier change of entry 39 (scratch copies of `signoff sim signoff/soar.toml startup` and `convert`, schematic).

34. Group-delay spread, attempt 2: the stage-2 Miller term
-----------------------------------------------------------

A sensitivity run on channel 4 alone at tt (schematic, each HBT's area raised by 10 %, one at a time, with the input moved back to balance) showed where the spread came from. Each stage-2 device added 0.72 ps of delay, each quad device 0.12 ps, the latch's master data pair 0.05 ps, and every other HBT less than 0.02 ps. A 1 % change of any sink's current moved the delay by at most 0.03 ps. The stage-2 pair's collector-base capacitance saw the stage's voltage gain of about 7 at the stage-1 collectors (850 ohm), so its area draw of 10 % sigma gave about 1 ps sigma of delay on its own. A cascode now holds each stage-2 collector one VBE below a base at 0.5 V under vcc, in place of the diode clamps. In the same run the channel's delay fell from 30.2 to 20.0 ps and the stage-2 term from 0.72 to 0.26 ps, which puts the estimated delay sigma near 0.5 ps. The faster stage 2 raised the stability bench's peaking to 2.5 dB, so the capacitors across the quad's degeneration fell from 12 fF to 2.4 fF, which gives 0.58 to 0.77 dB over the three corners. Without mismatch, frontend then gave 13.5 GHz at tt, 8.9 GHz at ss_cold and 11.7 GHz at ff_hot.

The cascode also removes the stage-2 V_CE fault at the supply and temperature crossings. The headroom bench without mismatch gave at most 1.453 V of V_CE and 0.295 V of forward V_CB over all twelve combinations of 0 and 85 C with 3.135 and 3.465 V at the three process corners, where the pair had reached 1.548 V before.

35. Whole-converter run time
----------------------------

convert took 17 CPU-minutes at tt and its mismatch runs about 26, against budgets of 10 and 8 (SOAR architecture, section 8). Four changes brought a run at tt to 605 s and at ff_hot to 588 s, with the figures unchanged at their printed precision. The sampling clock now starts 10 ns before pd release and clk_cal at 361 ns, since the clock buffer is unbiased in power-down and each clk_cal edge cost about 30 time points. The largest step rose to 1 ns for the quiet part. KLU replaced the sparse solver (20.1 against 24.3 ms a point). Each trim bit now leaves the co-simulated logic through one kit inverter, and each input line carries one as its load, in place of a buffer of 48 transistors. mismatch has its own deck without the sine and takes 537 s a sample, still 12 % over its budget. A truncation tolerance of 14 brought it near 8 minutes, but the same setting made convert at tt stop at 814.8 ns, so the tolerance stays at 7. Under the clock the runs still take 93 to 104 time points a nanosecond. The gates also moved the mismatch draw of every later device, so the two mismatch samples now give trim spreads of 9 and 15 steps in place of 14 and 10.

36. Static benches over their budgets
-------------------------------------

frontend was rebuilt as a command bench that trims every channel first, as soar_cal does, and then takes each channel's AC at its nominal threshold. It takes 30 to 46 CPU-seconds a run against 15. A linearity bench with decisions at the master latch and the reach about the untrimmed threshold was built beside it but not adopted: it took 30 s at tt and about 71 s a sample at ss_cold, against 18, and ss_cold samples 8 and 15 found no operating point for three of their five sweeps. The cost is the lone operating point of the whole bank, 312 to 414 Newton iterations under gmin stepping, or 1.2 to 1.5 s each, because every slave latch is bistable. These were tried at tt and none met the budget:

- Nodesets on all 1178 nodes converge in 12 iterations, but still cost 1.44 s, because ngspice rescans every equation for each nodeset. Smaller sets did not converge.
- One DC sweep paused for each trim change kept its solution across the change, but each return to the sweep's start fell back to gmin stepping (32.9 s a run).
- A quasi-static transient ramp found the thresholds within 0.06 mV in 3.2 s, but every change of code or cal mode stopped on a time step too small, unless backward Euler was used, which took 20 s.
- An operating point with the clock at zero differential puts every slave in a known state, but needed 3200 to 3900 iterations.

The benches need the bistable slave and the trim switching to stop sending the DC solver into gmin stepping, which is a change of bench structure still to be found. linearity kept its earlier form then; entry 42 gives what came of the next attempt.

37. Clock path in power-down
----------------------------

In power-down the level-2 clock floated one leakage VBE below vcc and put each latch's master clock device up to 0.65 V into forward V_BC at ss_cold. Two changes went into soar_clkbuf first. Its CML loads now return to the rail alone, not to a divider from vcc, and a long-gate NMOS on each output (1.2 to 1.9 uA) held the outputs about two VBE below vcc in power-down. The running clock is 117 mV lower than the ideal diode stack that the benches used before, and every bench that includes the static clock now gets it from soar_clkbuf. With both changes a scratch wake-up transient at ss_cold (bias, clock buffer and seven channels, schematic) showed the latch clock devices at 1.88 to 1.90 V of V_CE for about 0.4 ns, 5.5 ns after release, because the latch tails reached their running level before the collectors came down from near vcc.

The hold also made the whole converter crawl (entry 40), and it turned out not to be needed. Without it, and with the loads on the rail, the headroom bench's power-down case gave at most 0.033 V of forward V_CB at ss_cold. Channel 1's and channel 4's master clock devices stayed within 0.09 V from 100 ns, through power-down, to 15 ns after pd release, in convert at tt and ss_cold (scratch copies of the deck, schematic). The hold devices were removed, and soar_clkbuf has no pd input. The wake-up stress is still there without them. About 6 ns after release at ss_cold, channel 1's latch clock devices reach 1.62 to 1.63 V of V_CE and its master data pair 1.59 V, where the master data pair already reached 1.6 V before any change. This stays open and needs a change in soar_latch's wake-up.

38. Headroom bench time
-----------------------

headroom now steps both clock phases and the five input levels in one transient, stopping at each settled point for its junction table, and reads the droop currents at three of those points. It takes about 16 CPU-seconds at tt and 28 to 31 s at ss, 0 C, 3.465 V, against 30 s. The rest is the power-down operating point, which at ss_cold fails every stepping method and falls back to ngspice's transient operating point (15 to 19 s). Nodesets on the latch and bias nodes made that point fail outright, and a DC sweep of pd into power-down failed at its first point.

39. Peaking at fast and cold
----------------------------

In `make crossings` the stability bench gave 1.16 dB of peaking at ff, 0 C and 3.465 V against 1 dB, with the 2.4 fF capacitors across the quad's degeneration. In scratch runs 1.7 fF gave 1.04 dB, 1.1 fF gave 0.94 dB, and no capacitor gave 0.76 dB there, 0.41 dB at tt and 8.23 GHz of least bandwidth at ss_cold without mismatch. The capacitors are now gone. Without them the stability bench gave 0.28 to 0.41 dB at the three corners and at most 0.76 dB over the six crossings, frontend without mismatch 8.22 GHz at ss_cold, and convert 0 code errors at all three corners, each run about 15 % faster (scratch copies of `signoff sim`, schematic).

40. Whole converter crawling with the clock hold
------------------------------------------------

With the power-down hold of entry 37 in soar_clkbuf, no run of convert or mismatch finished within its 30-minute time-out in CI, at any corner. The first 25 ns of the supply ramp took 143 s for 689 time points, about 35 Newton iterations a point, while the deck without the hold ran to 600 ns in 208 s. The hold drawing its microamps through a long-gate NMOS, through eight series devices, or through a 630 kohm rhigh resistor and a small switch all crawled the same way, and a hold whose gate was tied low did not. So the cause is the microampere operating state of the clock followers and rail diode during the ramp, not one device's model. The hold was removed (entry 37).

41. clk_ok high before the detector is biased
---------------------------------------------

The convert deck reads clk_ok high 0.07 ns after pd release at tt, before the detector in soar_clkbuf is biased, because soar_c2c's output is no longer held at vss. soar_cal looks at clk_ok only after its 8-cycle count, and from 40 ns after release to valid clk_ok read at least 1.1998 V at tt, at ff_hot and in both mismatch samples, so no figure changed. The level in the first nanoseconds still says nothing about the clock, and a held clock right after release has not been run.

42. Static benches as one paused sweep
--------------------------------------

linearity and then frontend were rebuilt as one DC sweep of a counter source, with every input of the bank a table of the counter (the pins, each trim bit, the weights of fixed codes 16, 15, 0 and 31), pausing only after each SAR decision, which was read at the master latch. Without mismatch it ran: 27 CPU-seconds at tt and 33 at ss_cold for linearity with five sweeps, against 46 s for the earlier form with three, and 39.6 s for frontend against 43.1 s, with the same figures (scratch copies of `signoff sim --samples 0`, schematic). Three things were met on the way. After any alter, ngspice sets every device up again at each resume of a paused analysis, about 0.5 s, which a profile showed in the PSP model's setup. A trim bit moved from the last solution in steps of 0.3 V did not converge across the DAC's bit inverters and fell back to gmin stepping, while steps of 0.1 V converged. And the master's decision saturates within about 10 mV of its threshold, so a cubic through a 25 mV grid moved the thresholds by up to 2 mV against a 12.5 mV grid.

Under mismatch it did not stand. In the CI run of c17746e the point after a pause often fell back to gmin stepping, four to ten times a linearity run, and in linearity's tt sample 10 and frontend's ss_cold sample 2 that fallback found no operating point at all (gmin, source and transient stepping all failed). A Newton limit of 200, and apart from it a repeated point after each pause, each let the frontend sample run through, but with four or five fallbacks. Since a repeated point, with no input changed, also fell back, the cause lies in the device set-up at the resume rather than in the step of the input. The run was stopped, and both benches went back to their lone operating points, which every sample solved in the landed CI and again in the CI run of 7300bdb. linearity keeps its three sweeps and now reads each decision at the master latch with the master tracking, in the SAR and in the sweeps (DR25). Its untrimmed threshold is now the trimmed one less the trim code from zero trim (15.5) in the channel's mean step between codes 0 and 31, so an asymmetric DAC shows as a shorter reach one way (DR24); an exact zero-trim threshold would need sweeps at codes 15 and 16, and with them two more lone operating points.

43. Bench budgets, the lone operating point and the clocked transient
---------------------------------------------------------------------

frontend's twelve lone operating points (five for the SAR, one for each channel's AC) each start under gmin stepping, about 600 Newton iterations or 4.5 s each, and they are most of its run against its 15 s. The cause was looked for in scratch runs at tt: the bias cell, L1 and ladder alone converge by plain Newton in 82 iterations, while the same with soar_clkbuf, with or without the bank, needs gmin stepping, and nodesets on all nineteen nodes of soar_clkbuf did not change that. ngspice's noopac option, which would reuse an operating point, holds only for a linear circuit.

convert was profiled at tt with pauses in its transient (schematic). The first 361 ns took 10 s, the calibration clock alone from 361 to 510 ns 78 s, about 2 s a cycle, and the clocked part from 520 ns about 2.75 s a nanosecond, which makes about 860 s of its 1019 s. A relative tolerance of 1e-3 in convert alone, in place of the 1e-4 of every bench, ran about three times faster, but stopped with a time step too small at 527.8 ns at tt and ff_hot, at the clock buffer's CML output, and at 546.3 ns at ss_cold, at a stage-2 follower of channel 2's preamplifier, so the tolerance stays. convert (17 to 19 minutes a run with the preamplifier's degeneration capacitors, 11 to 14 minutes without them in the CI run of 7300bdb), mismatch (13.5 and then 10 minutes a sample), frontend and linearity stay over their budgets, and that CI run used 243.5 CPU-minutes against 130.

44. Input quad in forward V_CB with slow passives
-------------------------------------------------

In `make crossings` on this landing's circuits (schematic, without mismatch), the headroom bench at ff with slow rppd and MIM, 0 C and 3.465 V gave 0.3238 V of forward V_CB at channel 7's input-quad signal device (xpre_7.xqa2) with the input 1 LSB beyond the negative end of the range and the clock low, against the project's 0.3 V row. The same combination found no operating point in the run before, so this is its first figure. Its cause has not been traced. The slow passives are what it has beyond the fast-and-cold crossing, which gives 0.2968 V at the same device and is also the worst sign-off case. The case is listed and not yet mended.

45. The lone operating point, attempt 4
---------------------------------------

A profile of linearity at tt without mismatch (scratch copy of the deck from `signoff sim --samples 0`, schematic, 35 CPU-seconds) put 26 s in its eight lone operating points: five for the SAR and one at the start of each of its three sweeps, each about 800 Newton iterations under dynamic gmin stepping at about 4 ms an iteration, most of it in the devices' load. The 125 later points of each sweep took about 1.6 s. Four ways round the lone point were tried at tt, and none is adopted:

- Where plain Newton fails. The bias cell with L1 and the ladder already needs gmin stepping, and converges in 9 iterations with nodesets on the bias cell's eight nodes. Adding the channels, the preamplifiers then need nodesets on c1p and c1n, and soar_c2c on its mirror nodes, because every slave latch settles at its balanced point and soar_c2c with it. With those 92 nodesets, taken from the solved point, the bank converged in 13 iterations, 0.43 s against 3.3 s. The same values failed in tt sample 1, ss_cold sample 28 and ff_hot sample 18 (headers of the CI run of c57da05), and each fell back to gmin stepping, which with the nodesets took 4 to 14.6 s. Holding soar_c2c in power-down (pdl high) did not help either.
- One DC sweep of the trim code. Every trim bit was a function of one swept source, ramped between codes in 12 steps of 0.1 V, so that one sweep gives each channel's decision at all 32 codes for the SAR to be read from. At tt sample 1 nearly every change of code fell back to gmin stepping, with singular-matrix warnings at the latch rails and the preamplifier's clamp node: 24407 iterations and 140 s for the 32 codes, 164 s with 8 steps a code. With pdl high, or a Newton limit of 200 a point, codes 12 to 20 still fell back at every change.
- KLU in place of the sparse solver. It cut the time an iteration by about a quarter on one lone point, but the whole linearity deck with it ran 77 s against 46 s, printed only the last SAR decision (-185.5 mV in every channel) and failed every sweep's measure, with a singular matrix at a latch's driver tail.
- A transient in cal mode with two changes of code, each through a 1 ns edge. It ran through both without a time step too small, but took 1520 time points and 16 s for 15 ns.

With these and entries 36, 42 and 43, the static benches have four recorded attempts at their budgets. They stay over them; the CPU total of each CI run is given in its record.

46. Front-end bandwidth on the first drawn core
-----------------------------------------------

The first drawing of soar_core (seven slices of soar_l2 and soar_preamp, one L1 branch of 303 squares to each slice, l1p on Metal3 with l1n stacked above it on Metal4) is DRC clean and matches LVS. With its capacitance-only extraction in place of the schematic slices, frontend at tt without mismatch gave 3.85 GHz of least bandwidth against 9.98 GHz on the schematic and the specification's 5 GHz, and 71 ps of delay a channel against 32 ps (scratch copy of signoff/soar.toml with soar_core listed and its layout key). The gain at 5 GHz, relative to its DC value, fell from 0.91 to 0.78 at the L1 outputs and from 0.96 to 0.65 at the preamplifier's stage-1 collectors. The extraction puts 325 fF on l1p and 284 fF on l1n, where the schematic's wire load was 60 fF each, and 17 to 18 fF on each stage-1 collector, whose 850 ohm loads and feedback make them the most sensitive nodes. The slice delay spread of the drawn core stays small (0.38 ps at tt, 0.63 ps at ss_cold, against 1 ps). signoff/soar.toml keeps the schematic slices until a drawing meets the bandwidth.

The second drawing (attempt 2) took three changes at once. soar_l2's devices moved next to its inputs, so l1p and l1n run about 7 um in the cell in place of 70. The stage-1 collectors of soar_preamp became short risers under their pins, with 0.2 fF between them in place of 2 fF. The L1 lines became mirrored trees on TopMetal2 and TopMetal1, side by side, 140 squares to every slice, in place of the stacked branches. The extraction then gives 94 fF on l1p and 94 fF on l1n and 9.5 to 10.3 fF on each stage-1 collector, and the core is DRC clean and matches LVS. frontend without mismatch gave 5.72 GHz of least bandwidth at tt and 6.38 GHz at ff_hot, but 4.69 GHz at ss_cold against 5 GHz, with about 63 ps of delay a channel at ss_cold against 32 ps on the schematic at tt (scratch copy of signoff/soar.toml as before). The rest of the stage-1 collector wiring, a riser of about 56 um from the quad below the vss rail to the top edge, is the next change: the quad, the stage-2 bases, the loads and the feedback ends all next to the top edge.

47. Whole converter at ss_cold with soar_core in soar_adc
---------------------------------------------------------

cir/soar_core.spice holds the fourteen slice blocks of soar_adc in one subcircuit, with the same devices and connections. In soar_adc in their place, convert at tt and mismatch at both samples ran through, with every tt figure of convert unchanged (scratch copies of `signoff sim`, schematic). In the CI run of c0aca5b, convert at ss_cold stopped with a time step too small at 570.8 ns, at the stage-2 follower xpre_2.xqfp, where the run before had passed with the blocks listed one by one. Only the order of the devices in the flattened netlist differs, which points at the solver's path rather than the circuit, as in the stop at 546.3 ns at the same kind of device with a looser tolerance (entry 43), but the cause is not traced yet. soar_adc keeps its fourteen instances, and the static benches' bank, the core's own bench and the layout use soar_core.

48. First layout checks of the slice cells
------------------------------------------

Three faults were met while soar_l2, soar_preamp and the core's routes were first drawn, each found by the check named and mended before the parts were committed. In soar_l2 the MOS guard rings were drawn with full metal, which joined calb to vcc and nbias to vss, and LVS failed. The generator now draws them without it (full_metal 0), and each ring leaves out the side where its gate connection leaves the device. Magic writes rppd without EXTBlock (111/0), so LVS saw no resistors, and layout/kit.py now adds the layer over every rppd body and head after the GDS is written. The via under TopVia1 drawn as wide as its wire left too little TopMetal1 around the cut and gave 84 TV1.d errors in the kit's DRC deck on the core's L1 via stacks, and it is now drawn 0.4 um inside the wire.

49. Model bench cost and its latch fixture
------------------------------------------

The model bench (scripts/model.tcl) takes its parameters from the bank in one ngspice run: the SAR by five lone operating points in cal mode, the tap pairs at the last of them, then four DC sweeps of the pins (codes held, codes held with the half step on, codes 8 and 24 for the DAC's slope), seven AC analyses with each channel at its trimmed threshold, and one noise analysis of channel 4. That is 17 lone operating points, and the run took 64 s at tt without mismatch (`signoff sim --samples 0`, schematic), against the 30 s a run of SOAR architecture, section 8. About 24 s went to the SAR, 5 s to each sweep and 3 s to each AC.

Attempt 1 to cut the lone points, not adopted: one DC sweep of a step source carried every state, with each trim bit, cal, cald and the input as B-source functions of the step (cal mode at codes 0 to 31, then the four searches, with ramps of eight points between them). At tt without mismatch the cal-mode part alone took 89 s, because nearly every change of code fell back to gmin stepping, and the whole sweep 193 s. With a Newton limit of 300 a point (itl2) it took longer. This agrees with the trim-code sweep of entry 45. The budget of the model bench stays unmet with this one recorded attempt.

The regeneration limit comes from the latch bench's own fixture (preamplifier, latch and clock, without trim) as the least input of 4.8, 1.6, 0.53 and 0.18 mV that the master resolves to the new sign within the half period after seven cycles of the other sign. Without mismatch at tt, 0.8 mV of a first ladder resolved and 0.4 mV did not, so the latch keeps its former decision below about half a millivolt. Under mismatch the fixture's own offset exceeded every level of the first ladder (0.2 to 1.6 mV) in 6 of 10 samples at ss_cold and ff_hot, and the bench stopped. The ladder now reaches 4.8 mV, and where no level resolves the largest is taken, which overstates the window. With a wide window the model's SAR held its former decisions and found codes one step away from the bank's, giving up to 0.15 LSB of disagreement, so the model's SAR and static search now run with the window closed, as the transistor search runs at DC, and the window acts in the sine runs only. The noise estimate from .noise (output noise of channel 4 from 0.1 to 100 GHz over its gain) is 1.6 to 2.2 mV rms at the pins in those runs, against the 0.7 mV of SOAR architecture, section 5.

50. Model bench sample 8
------------------------

In the CI run of b441b00 the model bench stopped in sample 8 at tt and at ss_cold. Channel 2's AC, taken with the pins at its trimmed threshold, gave 4.8 ps of group delay at 1 GHz and 19.5 GHz of bandwidth, less delay than a single pole of that bandwidth, so the model refused its parameters. The other 28 runs gave 2.66 to 3.01 bit of ENOB and at most 0.078 LSB of disagreement. The cause is not traced yet: the trimmed threshold that sets the AC's input level is the one measured in the same run, so the channel may sit off balance there, as untrimmed channels did in DR20 of the SOAR design review. The rows stay pending until it is mended.
