# Loop bench at fast ran on from a failed operating point

Once the converter's fixed part came in, the first-edge deck of the loop bench at the fast corner
(band 1, preset 0.723 V) failed dynamic gmin, true gmin and source stepping, and ngspice went on
with vctrl at 0.27 V in place of the preset, so no fb edge came within 40 ns of release and the loop
rows gave no figure (CI run of commit 2dd58f5). The probe deck, at 0.729 V, had converged with
dynamic gmin stepping alone.

The lock decks now carry a 1 TOhm shunt on every node, about 1 pA at vdd, and converge with dynamic
gmin stepping. The loop and pump benches fail any run whose log shows that source stepping failed,
where they had read figures from whatever followed: the same CI run had one pump deck (typ,
mismatch sample 1, low tap) in that state, which the shunt does not cure.
