| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Largest \|t_fb - t_ref\| over the last 20 reference cycles, typical corner | at most 100 | 81.607 | ps | typ | 81.607 | 81.607 | met on the schematic |
| Largest \|t_fb - t_ref\| over the last 20 reference cycles, every corner | at most 100 | 81.607 | ps | typ | 27.578 | 81.607 | met on the schematic |
| Model against transistors on the response to a phase and frequency step | at most 20 | 16.256 | % | fast | 4.6382 | 16.256 | met on the schematic |
| Power at 600 MHz in lock, whole loop on transistors | at most 9 | 3.5967 | mW | typ | 3.5967 | 3.5967 | met on the schematic |
| Failed cases of the controller's self-checking bench | at most 0 | 0 |  | typ | 0 | 0 | met |
| Unknown outputs after reset in Icarus | at most 0 | 0 |  | typ | 0 | 0 | met |
| Worst setup slack of the routed controller, slow and fast corners | at least 0 | 1.091 | ns | typ | 1.091 | 1.091 | met |
| Worst hold slack of the routed controller, slow and fast corners | at least 0 | 0.087 | ns | typ | 0.087 | 0.087 | met |
| Detailed-route violations of the controller | at most 0 | 0 |  | typ | 0 | 0 | met |
| Integrated random jitter, 10 kHz to 25 MHz, at 600 MHz (model estimate) | at most 15 | 9.9917 | ps | typ | 8.3522 | 9.9917 | met on the schematic |
| Integrated random jitter, stretch goal (model estimate) | at most 12 | 9.9917 | ps | typ | 8.3522 | 9.9917 | met on the schematic (stretch) |
| Oscillator figure of merit at 1 MHz offset, stretch goal | at most -140 | -141.32 | dBc/Hz | fast | -144.35 | -141.32 | met on the schematic (stretch) |
| Loop bandwidth after trim, every ratio (model) | at least 1.5, at most 3 | 1.8934 | MHz | typ | 1.8934 | 2.2658 | met on the schematic |
| Phase margin after trim, every ratio (model) | at least 55 | 60.742 | deg | slow | 60.742 | 62.445 | met on the schematic |
| Relock to 0.1% of frequency after a ratio change within a band (model) | at most 4 | 2.3875 | us | slow | 1.7325 | 2.3875 | met on the schematic |
| Relock to 0.1% of frequency after a ratio change across bands (model) | at most 10 | 2.4125 | us | slow | 2.1325 | 2.4125 | met on the schematic |
| Lowest band at the low tap (0.29 vdd) | at most 300 | 193.41 | MHz | slow | 174.92 | 193.41 | met on the schematic |
| Highest band at the high tap (0.667 vdd) | at least 600 | 718.47 | MHz | slow | 718.47 | 1120.3 | met on the schematic |
| Overlap of adjacent bands between the low and high taps | at least 10 | 15.072 | % | slow | 15.072 | 36.77 | met on the schematic |
| Reference spur at each tap, detector-and-pump bench with the oscillator's gain | at most -35 | -76.316 | dBc | fast | -91.774 | -76.316 | met on the schematic |
| Static phase error at lock at each tap, before trim, with mismatch | at most 100 |  | ps |  |  |  | not measured |
| Change of the mean t_fb - t_ref from the 10 reference cycles before the last 10 to the last 10, settling run | at most 5 | 1.4966 | ps | slow | 0.50229 | 1.4966 | met on the schematic |
| clk against N x 50 MHz over the last 20 reference cycles of the lock run on transistors | at least -0.1, at most 0.1 | -0.0085318 | % | typ | -0.0085318 | 0.0030034 | met on the schematic |
| First correction of the lock run on transistors against the sign of the first phase error | at most 0 | 0 |  | typ | 0 | 0 | met on the schematic |
| Lock window low with fb 2 ns late, as a fraction of vdd | at most 0.1 | 2.7363e-06 |  | slow | 6.187e-07 | 2.7363e-06 | met on the schematic |
| Lock window low with fb 2 ns early, as a fraction of vdd | at most 0.1 | 1.9869e-06 |  | slow | 3.2617e-07 | 1.9869e-06 | met on the schematic |
| Lock window high with fb 0.3 ns late, as a fraction of vdd | at least 0.9 | 1 |  | typ | 1 | 1 | met on the schematic |
| Shortest up pulse, so the pump has no dead zone | at least 100 | 125.2 | ps | fast | 125.2 | 246 | met on the schematic |
| Shortest dn pulse, so the pump has no dead zone | at least 100 | 125.2 | ps | fast | 125.2 | 246 | met on the schematic |
| Divider periods that differ from the ratio in force, 6 to 12 and a skewed ratio change | at most 0 | 0 |  | typ | 0 | 0 | met on the schematic |
| Lowest band at the low tap, ff, 1.14 V, 125 C | at most 300 | 240.46 | MHz | fast temp=125 vdd=1.14 | 240.46 | 240.46 | met on the schematic |
| Overlap of adjacent bands, ff, 1.14 V, 125 C | at least 10 | 17.101 | % | fast temp=125 vdd=1.14 | 17.101 | 24.395 | met on the schematic |
| Highest band at the high tap, ss, 1.14 V, -40 C | at least 600 | 699.85 | MHz | slow temp=-40 | 699.85 | 699.85 | met on the schematic |
| Overlap of adjacent bands, ss, 1.14 V, -40 C | at least 10 | 21.695 | % | slow temp=-40 | 21.695 | 33.3 | met on the schematic |
| Ratios 6 to 12 that no band holds the controller's drift margin inside, low and high taps | at most 0 | 0 |  | typ | 0 | 0 | met on the schematic |
| Ratios 6 to 12 that no band holds the drift margin inside, ff, 1.14 V, 125 C | at most 0 | 0 |  | fast temp=125 vdd=1.14 | 0 | 0 | met on the schematic |
| Ratios 6 to 12 that no band holds the drift margin inside, ss, 1.14 V, -40 C | at most 0 | 0 |  | slow temp=-40 | 0 | 0 | met on the schematic |
| First clock edge after pd falls, worst of every band and tap and of keep-alive alone | at most 20 | 5.957 | ns | slow | 4.324 | 5.957 | met on the schematic |
| First clock edge after pd falls, worst of every band and tap and of keep-alive alone, ss, 1.14 V, -40 C | at most 20 | 8.492 | ns | slow temp=-40 | 8.492 | 8.492 | met on the schematic |
| Divider periods that differ from the ratio in force, ss, 1.14 V, -40 C | at most 0 | 0 |  | slow temp=-40 | 0 | 0 | met on the schematic |
| Bias at 90% of its current by the end of a 10 us supply ramp | at most 10 | 8.4441 | us | slow | 7.9986 | 8.4441 | met on the schematic |
| Bias at 90% of its current within 1 us after pd falls | at most 1 | 0.02034 | us | slow | 0.01038 | 0.02034 | met on the schematic |
| Keep-alive reference current, 10 uA nominal, within a factor of 2 | at least 5, at most 20 | 9.3046 | uA | fast | 9.3046 | 12.357 | met on the schematic |
| Overlap of adjacent bands between the low and high taps, typical corner | at least 10 | 20.691 | % | typ | 20.691 | 30.163 | met on the schematic |
| Loop bandwidth after trim, every ratio (model), typical corner | at least 1.5, at most 3 | 1.8934 | MHz | typ | 1.8934 | 2.144 | met on the schematic |
