.subckt shoclk_bias vdd vss pd ibp ibn

* nmos pair, one unit against four
* 2u/2u units sit near 0.47 V gate at 10 uA and keep ibn within 3% over its compliance range
xn1 vng vng vss vss sg13_lv_nmos w=2u l=2u
xn2a vpg vng vr vss sg13_lv_nmos w=2u l=2u
xn2b vpg vng vr vss sg13_lv_nmos w=2u l=2u
xn2c vpg vng vr vss sg13_lv_nmos w=2u l=2u
xn2d vpg vng vr vss sg13_lv_nmos w=2u l=2u

* pmos mirror
* 0.6 V source-gate at 10 uA, which leaves xn2 0.32 V of drain at ss, 1.14 V, 125 C
xp3 vng vpg vdd vdd sg13_lv_pmos w=8u l=2u
xp4 vpg vpg vdd vdd sg13_lv_pmos w=8u l=2u

* source resistor
* 12 kOhm (47 squares) sets 10 uA at typical
xr vr vss vss rppd w=1u l=47u b=0

* outputs, one to one
xp5 ibp vpg vdd vdd sg13_lv_pmos w=8u l=2u
xn6 ibn vng vss vss sg13_lv_nmos w=2u l=2u

* power-down clamps
xpi pdb pd vdd vdd sg13_lv_pmos w=1u l=0.26u
xni pdb pd vss vss sg13_lv_nmos w=0.5u l=0.26u
xpc vpg pdb vdd vdd sg13_lv_pmos w=1u l=0.26u
xnc vng pd vss vss sg13_lv_nmos w=1u l=0.26u

* start-up
* pd holds x at vss, and a dead core leaves it there, so xsk injects into vng on a ramp of
* any speed or when pd falls. The running core charges x to vdd through xsc, after which
* the path carries leakage only.
xss sw pd vdd vdd sg13_lv_pmos w=1u l=0.26u
xsk vng x sw vdd sg13_lv_pmos w=1u l=1u
xsc x vpg vdd vdd sg13_lv_pmos w=1u l=1u
xsr x pd vss vss sg13_lv_nmos w=1u l=0.26u

* x hold capacitor
* 150 fF stretches the kick, so a 100 ns ramp settles in 0.08 us rather than 0.18 us
xcx x vss cap_cmim w=10u l=10u

* wire estimates
c_vng vng vss 5f
c_vpg vpg vss 5f
c_vr vr vss 2f
c_x x vss 2f
c_sw sw vss 1f
c_pdb pdb vss 2f
.ends shoclk_bias
