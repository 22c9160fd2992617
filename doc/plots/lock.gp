set terminal pngcairo size 900,800 font ",10"
set output image
set multiplot layout 3,1 title "shoclk lock transient at 600 MHz, ".caption
set grid
set ylabel "V"
set key bottom right
plot folder."/lock_voltages.dat" using 1:2 with lines title "vctrl", \
     folder."/lock_voltages.dat" using 1:3 with lines title "vc1"
set xlabel "time (us)"
set ylabel "t_{fb} - t_{ref} (ns)"
plot folder."/lock_error.dat" using 1:2 with linespoints pointtype 7 pointsize 0.4 notitle
set ylabel "last 20 cycles (ps)"
plot folder."/lock_tail.dat" using 1:2 with linespoints pointtype 7 pointsize 0.5 notitle
unset multiplot
