# ------------------------------------------------------------------------
# linearity.gp   DNL and INL against code
# ------------------------------------------------------------------------

if (ARGC < 2) { print "linearity.gp: give the CSV and the PNG"; exit status 1 }

set terminal pngcairo size 640,400 font "Sans,9"
set output ARG2
set datafile separator ","

set multiplot layout 2,1
set xrange [0:2047]
set xtics 256
set grid
set key off

# DNL
set ylabel "DNL (LSB)"
set yrange [-1:1]
set ytics 0.5
set format x ""
plot ARG1 using 1:2 skip 1 with impulses linecolor rgb "#1f4e9c", \
     0.9 with lines dashtype 2 linecolor rgb "#c03030", \
     -0.9 with lines dashtype 2 linecolor rgb "#c03030"

# INL after endpoint fit
stats ARG1 using (first = (exists("first") ? first : $3), last = $3, code_last = $1, 0) skip 1 nooutput
stats ARG1 using 1 skip 1 nooutput
code_first = STATS_min
slope = (last - first) / (code_last - code_first)
set ylabel "INL, endpoint fit (LSB)"
set xlabel "code"
set autoscale y
set ytics autofreq
set format x "%g"
plot ARG1 using 1:($3 - first - slope * ($1 - code_first)) skip 1 with lines linecolor rgb "#1f4e9c"

unset multiplot
