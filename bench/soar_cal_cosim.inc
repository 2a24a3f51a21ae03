* ---------------------------------------------------------------------------
* soar_cal_cosim.inc    calibration logic co-simulated behind kit cells
* ---------------------------------------------------------------------------
* The logic runs in Icarus through d_cosim, behind kit gates as transistors.
* The power-up count is built shortened to 16 cycles (make
* build/soar_cal_cosim.vvp), because 262 us is beyond a transient of the
* whole converter. The full count is run by the logic's own Icarus test.
.subckt soar_cal clk_cal pd por clk_ok dec0 dec1 dec2 dec3 dec4 dec5 dec6 cal
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14 trim15 trim16 trim17 trim18 trim19 trim20 trim21 trim22 trim23 trim24 trim25 trim26 trim27 trim28 trim29 trim30 trim31 trim32 trim33 trim34
+ valid vdd vss

* Input loads. The bridge reads each line itself, and the inverter gives it
* the gate load of the logic.
Xi_clk_cal l_clk_cal clk_cal vdd vss sg13g2_inv_1
Xi_pd l_pd pd vdd vss sg13g2_inv_1
Xi_por l_por por vdd vss sg13g2_inv_1
Xi_clk_ok l_clk_ok clk_ok vdd vss sg13g2_inv_1
Xi_dec0 l_dec0 dec0 vdd vss sg13g2_inv_1
Xi_dec1 l_dec1 dec1 vdd vss sg13g2_inv_1
Xi_dec2 l_dec2 dec2 vdd vss sg13g2_inv_1
Xi_dec3 l_dec3 dec3 vdd vss sg13g2_inv_1
Xi_dec4 l_dec4 dec4 vdd vss sg13g2_inv_1
Xi_dec5 l_dec5 dec5 vdd vss sg13g2_inv_1
Xi_dec6 l_dec6 dec6 vdd vss sg13g2_inv_1

* bridges and logic
* Vectors go most significant first: {dec[6:0], clk_ok, por, pd, clk_cal} and
* {valid, cal, trim[34:0]}.
Ain [dec6 dec5 dec4 dec3 dec2 dec1 dec0 clk_ok por pd clk_cal]
+ [d_dec6 d_dec5 d_dec4 d_dec3 d_dec2 d_dec1 d_dec0 d_clk_ok d_por d_pd d_clk_cal] soar_cal_in
Alogic [d_dec6 d_dec5 d_dec4 d_dec3 d_dec2 d_dec1 d_dec0 d_clk_ok d_por d_pd d_clk_cal]
+ [q_valid q_cal q_trim34 q_trim33 q_trim32 q_trim31 q_trim30 q_trim29 q_trim28 q_trim27 q_trim26 q_trim25 q_trim24 q_trim23 q_trim22 q_trim21 q_trim20 q_trim19 q_trim18 q_trim17 q_trim16 q_trim15 q_trim14 q_trim13 q_trim12 q_trim11 q_trim10 q_trim9 q_trim8 q_trim7 q_trim6 q_trim5 q_trim4 q_trim3 q_trim2 q_trim1 q_trim0] soar_cal_logic
Aout [q_valid q_cal] [a_valid a_cal] soar_cal_out
Atrim [q_trim34 q_trim33 q_trim32 q_trim31 q_trim30 q_trim29 q_trim28 q_trim27 q_trim26 q_trim25 q_trim24 q_trim23 q_trim22 q_trim21 q_trim20 q_trim19 q_trim18 q_trim17 q_trim16 q_trim15 q_trim14 q_trim13 q_trim12 q_trim11 q_trim10 q_trim9 q_trim8 q_trim7 q_trim6 q_trim5 q_trim4 q_trim3 q_trim2 q_trim1 q_trim0]
+ [b_trim34 b_trim33 b_trim32 b_trim31 b_trim30 b_trim29 b_trim28 b_trim27 b_trim26 b_trim25 b_trim24 b_trim23 b_trim22 b_trim21 b_trim20 b_trim19 b_trim18 b_trim17 b_trim16 b_trim15 b_trim14 b_trim13 b_trim12 b_trim11 b_trim10 b_trim9 b_trim8 b_trim7 b_trim6 b_trim5 b_trim4 b_trim3 b_trim2 b_trim1 b_trim0] soar_cal_out_inverted

