* ---------------------------------------------------------------------------
* soar_preamp.spice    double-differential Cherry-Hooper preamplifier
* ---------------------------------------------------------------------------
.subckt soar_preamp sp sn tp tn c1p c1n op on vcc vss nbias

* Every HBT has selft=0. With self-heating on, the operating point of the
* whole bank diverged at 85 C, and no device here heats by more than about
* 10 K.

* input quad, signal pair
* Each emitter has its own sink and the degeneration joins the emitters, so
* it carries no DC current and costs no headroom. The degeneration has no
* capacitor across it: 2.4 fF there gave 1.16 dB of peaking at ff, 0 C,
* and without it the least bandwidth is still 8.2 GHz at ss_cold.
XQa1 c1n sp ea1 vss npn13G2 Nx=1 selft=0
XQa2 c1p sn ea2 vss npn13G2 Nx=1 selft=0
XRa  ea1 ea2 vss rppd w=1u l=4.23u          $ 1.1 kohm, Gm within 5 % at 150 mV
XMa1 ea1 nbias vss vss sg13_hv_nmos w=60u l=0.5u ng=6 as=20.4p ad=20.4p ps=64.2u pd=64.2u  $ 6 units, 0.3 mA
XMa2 ea2 nbias vss vss sg13_hv_nmos w=60u l=0.5u ng=6 as=20.4p ad=20.4p ps=64.2u pd=64.2u

* input quad, reference pair, collectors crossed
XQb1 c1p tp eb1 vss npn13G2 Nx=1 selft=0
XQb2 c1n tn eb2 vss npn13G2 Nx=1 selft=0
XRb  eb1 eb2 vss rppd w=1u l=4.23u
XMb1 eb1 nbias vss vss sg13_hv_nmos w=60u l=0.5u ng=6 as=20.4p ad=20.4p ps=64.2u pd=64.2u
XMb2 eb2 nbias vss vss sg13_hv_nmos w=60u l=0.5u ng=6 as=20.4p ad=20.4p ps=64.2u pd=64.2u

* stage 1 collector clamp
* The collectors sit VBE + 0.6 V below vcc at balance. A lower level raises
* V_CB of the quad at ff_hot, a higher one V_CE at ss_cold. Most of the drop
* is common, so the collector swing at the range ends stays inside both.
XQl  vcc vcc d1 vss npn13G2 Nx=2 selft=0            $ 1.3 mA of the quad and trim
XRc  d1 d2 vss rppd w=4u l=2.65u            $ 170 ohm, common drop
XR1p d2 c1p vss rppd w=1u l=3.27u           $ 850 ohm load
XR1n d2 c1n vss rppd w=1u l=3.27u

* stage 2 pair and tail
XQ2p k2p c1n e2 vss npn13G2 Nx=1 selft=0
XQ2n k2n c1p e2 vss npn13G2 Nx=1 selft=0
XM2  e2 nbias vss vss sg13_hv_nmos w=120u l=0.5u ng=12 as=40.8p ad=40.8p ps=128.4u pd=128.4u  $ 12 units, 0.6 mA

* stage 2 cascode
* The cascode holds each stage-2 collector near its base, so the pair's
* collector-base capacitance sees no voltage gain. That Miller term set a
* third of the channel's group delay, and its area draw most of the delay
* spread. The pair then sits near one VBE of V_CE and the cascode takes the
* rest. A unit bleed keeps each cascode on when its device is cut off.
XQcp y2p vb k2p vss npn13G2 Nx=1 selft=0
XQcn y2n vb k2n vss npn13G2 Nx=1 selft=0
XMbp k2p nbias vss vss sg13_hv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=10.7u pd=10.7u  $ 1 unit bleed
XMbn k2n nbias vss vss sg13_hv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=10.7u pd=10.7u

* cascode base, 0.5 V below vcc
* The drop is a unit current on rppd, so it tracks VBE like every sink.
XRvb vcc vb vss rppd w=0.5u l=19.5u         $ 10 kohm x 50 uA
XMvb vb nbias vss vss sg13_hv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=10.7u pd=10.7u  $ 1 unit
XCvb vcc vb cap_cmim w=10u l=10u            $ 0.15 pF, holds vb at RF

* stage 2 loads
XR2c vcc y2c vss rppd w=4u l=2.31u          $ 150 ohm, lowers the off device V_CE
XR2p y2c y2p vss rppd w=1u l=2.31u          $ 600 ohm
XR2n y2c y2n vss rppd w=1u l=2.31u

* output and feedback followers
XQfp vcc y2p op vss npn13G2 Nx=1 selft=0
XQfn vcc y2n on vss npn13G2 Nx=1 selft=0
XMfp op nbias vss vss sg13_hv_nmos w=60u l=0.5u ng=6 as=20.4p ad=20.4p ps=64.2u pd=64.2u  $ 6 units, 0.3 mA
XMfn on nbias vss vss sg13_hv_nmos w=60u l=0.5u ng=6 as=20.4p ad=20.4p ps=64.2u pd=64.2u

* feedback into the stage 1 collectors
XRfp op c1n vss rppd w=0.5u l=70u           $ 36 kohm, gain of 5 at ff_hot
XRfn on c1p vss rppd w=0.5u l=70u
.ends soar_preamp
