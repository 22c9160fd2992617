# Divider stage 1 miscounted through charge sharing

The first netlist divided by 11 instead of 9 at the typical corner with a 1.2 GHz input. The stage 1 flip-flop's output rose and fell again within one high phase of its clock, because the clock pmos of the first TSPC stage sat at the supply end of the stack: when the logic pmos below it turned on, the charge on the stack's inner nodes lifted the floating first-stage node and discharged the second stage. The clock pmos of every first stage now sits next to the output node, so the inner nodes are cut off from it while the clock is high.
