# Keep-alive's first edge late at the slow-cold crossing

With the keep-alive handed over to the converter, the ring bench's keep-alive record gave its first clock edge 36.4 ns after pd fell at ss, 1.14 V, -40 C, and band 0 at the low tap 19.5 ns, against 20 ns (ring bench, extracted ring, hand run of the hand-over leg alone). The earlier converter gave 25.1 ns there. At vctrl = 0 the ring gets about 16 uA, and each stage then takes about 12 ns to leave its rail against its Schmitt feedback device, so the first clock edge needs three of them. The kicks throw nsum to band 0's low tap for about 8 ns, and the kick on amp_out also turns the hand-over leg on and cuts the keep-alive for that time.

A start boost now adds current into nsum after pd falls. A PMOS from vdd into nsum has its gate on a cmim capacitor driven by the kick line, with an rhigh resistor of about 100 kOhm to vdd. The gate falls with kick and comes back in about 20 ns, and the extra current is gone 45 ns after pd falls at the crossing. The keep-alive's first edge now comes at 14.1 ns there, and every tap's frequency is as before within 0.4 % (ring bench, extracted ring, hand runs of commit bd5c0c5 against the hand-over leg alone at typical, fast and both crossings). At power-down the kick line's rise throws the gate above vdd, and a 2 um PMOS that pdb turns on clamps it at 0.4 V over vdd at typical, where a 0.5 um one left 0.69 V (hand runs of the converter, bias and extracted ring through a pd pulse).
