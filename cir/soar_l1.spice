* ---------------------------------------------------------------------------
* soar_l1.spice    input termination, vcm and shared followers
* ---------------------------------------------------------------------------
.subckt soar_l1 vinp vinn vcm l1p l1n vcc vss nbias

* Every HBT has selft=0. With self-heating on, the operating point of the
* whole bank diverged at 85 C, and no device here heats by more than about
* 10 K.

* termination, 2 x 50 ohm to the centre tap
XRtp vinp vcm vss rppd w=4u l=0.5u        $ 50 ohm with its end resistance, wide for 10 mA peak
XRtn vinn vcm vss rppd w=4u l=0.5u

* vcm generator, 100 mV below vcc
XRcm vcc vcm vss rppd w=1u l=1.85u        $ 500 ohm x 0.2 mA
XMcm vcm nbias vss vss sg13_hv_nmos w=40u l=0.5u ng=4 as=12p ad=12p ps=48u pd=48u  $ 4 units, 0.2 mA
XCcm vcc vcm cap_cmim w=20u l=20u         $ 0.6 pF holds vcm at RF

* shared first-level followers
XQp vcc vinp l1p vss npn13G2 Nx=2 selft=0         $ 1.6 mA, near peak fT of Nx=2
XQn vcc vinn l1n vss npn13G2 Nx=2 selft=0
XRip l1p l1ps vss rppd w=2u l=1.9u           $ 300 ohm hides the sink's drain capacitance
XMp l1ps nbias vss vss sg13_hv_nmos w=320u l=0.5u ng=32 as=96p ad=96p ps=384u pd=384u  $ 32 units, 1.6 mA
XRin l1n l1ns vss rppd w=2u l=1.9u
XMn l1ns nbias vss vss sg13_hv_nmos w=320u l=0.5u ng=32 as=96p ad=96p ps=384u pd=384u

* wire load to seven channels
Cwp l1p vss 60f                           $ estimated wire load
Cwn l1n vss 60f                           $ estimated wire load
.ends soar_l1
