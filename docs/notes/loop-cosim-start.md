# loop: the logic's pins were 0 through the operating point and the first nanosecond

**Run.** The settling deck (benches/loop_behav.sp) with the logic through d_cosim, tt, design-time
run in the run folder, with a stand-in module in place of rannoch_ctrl while the logic was being
written.

**Symptom.** At the operating point every pin that the logic drives was 0: `aen` low (the bias block
off), the pump code 0, band 0, N = 10 (the behavioural oscillator started at 480 MHz of fb). The pins
reached their values only about 1 ns into the run, so fb started 320 ps ahead of the reference
instead of 100 ps behind it, and the operating point was that of a disabled bias block.

**Cause.** ngspice's d_cosim sets every output to 0 at its start, sends a change only after the
co-simulated logic has run on an accepted step, and delays every change by its `delay` parameter,
1 ns by default.

**Fix.** `delay=20p` on the d_cosim model (the logic's clock-to-output), and the wrapper
(benches/cosim/loop_cosim.v) sends each output bit exclusive-or its preset value; the deck inverts
(`~`) each bit whose preset value is 1, so a 0 from d_cosim is the preset and the pins hold it from
the operating point on. The wrapper holds all pins at the preset (pump off) while it brings the
logic up through its own pins, and hands them over on a falling edge of fb once the logic drives the
pump in ACQUIRE: the pump's enable must arrive while ref and fb are both low, since the PFD's input
NAND of clock and enable falls when the enable rises with the clock high, which the PFD takes for an
edge (read from spice/pfd.sp, not simulated). The start error measured at the PFD's inputs is then
99.1 ps (stand-in module) and 101.1 ps (rannoch_ctrl) at tt, 96.5 ps at ss, for the 100 ps asked:
the bench places fb with a guessed refbuf delay of 20 ps and prints what it measured.
