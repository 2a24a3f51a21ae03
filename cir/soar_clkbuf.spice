* ---------------------------------------------------------------------------
* soar_clkbuf.spice    clock termination, buffer and amplitude detector
* ---------------------------------------------------------------------------
.subckt soar_clkbuf clkp clkn lclkp lclkn okp okn vcc vss nbias

* Every HBT has selft=0, as in the rest of the core.

* termination, 2 x 50 ohm
XRtp  clkp  ctap  vss rppd w=4u l=0.5u        $ 50 ohm, wide for 2 mA peak
XRtn  clkn  ctap  vss rppd w=4u l=0.5u

* input followers
XQip  vcc   clkp  ep    vss npn13G2 Nx=1 selft=0
XQin  vcc   clkn  en    vss npn13G2 Nx=1 selft=0
XMip  ep    nbias vss   vss sg13_hv_nmos w=50u l=0.5u ng=5 as=15p ad=15p ps=60u pd=60u     $ 5 units, 0.25 mA
XMin  en    nbias vss   vss sg13_hv_nmos w=50u l=0.5u ng=5 as=15p ad=15p ps=60u pd=60u

* collector rail
* The rail sits one VBE below vcc and carries the output followers, so
* their V_CE stays near one VBE rather than two.
XQr   vcc   vcc   rail  vss npn13G2 Nx=8 selft=0      $ about 3.7 mA, low density keeps the rail high

* CML stage
* The loads return to the rail, so the high level sits at the rail and the
* clock centre 70 mV below VCC - 2 VBE. In power-down the outputs then sit
* below the rail, which keeps the latches' master clock devices out of
* forward bias.
XRdp  cp    rail  vss rppd w=2u l=0.82u       $ 140 ohm, 140 mV at 1 mA
XRdn  cn    rail  vss rppd w=2u l=0.82u
XQcp  cn    ep    ctail vss npn13G2 Nx=1 selft=0
XQcn  cp    en    ctail vss npn13G2 Nx=1 selft=0
XMct  ctail nbias vss   vss sg13_hv_nmos w=200u l=0.5u ng=20 as=60p ad=60p ps=240u pd=240u  $ 20 units, 1 mA

* level-2 output followers
XQop  rail  cp    lclkp vss npn13G2 Nx=2 selft=0
XQon  rail  cn    lclkn vss npn13G2 Nx=2 selft=0
XMop  lclkp nbias vss   vss sg13_hv_nmos w=200u l=0.5u ng=20 as=60p ad=60p ps=240u pd=240u  $ 20 units, 1 mA sets the falling edge
XMon  lclkn nbias vss   vss sg13_hv_nmos w=200u l=0.5u ng=20 as=60p ad=60p ps=240u pd=240u
Cwp   lclkp vss 100f                          $ estimated wire load
Cwn   lclkn vss 100f                          $ estimated wire load

* detector reference
* vref sits one VBE below vcc and vbias 40 mV lower. The reference device
* sits at vref and both rectifier bases at vbias, so a still clock leaves
* most of the current in the reference device.
XQd   vcc   vcc   vref  vss npn13G2 Nx=1 selft=0
XRoff vref  vbias vss rppd w=1u l=2.84u       $ 800 ohm, 40 mV at 50 uA
XMd   vbias nbias vss   vss sg13_hv_nmos w=10u l=0.5u ng=1 as=3p ad=3p ps=16u pd=16u        $ 1 unit

* detector coupling, 65 MHz high-pass
XCap  lclkp ap    cap_cmim w=10u l=10u        $ 0.15 pF
XCan  lclkn an    cap_cmim w=10u l=10u
XRap  ap    vbias vss rppd w=0.5u l=28.9u     $ 15 kohm
XRan  an    vbias vss rppd w=0.5u l=28.9u

* rectifier
* Whichever base is highest takes the tail, so a running clock moves the
* current from the reference device to the rectifier pair.
XRtop vcc   otop  vss rppd w=1u l=9.46u       $ 2.5 kohm x 0.1 mA keeps okp and okn below vcc - 0.3 V
XRlp  otop  okp   vss rppd w=0.5u l=11.4u     $ 6 kohm
XRln  otop  okn   vss rppd w=0.5u l=11.4u
XQdp  okn   ap    dtail vss npn13G2 Nx=1 selft=0
XQdn  okn   an    dtail vss npn13G2 Nx=1 selft=0
XQdr  okp   vref  dtail vss npn13G2 Nx=1 selft=0
XMdt  dtail nbias vss   vss sg13_hv_nmos w=20u l=0.5u ng=2 as=6p ad=6p ps=26u pd=26u       $ 2 units, 0.1 mA
XCfp  okp   otop  cap_cmim w=11.5u l=11.5u    $ 0.2 pF, 1.2 ns with the load
XCfn  okn   otop  cap_cmim w=11.5u l=11.5u
.ends soar_clkbuf
