# ----------------------------------------------------------------------------
# lock_transient.gp : VCTRL and LC frequency of the loop run
# ----------------------------------------------------------------------------
# gnuplot -e "data='PERIODS'; out='PNG'; caption='TEXT'" doc/plots/lock_transient.gp

set terminal pngcairo size 800,560 font ",10"
set output out
set multiplot layout 2,1 title caption
set grid
set xlabel "time (us)"

set ylabel "VCTRL (V)"
plot data using 1:2 every ::1 with steps lw 1.5 title "VCTRL at each CKR edge"

set ylabel "LC frequency (GHz)"
plot data using 1:3 every ::1 with steps lw 1.5 title "32 / reference period"
unset multiplot
