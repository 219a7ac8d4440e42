# Generator of docs/plots/lock-transient.png (run by `make plots`): the phase error at the PFD's
# inputs, cycle by cycle, of the closed loop on transistors at the typical corner, as recorded in
# runs/loop-tt-phase-error.txt (copied from the loop bench's run folder, loop_phase_error.txt).
set terminal pngcairo size 640,360 font "sans,10"
set output "docs/plots/lock-transient.png"
set title "rannoch-clock: closed loop on transistors, tt, N = 16 (schematic; loop bench)"
set xlabel "time from the first reference edge (ns)"
set ylabel "phase error, fb lagging positive (ps)"
set grid
set yrange [-120:120]
set arrow from graph 0, first 20 to graph 1, first 20 nohead dt 2 lc rgb "#aa0000"
set arrow from graph 0, first -20 to graph 1, first -20 nohead dt 2 lc rgb "#aa0000"
set label "lock limit +-20 ps" at graph 0.70, first 28 tc rgb "#aa0000"
plot "runs/loop-tt-phase-error.txt" using 1:2 with linespoints pt 7 ps 0.5 lc rgb "#0044aa" notitle
