clock bench: clock buffer into seven latches, clk_ok detector
* ---------------------------------------------------------------------------
* clock.sp    clock buffer and clk_ok detector bench
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Supplies and bias
* ---------------------------------------------------------------------------
Vcc    vcc   0      {vdd}
Vdd    vdd   0      {vdig}
Vccb   vcc   vccb   0
Ibias  vcc   nbias  50u
XMbias nbias nbias 0 0 sg13_hv_nmos w=10u l=0.5u ng=1 as=3p ad=3p ps=16u pd=16u

* ---------------------------------------------------------------------------
* Clock source
* ---------------------------------------------------------------------------
* Each side swings vcc to vcc - 0.4 V through 50 ohm. run gates the 2 GHz
* square and hold adds the held state, both switched while the square is
* flat, so no extra edge appears.
*   0 to 60 ns     running        60 to 100 ns    held high
*   100 to 160 ns  running        160 to 200 ns   held low
*   200 to 260 ns  running        260 to 300 ns   stopped at the common mode
Vsq    sq    0  pulse(-1 1 0 30p 30p 220p 500p)
Vrun   run   0  pwl(0 1 60.1n 1 60.13n 0 100.1n 0 100.13n 1 159.9n 1 159.93n 0
+                   199.9n 0 199.93n 1 260.1n 1 260.13n 0)
Vhold  hold  0  pwl(0 0 60.1n 0 60.13n 1 100.1n 1 100.13n 0 159.9n 0 159.93n -1
+                   199.9n -1 199.93n 0)
Bsp    ssp   0  v = {vdd} - 0.2 + 0.2 * (v(run) * v(sq) + v(hold))
Bsn    ssn   0  v = {vdd} - 0.2 - 0.2 * (v(run) * v(sq) + v(hold))
Rsp    ssp   clkp  50
Rsn    ssn   clkn  50

* ---------------------------------------------------------------------------
* Device under test
* ---------------------------------------------------------------------------
Xclk   clkp clkn lclkp lclkn okp okn vccb 0 nbias soar_clkbuf

* ---------------------------------------------------------------------------
* Latch loads
* ---------------------------------------------------------------------------
* Data inputs at level 1 (VCC - VBE - 0.33 V) with 10 mV of offset.
XQd1   vcc   vcc   dref  0 npn13G2 Nx=1 selft=0
Idref  dref  0     0.4m
Vl1    dref  dmid  dc 0.33
Vdp    dmid  dsp   dc 5m
Vdn    dsn   dmid  dc 5m
Rdp    dsp   dp    100
Rdn    dsn   dn    100

Xl1    dp dn lclkp lclkn o1p o1n q1p q1n vcc 0 nbias soar_latch
Xl2    dp dn lclkp lclkn o2p o2n q2p q2n vcc 0 nbias soar_latch
Xl3    dp dn lclkp lclkn o3p o3n q3p q3n vcc 0 nbias soar_latch
Xl4    dp dn lclkp lclkn o4p o4n q4p q4n vcc 0 nbias soar_latch
Xl5    dp dn lclkp lclkn o5p o5n q5p q5n vcc 0 nbias soar_latch
Xl6    dp dn lclkp lclkn o6p o6n q6p q6n vcc 0 nbias soar_latch
Xl7    dp dn lclkp lclkn o7p o7n q7p q7n vcc 0 nbias soar_latch
C1p    o1p   0  150f
C1n    o1n   0  150f
C2p    o2p   0  150f
C2n    o2n   0  150f
C3p    o3p   0  150f
C3n    o3n   0  150f
C4p    o4p   0  150f
C4n    o4n   0  150f
C5p    o5p   0  150f
C5n    o5n   0  150f
C6p    o6p   0  150f
C6n    o6n   0  150f
C7p    o7p   0  150f
C7n    o7n   0  150f

