# Starving rows out of line after the scaling

The first floorplan started the stages' starving devices of both rows at one x after the references, which lined them up only while the pmos and nmos starving devices had the same number of fingers. In the scaled ring the pmos ones have 28 fingers and the nmos ones 14, so the pmos row runs twice as long, and the stack cluster, centred on the second nmos starving device, stood over the first pmos one. The second stage's straight drop would have landed on xs1_ps's drain strap. This was seen in the script before the first build. The second stages' starving devices are now centred one above the other, the others placed outwards from them, and the references against the first stages.
