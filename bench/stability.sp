SOAR stability: peaking of the Cherry-Hooper preamplifier in its channel
* ---------------------------------------------------------------------------
* stability.sp    preamplifier peaking, bandwidth and settling
* ---------------------------------------------------------------------------

.include bench/core.inc

* 50 ohm source on each side, a 20 mV differential step at 1 ns
Vcm    cm 0 {vdd-0.1}
Vip    ip cm dc 0 ac 0.5     pwl(0 -5m 1n -5m 1.02n 5m)
Vin    in cm dc 0 ac 0.5 180 pwl(0 5m 1n 5m 1.02n -5m)

* channel 4, trim code 16, latch as the load
Xl2    l1p l1n t4 t4 cal calb sp sn tp tn vcc vss nbias soar_l2
Xpre   sp sn tp tn c1p c1n op on vcc vss nbias soar_preamp
Xtrim  b4 b3 b2 b1 b0 cald c1p c1n vdd vcc vss nbias soar_trimdac
Xlat   op on clkp clkn dp dn qp qn vcc vss nbias soar_latch
Xc2c   qp qn pdl dec vdd vcc vss nbias soar_c2c
Cdp    dp vss 150f
Cdn    dn vss 150f
Vt4    b4 vss dc {vdig}
Vt3    b3 vss dc 0
Vt2    b2 vss dc 0
Vt1    b1 vss dc 0
Vt0    b0 vss dc 0

.control
save v(op) v(on) v(xl2.bsp) v(xl2.bsn)

* closed-loop response from the L2 follower bases to op - on
ac dec 50 1e8 1e11
let h = db((v(op) - v(on)) / (v(xl2.bsp) - v(xl2.bsn)))
meas ac g0 find h at=1e8
meas ac gpk max h
let lim = g0 - 3
meas ac f3 when h=lim fall=last
let peaking_db = gpk - g0
let gain_db = g0
let bw_ghz = f3 / 1e9
print peaking_db gain_db bw_ghz

* settling of a 20 mV step to within 2 % of its final value
tran 2p 2n
let d = v(op) - v(on)
meas tran d0 find d at=0.95n
meas tran d1 find d at=1.98n
let tolerance = 0.02 * abs(d1 - d0)
let error = abs(d - d1)
meas tran tset when error=tolerance cross=last
let settle_ps = (tset - 1n) * 1e12
print settle_ps
.endc
.end