* ---------------------------------------------------------------------------
* clk_ok converter
* ---------------------------------------------------------------------------
Rpd    0     pd    1k
Xc2c   okp okn pd clk_ok vdd vcc 0 nbias soar_c2c
Xinv   clk_okb clk_ok vdd 0 sg13g2_inv_1

.save v(lclkp) v(lclkn) v(clk_ok) i(vccb)
.save v(vcc) v(clkp) v(clkn) v(xclk.ep) v(xclk.en) v(xclk.ctail) v(xclk.cp) v(xclk.cn)
.save v(xclk.rail) v(xclk.vref) v(xclk.ap) v(xclk.an) v(xclk.dtail) v(okp) v(okn)

* ---------------------------------------------------------------------------
* Measurements
* ---------------------------------------------------------------------------
.control
tran 10p 300n
linearize v(lclkp) v(lclkn) v(clk_ok) i(vccb) v(vcc) v(clkp) v(clkn) v(xclk.ep) v(xclk.en)
+ v(xclk.ctail) v(xclk.cp) v(xclk.cn) v(xclk.rail) v(xclk.vref) v(xclk.ap) v(xclk.an)
+ v(xclk.dtail) v(okp) v(okn)
let step = 10e-12
let period = 50
let diff = v(lclkp) - v(lclkn)
let ok = v(clk_ok)
let supply = i(vccb)
let index = vector(period)

* swing and edges, cycle by cycle while running
* Cycle k spans k x 0.5 ns to (k + 1) x 0.5 ns of the source. Its levels
* are its own extremes, and its rising and then falling 20-80 % edges are
* interpolated between samples.
compose first values 40 201 400
compose last values 119 319 519
let swing = 1e3
let edge = 0
let w = 0
while w < 3
  let k = first[w]
  while k <= last[w]
    let i0 = k * period
    let i1 = i0 + period - 1
    let cycle = diff[i0,i1]
    let high = vecmax(cycle)
    let low = vecmin(cycle)
    let pp = high - low
    if pp < swing
      let swing = pp
    end
    let th20 = low + 0.2 * pp
    let th80 = low + 0.8 * pp
    let r20 = vecmin(index + 1e3 * (cycle lt th20))
    let r80 = vecmin(index + 1e3 * (cycle lt th80))
    let f80 = vecmin(index + 1e3 * ((cycle gt th80) + (index le r80)))
    let f20 = vecmin(index + 1e3 * ((cycle gt th20) + (index le r80)))
    if (r20 < 1) | (r80 >= period) | (f80 >= period) | (f20 >= period)
      let edge = 1
    else
      let tr20 = r20 - 1 + (th20 - cycle[r20 - 1]) / (cycle[r20] - cycle[r20 - 1])
      let tr80 = r80 - 1 + (th80 - cycle[r80 - 1]) / (cycle[r80] - cycle[r80 - 1])
      let tf80 = f80 - 1 + (cycle[f80 - 1] - th80) / (cycle[f80 - 1] - cycle[f80])
      let tf20 = f20 - 1 + (cycle[f20 - 1] - th20) / (cycle[f20 - 1] - cycle[f20])
      let rise = (tr80 - tr20) * step
      let fall = (tf20 - tf80) * step
      if rise > edge
        let edge = rise
      end
      if fall > edge
        let edge = fall
      end
    end
    let k = k + 1
  end
  let w = w + 1
end
let lclk_swing = swing * 1e3
let lclk_edge = edge * 1e12
echo "lclk_swing_mv = $&lclk_swing"
echo "lclk_edge_ps = $&lclk_edge"

* clk_ok at the end of each running interval
let high_ok = 1
compose ends values 59.9e-9 159.7e-9 259.9e-9
let w = 0
while w < 3
  if ok[floor(0.5 + ends[w] / step)] < 0.9
    let high_ok = 0
  end
  let w = w + 1
end
echo "clkok_high = $&high_ok"

