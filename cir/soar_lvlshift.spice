* ---------------------------------------------------------------------------
* soar_lvlshift.spice    VDD-to-VCC level shifter with output buffers
* ---------------------------------------------------------------------------
.subckt soar_lvlshift in out outb vdd vcc vss

* input inverter
XMip  inb   in    vdd   vdd  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMin  inb   in    vss   vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u

* cross-coupled latch
* The pull-downs see only VDD on their gates, so they are ten times the
* width of the loads to win at ss_cold.
XMn1  xb    in    vss   vss  sg13_hv_nmos w=8u l=0.45u ng=2 as=1.2p ad=1.2p ps=10u pd=10u
XMn2  x     inb   vss   vss  sg13_hv_nmos w=8u l=0.45u ng=2 as=1.2p ad=1.2p ps=10u pd=10u
XMp1  xb    x     vcc   vcc  sg13_hv_pmos w=0.8u l=0.45u ng=1 as=0.24p ad=0.24p ps=2.2u pd=2.2u
XMp2  x     xb    vcc   vcc  sg13_hv_pmos w=0.8u l=0.45u ng=1 as=0.24p ad=0.24p ps=2.2u pd=2.2u

* out follows x through two stages
XMa1p ya    x     vcc   vcc  sg13_hv_pmos w=3u l=0.45u ng=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u
XMa1n ya    x     vss   vss  sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.45p ad=0.45p ps=3.6u pd=3.6u
XMa2p out   ya    vcc   vcc  sg13_hv_pmos w=24u l=0.45u ng=4 as=3.6p ad=3.6p ps=32u pd=32u   $ 0.5 pF in about 0.5 ns
XMa2n out   ya    vss   vss  sg13_hv_nmos w=12u l=0.45u ng=2 as=1.8p ad=1.8p ps=16u pd=16u

* outb follows xb
XMb1p yb    xb    vcc   vcc  sg13_hv_pmos w=3u l=0.45u ng=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u
XMb1n yb    xb    vss   vss  sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.45p ad=0.45p ps=3.6u pd=3.6u
XMb2p outb  yb    vcc   vcc  sg13_hv_pmos w=24u l=0.45u ng=4 as=3.6p ad=3.6p ps=32u pd=32u
XMb2n outb  yb    vss   vss  sg13_hv_nmos w=12u l=0.45u ng=2 as=1.8p ad=1.8p ps=16u pd=16u
.ends soar_lvlshift
