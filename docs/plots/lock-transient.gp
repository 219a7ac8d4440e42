# Generator of docs/plots/lock-transient.png (run by `make plots`): the phase error at the PFD's
# inputs, cycle by cycle, in the settling run of the loop bench (the two-run form) at the typical
# corner, and the loop model's response on the same start, as recorded in
# runs/loop-tt-phase-error.txt (the bench's loop_phase_error.txt, copied from its run folder, with
# the run named in the file's first lines). Settling run: schematic of refbuf, pfd, cp, lpf, bias,
# lockwin and vwin; the oscillator and dividers behavioural (the law measured in the same run); the
# logic through d_cosim. Model: librannoch_model.a on parameters measured in the same run.
set terminal pngcairo size 720,420 font "sans,10"
set output "docs/plots/lock-transient.png"
set title "rannoch-clock: loop bench, settling run and model, tt, N = 16\n(settling run: schematic, oscillator and dividers behavioural; model: parameters from the same run;\nrun named in runs/loop-tt-phase-error.txt)" font "sans,10"
set xlabel "time from the pump's first reference edge (ns)"
set ylabel "phase error, fb lagging positive (ps)"
set grid
set yrange [-40:120]
set key top right
set arrow from graph 0, first 20 to graph 1, first 20 nohead dt 2 lc rgb "#aa0000"
set arrow from graph 0, first -20 to graph 1, first -20 nohead dt 2 lc rgb "#aa0000"
set label "lock limit +-20 ps" at graph 0.72, first 26 tc rgb "#aa0000"
plot "runs/loop-tt-phase-error.txt" using 1:2 with lines lw 1.5 lc rgb "#0044aa" title "settling run (schematic)", \
     "runs/loop-tt-phase-error.txt" using 4:5 with lines lw 1.2 dt 2 lc rgb "#cc6600" title "model, same start"
