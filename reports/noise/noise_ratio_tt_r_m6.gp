set terminal svg size 720,420 font "sans,12" background rgb "white"
set output "noise_ratio_tt_r_m6.svg"
set datafile separator ","
set key outside right
set grid
set xlabel "length (um)"
set ylabel "noise ratio"
plot "noise_ratio_tt_r_m6_rise.csv" using 1:2 skip 1 with linespoints title "tt r m6 rise", \
     "noise_ratio_tt_r_m6_fall.csv" using 1:2 skip 1 with linespoints title "tt r m6 fall", \
     "noise_ratio_tt_r_m6_rise_crossings.csv" using 1:2 skip 1 with points pt 7 ps 1.2 title "crossings, rise", \
     "noise_ratio_tt_r_m6_fall_crossings.csv" using 1:2 skip 1 with points pt 7 ps 1.2 title "crossings, fall", \
     1.000000 with lines dt 2 title "1", \
     1.001260 with lines dt 2 title "1 + u (1.00126)", \
     1.050000 with lines dt 2 title "1.05"
