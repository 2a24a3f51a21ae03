* ---------------------------------------------------------------------------
* soar_l2.spice    channel followers, cal switches and rail diode
* ---------------------------------------------------------------------------
.subckt soar_l2 l1p l1n tapp tapn cal calb sp sn tp tn vcc vss nbias

* Every HBT has selft=0. With self-heating on, the operating point of the
* whole bank diverged at 85 C, and no device here heats by more than about
* 10 K.

* collector rail one VBE below vcc
XQd vcc vcc rail vss npn13G2 Nx=2 selft=0         $ 1.6 mA of four followers

* cal switches into the signal follower bases, taps on while cal is high
* The signal switch gates are fed through large resistors, so above a few
* hundred MHz each gate follows its channel. This removes the gate capacitance
* from the L1 emitters and from the follower bases.
XSpn l1p gp bsp vcc sg13_hv_pmos w=8u l=0.4u ng=2 as=2.4p ad=2.4p ps=12u pd=12u     $ 1.5 kohm on at ss_cold
XSnn l1n gn bsn vcc sg13_hv_pmos w=8u l=0.4u ng=2 as=2.4p ad=2.4p ps=12u pd=12u
XRgp cal gp vss rppd w=0.5u l=100u          $ 52 kohm, keeps the gate recovery tail small
XRgn cal gn vss rppd w=0.5u l=100u
XSpc tapp calb bsp vcc sg13_hv_pmos w=4u l=0.45u as=1.2p ad=1.2p ps=8.6u pd=8.6u     $ static in cal, kept small
XSnc tapn calb bsn vcc sg13_hv_pmos w=4u l=0.45u as=1.2p ad=1.2p ps=8.6u pd=8.6u

* signal followers
XQsp rail bsp sp vss npn13G2 Nx=1 selft=0         $ 0.4 mA
XQsn rail bsn sn vss npn13G2 Nx=1 selft=0
XMsp sp nbias vss vss sg13_hv_nmos w=80u l=0.5u ng=8 as=24p ad=24p ps=96u pd=96u  $ 8 units, 0.4 mA
XMsn sn nbias vss vss sg13_hv_nmos w=80u l=0.5u ng=8 as=24p ad=24p ps=96u pd=96u

* tap followers, matched to the signal followers
XQtp rail tapp tp vss npn13G2 Nx=1 selft=0
XQtn rail tapn tn vss npn13G2 Nx=1 selft=0
XMtp tp nbias vss vss sg13_hv_nmos w=80u l=0.5u ng=8 as=24p ad=24p ps=96u pd=96u
XMtn tn nbias vss vss sg13_hv_nmos w=80u l=0.5u ng=8 as=24p ad=24p ps=96u pd=96u
.ends soar_l2
