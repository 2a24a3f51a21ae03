* ---------------------------------------------------------------------------
* soar_por.spice    power-on reset from VCC and VDD detectors
* ---------------------------------------------------------------------------
.subckt soar_por por vdd vcc vss

* Every HBT has selft=0, as in the signal path. The detectors run at tenths
* of a microampere and heat nothing.

* ---------------------------------------------------------------------------
* VCC detector
* ---------------------------------------------------------------------------
* One series stack (diode, delta-VBE pair, R2) sets VCC = 2 VBE + PTAT at the
* trip point, where the two pair currents are equal. The copies Qa1c and Qa2c
* report the pair currents to the mirror, so c2 rises once VCC is above it.
XQad   vcc   vcc   ab    vss  npn13G2 Nx=1 selft=0
XQa1   ab    ab    ae    vss  npn13G2 Nx=1 selft=0
XQa2   ab    ab    ae2   vss  npn13G2 Nx=8 selft=0
XQa1c  c1    ab    ae    vss  npn13G2 Nx=1 selft=0
XQa2c  c2    ab    ae2   vss  npn13G2 Nx=8 selft=0
XRa1   ae2   ae    vss  rppd w=0.5u l=430u    $ 860 sq, 220 k, delta-VBE at 0.24 uA
XRa2   ae    ah    vss  rppd w=0.5u l=3440u   $ 6880 sq, PTAT part of the trip at 4 I
XRa3   ah    vss   vss  rppd w=0.5u l=2300u   $ 4600 sq, sets the hysteresis with Ma3

* mirror and hysteresis
* Ma3 feeds a quarter of the pair current into ah while c2 is low, which
* raises the trip point by about 0.1 V until the detector switches.
XMa1   c1    c1    vcc   vcc  sg13_hv_pmos w=1u l=2u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMa2   c2    c1    vcc   vcc  sg13_hv_pmos w=1u l=2u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMa3   af    c1    vcc   vcc  sg13_hv_pmos w=1u l=8u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMa4   ah    c2    af    vcc  sg13_hv_pmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u

* ---------------------------------------------------------------------------
* VDD detector
* ---------------------------------------------------------------------------
* The same cell with its pair sensing VDD directly, so VDD = VBE + PTAT at the
* trip point. The copies report to a VCC mirror through cascodes held at ae.
XQb1   vdd   vdd   be    vss  npn13G2 Nx=1 selft=0
XQb2   vdd   vdd   be2   vss  npn13G2 Nx=8 selft=0
XQb1c  k1    vdd   be    vss  npn13G2 Nx=1 selft=0
XQb2c  k2    vdd   be2   vss  npn13G2 Nx=8 selft=0
XRb1   be2   be    vss  rppd w=0.5u l=1290u   $ 2580 sq, delta-VBE at 0.08 uA
XRb2   be    bh    vss  rppd w=0.5u l=2420u   $ 4840 sq, PTAT part of the trip at 4 I
XRb3   bh    vss   vss  rppd w=0.5u l=225u    $ shorted by Mb3, about 25 mV of hysteresis
XMk1   m1    ae    k1    vss  sg13_hv_nmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMk2   d     ae    k2    vss  sg13_hv_nmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u

* mirror and hysteresis
* Mb3 is driven by d itself, so the trip regenerates before the logic follows.
XMb1   m1    m1    vcc   vcc  sg13_hv_pmos w=1u l=2u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMb2   d     m1    vcc   vcc  sg13_hv_pmos w=1u l=2u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMb3   bh    d     vss   vss  sg13_hv_nmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u

* With VDD at vss the pair is off and d would float, so a small copy of the
* VCC detector current holds it low.
XMo1   o     c1    vcc   vcc  sg13_hv_pmos w=1u l=8u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMo2   o     o     vss   vss  sg13_hv_nmos w=1u l=2u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMo3   d     o     vss   vss  sg13_hv_nmos w=1u l=8u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u

* ---------------------------------------------------------------------------
* Logic
* ---------------------------------------------------------------------------
XMi1p  cb    c2    vcc   vcc  sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMi1n  cb    o     vss   vss  sg13_hv_nmos w=1u l=2u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XCok   aok   vss   cap_cmim w=5u l=5u
XMi2p  aok   cb    vcc   vcc  sg13_hv_pmos w=0.5u l=2u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMi2n  aok   cb    vss   vss  sg13_hv_nmos w=2u l=0.5u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMi3p  db    d     vcc   vcc  sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMi3n  db    o     vss   vss  sg13_hv_nmos w=1u l=2u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMi4p  bok   db    vcc   vcc  sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMi4n  bok   db    vss   vss  sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u

* NAND at VDD, thick oxide because its gates swing to VCC
XMn1p  x     aok   vdd   vdd  sg13_hv_pmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMn2p  x     bok   vdd   vdd  sg13_hv_pmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMn1n  x     aok   nx    vss  sg13_hv_nmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMn2n  nx    bok   vss   vss  sg13_hv_nmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u

* output buffer
XMu1p  xb    x     vdd   vdd  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMu1n  xb    x     vss   vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMu2p  por   xb    vdd   vdd  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMu2n  por   xb    vss   vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
.ends soar_por
