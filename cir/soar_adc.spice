* ---------------------------------------------------------------------------
* soar_adc.spice    SOAR converter top level, blocks only
* ---------------------------------------------------------------------------
* The calibration logic is the subcircuit soar_cal, whose view the bench
* supplies: co-simulated logic behind kit cells, or the synthesised netlist.
.subckt soar_adc vinp vinn vcm clkp clkn dp0 dp1 dp2 dp3 dp4 dp5 dp6
+ dn0 dn1 dn2 dn3 dn4 dn5 dn6 clk_cal pd valid vcc vdd vss

* power-on reset and power-down
Xpor    por vdd vcc vss soar_por
Xlvpd   pd pdh pdhb vdd vcc vss soar_lvlshift
Xbias   pdh pdhb nbias vcc vss soar_bias

* input, ladder and clock
Xl1     vinp vinn vcm l1p l1n vcc vss nbias soar_l1
Xladder vcm t0 t1 t2 t3 t4 t5 t6 t7 t8 vcc vss nbias soar_ladder
Xclock  clkp clkn lclkp lclkn okp okn vcc vss nbias soar_clkbuf
Xok     okp okn pd clk_ok vdd vcc vss nbias soar_c2c

* calibration logic
Xcal    clk_cal pd por clk_ok dec0 dec1 dec2 dec3 dec4 dec5 dec6 cal
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14 trim15 trim16 trim17 trim18 trim19 trim20 trim21 trim22 trim23 trim24 trim25 trim26 trim27 trim28 trim29 trim30 trim31 trim32 trim33 trim34
+ valid vdd vss soar_cal
Xlvcal  cal calh calhb vdd vcc vss soar_lvlshift

* channel 1, threshold -150 mV
Xl2_1   l1p l1n t1 t7 calh calhb sp1 sn1 tp1 tn1 vcc vss nbias soar_l2
Xpre_1  sp1 sn1 tp1 tn1 c1p1 c1n1 op1 on1 vcc vss nbias soar_preamp
Xtrim_1 trim4 trim3 trim2 trim1 trim0 cal c1p1 c1n1 vdd vcc vss nbias soar_trimdac
Xlat_1  op1 on1 lclkp lclkn dp0 dn0 qp1 qn1 vcc vss nbias soar_latch
Xc2c_1  qp1 qn1 pd dec0 vdd vcc vss nbias soar_c2c

* channel 2, threshold -100 mV
Xl2_2   l1p l1n t2 t6 calh calhb sp2 sn2 tp2 tn2 vcc vss nbias soar_l2
Xpre_2  sp2 sn2 tp2 tn2 c1p2 c1n2 op2 on2 vcc vss nbias soar_preamp
Xtrim_2 trim9 trim8 trim7 trim6 trim5 cal c1p2 c1n2 vdd vcc vss nbias soar_trimdac
Xlat_2  op2 on2 lclkp lclkn dp1 dn1 qp2 qn2 vcc vss nbias soar_latch
Xc2c_2  qp2 qn2 pd dec1 vdd vcc vss nbias soar_c2c

* channel 3, threshold -50 mV
Xl2_3   l1p l1n t3 t5 calh calhb sp3 sn3 tp3 tn3 vcc vss nbias soar_l2
Xpre_3  sp3 sn3 tp3 tn3 c1p3 c1n3 op3 on3 vcc vss nbias soar_preamp
Xtrim_3 trim14 trim13 trim12 trim11 trim10 cal c1p3 c1n3 vdd vcc vss nbias soar_trimdac
Xlat_3  op3 on3 lclkp lclkn dp2 dn2 qp3 qn3 vcc vss nbias soar_latch
Xc2c_3  qp3 qn3 pd dec2 vdd vcc vss nbias soar_c2c

* channel 4, threshold +0 mV
Xl2_4   l1p l1n t4 t4 calh calhb sp4 sn4 tp4 tn4 vcc vss nbias soar_l2
Xpre_4  sp4 sn4 tp4 tn4 c1p4 c1n4 op4 on4 vcc vss nbias soar_preamp
Xtrim_4 trim19 trim18 trim17 trim16 trim15 cal c1p4 c1n4 vdd vcc vss nbias soar_trimdac
Xlat_4  op4 on4 lclkp lclkn dp3 dn3 qp4 qn4 vcc vss nbias soar_latch
Xc2c_4  qp4 qn4 pd dec3 vdd vcc vss nbias soar_c2c

* channel 5, threshold +50 mV
Xl2_5   l1p l1n t5 t3 calh calhb sp5 sn5 tp5 tn5 vcc vss nbias soar_l2
Xpre_5  sp5 sn5 tp5 tn5 c1p5 c1n5 op5 on5 vcc vss nbias soar_preamp
Xtrim_5 trim24 trim23 trim22 trim21 trim20 cal c1p5 c1n5 vdd vcc vss nbias soar_trimdac
Xlat_5  op5 on5 lclkp lclkn dp4 dn4 qp5 qn5 vcc vss nbias soar_latch
Xc2c_5  qp5 qn5 pd dec4 vdd vcc vss nbias soar_c2c

* channel 6, threshold +100 mV
Xl2_6   l1p l1n t6 t2 calh calhb sp6 sn6 tp6 tn6 vcc vss nbias soar_l2
Xpre_6  sp6 sn6 tp6 tn6 c1p6 c1n6 op6 on6 vcc vss nbias soar_preamp
Xtrim_6 trim29 trim28 trim27 trim26 trim25 cal c1p6 c1n6 vdd vcc vss nbias soar_trimdac
Xlat_6  op6 on6 lclkp lclkn dp5 dn5 qp6 qn6 vcc vss nbias soar_latch
Xc2c_6  qp6 qn6 pd dec5 vdd vcc vss nbias soar_c2c

* channel 7, threshold +150 mV
Xl2_7   l1p l1n t7 t1 calh calhb sp7 sn7 tp7 tn7 vcc vss nbias soar_l2
Xpre_7  sp7 sn7 tp7 tn7 c1p7 c1n7 op7 on7 vcc vss nbias soar_preamp
Xtrim_7 trim34 trim33 trim32 trim31 trim30 cal c1p7 c1n7 vdd vcc vss nbias soar_trimdac
Xlat_7  op7 on7 lclkp lclkn dp6 dn6 qp7 qn7 vcc vss nbias soar_latch
Xc2c_7  qp7 qn7 pd dec6 vdd vcc vss nbias soar_c2c

* wire loads of the shared lines
Cwck_p  lclkp vss 80f                        $ estimated wire load
Cwck_n  lclkn vss 80f                        $ estimated wire load
Cwcal   calh  vss 100f                       $ estimated wire load
Cwcalb  calhb vss 100f                       $ estimated wire load
.ends soar_adc
