* ---------------------------------------------------------------------------
* soar_c2c.spice    CML-to-CMOS converter to VDD levels
* ---------------------------------------------------------------------------
.subckt soar_c2c inp inn pd out vdd vcc vss nbias

* input pair and tail
* The pair is hv nmos rather than npn13G2. With diode loads the collector of
* an off HBT would rise to a Vth below vcc and see about 2 VBE.
XMip  a     inp   tail  vss sg13_hv_nmos w=5u l=0.5u ng=1 as=1.5p ad=1.5p ps=11u pd=11u    $ small load on the slave
XMin  b     inn   tail  vss sg13_hv_nmos w=5u l=0.5u ng=1 as=1.5p ad=1.5p ps=11u pd=11u
XMt   tail  nbias vss   vss sg13_hv_nmos w=10u l=0.5u ng=1 as=3p ad=3p ps=16u pd=16u       $ 1 unit, 50 uA

* mirrors down to the vdd side
XMpa  a     a     vcc   vcc sg13_hv_pmos w=4u l=0.5u ng=4 as=1.2p ad=1.2p ps=8u pd=8u
XMpb  b     b     vcc   vcc sg13_hv_pmos w=4u l=0.5u ng=4 as=1.2p ad=1.2p ps=8u pd=8u
XMpma na    a     vcc   vcc sg13_hv_pmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ 1:4, 12.5 uA
XMpmb nb    b     vcc   vcc sg13_hv_pmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u

* current comparator
XMna  na    na    vss   vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMnb  nb    nb    vss   vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMxa  x     na    vss   vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMyb  y     nb    vss   vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMpy  y     y     vdd   vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMpx  x     y     vdd   vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u

* power-down hold
* Every mirror is off once nbias is at vss, so x is tied low and the output
* gate is a NOR with pd, which holds out at vss.
XMxpd x     pd    vss   vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u

* output NOR
XMo1  o1    pd    vdd   vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMo2  out   x     o1    vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMo3  out   x     vss   vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMo4  out   pd    vss   vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
.ends soar_c2c
