SOAR datasheet
==============

3-bit, 2 GS/s flash ADC hard macro in IHP SG13G2

1. Description
--------------

SOAR is a 3-bit flash ADC that converts at 2 GS/s, built as a hard macro in IHP SG13G2 for the burst receiver of a direct-sampling radio. At every power-up it trims the offset of each of its seven comparators by a successive-approximation search, and it is designed to flag its codes valid within 150 ns of power-down release. The analog core runs from VCC (3.3 V) and the calibration logic from VDD (1.2 V), on one common ground (VSS).

The input is terminated in 100 ohm and buffered by one shared pair of npn13G2 emitter followers (L1). Every channel has its own second-level followers for the signal (L2S, behind the calibration switches) and for its pair of ladder taps (L2T). A double-differential Cherry-Hooper preamplifier compares the two, and a 5-bit trim DAC injects its current into the first stage. A clocked ECL master-slave latch then drives one CML thermometer line off the macro and a CML-to-CMOS converter for the calibration logic (soar_cal).

.. code-block:: text

    vinp/vinn --[100R]--> L1 (shared) --+--> L2S_k --[cal switch]--+
                                        |                          +--> PRE_k --> LATCH_k --+--> dp/dn[k]
    ladder taps tap_k, tap_8-k --------------> L2T_k -------------+       ^        ^        +--> C2C_k --> dec[k]
                                                                      TRIM_k    clock buffer
    bias cell, start-up, wake-up drive --> every sink
    soar_cal (250 MHz): pd or por, clk_ok, dec[6:0] -> cal, trim[34:0], valid

Channel k (1 to 7) has its threshold at (k - 4) x 50 mV differential. Its reference pair is (tap_k, tap_8-k) on one ladder of eight 25 mV rppd segments, so the base-current bow of the ladder is common-mode to every pair.

2. Ports and levels
-------------------

The macro has the ports listed below.

.. list-table:: Ports
   :header-rows: 1
   :widths: 16 10 30 44

   * - Port
     - Direction
     - Level
     - Function
   * - vinp, vinn
     - input
     - common mode at vcm
     - Analog input, 400 mV differential full scale, 100 ohm termination on the macro
   * - vcm
     - output
     - about 0.1 V below VCC plus the drop of the L1 base currents in 500 ohm
     - Centre tap of the termination, for a DC-coupled driver
   * - clkp, clkn
     - input
     - CML, DC-coupled, at least 400 mV peak-to-peak differential at the pins, each line centred near VCC - 0.2 V
     - 2 GHz sampling clock, 100 ohm termination on the macro. The termination has no bias of its own.
   * - dp[6:0], dn[6:0]
     - output
     - CML, at least 250 mV a line into 150 fF, unterminated
     - Thermometer code, bit k-1 high when the input is above transition k
   * - clk_cal
     - input
     - CMOS, VDD
     - 250 MHz calibration clock
   * - pd
     - input
     - CMOS, VDD
     - Power-down, active high. Its release starts calibration.
   * - valid
     - output
     - CMOS, VDD
     - Trim codes found, thermometer outputs valid
   * - vcc, vdd, vss
     - supply
     - 3.3 V, 1.2 V, 0 V
     - Analog supply, logic supply, common ground

A DC-coupled driver must take its common mode from vcm, or be off or at high impedance while pd is high. A driver that holds its own common mode in power-down draws current from vcc through the termination.

The thermometer lines are meant for an on-chip receiver with a high input impedance placed beside the macro. Each line drives at most 150 fF of wire and receiver input without termination, with its common mode within 0.4 V of VCC. A 100 ohm termination is not supported, because it would need about 2.5 mA a pair for the same swing.

3. Operating conditions
-----------------------

The macro is specified over the conditions in the table below. The sign-off corners are tt (3.3 V, 27 C), ss_cold (3.135 V, 0 C) and ff_hot (3.465 V, 85 C).

.. list-table:: Operating conditions
   :header-rows: 1
   :widths: 44 12 12 12 20

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Analog supply VCC
     - 3.135
     - 3.3
     - 3.465
     - V
   * - Logic supply VDD
     -
     - 1.2
     -
     - V
   * - Temperature
     - 0
     -
     - 85
     - C
   * - VCC ramp from 2.7 V to 3.135 V
     -
     -
     - 200
     - us
   * - Input common mode
     -
     - vcm
     -
     - V
   * - Input full scale, differential
     - -200
     -
     - 200
     - mV
   * - LSB
     -
     - 50
     -
     - mV
   * - Sampling clock
     -
     - 2
     -
     - GHz
   * - Sampling clock at the pins, peak-to-peak differential
     - 400
     -
     -
     - mV
   * - Calibration clock clk_cal
     -
     - 250
     -
     - MHz

VDD must be up by the time VCC reaches 3.135 V. clk_cal must run from power-up, because the power-up count described in section 4 runs from it. The 2 GHz sampling clock must run before pd is released, since the search waits for clk_ok from the clock's amplitude detector. The clock must be DC-coupled, because its driver sets the common mode of the clock followers. A smaller clock can leave clk_ok low at 85 C, so that the calibration never starts.

