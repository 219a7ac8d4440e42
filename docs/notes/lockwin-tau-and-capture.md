# lockwin: tau too long, capture before the dn pulse ended, then tau too long at ss

Runs: `benches/lockwin_dev.sp` at tt, ss, ff, phi = +-150, +-50, 0, +-5 ps (schematic).

1. tt: `wide` never set at +-150 ps. Cause: the delay line's charging PMOS was 1 fin, in series with
   10 kOhm: q crossed the threshold inverter ~140 ps after p rose, so a 150 ps pulse never reached
   qd. Also the capture clock (ref through 10 inverters, ~50 ps) came before the PFD's dn pulse ends
   (~75 ps after ref's edge at tt): an fb-leading error just above tau would have been seen after
   the capture and then cleared. Fix: 3-fin PMOS, 7 kOhm, and the capture clock through 18 inverters
   (~89 ps after ref at tt).
2. tt and ff then passed, ss did not: `wide` clear at +-150 ps. Cause: tau (p to the sticky stage) was
   151 ps at ss against 76 ps at ff: the PMOS and the regular-threshold inverter on the ramp spread far
   more than R x C over corners. Fix: 6-fin PMOS, low-threshold threshold inverter, 5.6 kOhm and
   13.5 fF: tau 66 ps ff / 90 ps tt / 123 ps ss. The ss window has to sit between 86 ps (the ss
   dead-zone leader at phi = 50 ps, which must not flag) and 151 ps.
