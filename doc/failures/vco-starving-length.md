# Starving devices at 1 um flattened the tuning

To cut the starving mirrors' flicker, the reference mirrors and the stage starving devices were all drawn at 1 um, twice as wide for the same current. With the wire estimates every band then tuned only 1.2 to 1.45 : 1 at the slow and fast-hot corners, and band 0 at the low tap ran at 480 to 730 MHz, because the starving drains (s*_p, s*_n) became charge reservoirs that fed each edge beyond the mirrored current. The starving devices and their reference mirrors are back at 0.52 um, and the mirror noise is lowered by current instead.
