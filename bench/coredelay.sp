SOAR core delay: group delay of the seven slices from a 50 ohm source
* ---------------------------------------------------------------------------
* coredelay.sp    group-delay spread of soar_core at 1 GHz
* ---------------------------------------------------------------------------

.include cir/soar_core.spice
.include bench/core.inc

* 50 ohm source on each side, differential AC of 1 V at the source
Vcm    cm 0 {vdd-0.1}
Vip    ip cm dc 0 ac 0.5
Ein    in cm cm ip 1

* seven slices, each loaded by its latch
Xcore  l1p l1n t1 t7 t2 t6 t3 t5 t4 t4 t5 t3 t6 t2 t7 t1 cal calb
+ c1p1 c1n1 op1 on1 c1p2 c1n2 op2 on2 c1p3 c1n3 op3 on3 c1p4 c1n4 op4 on4
+ c1p5 c1n5 op5 on5 c1p6 c1n6 op6 on6 c1p7 c1n7 op7 on7
+ vcc vss nbias soar_core
Xlat1  op1 on1 clkp clkn dp1 dn1 qp1 qn1 vcc vss nbias soar_latch
Xlat2  op2 on2 clkp clkn dp2 dn2 qp2 qn2 vcc vss nbias soar_latch
Xlat3  op3 on3 clkp clkn dp3 dn3 qp3 qn3 vcc vss nbias soar_latch
Xlat4  op4 on4 clkp clkn dp4 dn4 qp4 qn4 vcc vss nbias soar_latch
Xlat5  op5 on5 clkp clkn dp5 dn5 qp5 qn5 vcc vss nbias soar_latch
Xlat6  op6 on6 clkp clkn dp6 dn6 qp6 qn6 vcc vss nbias soar_latch
Xlat7  op7 on7 clkp clkn dp7 dn7 qp7 qn7 vcc vss nbias soar_latch

.option noopiter

.control
save v(op1) v(on1) v(op2) v(on2) v(op3) v(on3) v(op4) v(on4) v(op5) v(on5) v(op6) v(on6) v(op7) v(on7)

* Each slice is taken with the pins at its nominal threshold, (k - 4) x 50 mV.
* The termination halves the source, so vip itself is the pin voltage.
set wr_singlescale
set wr_vecnames
foreach k 1 2 3 4 5 6 7
  let level = ($k - 4) * 0.05
  alter vip dc = $&level
  ac lin 3 0.99e9 1.01e9
  let phase = cph(v(op$k) - v(on$k))
  wrdata slice_{$k}.dat phase
end
.endc
.end
