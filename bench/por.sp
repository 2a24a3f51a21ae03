SOAR por: power-on reset on slow supply ramps and a VCC brown-out
* ---------------------------------------------------------------------------
* por.sp    power-on reset thresholds, brown-out and current
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Case a, VCC ramp with VDD up
* ---------------------------------------------------------------------------
Vcca  vccas 0 pwl(0 0 100u {vdd})
Rcca  vccas vcca 10
Vdda  vddas 0 {vdig}
Rdda  vddas vdda 10
Xpora pora vdda vcca 0 soar_por
Xloada ya pora vdda 0 sg13g2_inv_1

* ---------------------------------------------------------------------------
* Case b, VDD ramp with VCC up
* ---------------------------------------------------------------------------
Vccb  vccbs 0 {vdd}
Rccb  vccbs vccb 10
Vddb  vddbs 0 pwl(0 0 20u {vdig})
Rddb  vddbs vddb 10
Xporb porb vddb vccb 0 soar_por
Xloadb yb porb vddb 0 sg13g2_inv_1

* ---------------------------------------------------------------------------
* Case c, VCC brown-out to 2.5 V and back
* ---------------------------------------------------------------------------
Vccc  vcccs 0 pwl(0 {vdd} 20u {vdd} 120u 2.5 220u {vdd})
Rccc  vcccs vccc 10
Vddc  vddcs 0 {vdig}
Rddc  vddcs vddc 10
Xporc porc vddc vccc 0 soar_por
Xloadc yc porc vddc 0 sg13g2_inv_1

.save v(vdda) v(vcca) v(pora) v(vddb) v(porb) v(vccc) v(porc) i(vcca) i(vdda)

* ---------------------------------------------------------------------------
* Analysis and figures
* ---------------------------------------------------------------------------
.control
tran 50n 240u 0 100n
meas tran vdigup find v(vdda) at=200u
let half = 0.5*vdigup

* release points on the ramps
meas tran vccrel find v(vcca) when v(pora)=half fall=1
meas tran vddrel find v(vddb) when v(porb)=half fall=1

* brown-out, por must be high somewhere below 2.7 V and released after it
meas tran vccfall find v(vccc) when v(porc)=half rise=1
meas tran vccback find v(vccc) when v(porc)=half fall=1 from=120u
let low = v(vccc) lt 2.7
let reassert = vecmax(low * (v(porc) gt half))

* both supplies up, after case a has settled
meas tran icc avg i(vcca) from=200u to=240u
meas tran idd avg i(vdda) from=200u to=240u

let por_ua = -(icc + idd)*1e6
echo "por_vcc_v = $&vccrel"
echo "por_vdd_v = $&vddrel"
echo "por_ua = $&por_ua"
echo "por_reassert = $&reassert"
echo "por_vcc_fall_v = $&vccfall"
echo "por_vcc_back_v = $&vccback"
.endc

.end
