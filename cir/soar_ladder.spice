* ---------------------------------------------------------------------------
* soar_ladder.spice    reference ladder with replica follower drive
* ---------------------------------------------------------------------------
.subckt soar_ladder vcm t0 t1 t2 t3 t4 t5 t6 t7 t8 vcc vss nbias

* Every HBT has selft=0. With self-heating on, the operating point of the
* whole bank diverged at 85 C, and no device here heats by more than about
* 10 K.

* replica of the L1 follower
* It runs at under a quarter of the L1 current, so Roff drops the VBE
* difference (65 mV with the L1 series resistance) to put t4 at the L1
* emitter level.
XQr vcc vcm er vss npn13G2 Nx=2 selft=0
XRoff er t4 vss rppd w=4u l=2.6u              $ 176 ohm
XMr t4 nbias vss vss sg13_hv_nmos w=60u l=0.5u ng=6 as=18p ad=18p ps=75.6u pd=75.6u  $ 6 units, 0.37 mA at V_DS = 2.3 V

* top current source
* Short PMOS gates keep the mirror's gate node light, so it settles within
* the bias_settle row at ss, 85 C on one unit of current (27.3 ns).
XMn pl nbias vss vss sg13_hv_nmos w=10u l=0.5u ng=1 as=3p ad=3p ps=12.6u pd=12.6u      $ one unit, at the V_DS of the bottom sink
XPd pl pl vcc vcc sg13_hv_pmos w=10u l=0.5u ng=1 as=3p ad=3p ps=12.6u pd=12.6u        $ diode, a quarter of the gate area of l = 1 um
XPt t8 pl vcc vcc sg13_hv_pmos w=70u l=0.5u ng=7 as=21p ad=21p ps=88.2u pd=88.2u      $ 7 x, 0.43 mA with V_SD near 0.8 V

* 25 mV segments
XR8 t8 t7 vss rppd w=8u l=1.5u                $ 57.5 ohm
XR7 t7 t6 vss rppd w=8u l=1.5u
XR6 t6 t5 vss rppd w=8u l=1.5u
XR5 t5 t4 vss rppd w=8u l=1.5u
XR4 t4 t3 vss rppd w=8u l=1.5u
XR3 t3 t2 vss rppd w=8u l=1.5u
XR2 t2 t1 vss rppd w=8u l=1.5u
XR1 t1 t0 vss rppd w=8u l=1.5u

* bottom sink
XMb t0 nbias vss vss sg13_hv_nmos w=70u l=0.5u ng=7 as=21p ad=21p ps=88.2u pd=88.2u  $ 7 units, 0.43 mA at V_DS = 2.2 V

* tap decoupling against follower kickback
XC0 t0 vss cap_cmim w=10u l=10u               $ 0.15 pF
XC1 t1 vss cap_cmim w=10u l=10u
XC2 t2 vss cap_cmim w=10u l=10u
XC3 t3 vss cap_cmim w=10u l=10u
XC4 t4 vss cap_cmim w=10u l=10u
XC5 t5 vss cap_cmim w=10u l=10u
XC6 t6 vss cap_cmim w=10u l=10u
XC7 t7 vss cap_cmim w=10u l=10u
XC8 t8 vss cap_cmim w=10u l=10u
.ends soar_ladder
