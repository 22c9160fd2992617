.subckt shoclk_lpf vctrl vc1 vss

* r1, four unit segments
* 2 um wide units of 3.5 kOhm, the same unit as the pump's reference resistor so icp x r1 tracks
xr1a vctrl r1a vss rppd w=2u l=27u b=0
xr1b r1a r1b vss rppd w=2u l=27u b=0
xr1c r1b r1c vss rppd w=2u l=27u b=0
xr1d r1c vc1 vss rppd w=2u l=27u b=0

* c1, four repeated plates
* 7.25 pF each (69.5 um square at 1.5 fF/um2), 29 pF in all; one plate is at most 8.4 pF
xc1a vc1 vss cap_cmim w=69.5u l=69.5u
xc1b vc1 vss cap_cmim w=69.5u l=69.5u
xc1c vc1 vss cap_cmim w=69.5u l=69.5u
xc1d vc1 vss cap_cmim w=69.5u l=69.5u

* c2
* 0.8 pF plate; vctrl's own load (pump output, v-to-i gate, wire) brings it to about 1 pF
xc2 vctrl vss cap_cmim w=23u l=23u

* wire estimates
c_vctrl vctrl vss 20f
c_vc1 vc1 vss 40f
.ends shoclk_lpf
