set terminal pngcairo size 800,560 font ",10"
set output image
set title "shoclk phase noise at 600 MHz by source, ".caption
set grid xtics mxtics ytics
set logscale x
set format x "10^{%T}"
set xlabel "offset (Hz)"
set ylabel "L(f), closed loop (dBc/Hz)"
set key bottom left
set xrange [1e4:1e8]
plot folder."/phase_noise.dat" using 1:6 with lines linewidth 3 linecolor "black" title "total", \
     folder."/phase_noise.dat" using 1:2 with lines linewidth 2 title "ring devices", \
     folder."/phase_noise.dat" using 1:3 with lines linewidth 2 title "V-to-I converter and mirrors", \
     folder."/phase_noise.dat" using 1:4 with lines linewidth 2 title "pump", \
     folder."/phase_noise.dat" using 1:5 with lines linewidth 2 title "R1", \
     folder."/phase_noise.dat" using 1:7 with lines dashtype 2 linecolor "gray40" title "free-running oscillator"
