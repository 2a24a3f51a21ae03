* ---------------------------------------------------------------------------
* bits.inc    trim bit sources of the bank, every channel at code 16
* ---------------------------------------------------------------------------
* Bit K_B of channel K is altered through the source vtK_B.

* channel 1
Vt1_4   b1_4 vss dc {vdig}
Vt1_3   b1_3 vss dc 0
Vt1_2   b1_2 vss dc 0
Vt1_1   b1_1 vss dc 0
Vt1_0   b1_0 vss dc 0

* channel 2
Vt2_4   b2_4 vss dc {vdig}
Vt2_3   b2_3 vss dc 0
Vt2_2   b2_2 vss dc 0
Vt2_1   b2_1 vss dc 0
Vt2_0   b2_0 vss dc 0

* channel 3
Vt3_4   b3_4 vss dc {vdig}
Vt3_3   b3_3 vss dc 0
Vt3_2   b3_2 vss dc 0
Vt3_1   b3_1 vss dc 0
Vt3_0   b3_0 vss dc 0

* channel 4
Vt4_4   b4_4 vss dc {vdig}
Vt4_3   b4_3 vss dc 0
Vt4_2   b4_2 vss dc 0
Vt4_1   b4_1 vss dc 0
Vt4_0   b4_0 vss dc 0

* channel 5
Vt5_4   b5_4 vss dc {vdig}
Vt5_3   b5_3 vss dc 0
Vt5_2   b5_2 vss dc 0
Vt5_1   b5_1 vss dc 0
Vt5_0   b5_0 vss dc 0

* channel 6
Vt6_4   b6_4 vss dc {vdig}
Vt6_3   b6_3 vss dc 0
Vt6_2   b6_2 vss dc 0
Vt6_1   b6_1 vss dc 0
Vt6_0   b6_0 vss dc 0

* channel 7
Vt7_4   b7_4 vss dc {vdig}
Vt7_3   b7_3 vss dc 0
Vt7_2   b7_2 vss dc 0
Vt7_1   b7_1 vss dc 0
Vt7_0   b7_0 vss dc 0
