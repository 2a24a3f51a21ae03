SOAR mismatch: whole converter from power-up through calibration and the ramp
* ---------------------------------------------------------------------------
* mismatch.sp    whole converter, calibration and ramp under mismatch
* ---------------------------------------------------------------------------

.include cir/soar_adc.spice
.include bench/soar_cal_cosim.inc

.model soar_cal_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/soar_cal_cosim.vvp"] delay=100p

* ---------------------------------------------------------------------------
* Time line
* ---------------------------------------------------------------------------
* Supplies ramp from zero in 20 ns. soar_por releases about 0.4 us later,
* and the shortened power-up count ends before pd is released. Both clocks
* start late, because each of their edges costs tens of time points. clk_cal
* starts before soar_por releases at each corner (387 to 420 ns). Should a
* mismatch draw release it earlier, the 16-cycle count still ends well before
* pd release. The sampling clock starts 10 ns ahead of pd release, while its
* buffer and the clk_ok detector are still unbiased. Both clocks keep the
* phase of an earlier start.
.param tcal   = 361n
.param tclock = 510n
.param tpd    = 520n
.param tramp0 = 660n
.param tramp1 = 785n
* The run stops 2 ns after the ramp, since the trim rows need no sine.
.param tstop  = 787n

* The analog truncation tolerance is kept for the bridges, which ngspice
* would otherwise cut to 1, at about half the run time. Do not raise it,
* because 14 stopped the tt run in the sine with a time step too small.
* KLU saves about a sixth of the run against the sparse solver.
.option xtrtol=7 klu
.csparam tpd    = {tpd}
.csparam tramp0 = {tramp0}
.csparam tramp1 = {tramp1}
.csparam tstop  = {tstop}

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------
Vcc    vcc  0 pwl(0 0 20n {vdd})
Vdd    vdd  0 pwl(0 0 10n {vdig})
Vdrv   vdrv 0 pwl(0 0 10n {vdig})

* ---------------------------------------------------------------------------
* Logic inputs from kit gates on their own supply
* ---------------------------------------------------------------------------
Vclk   clk_s 0 pulse(0 {vdig} {tcal} 100p 100p 1.9n 4n)
Xclk   clk_cal clk_s vdrv 0 sg13g2_buf_4
Vpd    pd_s  0 pwl(0 {vdig} {tpd} {vdig} {tpd+100p} 0)
Xpd    pd pd_s vdrv 0 sg13g2_buf_4

* ---------------------------------------------------------------------------
* Sampling clock, a CML driver of 50 ohm a side
* ---------------------------------------------------------------------------
* Each side swings 0.4 V below vcc before the termination halves it. clkp
* falls at tclock + 0.25 ns + k x 0.5 ns, where the latches sample.
Vckp   ckp vcc pulse(0 -0.4 {tclock+250p} 30p 30p 220p 500p)
Vckn   ckn vcc pulse(-0.4 0 {tclock+250p} 30p 30p 220p 500p)
Rckp   ckp clkp 50
Rckn   ckn clkn 50

* ---------------------------------------------------------------------------
* Input, 50 ohm a side around vcc - 0.1 V
* ---------------------------------------------------------------------------
* Each side's source equals the differential level wanted at the pins,
* because the termination halves it. Ramp from 1 LSB below to 1 LSB above
* full scale.
Vcm    cm  vcc -0.1
Vrp    rp  cm  pwl(0 -0.25 {tramp0} -0.25 {tramp1} 0.25)
Vrn    rn  cm  pwl(0 0.25 {tramp0} 0.25 {tramp1} -0.25)
Rsp    rp  vinp 50
Rsn    rn  vinn 50

