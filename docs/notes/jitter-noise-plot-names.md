# jitter: a noise spectrum written from the wrong plot

**Symptom.** The pump's noise deck (benches/noise_pump.sp) failed with "no such plot named noise1"
after its `noise` analysis had run; the filter's deck, with the same `setplot noise1` line, worked.
The edge deck, which named each stage's spectrum `noise<2i+1>`, ran without an error: its spectra
were read from plots chosen by a count that did not hold.

**Cause.** ngspice does not number the noise plots from 1 in every deck: after two operating
points the pump's .noise made `noise2` (spectrum) and `noise3` (totals) (its `setplot` list). A
plot name computed from the count of analyses can name another analysis's plot without any error.

**Fix.** Every noise deck writes the spectrum with `setplot previous` right after `noise` (the
analysis ends in its totals' plot; the spectrum is the one before it), and the driver checks the
count of noise spectra and operating points in each raw file against the count it asked for.
