# pfdcp bench: the planted window fault stalled ngspice at ff at the coarse step

**Run.** CI run 2 (runs/ci-times.txt), the fault pfd_window (tests/cases/faults/pfd-window.patch in
signoff's patched copy), bench pfdcp at ff, schematic, one transient of the whole grid.

**Failure.** The main run stopped with "Timestep too small" at 182.83 ns (cycle 54, the lockwin
point of +100 ps, about 60 ps after fb's falling source edge, inside its coarse window), after
340 s. The bench rendered the run again with the fine step throughout (`solver_retries`); that run
ended after 1018 s with a sign range of 150 ps, 58 wrong signs and 15 lockwin errors: the fault was
seen. But the bench's note of the retry quoted ngspice's message on its output, and signoff voids a
run whose output shows an ngspice error ("1 of 3 runs gave no value ... at ff"), so the corner gave
no figure after 23 minutes.

**Cause.** The bench's step control. The coarse windows' step was a 20th of the PFD's latency (3
to 5 ps), the latency standing for the corner's speed. The faulty detector's latency at ff is
89.6 ps against 66.4 ps unpatched (its set window closes late), so its coarse step was 4.48 ps
where the unpatched ff run had 3.32 ps; every other device of the deck (the pump, lockwin, the
buffers) still switches at ff speed, and 5 ps had already stopped a calibration run at ff. The
reference buffer's delay, which no PFD fault touches, is 16.0 / 19.5 / 24.0 ps at ff / tt / ss
(calibration runs of CI run 2, patched and unpatched alike).

A design-time check (run folder, the CI's own rendered deck of the patched ff run cut at 186 ns,
once with the coarse step at 4.48 ps and once at 3.37 ps) ran through 182.83 ns at both steps
(13922 and 15467 points): the stall is at the edge of what Newton recovers from, not reproducible
from a step that differs in its sixth digit. The coarse step at the fast corner's edges is the
margin that was lost.

**Fix (bench).** The coarse step is the smaller of a 20th of the PFD's latency and 0.21 of the
reference buffer's delay (measured in the calibration run, printed as `refbuf_delay_ps`), still
3 to 5 ps: ff 3.32 ps (unchanged), ss 5 ps (unchanged), tt 4.10 ps (from 4.46 ps), and the patched
ff run 3.37 ps instead of 4.48 ps. The design is not changed. The retry at the fine step stays for
design-time runs; under signoff a retry voids the corner (its note quotes ngspice), so the step
control must not need it.
