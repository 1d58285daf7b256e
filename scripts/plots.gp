# Datasheet plots from the data that scripts/records.tcl writes.
# gnuplot -e "data='build/records'; out='doc'" scripts/plots.gp

set terminal pngcairo size 640,400 font "sans,10"
set grid

# TRANSFER CURVE
set output out.'/transfer.png'
set xlabel 'differential input (V)'
set ylabel 'code'
set key off
set xrange [-0.42:0.42]
set yrange [0:1023]
plot data.'/transfer.dat' using 1:2 with lines lw 2 lc rgb '#1f4e9a'

# INL AND DNL
set output out.'/inl_dnl.png'
set terminal pngcairo size 640,520 font "sans,10"
set multiplot layout 2,1
set xrange [0:1023]
set autoscale y
set xlabel 'code'
set ylabel 'INL (LSB)'
plot data.'/inl.dat' using 1:2 with lines lc rgb '#1f4e9a'
set ylabel 'DNL (LSB)'
plot data.'/dnl.dat' using 1:2 with lines lc rgb '#9a1f1f'
unset multiplot

# SPECTRUM
set terminal pngcairo size 640,400 font "sans,10"
set output out.'/spectrum.png'
set xrange [0:1]
set yrange [-140:5]
set xlabel 'frequency (MHz)'
set ylabel 'power relative to the signal (dB)'
plot data.'/spectrum.dat' using 1:2 with lines lc rgb '#1f4e9a'

# SETTLING
# The step's edge is at 208.33 ns in the model's settling deck, and the
# error is taken against the last point.
set output out.'/settling.png'
stats data.'/residue.txt' using 2 nooutput
final = STATS_max
stats data.'/residue.txt' using 2 every ::STATS_records-1 nooutput
final = STATS_max
set multiplot layout 1,2
set xrange [-5:60]
set autoscale y
set xlabel 'time from the clock edge (ns)'
set ylabel 'residue (V)'
plot data.'/residue.txt' using (($1 - 208.333e-9) * 1e9):2 with lines lc rgb '#1f4e9a'
set yrange [-2:2]
set ylabel 'error against the final value (mV)'
set arrow from 30,-2 to 30,2 nohead dashtype 2
plot data.'/residue.txt' using (($1 - 208.333e-9) * 1e9):(($2 - final) * 1e3) with lines lc rgb '#9a1f1f'
unset multiplot
