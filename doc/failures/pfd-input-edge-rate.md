# Detector zero moved by the edge rate of fb

The loop settled 20 to 60 ps further on the early side than the pump bench predicted. In the loop fb comes from the divider's output stage, whose two series pmos rise in 93 ps (10 to 90 %) at typical, 156 ps at slow and 58 ps at fast, while the bench drove fb like the reference, from a 50 ps source through 1 kOhm (40 ps at the pin). The flip-flops' clock devices respond to a slow edge later after its mid-rail crossing, so the detector saw fb 17 ps (typical), 39 ps (slow) and 12 ps (fast) later than a fast edge crossing at the same time. This was shown by a hand run of two detectors sharing one reference, one fed fb through 1 kOhm and one through a copy of the divider's output stage.

Buffering both inputs through plain inverters with their trip points at vdd/2 removed almost nothing, because a CMOS stage adds about 0.3 ps of delay for each ps of input rise time whatever its trip point. ref and fb now enter through equal two-inverter stages whose first stage is a 1 um nmos against a 0.15 um pmos. It trips near 0.4 V, earlier on a slow edge, and the second stage is skewed the other way. This halves the dependence, so the same hand run gives 11 ps (typical), 20 ps (slow) and -1 ps (fast). The remainder is held by the pump bench, which now drives fb through a copy of the divider's output stage, so that the bench and the loop see the same edge.
