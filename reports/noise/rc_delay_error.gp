set terminal svg size 720,420 font "sans,12" background rgb "white"
set output "rc_delay_error.svg"
set datafile separator ","
set style fill solid 0.5
set grid
set xlabel "RC against RLC in far-end delay, pattern a (%)"
set ylabel "points"
set yrange [0:*]
plot "rc_delay_error.csv" using (($1+$2)/2):3:($2-$1) skip 1 with boxes notitle
