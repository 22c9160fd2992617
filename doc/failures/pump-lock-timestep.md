# The pump bench's lock run stopped with the drawn ring running

With the extracted ring in the pump bench, the lock run at the middle tap with the ring running stopped at 122.9 ns at the typical corner on 'timestep too small', with ngspice naming the pre_en input, which sits behind 1 kOhm and does not move at that time. The same deck ran through with a maximum step of 0.2 ns instead of 1 ns (366 s of transient) and with `.option rshunt=1e12` at the 1 ns step (362 s), in hand runs of the deck that signoff wrote. The bench's transients now carry rshunt of 1 TOhm, which adds 1 pA per volt on every node and leaves the pulse timing alone.

In the CI run of commit f17fade the fast run at the low tap stopped the same way at 109 ns, with rshunt in place. A hand run of that deck with a 0.2 ns step stopped earlier, at 42 ns, and one with gear integration at the 1 ns step ran through in 48 s of transient; its zero at the pins lay 6.3 ps from the sweep's, inside the bench's 10 ps. The lock runs now use gear integration, and the sweeps keep the trapezoidal rule.
