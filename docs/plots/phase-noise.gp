# Generator of docs/plots/phase-noise.png (run by `make plots`; needs gnuplot): the random-jitter
# estimate's output phase noise L(f) at 4.8 GHz (N = 16), by source and in total, at the typical
# corner, from runs/phase-noise-tt.txt (the model bench's phase_noise-tt.txt, copied from its run
# folder, with the run named in the file's first lines). Each column after the offset is the
# output's one-sided S_phi (rad^2/Hz) from one source through the loop; L(f) = 10 log10(S_phi / 2).
# An estimate from .noise and the oscillator's impulse sensitivity function (model), not a noisy
# simulation: ngspice's devices are silent in transient.
file = "runs/phase-noise-tt.txt"
set key autotitle columnhead  # the first line after the comments names the columns
stats file using 1 nooutput
ncol = STATS_columns
set terminal pngcairo size 760,460 font "sans,10" noenhanced
set output "docs/plots/phase-noise.png"
set title "rannoch-clock: output phase noise by source at 4.8 GHz, tt (model estimate;\nsources from .noise and the impulse sensitivity function; run named in runs/phase-noise-tt.txt)" font "sans,10"
set logscale x
set format x "10^{%T}"
set xrange [1e4:1.5e8]
set xlabel "offset from the carrier (Hz)"
set ylabel "L(f) (dBc/Hz)"
set grid
set key outside right
plot for [i=2:ncol] file using 1:(10*log10(column(i)/2)) with lines lw (i == ncol ? 2.5 : 1.2) title columnheader(i)
