# fbdiv: fb's one-cycle high pulse a little under one ck2 period at vdd/2

**Seen:** `benches/div_dev.sp` at tt, schematic, first fbdiv: at ÷10 (sel 00) fb is high for one
ck2 cycle by design, but measured at vdd/2 it was 0.990 of a ck2 period (4 ps short), because fb's
falling edge came through the output path faster than its rising edge (3/3-fin driver).

**Cause:** unequal rise and fall delays from the s2 flip-flop through its qn inverter and fb's
driver, not a logic fault; still, a pulse narrower than one ck2 period at the threshold breaks the
rule that every fb high and low pulse lasts at least one ck2 period.

**Fix:** fb's driver 4-fin PMOS, 2-fin NMOS: the rising (timing) edge is sharper and the fall lags a
little. Same bench: high 1.010 ck2 periods at ÷10, low ≥ 3.99; the bench now fails any high pulse
under one ck2 period.
