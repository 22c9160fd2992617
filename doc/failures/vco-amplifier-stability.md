# V-to-I amplifier oscillated once a pmos input half was added

Adding a pmos input pair beside the nmos pair, to hold vtoi at vctrl down to 0.30 V, made the V-to-I loop oscillate at about 150 MHz with vtoi swinging from 0.26 to 0.75 V at the low tap (typical corner), and the loop gain showed 3 degrees of margin. The output device works as a second gain stage of about 10 (its transconductance times the 75 kOhm resistor), so the doubled input transconductance pushed the crossover past the pole at vtoi. The output device and every band leg now have a source resistor of the same value per unit width (20 kOhm on the output device), which cuts that stage's gain to about 3, and each input pair has split tails joined by 60 kOhm, which keeps 20 uA for slewing at a third of the transconductance. The margin is now 55 to 65 degrees at the three taps (typical corner).
