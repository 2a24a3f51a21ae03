* ---------------------------------------------------------------------------
* lint_good.spice    a clean follower for the lint test
* ---------------------------------------------------------------------------
.subckt lint_good in out vcc vss nbias
XQ vcc in out vss npn13G2 Nx=1
XM out nbias vss vss sg13_hv_nmos w=10u l=0.5u ng=1
+ as=3p ad=3p ps=16u pd=16u
XR out vss vss rppd w=1u l=2u
Cw out vss 10f                 $ estimated wire load
XS in out vcc vss nbias soar_l1
.ends lint_good
