# Loop lock figure passed a feedback clock that stops

`shoclk-measure phase-error` paired each reference edge with its nearest feedback edge and then dropped every reference edge at either end of the record that had no feedback edge within half a period. A feedback clock that stopped 35 edges before the end therefore gave held_error_ps = 50 and exit 0, and a feedback drifting 9.5 ps a cycle through zero passed at 95 ps, since the figure looked only at the largest error. Nothing measured the output either: the loop bench never wrote v(clk), so the 600 MHz and the power into 200 fF rested on no figure. The review of the CI run of commit 62dae25 found it. Now every edge of either clock needs a partner within half a reference period unless that half period reaches past the record's start or end, so a stopped or slipped feedback, an extra feedback edge and a stopped reference all fail with the edge's time. The command also prints settle_drift_ps, the change of the mean error between the last 10 cycles and the 10 before, which reads 95 ps for the drifting case, and the loop bench measures clk over the last 20 reference cycles and fails unless it runs at N x 50 MHz within 0.1%.
