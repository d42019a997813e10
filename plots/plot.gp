# Datasheet plots from build/plots/*.dat and build/model/slow/model_wake.dat, written by make plots.
set terminal pngcairo size 640,400 font "sans,10"

# WAKE
set output "doc/wake.png"
set title "Wake-up from power-down, slow corner (ss, 1.62 V, -20 C), drawn cells extracted"
set xlabel "time after pd falls (us)"
set ylabel "output current (uA)"
set xrange [-0.5:5]
set yrange [0:2]
set key top right
set grid
plot "build/plots/wake.dat" using 2:4 with lines linecolor 1 title "isnk0, transistors", \
     "" using 2:12 with lines linecolor 2 title "isrc0, transistors", \
     "build/model/slow/model_wake.dat" using 1:2 with lines dashtype 2 linecolor 1 title "isnk0, model", \
     "" using 1:6 with lines dashtype 2 linecolor 2 title "isrc0, model"

# HEADROOM
set output "doc/headroom.png"
set title "Sink current against output voltage, slow corner (ss, 1.62 V, -20 C), drawn cells extracted"
set xlabel "sink output voltage (V)"
set ylabel "sink current (uA)"
set xrange [0:1.2]
set autoscale y
set key bottom right
plot "build/plots/headroom.dat" using ($1 > 60e-6 ? $2 : 1/0):4 with lines title "isnk0", \
     "" using ($1 > 60e-6 ? $6 : 1/0):8 with lines title "isnk3", \
     "< echo 0.25 0; echo 0.25 2" using 1:2 with lines dashtype 2 title "0.25 V"

# PTAT OUTPUT
set output "doc/ptat.png"
set title "Trimmed iptat against temperature, each corner trimmed at 27 C"
set xlabel "temperature (C)"
set ylabel "iptat (uA)"
set xrange [-25:90]
set autoscale y
set key top left
plot "build/plots/ptat_tt.dat" using 1:2 with linespoints linecolor 1 title "tt, 1.8 V", \
     "build/plots/ptat_slow.dat" using 1:2 with linespoints linecolor 2 title "ss, 1.62 V, high R", \
     "build/plots/ptat_fast.dat" using 1:2 with linespoints linecolor 3 title "ff, 1.98 V, low R", \
     "build/plots/ptat_tt.dat" using 1:3 with lines dashtype 2 linecolor 0 title "law, 1.00 uA at 27 C"
