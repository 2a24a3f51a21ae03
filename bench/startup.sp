SOAR startup: bias cell and ladder from a supply ramp and from power-down release
* ---------------------------------------------------------------------------
* startup.sp    bias and ladder wake-up from supply ramp and pd
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Supplies and power-down control
* ---------------------------------------------------------------------------
* Supply ramp with pd low to 1 us, power-down from 2 us, release at 3 us.
* Bias and ladder have their own VCC sources so their currents can be read.
Vccb vccb 0 pwl(0 0 1u {vdd})
Vccl vccl 0 pwl(0 0 1u {vdd})
Vccr vccr 0 pwl(0 0 1u {vdd})

Vpd  pdsrc  0 pwl(0 0 2u 0 2.0001u {vdd} 3u {vdd} 3.0001u 0)
Vpdb pdbsrc 0 pwl(0 0 1u {vdd} 2u {vdd} 2.0001u 0 3u 0 3.0001u {vdd})
Rpd  pdsrc  pd  1k
Rpdb pdbsrc pdb 1k

* ---------------------------------------------------------------------------
* Blocks under test
* ---------------------------------------------------------------------------
Xbias   pd pdb nbias vccb 0 soar_bias
Xladder vcm t0 t1 t2 t3 t4 t5 t6 t7 t8 vccl 0 nbias soar_ladder

* ---------------------------------------------------------------------------
* Loads
* ---------------------------------------------------------------------------
* vcm from the input termination, inputs at common mode
Xl1 vinp vinn vcm l1p l1n vccr 0 nbias soar_l1

* seven channels in cal mode, each tap pair on both follower pairs
Xl2c1 l1p l1n t1 t7 vccr 0 sp1 sn1 tp1 tn1 vccr 0 nbias soar_l2
Xl2c2 l1p l1n t2 t6 vccr 0 sp2 sn2 tp2 tn2 vccr 0 nbias soar_l2
Xl2c3 l1p l1n t3 t5 vccr 0 sp3 sn3 tp3 tn3 vccr 0 nbias soar_l2
Xl2c4 l1p l1n t4 t4 vccr 0 sp4 sn4 tp4 tn4 vccr 0 nbias soar_l2
Xl2c5 l1p l1n t5 t3 vccr 0 sp5 sn5 tp5 tn5 vccr 0 nbias soar_l2
Xl2c6 l1p l1n t6 t2 vccr 0 sp6 sn6 tp6 tn6 vccr 0 nbias soar_l2
Xl2c7 l1p l1n t7 t1 vccr 0 sp7 sn7 tp7 tn7 vccr 0 nbias soar_l2

* remaining sinks of the macro, 8 groups of 100 units (about 1100 with L1, L2 and the ladder)
* Each group drain sees about 5 ohm, as a sink does on the emitter of its
* 0.4 mA follower (65 ohm per 8 units), so the Miller charge is realistic.
XMg1 dg1 nbias 0 0 sg13_hv_nmos w=1000u l=0.5u ng=100 as=300p ad=300p ps=1260u pd=1260u
XMg2 dg2 nbias 0 0 sg13_hv_nmos w=1000u l=0.5u ng=100 as=300p ad=300p ps=1260u pd=1260u
XMg3 dg3 nbias 0 0 sg13_hv_nmos w=1000u l=0.5u ng=100 as=300p ad=300p ps=1260u pd=1260u
XMg4 dg4 nbias 0 0 sg13_hv_nmos w=1000u l=0.5u ng=100 as=300p ad=300p ps=1260u pd=1260u
XMg5 dg5 nbias 0 0 sg13_hv_nmos w=1000u l=0.5u ng=100 as=300p ad=300p ps=1260u pd=1260u
XMg6 dg6 nbias 0 0 sg13_hv_nmos w=1000u l=0.5u ng=100 as=300p ad=300p ps=1260u pd=1260u
XMg7 dg7 nbias 0 0 sg13_hv_nmos w=1000u l=0.5u ng=100 as=300p ad=300p ps=1260u pd=1260u
XMg8 dg8 nbias 0 0 sg13_hv_nmos w=1000u l=0.5u ng=100 as=300p ad=300p ps=1260u pd=1260u
XRg1 vsink dg1 0 rppd w=100u l=1.5u
XRg2 vsink dg2 0 rppd w=100u l=1.5u
XRg3 vsink dg3 0 rppd w=100u l=1.5u
XRg4 vsink dg4 0 rppd w=100u l=1.5u
XRg5 vsink dg5 0 rppd w=100u l=1.5u
XRg6 vsink dg6 0 rppd w=100u l=1.5u
XRg7 vsink dg7 0 rppd w=100u l=1.5u
XRg8 vsink dg8 0 rppd w=100u l=1.5u
Vsink vsink 0 1.0

* unit sink probe at V_DS = 1 V
XMu du nbias 0 0 sg13_hv_nmos w=10u l=0.5u ng=1 as=3p ad=3p ps=12.6u pd=12.6u
Vu  du 0 1.0

.save v(pd) v(vccb) i(vu) i(vccb) i(vccl) v(t0) v(t4) v(t8) v(nbias)

* ---------------------------------------------------------------------------
* Analysis and figures
* ---------------------------------------------------------------------------
.control
tran 0.1n 3.3u 0 0.2n
linearize
let iu = -i(vu)

* final values, before power-down and at the end
meas tran unit1 find iu at=1.99u
meas tran unit2 find iu at=3.29u
meas tran tap0 find v(t0) at=3.29u
meas tran tap4 find v(t4) at=3.29u
meas tran tap8 find v(t8) at=3.29u
meas tran ladder find i(vccl) at=1.99u
meas tran biasup find i(vccb) at=1.99u
meas tran idown find i(vccb) at=2.99u
meas tran ldown find i(vccl) at=2.99u

* case 1, from the supply at 95 percent
let tsupply = 0.95u
meas tran tramp when iu=0.95*unit1 rise=last from=0 to=1.99u

* case 2, from the 50 percent crossing of pd
meas tran vccup find v(vccb) at=2.5u
meas tran trel when v(pd)=0.5*vccup fall=last
meas tran twake when iu=0.95*unit2 rise=last from=3u to=3.29u

* last exit from the 1 percent band of the unit current, 0.25 mV of the taps
let after = time gt trel
let out = (abs(iu - unit2) gt 0.01*unit2) + (abs(v(t0) - tap0) gt 0.25m) + (abs(v(t4) - tap4) gt 0.25m) + (abs(v(t8) - tap8) gt 0.25m)
let tlast = vecmax((out gt 0) * after * time)

* A reference already within 95 percent when the supply gets there reads 0.
let case1 = tramp - tsupply
if case1 lt 0
  let case1 = 0
end
let case2 = twake - trel
let worst = case1
if case2 gt case1
  let worst = case2
end
let time_ns = worst*1e9
let settle_ns = (tlast - trel)*1e9
let unit_ua = unit2*1e6
let pd_ua = -(idown + ldown)*1e6
let ladder_ma = -ladder*1e3
let bias_ma = -biasup*1e3
let ramp_ns = case1*1e9
let wake_ns = case2*1e9
echo "ramp_ns = $&ramp_ns"
echo "wake_ns = $&wake_ns"
echo "time_ns = $&time_ns"
echo "settle_ns = $&settle_ns"
echo "unit_ua = $&unit_ua"
echo "pd_ua = $&pd_ua"
echo "ladder_ma = $&ladder_ma"
echo "bias_ma = $&bias_ma"
.endc

.end
