# loop: at ss the oscillator's law found no band reaching 4.8 GHz

**Run.** `signoff sim signoff/rannoch.toml loop --corner ss` on the redesigned oscillator
(spice/vco.sp as merged with the osc bench), one ngspice thread, design-time run in the run folder.

**Symptom.** The bench stopped after its law staircases: "no measured band reaches 4.8 GHz inside
the window (the fastest point measured: 4.68 GHz in band 2)". tt ran on.

**Cause.** The law measured band 7 at the middle of the window and guessed the band for 4.8 GHz
with a fixed step of 7.5 % a code (the first-cut bank's step). The redesigned bank's step changes
with the corner: near 4.8 GHz about 7 % a code at tt, 4.4-5.4 % at ss and 8-11 % at ff
(runs/osc-ci.txt). At ss band 7 gives 3.66 GHz at 0.33 V, so the fixed step guessed band 3 and the
law measured bands 2-4, none of which reaches 4.8 GHz at ss (band 2 tops out at 4.78 GHz at
vdd - 0.2 V); the band for 4.8 GHz at ss is band 1.

**Fix.** tools/rbench/loop_vco.cpp: the probe measures two bands at the middle of the window (0 and
4, on either side of the 4.8 GHz bands at every corner) and takes the step between them as
geometric: the guess is 2 at tt, 1 at ss and 2 at ff from the osc bench's figures, the bands the
nearest-centre rule picks there. The probe's second level costs about 5 s.
