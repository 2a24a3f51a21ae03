* ---------------------------------------------------------------------------
* soar_l2.spice    channel followers, cal switches and rail diode
* ---------------------------------------------------------------------------
.subckt soar_l2 l1p l1n tapp tapn cal calb sp sn tp tn vcc vss nbias

* collector rail one VBE below vcc
XQd vcc vcc rail vss npn13G2 Nx=2         $ 1.6 mA of four followers

* cal switches into the signal follower bases, taps on while cal is high
XSpn l1p cal bsp vcc sg13_hv_pmos w=8u l=0.45u ng=2 as=2.4p ad=2.4p ps=12u pd=12u  $ small: seven of them load the L1 emitter
XSnn l1n cal bsn vcc sg13_hv_pmos w=8u l=0.45u ng=2 as=2.4p ad=2.4p ps=12u pd=12u
XSpc tapp calb bsp vcc sg13_hv_pmos w=4u l=0.45u as=1.2p ad=1.2p ps=8.6u pd=8.6u     $ static in cal, kept small
XSnc tapn calb bsn vcc sg13_hv_pmos w=4u l=0.45u as=1.2p ad=1.2p ps=8.6u pd=8.6u

* signal followers
XQsp rail bsp sp vss npn13G2 Nx=1         $ 0.4 mA
XQsn rail bsn sn vss npn13G2 Nx=1
XMsp sp nbias vss vss sg13_hv_nmos w=80u l=0.5u ng=8 as=24p ad=24p ps=96u pd=96u  $ 8 units, 0.4 mA
XMsn sn nbias vss vss sg13_hv_nmos w=80u l=0.5u ng=8 as=24p ad=24p ps=96u pd=96u

* tap followers, matched to the signal followers
XQtp rail tapp tp vss npn13G2 Nx=1
XQtn rail tapn tn vss npn13G2 Nx=1
XMtp tp nbias vss vss sg13_hv_nmos w=80u l=0.5u ng=8 as=24p ad=24p ps=96u pd=96u
XMtn tn nbias vss vss sg13_hv_nmos w=80u l=0.5u ng=8 as=24p ad=24p ps=96u pd=96u
.ends soar_l2
