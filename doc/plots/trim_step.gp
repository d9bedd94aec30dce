# ------------------------------------------------------------------------
# trim_step.gp   boundary step against bridge trim code
# ------------------------------------------------------------------------

if (ARGC < 2) { print "trim_step.gp: give the data file (trim code and step a line) and the PNG"; exit status 1 }

set terminal pngcairo size 640,400 font "Sans,9"
set output ARG2

set xlabel "trim code"
set ylabel "boundary step (LSB)"
set xrange [-0.5:7.5]
set xtics 1
set grid
set key top right

# Limit band of the trim row
set object 1 rectangle from graph 0, first 0.5 to graph 1, first 1.5 \
    fillcolor rgb "#e4f0e4" fillstyle solid noborder behind

plot ARG1 using 1:2 with linespoints pointtype 7 pointsize 1.2 linewidth 1.5 \
         linecolor rgb "#1f4e9c" title "step at the sub-DAC boundary", \
     1 with lines dashtype 2 linecolor rgb "#888888" title "1 LSB, within 0.5 LSB shaded"
