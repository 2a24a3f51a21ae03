* ---------------------------------------------------------------------------
* bank.inc    seven comparator channels with loads, for benches
* ---------------------------------------------------------------------------
* Needs l1p l1n t0..t8 cal calb cald clkp clkn pdl nbias vcc vdd vss.
* Trim codes start at 16 and are altered through the sources vtK_B.

* level 2 and preamplifiers
Xcore   l1p l1n t1 t7 t2 t6 t3 t5 t4 t4 t5 t3 t6 t2 t7 t1 cal calb
+ c1p1 c1n1 op1 on1 c1p2 c1n2 op2 on2 c1p3 c1n3 op3 on3 c1p4 c1n4 op4 on4
+ c1p5 c1n5 op5 on5 c1p6 c1n6 op6 on6 c1p7 c1n7 op7 on7
+ vcc vss nbias soar_core

* channel 1
Xtrim_1 b1_4 b1_3 b1_2 b1_1 b1_0 cald c1p1 c1n1 vdd vcc vss nbias soar_trimdac
Xlat_1  op1 on1 clkp clkn dp1 dn1 qp1 qn1 vcc vss nbias soar_latch
Xc2c_1  qp1 qn1 pdl dec1 vdd vcc vss nbias soar_c2c
Xinv_1  decb1 dec1 vdd vss sg13g2_inv_1
Cdp1    dp1 vss 150f
Cdn1    dn1 vss 150f
Vt1_4   b1_4 vss dc {vdig}
Vt1_3   b1_3 vss dc 0
Vt1_2   b1_2 vss dc 0
Vt1_1   b1_1 vss dc 0
Vt1_0   b1_0 vss dc 0

* channel 2
Xtrim_2 b2_4 b2_3 b2_2 b2_1 b2_0 cald c1p2 c1n2 vdd vcc vss nbias soar_trimdac
Xlat_2  op2 on2 clkp clkn dp2 dn2 qp2 qn2 vcc vss nbias soar_latch
Xc2c_2  qp2 qn2 pdl dec2 vdd vcc vss nbias soar_c2c
Xinv_2  decb2 dec2 vdd vss sg13g2_inv_1
Cdp2    dp2 vss 150f
Cdn2    dn2 vss 150f
Vt2_4   b2_4 vss dc {vdig}
Vt2_3   b2_3 vss dc 0
Vt2_2   b2_2 vss dc 0
Vt2_1   b2_1 vss dc 0
Vt2_0   b2_0 vss dc 0

* channel 3
Xtrim_3 b3_4 b3_3 b3_2 b3_1 b3_0 cald c1p3 c1n3 vdd vcc vss nbias soar_trimdac
Xlat_3  op3 on3 clkp clkn dp3 dn3 qp3 qn3 vcc vss nbias soar_latch
Xc2c_3  qp3 qn3 pdl dec3 vdd vcc vss nbias soar_c2c
Xinv_3  decb3 dec3 vdd vss sg13g2_inv_1
Cdp3    dp3 vss 150f
Cdn3    dn3 vss 150f
Vt3_4   b3_4 vss dc {vdig}
Vt3_3   b3_3 vss dc 0
Vt3_2   b3_2 vss dc 0
Vt3_1   b3_1 vss dc 0
Vt3_0   b3_0 vss dc 0

* channel 4
Xtrim_4 b4_4 b4_3 b4_2 b4_1 b4_0 cald c1p4 c1n4 vdd vcc vss nbias soar_trimdac
Xlat_4  op4 on4 clkp clkn dp4 dn4 qp4 qn4 vcc vss nbias soar_latch
Xc2c_4  qp4 qn4 pdl dec4 vdd vcc vss nbias soar_c2c
Xinv_4  decb4 dec4 vdd vss sg13g2_inv_1
Cdp4    dp4 vss 150f
Cdn4    dn4 vss 150f
Vt4_4   b4_4 vss dc {vdig}
Vt4_3   b4_3 vss dc 0
Vt4_2   b4_2 vss dc 0
Vt4_1   b4_1 vss dc 0
Vt4_0   b4_0 vss dc 0

* channel 5
Xtrim_5 b5_4 b5_3 b5_2 b5_1 b5_0 cald c1p5 c1n5 vdd vcc vss nbias soar_trimdac
Xlat_5  op5 on5 clkp clkn dp5 dn5 qp5 qn5 vcc vss nbias soar_latch
Xc2c_5  qp5 qn5 pdl dec5 vdd vcc vss nbias soar_c2c
Xinv_5  decb5 dec5 vdd vss sg13g2_inv_1
Cdp5    dp5 vss 150f
Cdn5    dn5 vss 150f
Vt5_4   b5_4 vss dc {vdig}
Vt5_3   b5_3 vss dc 0
Vt5_2   b5_2 vss dc 0
Vt5_1   b5_1 vss dc 0
Vt5_0   b5_0 vss dc 0

* channel 6
Xtrim_6 b6_4 b6_3 b6_2 b6_1 b6_0 cald c1p6 c1n6 vdd vcc vss nbias soar_trimdac
Xlat_6  op6 on6 clkp clkn dp6 dn6 qp6 qn6 vcc vss nbias soar_latch
Xc2c_6  qp6 qn6 pdl dec6 vdd vcc vss nbias soar_c2c
Xinv_6  decb6 dec6 vdd vss sg13g2_inv_1
Cdp6    dp6 vss 150f
Cdn6    dn6 vss 150f
Vt6_4   b6_4 vss dc {vdig}
Vt6_3   b6_3 vss dc 0
Vt6_2   b6_2 vss dc 0
Vt6_1   b6_1 vss dc 0
Vt6_0   b6_0 vss dc 0

* channel 7
Xtrim_7 b7_4 b7_3 b7_2 b7_1 b7_0 cald c1p7 c1n7 vdd vcc vss nbias soar_trimdac
Xlat_7  op7 on7 clkp clkn dp7 dn7 qp7 qn7 vcc vss nbias soar_latch
Xc2c_7  qp7 qn7 pdl dec7 vdd vcc vss nbias soar_c2c
Xinv_7  decb7 dec7 vdd vss sg13g2_inv_1
Cdp7    dp7 vss 150f
Cdn7    dn7 vss 150f
Vt7_4   b7_4 vss dc {vdig}
Vt7_3   b7_3 vss dc 0
Vt7_2   b7_2 vss dc 0
Vt7_1   b7_1 vss dc 0
Vt7_0   b7_0 vss dc 0
