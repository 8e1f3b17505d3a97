set terminal svg size 720,420 font "sans,12" background rgb "white"
set output "pushout.svg"
set datafile separator ","
set key outside right
set grid
set xlabel "length (um)"
set ylabel "pushout (ps)"
plot "pushout_tt_r_m6_rise.csv" using 1:2 skip 1 with linespoints title "tt r m6 rise", \
     "pushout_tt_r_m6_fall.csv" using 1:2 skip 1 with linespoints title "tt r m6 fall", \
     0.000000 with lines dt 2 title "0"
