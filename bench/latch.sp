latch bench: one channel, latch and converter at 2 GHz
* ---------------------------------------------------------------------------
* latch.sp    comparator latch and CML-to-CMOS converter bench
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Supplies and bias
* ---------------------------------------------------------------------------
Vcc   vcc   0  {vdd}
Vdd   vdd   0  {vdig}
Ibias vcc   nbias  50u
XMbias nbias nbias 0 0 sg13_hv_nmos w=10u l=0.5u ng=1 as=3p ad=3p ps=16u pd=16u

* ---------------------------------------------------------------------------
* Level-2 clock
* ---------------------------------------------------------------------------
* The centre is set by two diode-connected npn13G2 from vcc at 0.4 mA, so it
* tracks VCC - 2 VBE over corners. clkp falls at 0.25 ns + k x 0.5 ns.
XQck1 vcc   vcc   ck1    0 npn13G2 Nx=1 selft=0
XQck2 ck1   ck1   ckref  0 npn13G2 Nx=1 selft=0
Ickref ckref 0 0.4m
Cckref ckref 0 10p
Vckp  ckp   ckref pulse( 0.075 -0.075 235p 30p 30p 220p 500p)
Vckn  ckn   ckref pulse(-0.075  0.075 235p 30p 30p 220p 500p)
Rckp  ckp   clkp  50
Rckn  ckn   clkn  50

* ---------------------------------------------------------------------------
* Preamplifier input
* ---------------------------------------------------------------------------
* sp, sn, tp and tn sit at VCC - 0.1 - 2 VBE, from two diode-connected
* npn13G2 at 0.4 mA and a 0.1 V source, each side through 50 ohm. The
* signal is half a trim step, 1.6 mV, and changes 50 ps after a sampling
* edge. It flips after runs of three, two and one cycles, then holds each
* sign for 20 cycles for the static converter levels.
.param half = 0.8m
XQi1  vcc   vcc   in1    0 npn13G2 Nx=1 selft=0
XQi2  in1   in1   in2    0 npn13G2 Nx=1 selft=0
Iin2  in2   0 0.4m
Cin2  in2   0 10p
Vicm  in2   icm   dc 0.1
Vsp   ssp   icm   dc 0 pwl(0p {half} 3300p {half} 3330p {-half} 4800p {-half} 4830p {half}
+ 5800p {half} 5830p {-half} 6800p {-half} 6830p {half} 7300p {half} 7330p {-half} 7800p {-half}
+ 7830p {half} 8300p {half} 8330p {-half} 9300p {-half} 9330p {half} 9800p {half} 9830p {-half}
+ 10300p {-half} 10330p {half} 11300p {half} 11330p {-half} 11800p {-half} 11830p {half}
+ 21800p {half} 21830p {-half})
Vsn   icm   ssn   dc 0 pwl(0p {half} 3300p {half} 3330p {-half} 4800p {-half} 4830p {half}
+ 5800p {half} 5830p {-half} 6800p {-half} 6830p {half} 7300p {half} 7330p {-half} 7800p {-half}
+ 7830p {half} 8300p {half} 8330p {-half} 9300p {-half} 9330p {half} 9800p {half} 9830p {-half}
+ 10300p {-half} 10330p {half} 11300p {half} 11330p {-half} 11800p {-half} 11830p {half}
+ 21800p {half} 21830p {-half})
Rsp   ssp   sp    50
Rsn   ssn   sn    50
Rtp   icm   tp    50
Rtn   icm   tn    50

* ---------------------------------------------------------------------------
* Device under test and loads
* ---------------------------------------------------------------------------
* c1p and c1n carry no trim DAC here
Xpre   sp sn tp tn c1p c1n inp inn vcc 0 nbias soar_preamp
Xlatch inp inn clkp clkn outp outn qp qn vcc 0 nbias soar_latch
Coutp outp 0 150f
Coutn outn 0 150f

Vpd   pdsrc 0 pwl(0 0 32500p 0 32530p {vdig})
Rpd   pdsrc pd 50
Xc2c  qp qn pd dec vdd vcc 0 nbias soar_c2c
Xinv  decb dec vdd 0 sg13g2_inv_1
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.save v(outp) v(outn) v(dec)

* ---------------------------------------------------------------------------
* Measurements
* ---------------------------------------------------------------------------
* Edge k samples the data applied after edge k-1 and opens the slave. Its
* decision is read 480 ps later, and resolve_ps is the time from the edge to
* outp - outn reaching half that value. A wrong decision, or one that never
* gets there, prints resolve_ps = 1e6 so the row fails.
.control
tran 10p 34.5n
linearize v(outp) v(outn) v(dec)
let step = 10e-12

* signs of edges 0 to 63, 1 for a positive input
compose positive values 1 1 1 1 1 1 1 0 0 0 1 1 0 0 1 0 1 0 0 1 0 1 1 0 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
let diff = v(outp) - v(outn)
let line = v(outp)
let decision = v(dec)
let worst = 0
let wrong = 0
let high = 10
let low = -10
let k = 4
while k < 64
  let sign = 2 * positive[k] - 1
  let edge = 0.25e-9 + k * 0.5e-9
  let last = floor(0.5 + (edge + 480e-12) / step)
  let final = sign * diff[last]
  if final le 0
    let wrong = 1
  end
  let hit = (time ge edge) * (sign * diff ge 0.5 * final)
  let first = floor(0.5 + vecmin(time + (1 - hit)) / step)
  if first gt last
    let wrong = 1
  else
    let before = sign * diff[first - 1]
    let after = sign * diff[first]
    let cross = edge
    if before lt 0.5 * final
      let cross = (first - 1 + (0.5 * final - before) / (after - before)) * step
    end
    if cross lt edge
      let cross = edge
    end
    if cross - edge gt worst
      let worst = cross - edge
    end
  end
  if positive[k] eq 1
    if line[last] lt high
      let high = line[last]
    end
  else
    if line[last] gt low
      let low = line[last]
    end
  end
  let k = k + 1
end
let resolve = worst * 1e12
if wrong eq 1
  let resolve = 1e6
end
let swing = (high - low) * 1e3
echo "resolve_ps = $&resolve"
echo "out_swing_mv = $&swing"

let high_dec = decision[floor(0.5 + 22.23e-9 / step)]
let low_dec = decision[floor(0.5 + 32.23e-9 / step)]
let pd_dec = decision[floor(0.5 + 34.4e-9 / step)]
echo "c2c_high_v = $&high_dec"
echo "c2c_low_v = $&low_dec"
echo "c2c_pd_v = $&pd_dec"
.endc
.end
