# The pump bench's lock run stopped with the drawn ring running

With the extracted ring in the pump bench, the lock run at the middle tap with the ring running stopped at 122.9 ns at the typical corner on 'timestep too small', with ngspice naming the pre_en input, which sits behind 1 kOhm and does not move at that time. The same deck ran through with a maximum step of 0.2 ns instead of 1 ns (366 s of transient) and with `.option rshunt=1e12` at the 1 ns step (362 s), in hand runs of the deck that signoff wrote. The bench's transients now carry rshunt of 1 TOhm, which adds 1 pA per volt on every node and leaves the pulse timing alone.

In the CI run of commit f17fade the fast run at the low tap stopped the same way at 109 ns, with rshunt in place. A hand run of that deck with a 0.2 ns step stopped earlier, at 42 ns, and one with gear integration at the 1 ns step ran through in 48 s of transient; its zero at the pins lay 6.3 ps from the sweep's, inside the bench's 10 ps. With gear in the lock runs alone, the slow run at the high tap then failed the bench's own check that the lock run's zero lies within 10 ps of the sweep's (-10.56 ps, CI run of commit b1735cd). A hand run of that sweep at 2 ps steps and reltol 1e-4 put the zero at -74.5 ps with the trapezoidal rule and -73.3 ps with gear, and its offsets at the pins within 1 ps of the sources; at the bench's steps the trapezoidal rule gave -56.5 ps, with the pins 13 to 17 ps off the sources, and gear -70.6 ps. Every transient of the bench now uses gear, and the static phase errors it reports moved by about that much from the earlier runs.