* clk_ok drop and recovery
* Times run from the start of the last edge before a hold or stop, and from
* the first edge after a restart. A case that never crosses within its
* interval gives 1e3 ns.
compose stops values 60.0e-9 159.75e-9 260.1e-9
compose starts values 100.25e-9 200.0e-9
let drop = 0
let w = 0
while w < 3
  let hit = (time ge stops[w]) * (time lt stops[w] + 40e-9) * (ok lt 0.3)
  let cross = vecmin(time + 1 - hit)
  let delay = 1e3
  if cross < 1
    let delay = (cross - stops[w]) * 1e9
  end
  if delay > drop
    let drop = delay
  end
  let w = w + 1
end
let recover = 0
let w = 0
while w < 2
  let hit = (time ge starts[w]) * (time lt starts[w] + 59e-9) * (ok gt 0.9)
  let cross = vecmin(time + 1 - hit)
  let delay = 1e3
  if cross < 1
    let delay = (cross - starts[w]) * 1e9
  end
  if delay > recover
    let recover = delay
  end
  let w = w + 1
end
echo "clkok_drop_ns = $&drop"
echo "clkok_rise_ns = $&recover"

* supply current while running
let run_supply = mean(supply[2000,5999]) * 1e3
echo "clkbuf_ma = $&run_supply"

* HBT safe operating area over the whole run
let vce = 0
let t = vecmax(v(vcc) - v(xclk.ep))
let vce = 0.5 * (vce + t + abs(vce - t))
let t = vecmax(v(vcc) - v(xclk.en))
let vce = 0.5 * (vce + t + abs(vce - t))
let t = vecmax(v(vcc) - v(xclk.rail))
let vce = 0.5 * (vce + t + abs(vce - t))
let t = vecmax(v(vcc) - v(xclk.vref))
let vce = 0.5 * (vce + t + abs(vce - t))
let t = vecmax(v(xclk.cn) - v(xclk.ctail))
let vce = 0.5 * (vce + t + abs(vce - t))
let t = vecmax(v(xclk.cp) - v(xclk.ctail))
let vce = 0.5 * (vce + t + abs(vce - t))
let t = vecmax(v(xclk.rail) - v(lclkp))
let vce = 0.5 * (vce + t + abs(vce - t))
let t = vecmax(v(xclk.rail) - v(lclkn))
let vce = 0.5 * (vce + t + abs(vce - t))
let t = vecmax(v(okn) - v(xclk.dtail))
let vce = 0.5 * (vce + t + abs(vce - t))
let t = vecmax(v(okp) - v(xclk.dtail))
let vce = 0.5 * (vce + t + abs(vce - t))
let vbc = -10
let t = vecmax(v(clkp) - v(vcc))
let vbc = 0.5 * (vbc + t + abs(vbc - t))
let t = vecmax(v(clkn) - v(vcc))
let vbc = 0.5 * (vbc + t + abs(vbc - t))
let t = vecmax(v(xclk.ep) - v(xclk.cn))
let vbc = 0.5 * (vbc + t + abs(vbc - t))
let t = vecmax(v(xclk.en) - v(xclk.cp))
let vbc = 0.5 * (vbc + t + abs(vbc - t))
let t = vecmax(v(xclk.cp) - v(xclk.rail))
let vbc = 0.5 * (vbc + t + abs(vbc - t))
let t = vecmax(v(xclk.cn) - v(xclk.rail))
let vbc = 0.5 * (vbc + t + abs(vbc - t))
let t = vecmax(v(xclk.ap) - v(okn))
let vbc = 0.5 * (vbc + t + abs(vbc - t))
let t = vecmax(v(xclk.an) - v(okn))
let vbc = 0.5 * (vbc + t + abs(vbc - t))
let t = vecmax(v(xclk.vref) - v(okp))
let vbc = 0.5 * (vbc + t + abs(vbc - t))
echo "clkbuf_vce_max = $&vce"
echo "clkbuf_vbc_max = $&vbc"
.endc
.end
