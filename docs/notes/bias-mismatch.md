# bias: output currents spread by mismatch

**Seen.** `benches/bias_dev.sp`, schematic, tt, mismatch seeds 1..10 (every transistor's delvtrand,
sigma = 20 mV / sqrt(fins)), first cut (8-fin reference diode, outputs, K pair 8:64, PMOS mirror):
the 5 uA outputs ranged from 1.70 to 10.94 uA, and the pump's and the VCO's currents, which the loop
relies on to move together, differed by -34 to +40 %. Review L4 asks for each branch's accuracy.

**Cause.** The reference runs in weak inversion (gm/I about 35 /V): an output mirror's error is
gm/I times the pair's Vt difference, 35 x 10 mV = 35 % a sigma with 8-fin devices. The K pair's
offset adds to n Vt ln 8 (70 mV), and the PMOS mirror's ratio error moves the output by about 1.5
times itself. In this project's mismatch model only the fin count lowers sigma; length does not.

**Fix.** `spice/bias.sp`: reference diode and the three outputs 256 fins each (about 6 % an
output), the K pair 256 : 2048 fins (2 %), the PMOS mirror 256 fins at 100 nm (less drain-induced
error between its diode at Vsd 0.2 V and its output at 0.4 V); R1 13.8 kOhm to centre the corners;
the vmid buffer's tail from its own 5 uA copy into a 32-fin diode (mirrored from the 256-fin
reference diode it would have needed 80 x 256 fins; an 8-fin one spread the tail, and with it the
preset time and the power, over 150-430 uW). Same deck after the fix, tt, seeds 1..10: pump
4.15-5.99 uA, VCO 3.95-5.89 uA, duty detector 3.95-5.70 uA; pump against VCO -10.0 to +6.6 %.
Without mismatch: 4.82 / 4.84 / 4.75 uA (tt), 6.07 / 6.11 / 5.99 (ss, +22 %), 4.43 / 4.45 / 4.37
(ff, -13 %). The worst seed at tt is within +-25 % of 5 uA; a seed at ss would add its +20 % to
the corner's +22 % (not run). The receivers' own diodes (pump, VCO) have their own mismatch.
