# Generator of docs/plots/vco-noise.png (run by `make plots`): the free-running oscillator's phase
# noise L(f) = S_phi / 2 by source at 4.8 GHz, typical corner, as recorded in
# runs/vco-noise-spectrum-tt.txt (the vco-noise bench's vco_noise_spectrum.txt, copied from its run
# folder, with the run named in the file's first lines). An estimate from the ring's impulse
# sensitivity function (charge kicks) and .noise at the cycle's points, and from the ring's frequency
# sensitivity to its supply current times the noise current of the filtered bias header and of the
# V-I mirror (.noise): schematic, no layout. Free-running: the loop's high-pass is not applied.
set terminal pngcairo size 720,440 font "sans,10"
set output "docs/plots/vco-noise.png"
set title "rannoch-clock: free-running oscillator phase noise by source, tt, 4.8 GHz\n(estimate: ISF from charge kicks and .noise, schematic; run named in runs/vco-noise-spectrum-tt.txt)" font "sans,10"
set xlabel "offset (Hz)"
set ylabel "L(f) (dBc/Hz)"
set logscale x
set format x "10^{%T}"
set grid
set xrange [1e3:1e9]
set yrange [-160:20]
set key top right
plot "runs/vco-noise-spectrum-tt.txt" using 1:(10*log10($2/2)) with lines lw 1.5 lc rgb "#0044aa" title "vco\\_ring", \
     "runs/vco-noise-spectrum-tt.txt" using 1:(10*log10($3/2)) with lines lw 1.5 lc rgb "#cc6600" title "vco\\_bias\\_header", \
     "runs/vco-noise-spectrum-tt.txt" using 1:(10*log10($4/2)) with lines lw 1.5 lc rgb "#008800" title "vco\\_vi\\_mirror", \
     "runs/vco-noise-spectrum-tt.txt" using 1:(10*log10(($2+$3+$4)/2)) with lines lw 1 dt 2 lc rgb "#000000" title "sum"
