SOAR pdcurrent: whole converter held in power-down with both clocks running
* ---------------------------------------------------------------------------
* pdcurrent.sp    power-down current of the whole macro
* ---------------------------------------------------------------------------

.include cir/soar_adc.spice
.include build/soar_cal_cells.spice

* ---------------------------------------------------------------------------
* Supplies, the macro's own
* ---------------------------------------------------------------------------
Vcc    vcc  0 {vdd}
Vdd    vdd  0 {vdig}
Vdrv   vdrv 0 {vdig}

* ---------------------------------------------------------------------------
* Logic inputs from kit gates on their own supply
* ---------------------------------------------------------------------------
Vclk   clk_s 0 pulse(0 {vdig} 1n 100p 100p 1.9n 4n)
Xclk   clk_cal clk_s vdrv 0 sg13g2_buf_4
Vpd    pd_s  0 {vdig}
Xpd    pd pd_s vdrv 0 sg13g2_buf_4

* ---------------------------------------------------------------------------
* Sampling clock and input, as in convert
* ---------------------------------------------------------------------------
Vckp   ckp vcc pulse(0 -0.4 250p 30p 30p 220p 500p)
Vckn   ckn vcc pulse(-0.4 0 250p 30p 30p 220p 500p)
Rckp   ckp clkp 50
Rckn   ckn clkn 50
Vcm    cm  vcc -0.1
Rsp    cm  vinp 50
Rsn    cm  vinn 50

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

* The power-up count is taken as ended. Its done flop starts with its slave
* latch set (net5 high, net2 low, inside the kit's sg13g2_dfrbpq_1), which
* stops the count's clock. Counting 2^16 cycles in transistors is beyond
* this bench.
.ic v(xadc.xcal.xpowerup_done.net5)={vdig} v(xadc.xcal.xpowerup_done.net2)=0


.save v(vcc) v(vdd) i(vcc) i(vdd) v(xadc.xcal.powerup_done) v(xadc.xcal.clock_gated)

* ---------------------------------------------------------------------------
* Analysis and figures
* ---------------------------------------------------------------------------
.control
tran 20p 10n 0 20p
meas tran icc avg i(vcc) from=2n to=10n
meas tran idd avg i(vdd) from=2n to=10n
meas tran done min v(xadc.xcal.powerup_done) from=2n to=10n
meas tran gated min v(xadc.xcal.clock_gated) from=2n to=10n
let pd_ua = -(icc + idd)*1e6
let vcc_ua = -icc*1e6
let vdd_ua = -idd*1e6
echo "pd_ua = $&pd_ua"
echo "vcc_ua = $&vcc_ua"
echo "vdd_ua = $&vdd_ua"
echo "count_done_v = $&done"
echo "gated_clock_low_v = $&gated"
.endc

.end
