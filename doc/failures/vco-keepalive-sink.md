# Keep-alive leg and decoupling device wired as sinks

The first typical run gave 244 to 459 MHz in band 3 and the band legs added only 1.55 times the base current instead of 2.2 times. The keep-alive mirror had been drawn as an NMOS from the starving reference node to vss, so it removed 10 uA instead of adding it, and the NMOS meant as a decoupling capacitor had its drain on the same node and acted as a second diode. The keep-alive now enters through a PMOS mirror, the capacitor has drain and source on vss, and the PMOS band switches, which could not pass a node at 0.45 V, became NMOS switches driven by the band pins directly.
