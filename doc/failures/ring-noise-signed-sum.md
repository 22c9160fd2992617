# Ring flicker noise cancelled in a signed sum

The noise command formed the ring's flicker part as one sum of h_k sqrt(S_k) over the kick phases, S_k being the whole of stage 1's noise at phase k, and squared it, as though stage 1 were one source. Its devices are independent: the nmos side's noise falls where h is mostly negative and the pmos side's where it is mostly positive, so their shares cancelled in the sum. The review of the CI run of commit cd800ee found it. In the blocks bench at typ on that commit (`signoff sim`, extracted ring, 20 phases, an estimate) the signed sum gave -48.2 dBc/Hz free-running at 10 kHz and -93.0 dBc/Hz at 1 MHz, where the review's sum in power over the same data gave -36.3 and -91.4. The noise deck now takes ngspice's noise of each device, `shoclk-measure ring-sources` groups the netlist's devices under the schematic's devices of stage 1 (an extraction's fingers included), and each gets its own sum over the phases, squared, before the devices are added in power; the sources must hold 99 to 100.1 % of the stage's noise at every offset up to 100 MHz. At 20 phases the two largest samples of h fell on the Schmitt's hold points, where the noise dips, so two kicked records now interleave to 40 phases. In the blocks bench at typ on commit 93e6a61 (`signoff sim`, extracted ring, an estimate) the ring gives -35.3 dBc/Hz at 10 kHz and -90.9 dBc/Hz at 1 MHz, where the signed sum over the same 40 phases gives -47.8 and -92.8, and the jitter rises from 12.2 to 13.5 ps, the ring's share from 8.7 to 10.3 ps. The test noise_of_opposite_sources holds two sources with flicker on opposite signs of h, which the signed sum reads as white alone.