The benches drive the input from a fixed common mode of VCC - 0.1 V through 50 ohm, not from vcm, so no figure of section 7 is taken at vcm's own level.

4. Wake-up sequence
-------------------

soar_cal runs from clk_cal (4 ns). Its reset is pd ORed with soar_por, so a supply ramp with pd held low also starts a calibration. soar_por can release with VCC as low as 2.7 V, where the preamplifier sinks have no headroom, so after that release the logic counts 2^16 clk_cal cycles (262 us) before it calibrates. The counter is reset by soar_por alone and stops its own clock at the end of the count. A release of pd during the count waits for the rest of it, and a later release of pd does not wait at all. Power-down current is stated after the count.

clk_cal is stopped at the pin by one static gate driven by the raw pd, ahead of every flop, so no flop switches in power-down. dec[6:0] and clk_ok pass two-flop synchronisers. In power-down every soar_c2c output is held at VSS, so no logic input floats.

The sequence from pd release is budgeted as follows.

.. list-table:: Wake-up budget
   :header-rows: 1
   :widths: 70 15 15

   * - Step
     - Cycles
     - ns
   * - Reset release synchronised, cal asserted, bias wake-up drive on
     - 2
     - 8
   * - Count while the bias lines and the ladder settle within 1 %
     - 8
     - 32
   * - Five SAR bits of 4 cycles each (set, settle, two synchroniser stages), all channels in parallel, started only with clk_ok
     - 20
     - 80
   * - Release cal, let the signal followers settle
     - 2
     - 8
   * - Assert valid
     - 1
     - 4
   * - Total
     - 33
     - 132

With one clock period for the phase of pd, this leaves 14 ns to the 150 ns limit. Without clk_ok the search waits and valid stays low. If clk_ok falls during the search, the search starts again. The measured wake-up time is the wake_up row of section 7.

5. Trim and decision buses
--------------------------

The calibration logic takes its decisions and drives its trim codes on the buses below, packed by channel with channel 1 at the lowest threshold.

.. list-table:: Calibration buses
   :header-rows: 1
   :widths: 18 40 42

   * - Signal
     - Channel k (1 to 7)
     - Meaning
   * - dec[k-1]
     - from soar_c2c of channel k
     - 1 when the input is above the channel's threshold
   * - trim[5k-1:5k-5]
     - to soar_trimdac of channel k, bit 5k-1 the most significant
     - a higher code moves the threshold up

In cal mode a channel sees its own taps on both inputs, so dec[k-1] = 1 means that its threshold sits too low. Each step of the search sets the next bit, waits, and keeps the bit while dec[k-1] is still 1. The trim DAC covers 32 codes of about 3.2 mV each, symmetric about zero, and a half step that is on only in cal mode centres the residual on zero.

6. Supply currents
------------------

The supply current of each block at tt is given below. The figures of soar_bias and soar_ladder come from the startup bench in the CI run of commit fc35f71, and the others from a convert transient at tt of an earlier landing, before the ladder mirror and the preamplifier's degeneration changed. Neither change moves a supply current.

.. list-table:: Block currents at tt
   :header-rows: 1
   :widths: 18 62 20

   * - Cell
     - Function
     - mA at tt
   * - soar_l1
     - 100 ohm termination, vcm generator, shared L1 followers
     - 4.05
   * - soar_l2
     - signal followers behind bootstrapped cal switches, tap followers, rail diode
     - 1.78 a channel
   * - soar_preamp
     - double-differential Cherry-Hooper with emitter-follower feedback
     - 2.61 a channel
   * - soar_trimdac
     - 5-bit symmetric current steering with a cal-mode half step
     - 0.09 a channel
   * - soar_latch
     - ECL master-slave latch and 600 ohm line driver
     - 1.39 a channel
   * - soar_c2c
     - CML-to-CMOS converter, output at VSS in power-down
     - 0.07 a channel
   * - soar_ladder
     - rppd ladder of 25 mV segments on a replica of L1
     - 0.89
   * - soar_bias
     - VBE/R reference, start-up and nbias line driver
     - 0.79
   * - soar_clkbuf
     - clock termination, CML buffer, level-2 followers, AC-coupled clk_ok detector
     - 5.03 with the latches' clock current
   * - soar_por
     - VCC and VDD detectors from delta-VBE pairs, with hysteresis
     - 0.0012
   * - soar_lvlshift
     - VDD-to-VCC level shifter with output buffers, for pd and cal
     - leakage only
   * - soar_cal
     - calibration logic in kit standard cells
     -

Active power and power-down current as signed off are the active_power and power_down_current rows of section 7.

7. Performance
--------------

Every figure in this section comes from the schematic, that is kit transistor netlists with estimated wire loads, unless the View column says otherwise. HBT self-heating is off in every schematic block. Rows with the view model come from the real-number model of section 8, whose decision noise is an estimate from .noise at the latch input. Rows with the view RTL come from the calibration logic's own testbenches in Icarus, and rows with the view routed netlist from the logic's flow of section 9.

