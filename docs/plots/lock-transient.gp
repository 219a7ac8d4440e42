# Generator of docs/plots/lock-transient.png (run by `make plots`): the phase error at the PFD's
# inputs, cycle by cycle, in the settling run of the loop bench (the two-run form) at the typical
# corner, as recorded in runs/loop-tt-phase-error.txt (copied from the bench's run folder,
# loop_phase_error.txt, with the run named in its first line). Schematic: refbuf, pfd, cp, lpf,
# bias, lockwin and vwin on transistors; the oscillator and dividers behavioural; the logic through
# d_cosim.
set terminal pngcairo size 720,420 font "sans,10"
set output "docs/plots/lock-transient.png"
set title "rannoch-clock: loop bench, settling run, tt, N = 16\n(schematic; oscillator and dividers behavioural; design-time run with stand-ins for the\nlogic and the oscillator's law, named in runs/loop-tt-phase-error.txt)" font "sans,10"
set xlabel "time from the pump's first reference edge (ns)"
set ylabel "phase error, fb lagging positive (ps)"
set grid
set yrange [-40:120]
set arrow from graph 0, first 20 to graph 1, first 20 nohead dt 2 lc rgb "#aa0000"
set arrow from graph 0, first -20 to graph 1, first -20 nohead dt 2 lc rgb "#aa0000"
set label "lock limit +-20 ps" at graph 0.72, first 26 tc rgb "#aa0000"
plot "runs/loop-tt-phase-error.txt" using 1:2 with lines lw 1.5 lc rgb "#0044aa" notitle