* ---------------------------------------------------------------------------
* Converter and loads
* ---------------------------------------------------------------------------
Xadc   vinp vinn vcm clkp clkn dp0 dp1 dp2 dp3 dp4 dp5 dp6
+ dn0 dn1 dn2 dn3 dn4 dn5 dn6 clk_cal pd valid vcc vdd 0 soar_adc
Cdp0   dp0 0 150f
Cdn0   dn0 0 150f
Cdp1   dp1 0 150f
Cdn1   dn1 0 150f
Cdp2   dp2 0 150f
Cdn2   dn2 0 150f
Cdp3   dp3 0 150f
Cdn3   dn3 0 150f
Cdp4   dp4 0 150f
Cdn4   dn4 0 150f
Cdp5   dp5 0 150f
Cdn5   dn5 0 150f
Cdp6   dp6 0 150f
Cdn6   dn6 0 150f
Xvalid validb valid vdd 0 sg13g2_inv_1

.save v(vinp) v(vinn) v(clkp) v(clkn) v(pd) v(valid)
.save v(xadc.por) v(xadc.clk_ok)
.save v(dp0) v(dn0) v(dp1) v(dn1) v(dp2) v(dn2) v(dp3) v(dn3) v(dp4) v(dn4) v(dp5) v(dn5) v(dp6) v(dn6)
.save v(xadc.trim0) v(xadc.trim1) v(xadc.trim2) v(xadc.trim3) v(xadc.trim4) v(xadc.trim5) v(xadc.trim6) v(xadc.trim7) v(xadc.trim8) v(xadc.trim9) v(xadc.trim10) v(xadc.trim11) v(xadc.trim12) v(xadc.trim13) v(xadc.trim14) v(xadc.trim15) v(xadc.trim16) v(xadc.trim17) v(xadc.trim18) v(xadc.trim19) v(xadc.trim20) v(xadc.trim21) v(xadc.trim22) v(xadc.trim23) v(xadc.trim24) v(xadc.trim25) v(xadc.trim26) v(xadc.trim27) v(xadc.trim28) v(xadc.trim29) v(xadc.trim30) v(xadc.trim31) v(xadc.trim32) v(xadc.trim33) v(xadc.trim34)

* ---------------------------------------------------------------------------
* Analysis and figures
* ---------------------------------------------------------------------------
.control
* Under the clocks the steps stay near 10 ps whatever the limit, so the
* largest step only sets the cost of the quiet part.
tran 10p $&tstop 0 1n

meas tran tpor when v(xadc.por)=0.6 fall=1
meas tran trelease when v(pd)=0.6 fall=1
meas tran tvalid when v(valid)=0.6 rise=1
let por_ns = tpor*1e9
let wake_ns = (tvalid - trelease)*1e9
echo "por_ns = $&por_ns"
echo "wake_ns = $&wake_ns"

* clk_ok from the start of the search to valid
let tsearch = trelease + 40n
meas tran clkok_min_v min v(xadc.clk_ok) from=$&tsearch to=$&tvalid
echo "clkok_min_v = $&clkok_min_v"

* trim codes, channel 1 first, read 10 ns after valid
let tread = tvalid + 10n
let index = 0
foreach k 1 2 3 4 5 6 7
  let code = 0
  foreach b 4 3 2 1 0
    let bit = index + $b
    meas tran level find v(xadc.trim$&bit) at=$&tread
    let code = 2*code + (level gt 0.6)
  end
  let index = index + 5
  echo "trim_code_$k = $&code"
end

* samples for the code checks
let tramp0_ns = tramp0*1e9
let tramp1_ns = tramp1*1e9
let tvalid_ns = tvalid*1e9
echo "tvalid_ns = $&tvalid_ns"
echo "tramp0_ns = $&tramp0_ns"
echo "tramp1_ns = $&tramp1_ns"
let vin = v(vinp) - v(vinn)
let clk = v(clkp) - v(clkn)
set wr_singlescale
set wr_vecnames
wrdata convert.dat vin clk v(dp0) v(dn0) v(dp1) v(dn1) v(dp2) v(dn2) v(dp3) v(dn3) v(dp4) v(dn4) v(dp5) v(dn5) v(dp6) v(dn6)
.endc

.end
