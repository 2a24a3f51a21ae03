* ---------------------------------------------------------------------------
* soar_latch.spice    ECL master-slave latch and CML line driver
* ---------------------------------------------------------------------------
.subckt soar_latch inp inn clkp clkn outp outn qp qn vcc vss nbias

* Every HBT has selft=0. With self-heating on, the operating point of the
* whole bank diverged at 85 C, and no device here heats by more than about
* 10 K.

* master rail
* The rail sits about 0.78 V below vcc. The off clock-hold device sees the
* rail less the low master clock, 1.4 V at ss_cold with the clock held, and
* the data pair stays out of forward bias at ff_hot.
XRrm  vcc   mrail vss rppd w=1u l=7.85u       $ 2.1 kohm x 0.4 mA

* master loads and data pair
XRmp  mrail mp    vss rppd w=1u l=1.68u       $ 500 ohm, 0.2 V swing, V_CB of the hold pair
XRmn  mrail mn    vss rppd w=1u l=1.68u
XQmdp mn    inp   mdata vss npn13G2 Nx=1 selft=0
XQmdn mp    inn   mdata vss npn13G2 Nx=1 selft=0

* master hold pair
XQmhp mn    mp    mhold vss npn13G2 Nx=1 selft=0
XQmhn mp    mn    mhold vss npn13G2 Nx=1 selft=0

* master clock shift
* The preamplifier output sits near VCC - VBE - 0.33 V at balance, which
* would give the track device 0.43 V of forward V_CB with its base at level 2.
* The master clock pair is therefore moved 0.2 V down, and a capacitor
* across each shift resistor carries the edges.
XRkp  clkp  mclkp vss rppd w=0.5u l=7.7u      $ 4 kohm x 50 uA
XRkn  clkn  mclkn vss rppd w=0.5u l=7.7u
XCkp  clkp  mclkp cap_cmim w=12u l=12u        $ 0.22 pF, 94 % of the swing passes
XCkn  clkn  mclkn cap_cmim w=12u l=12u
XMkp  mclkp nbias vss vss sg13_hv_nmos w=10u l=0.5u ng=1 as=3p ad=3p ps=16u pd=16u   $ 1 unit
XMkn  mclkn nbias vss vss sg13_hv_nmos w=10u l=0.5u ng=1 as=3p ad=3p ps=16u pd=16u

* master clock pair and tail
* The master tracks while clkp is high and samples on its falling edge.
XQmct mdata mclkp mtail vss npn13G2 Nx=1 selft=0
XQmch mhold mclkn mtail vss npn13G2 Nx=1 selft=0
XMmt  mtail nbias vss   vss sg13_hv_nmos w=80u l=0.5u ng=8 as=24p ad=24p ps=96u pd=96u     $ 8 units, 0.4 mA

* slave rail
* The rail sits about 0.52 V below vcc. The off clock-hold device sees the
* rail less the low clock, and the off line driver sees VBE plus the drop,
* so this value keeps both near 1.4 V at ss_cold.
XRrs  vcc   srail vss rppd w=1u l=4.96u       $ 1.35 kohm x 0.4 mA

* slave loads and data pair
XRsp  srail qp    vss rppd w=1u l=1.68u       $ 500 ohm, 0.2 V swing
XRsn  srail qn    vss rppd w=1u l=1.68u
XQsdp qn    mp    sdata vss npn13G2 Nx=1 selft=0
XQsdn qp    mn    sdata vss npn13G2 Nx=1 selft=0

* slave hold pair
XQshp qn    qp    shold vss npn13G2 Nx=1 selft=0
XQshn qp    qn    shold vss npn13G2 Nx=1 selft=0

* slave clock pair and tail
* The slave is transparent while clkp is low.
XQsct sdata clkn  stail vss npn13G2 Nx=1 selft=0
XQsch shold clkp  stail vss npn13G2 Nx=1 selft=0
XMst  stail nbias vss   vss sg13_hv_nmos w=80u l=0.5u ng=8 as=24p ad=24p ps=96u pd=96u     $ 8 units, 0.4 mA

* line driver
XRop  vcc   outp  vss rppd w=1u l=2.05u       $ 600 ohm, 0.3 V into 150 fF
XRon  vcc   outn  vss rppd w=1u l=2.05u
XQop  outn  qp    dtail vss npn13G2 Nx=1 selft=0
XQon  outp  qn    dtail vss npn13G2 Nx=1 selft=0
XMdt  dtail nbias vss   vss sg13_hv_nmos w=100u l=0.5u ng=10 as=30p ad=30p ps=120u pd=120u $ 10 units, 0.5 mA
.ends soar_latch
