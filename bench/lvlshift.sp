SOAR lvlshift: VDD-to-VCC level shifter into seven channels of switch gates
* ---------------------------------------------------------------------------
* lvlshift.sp    level shifter delay, levels and static current
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Supplies and drive
* ---------------------------------------------------------------------------
* The driver has its own VDD so that only the shifter's current is read.
Vcc   vcc   0 {vdd}
Vdd   vdd   0 {vdig}
Vdrv  vdrv  0 {vdig}
Vpulse pulse 0 pulse(0 {vdig} 20n 100p 100p 20n 40n)
Rpulse pulse a 50
Xdrv  in a vdrv 0 sg13g2_inv_1

* ---------------------------------------------------------------------------
* Block and loads
* ---------------------------------------------------------------------------
Xshift in out outb vdd vcc 0 soar_lvlshift
Cout  out  0 0.5p
Coutb outb 0 0.5p

.save v(vcc) v(vdd) v(in) v(out) v(outb) i(vcc) i(vdd)

* ---------------------------------------------------------------------------
* Analysis and figures
* ---------------------------------------------------------------------------
.control
tran 10p 80n
meas tran vccv find v(vcc) at=1n
meas tran vddv find v(vdd) at=1n
let vin = 0.5*vddv
let vout = 0.5*vccv

* the driver inverts, so in falls at 20 ns and rises at 40 ns
meas tran tin1 when v(in)=vin fall=1
meas tran tout1 when v(out)=vout fall=1
meas tran toutb1 when v(outb)=vout rise=1
meas tran tin2 when v(in)=vin rise=1 from=30n
meas tran tout2 when v(out)=vout rise=1 from=30n
meas tran toutb2 when v(outb)=vout fall=1 from=30n
let d1 = tout1 - tin1
let d2 = toutb1 - tin1
let d3 = tout2 - tin2
let d4 = toutb2 - tin2
let worst = d1
if d2 gt worst
  let worst = d2
end
if d3 gt worst
  let worst = d3
end
if d4 gt worst
  let worst = d4
end

* levels and static current in both states
meas tran high find v(out) at=18n
meas tran low find v(out) at=38n
meas tran icc0 avg i(vcc) from=12n to=19n
meas tran idd0 avg i(vdd) from=12n to=19n
meas tran icc1 avg i(vcc) from=32n to=39n
meas tran idd1 avg i(vdd) from=32n to=39n
let static0 = -(icc0 + idd0)
let static1 = -(icc1 + idd1)
let static = static0
if static1 gt static
  let static = static1
end

let lvl_delay_ns = worst*1e9
let lvl_ua = static*1e6
echo "lvl_delay_ns = $&lvl_delay_ns"
echo "lvl_high_v = $&high"
echo "lvl_low_v = $&low"
echo "lvl_ua = $&lvl_ua"
.endc

.end