* Output gates. Each trim bit leaves through an inverter from an inverting
* bridge, the output stage of sg13g2_buf_1 at half its transistors, which
* shortens the run by more than a tenth.
Xo_valid valid a_valid vdd vss sg13g2_buf_1
Xo_cal cal a_cal vdd vss sg13g2_buf_1
Xo_trim0 trim0 b_trim0 vdd vss sg13g2_inv_1
Xo_trim1 trim1 b_trim1 vdd vss sg13g2_inv_1
Xo_trim2 trim2 b_trim2 vdd vss sg13g2_inv_1
Xo_trim3 trim3 b_trim3 vdd vss sg13g2_inv_1
Xo_trim4 trim4 b_trim4 vdd vss sg13g2_inv_1
Xo_trim5 trim5 b_trim5 vdd vss sg13g2_inv_1
Xo_trim6 trim6 b_trim6 vdd vss sg13g2_inv_1
Xo_trim7 trim7 b_trim7 vdd vss sg13g2_inv_1
Xo_trim8 trim8 b_trim8 vdd vss sg13g2_inv_1
Xo_trim9 trim9 b_trim9 vdd vss sg13g2_inv_1
Xo_trim10 trim10 b_trim10 vdd vss sg13g2_inv_1
Xo_trim11 trim11 b_trim11 vdd vss sg13g2_inv_1
Xo_trim12 trim12 b_trim12 vdd vss sg13g2_inv_1
Xo_trim13 trim13 b_trim13 vdd vss sg13g2_inv_1
Xo_trim14 trim14 b_trim14 vdd vss sg13g2_inv_1
Xo_trim15 trim15 b_trim15 vdd vss sg13g2_inv_1
Xo_trim16 trim16 b_trim16 vdd vss sg13g2_inv_1
Xo_trim17 trim17 b_trim17 vdd vss sg13g2_inv_1
Xo_trim18 trim18 b_trim18 vdd vss sg13g2_inv_1
Xo_trim19 trim19 b_trim19 vdd vss sg13g2_inv_1
Xo_trim20 trim20 b_trim20 vdd vss sg13g2_inv_1
Xo_trim21 trim21 b_trim21 vdd vss sg13g2_inv_1
Xo_trim22 trim22 b_trim22 vdd vss sg13g2_inv_1
Xo_trim23 trim23 b_trim23 vdd vss sg13g2_inv_1
Xo_trim24 trim24 b_trim24 vdd vss sg13g2_inv_1
Xo_trim25 trim25 b_trim25 vdd vss sg13g2_inv_1
Xo_trim26 trim26 b_trim26 vdd vss sg13g2_inv_1
Xo_trim27 trim27 b_trim27 vdd vss sg13g2_inv_1
Xo_trim28 trim28 b_trim28 vdd vss sg13g2_inv_1
Xo_trim29 trim29 b_trim29 vdd vss sg13g2_inv_1
Xo_trim30 trim30 b_trim30 vdd vss sg13g2_inv_1
Xo_trim31 trim31 b_trim31 vdd vss sg13g2_inv_1
Xo_trim32 trim32 b_trim32 vdd vss sg13g2_inv_1
Xo_trim33 trim33 b_trim33 vdd vss sg13g2_inv_1
Xo_trim34 trim34 b_trim34 vdd vss sg13g2_inv_1

.model soar_cal_in           adc_bridge in_low=0.6  in_high=0.6 rise_delay=10p fall_delay=10p
.model soar_cal_out          dac_bridge out_low=0   out_high=1.2 t_rise=80p t_fall=80p
.model soar_cal_out_inverted dac_bridge out_low=1.2 out_high=0   t_rise=80p t_fall=80p
.ends soar_cal
