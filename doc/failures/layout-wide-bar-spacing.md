# Starving gate bar too near the wide source bars

The first GDS of the scaled ring had six M1.e errors, one at each stage's source bar. The source bars are metal1 at least 1 um wide, for the 1 mA of a starving drain, and the side channel still left the usual 0.18 um between their outer end and the starving row's gate bar. Beside a line wider than 0.15 um over a run of more than 1 um the kit asks 0.22 um. The starving row now starts 0.22 um beyond the source bars.
