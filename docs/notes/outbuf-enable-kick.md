# outbuf: MSB trim enables kicked by x gave a 0.8 % step at 31 -> 32

**Seen.** With the interpolator's enables driven straight from the trim ports (1-fin inverse per
bit, ports through 1 kohm in the bench), tt at 4.8 GHz: step 31 -> 32 = 0.80 % against 0.16-0.21 %
elsewhere (benches/outbuf_dev.sp, schematic, design-time run).

**Cause.** The MSB group's 64 enable gates couple to x (and to the units' inner nodes) through their
gate-drain capacitance; a 1-fin inverter (and the 1 kohm port) cannot hold them, so the enables of
the big groups bounce at every edge of x and the groups' strength no longer scales with m.

**Fix.** Each bit is re-driven inside: trim_i -> 1-fin inverter -> true enable -> inverse enable,
the enable inverters sized one fin per two units. Step 31 -> 32 became 0.28 %, in line with its
neighbours (0.26 %). The trim ports now see one fin each.
