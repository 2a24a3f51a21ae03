* ---------------------------------------------------------------------------
* soar_bias.spice    VBE/R reference and nbias line driver
* ---------------------------------------------------------------------------
.subckt soar_bias pd pdb nbias vcc vss

* Every HBT has selft=0. With self-heating on, the operating point of the
* whole bank diverged at 85 C, and no device here heats by more than about
* 10 K.

* VBE/R core
* VBE and rppd move together over the corners (high VBE with high sheet
* resistance at ss_cold), so the unit current stays within 47 to 53 uA.
XP1 pg pg vcc vcc sg13_hv_pmos w=10u l=1u ng=1 as=3p ad=3p ps=12.6u pd=12.6u        $ 50 uA at 1.3 V
XP2 a pg vcc vcc sg13_hv_pmos w=10u l=1u ng=1 as=3p ad=3p ps=12.6u pd=12.6u
XM2 pg a b vss sg13_hv_nmos w=10u l=0.5u ng=1 as=3p ad=3p ps=12.6u pd=12.6u
XQ1 c1 b vss vss npn13G2 Nx=1 selft=0
XR1 b vss vss rppd w=1u l=64u                                                       $ VBE / 50 uA
XCpg vcc pg cap_cmim w=10u l=10u                                                    $ 0.15 pF, damps the start-up overshoot

* The diode cascode holds Q1 near V_CE = VBE. Without it Q1 would sit at
* VBE + VGS, above the 1.5 V limit at ss_cold.
XMc a a c1 vss sg13_hv_nmos w=10u l=0.5u ng=1 as=3p ad=3p ps=12.6u pd=12.6u

* start-up
XPs s pd vcc vcc sg13_hv_pmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u       $ weak pull-up, off in power-down
XMsense s a vss vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMs pg s vss vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u

* replica of the line level
XP3 g pg vcc vcc sg13_hv_pmos w=20u l=1u ng=2 as=6p ad=6p ps=25.2u pd=25.2u        $ 100 uA
XMls g g x vss sg13_hv_nmos w=20u l=0.5u ng=2 as=6p ad=6p ps=25.2u pd=25.2u        $ level shift, copied by the driver
XMref x x vss vss sg13_hv_nmos w=20u l=0.5u ng=2 as=6p ad=6p ps=25.2u pd=25.2u      $ two unit sinks

* line driver
* The follower copies g - VGS(Mls) onto nbias, so nbias sits at the replica
* level x without a feedback loop. It runs 20 % denser than Mls to offset
* the lower VGS that its 2.4 V of V_DS gives.
XMf vcc g nbias vss sg13_hv_nmos w=100u l=0.5u ng=10 as=30p ad=30p ps=126u pd=126u    $ 0.6 mA
XMpd nbias nbias vss vss sg13_hv_nmos w=120u l=0.5u ng=12 as=36p ad=36p ps=151.2u pd=151.2u  $ twelve units, sets the follower current

* power-down clamps
XPpg pg pdb vcc vcc sg13_hv_pmos w=2u l=0.5u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMca a pd vss vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMcs s pd vss vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMcg g pd vss vss sg13_hv_nmos w=4u l=0.5u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
XMcn nbias pd vss vss sg13_hv_nmos w=40u l=0.5u ng=4 as=12p ad=12p ps=50.4u pd=50.4u   $ discharges 20 pF of sink gates in a few ns
.ends soar_bias
