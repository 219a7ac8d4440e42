# lpf: preset too slow at the slow corner

**Seen.** `benches/lpf_dev.sp` (schematic), vmid = vdd/2 through 100 Ohm, C1 from 0 V: with the
vmid-to-C1 transmission gate at nfin=24 (lvt), C1's node settled to 1 mV in 36.7 ns at tt but in
52.5 ns at ss (target about 50 ns).

**Cause.** At ss C1 is 16.5 pF (cfac 1.10) and both gate devices of the transmission gate have only
about vdd/2 = 0.33 V of gate drive at vmid.

**Fix.** nfin=28 for that gate: 46.5 ns at ss. Off-state leakage into vctrl stays below 0.5 nA at ss
(the off devices see Vgs about -0.2 V, since vmid and vctrl sit 0.2 V or more from either rail).
