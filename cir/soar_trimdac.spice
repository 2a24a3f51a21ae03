* ---------------------------------------------------------------------------
* soar_trimdac.spice    5-bit symmetric offset trim current steering
* ---------------------------------------------------------------------------
.subckt soar_trimdac trim4 trim3 trim2 trim1 trim0 cal c1p c1n vdd vcc vss nbias

* bit complements
XPi4 t4b trim4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.9u pd=1.9u
XNi4 t4b trim4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.3u pd=1.3u
XPi3 t3b trim3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.9u pd=1.9u
XNi3 t3b trim3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.3u pd=1.3u
XPi2 t2b trim2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.9u pd=1.9u
XNi2 t2b trim2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.3u pd=1.3u
XPi1 t1b trim1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.9u pd=1.9u
XNi1 t1b trim1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.3u pd=1.3u
XPi0 t0b trim0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.9u pd=1.9u
XNi0 t0b trim0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.3u pd=1.3u

* binary sinks
* One unit is a narrow device at the unit's gate voltage, about 2.6 uA, so
* that 31 units span +/-50 mV over the stage 1 Gm.
XM4 s4 nbias vss vss sg13_hv_nmos w=15.2u l=1u ng=16 as=5.17p ad=5.17p ps=26.1u pd=26.1u  $ 16 units
XM3 s3 nbias vss vss sg13_hv_nmos w=7.6u l=1u ng=8 as=2.58p ad=2.58p ps=13u pd=13u  $ 8 units
XM2 s2 nbias vss vss sg13_hv_nmos w=3.8u l=1u ng=4 as=1.29p ad=1.29p ps=6.5u pd=6.5u  $ 4 units
XM1 s1 nbias vss vss sg13_hv_nmos w=1.9u l=1u ng=2 as=0.65p ad=0.65p ps=3.3u pd=3.3u  $ 2 units
XM0 s0 nbias vss vss sg13_hv_nmos w=0.95u l=1u ng=1 as=0.32p ad=0.32p ps=1.6u pd=1.6u  $ 1 unit
XMc sc nbias vss vss sg13_hv_nmos w=0.95u l=1u ng=1 as=0.32p ad=0.32p ps=1.6u pd=1.6u  $ half step, cal only

* steering switches, a set bit pulls c1p and raises the threshold
XS4p np trim4 s4 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XS4n nn t4b   s4 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XS3p np trim3 s3 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XS3n nn t3b   s3 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XS2p np trim2 s2 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XS2n nn t2b   s2 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XS1p np trim1 s1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XS1n nn t1b   s1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XS0p np trim0 s0 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XS0n nn t0b   s0 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XScn nn cal   sc vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u

* cascodes, gates at vdd, take the collector voltage off the switches
XCp c1p vdd np vss sg13_hv_nmos w=4u l=0.5u ng=1 as=1.4p ad=1.4p ps=8.7u pd=8.7u
XCn c1n vdd nn vss sg13_hv_nmos w=4u l=0.5u ng=1 as=1.4p ad=1.4p ps=8.7u pd=8.7u
.ends soar_trimdac
