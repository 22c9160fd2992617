set terminal pngcairo size 800,520 font ",10"
set output image
set title "shoclk ring tuning curves, ".caption
set grid
set xlabel "vctrl (V)"
set ylabel "ring frequency, loaded as in the loop (MHz)"
set key top left
set arrow from low, graph 0 to low, graph 1 nohead dashtype 2
set arrow from high, graph 0 to high, graph 1 nohead dashtype 2
set label "low tap" at low, graph 0.03 offset 0.5,0
set label "high tap" at high, graph 0.03 offset 0.5,0
if (second) {
  plot for [band=0:3] folder."/tuning_band".band.".dat" using 1:2 with linespoints pointtype 7 linecolor band + 1 title "band ".band." extracted", \
       for [band=0:3] folder."/tuning_second_band".band.".dat" using 1:2 with linespoints pointtype 6 dashtype 2 linecolor band + 1 title "band ".band." schematic"
} else {
  plot for [band=0:3] folder."/tuning_band".band.".dat" using 1:2 with linespoints pointtype 7 title "band ".band
}