In the whole-converter bench (convert), the logic's power-up count is shortened to 16 cycles, because 262 us is beyond a transient of the whole circuit, and the full count is run by the logic's own Icarus test. The active power of that bench does not contain the power of the co-simulated logic. The power-down current is taken with both clocks running and the whole of soar_cal as kit standard cells in transistors. It holds only for an input drive as section 2 gives it, from vcm or off while pd is high. The bench's own driver is referenced to vcc, so the current that it draws through the termination does not pass the measured supply and is not in the figure.

A row's figure is its worst over the corners it is held at, and over the mismatch samples where the row has them. Stretch rows are reported and gate nothing. A row that is not met is pending with the reason given in its Status column.

.. include:: datasheet_tables.rst

8. Real-number model
--------------------

rtl/soar_model.sv is a real-number model of the macro for the chip's own simulations. It takes vin as a real differential voltage, the sampling clock, clk_cal and pd, and it drives the thermometer outputs and valid. It contains soar_cal itself. Each channel has a threshold (its ladder level plus its offset, less the level of its trim DAC for the code), a one-pole response and a pure delay that together give its bandwidth and group delay at 1 GHz, a decision at the sampling edge with Gaussian noise, and a regeneration limit. In cal mode a channel compares its offset with its trim level, as the transistors do.

The parameters are read from a file that the model bench (scripts/model.tcl) writes at each corner and sample, from simulations of the transistor blocks in the same run: the codes that the bank's own SAR finds in cal mode, the tap pairs that it compares there, the thresholds of every channel with those codes held, with the half step on and at codes 8 and 24, the AC response of each channel at its trimmed threshold, and the regeneration of one latch on the latch bench's fixture. The model's DAC is two lines, codes 0 to 15 and 16 to 31, through the trimmed threshold and the two others, so the model meets the transistors at the trimmed code. The noise is the output noise of channel 4 from .noise, referred to the pins, which is an estimate. The bench then runs the model in Icarus with soar_cal's own search and prints three figures, listed below.

.. list-table:: Model figures
   :header-rows: 1
   :widths: 24 76

   * - Row
     - Figure
   * - model_enob
     - ENOB of a coherent 0.97 GHz sine at 2 GS/s over 1024 samples, by a sine fit at the known frequency
   * - model_enob_3gs
     - the same at 3 GS/s, a stretch row
   * - model_agreement
     - largest difference between the trimmed transitions of the model and those of a static search on the transistors in the same run, each with the codes that its own search found, with the model's noise off

The figures of these rows are in section 7.

9. Calibration logic flow
-------------------------

soar_cal is placed and routed by the kit's stock OpenROAD flow for ihp-sg13g2 from flow/config.mk and flow/soar_cal.sdc, run by scripts/flow.tcl. clk_cal is constrained at 4 ns. Each of the two corners below is timed in its own session with its own Liberty, with a 5 % derate on cell and net delays, and the flow bench prints the worse setup and hold slack of the two and the number of routing violations.

.. list-table:: Timing corners of the logic
   :header-rows: 1
   :widths: 20 80

   * - Corner
     - Liberty
   * - slow
     - sg13g2_stdcell_slow_1p08V_125C
   * - fast
     - sg13g2_stdcell_fast_1p32V_m40C

The slack and violation figures are the logic_setup_slack, logic_hold_slack and logic_route_violations rows of section 7.

10. Plots
---------

The plots below are made by ``make datasheet-plots`` from the same run as the tables of section 7 (|run|). Each plot also names the run folder of its bench in its title. All are from the schematic at tt except the model spectrum, which comes from the model, and the layout picture.

.. figure:: frontend_response.png

   Gain and group delay of the seven trimmed channels from a 50 ohm source to the preamplifier outputs, frontend bench at tt (schematic).

.. figure:: transitions.png

   Trimmed transitions against the end-point line through transitions 1 and 7, linearity bench at tt, every run folder of the bench at tt (schematic).

.. figure:: wakeup.png

   Differential thermometer lines from pd release to valid, whole-converter bench at tt (schematic, logic co-simulated with its power-up count shortened).

.. figure:: model_spectrum.png

   Output spectrum of the real-number model, 1024 codes of a 0.97 GHz sine at 2 GS/s from the model bench at tt (model).

.. figure:: soar_core.png

   soar_core, the seven channel slices as drawn, from build/layout/soar_core.gds by ``make layout-png`` (layout).

11. Open items
--------------

Every row that is not met stands in section 7 with its reason. Besides those rows, the items below are open.

.. list-table:: Open items
   :header-rows: 1
   :widths: 24 76

   * - Item
     - State
   * - extracted core
     - The converter's benches simulate the schematic slices, so the bandwidth row, which the specification asks for on extracted transistors, is pending. With the extracted core the front end gave 5.72 GHz of least bandwidth at tt but 4.69 GHz at ss_cold, against 5 GHz, in scratch runs without mismatch. The extracted core also misses the row at ss, 85 C and 3.135 V, by more than at ss_cold, in a run outside sign-off.
   * - core_gd_nominal_ps
     - The row of the drawn core is judged on its schematic item, because the core's sign-off configuration still lists the schematic cells around the core in its library. The bench itself simulates the extracted soar_core.
