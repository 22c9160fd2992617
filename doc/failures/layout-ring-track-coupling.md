# Ring track beside the power-down line

The first floorplan ran four metal2 tracks through the middle channel between the stack rows: the stage-to-stage ring track, the ring3 return, pd and pdb, 0.5 um apart. pd ran from the left edge to the third hold, alongside the ring3 return for its whole length. The extraction of that cell (signoff extract of the working tree) gave ring3 8.05 fF, 2.47 fF of it to pd, and ring1 and ring2 4.26 and 4.30 fF. The holds' gates are now contacted on their outer side, pd and pdb run in the side channels, and the channel keeps only the two ring tracks, 0.8 um apart, which also shortened every gate and output wire that crosses it by 0.7 um. The same extraction then gave ring3 5.06 fF and ring1 and ring2 3.56 and 3.61 fF.
