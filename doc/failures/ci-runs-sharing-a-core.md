# Benches that ran their decks side by side cost more CPU than one after the other

The blocks bench ran its decks two or three at a time and the loop bench its lock and settling runs together, while signoff already runs as many benches at once as there are cores (at least two). In the clean-clone CI run of commit ca46689 under `taskset -c 0,1` the loop bench's settling run at typ took 518 CPU-s and its lock run 720 CPU-s, where the same decks took 206 and 462 CPU-s run alone on one core of the same machine (hand run of the loop bench under `taskset -c 7`). That run took 71.1 minutes and 137.8 CPU-minutes. Every bench now runs one ngspice at a time, and the configurations are signed off one after the other; in the next two-core run (commit dac2129) the lock runs took 378 to 440 CPU-s and the settling runs, now stepped up to 200 ps, 101 to 113, and the whole run 64.6 minutes and 123.2 CPU-minutes. The CPU that a run reports on this machine depends on what else runs beside it, so the benches' own CPU figures are compared only between runs made alike.
