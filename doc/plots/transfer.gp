# ------------------------------------------------------------------------
# transfer.gp   transfer curve of the converter
# ------------------------------------------------------------------------

if (ARGC < 2) { print "transfer.gp: give the CSV and the PNG"; exit status 1 }

set terminal pngcairo size 640,400 font "Sans,9"
set output ARG2
set datafile separator ","

lsb = 0.8 / 2048

set xlabel "vin (V)"
set ylabel "code"
set xrange [0.15:1.05]
set yrange [-50:2100]
set xtics 0.1
set ytics 256
set grid
set key top left

plot ARG1 using 1:2 skip 1 with lines linewidth 1.5 linecolor rgb "#1f4e9c" title "code", \
     [0.2:1.0] (x - 0.2) / lsb with lines dashtype 2 linecolor rgb "#888888" title "ideal (vin - 0.2 V) / LSB"
