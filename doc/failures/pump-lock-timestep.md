# The pump bench's lock run stopped with the drawn ring running

With the extracted ring in the pump bench, the lock run at the middle tap with the ring running stopped at 122.9 ns at the typical corner on 'timestep too small', with ngspice naming the pre_en input, which sits behind 1 kOhm and does not move at that time. The same deck ran through with a maximum step of 0.2 ns instead of 1 ns (366 s of transient) and with `.option rshunt=1e12` at the 1 ns step (362 s), in hand runs of the deck that signoff wrote. The bench's transients now carry rshunt of 1 TOhm, which adds 1 pA per volt on every node and leaves the pulse timing alone.
