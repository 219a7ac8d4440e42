# vco: band lines too slow for the sweep (f still moving 0.3 % half a nanosecond after a band step)

**Symptom.** First osc-bench sweeps of the redesigned vco (schematic, tt, 2026-12-20): after each
band change the ring's period crept towards its final value for most of a nanosecond. Band 1 after
band 0: the periods ending 0.23, 0.46 and 0.70 ns after the step read 215.9, 229.6 and 231.9 ps
(final 232.4 ps); band 3: 266.3, 276.6, 277.9 ps. With 80 windows a corner, a settling time of
1 ns each would have used most of the bench's 6-minute budget, and a shorter wait gave f low by
0.1-0.3 %.

**Cause.** A band line is the source and drain of its capacitors on all eight ring nodes: turning a
unit on fills their inversion channels from the line. Line 0 carried 8 x 26 fins of 200 nm
capacitors (about 80 fF of channel charge at 0.7 V) from a 4-fin inverter: about 0.6 ns to swing.
The larger lines had drivers scaled by only 2x a bit against 2x the capacitance, so every line was
as slow.

**Fix.** Each line driver is sized to its line (16, 32, 64, 128 fins of lvt for lines 0..3, with
pre-drivers at a quarter), so that a line swings in about 0.15 ns. The same run's check after the
fix: the first period that starts 0.25 ns after a step that moves line 2 or 3, or 0.15 ns after one
that moves line 0 or 1, is within 0.05 % of the settled period (osc bench, tt, ss, ff). The bench
steps the bands in Gray-code order, so that one line moves at each step, mostly line 0.
