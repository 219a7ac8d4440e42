# vwin: offset that followed the held result

**Seen.** First cut of `spice/vwin.sp` (each StrongARM's outputs wired straight into its SR latch),
`benches/vwin_dev.sp` at tt (schematic): with vctrl ramping up 1 mV a cycle, `hi` rose only 10.5 mV
above vhi; a run with vctrl held 3 to 6 mV past a threshold decided the wrong way in some copies
and the right way in others, depending on the clock edge's load.

**Cause.** The SR latch's gates loaded the StrongARM's output nodes by a capacitance that depends on
the state the latch holds (the series NMOS of a NAND/NOR gate has its channel connected or floating
according to the other input), so the two outputs saw unequal loads: a state-dependent offset
(hysteresis) of about 10 mV, comparable to the input signal near the threshold.

**Fix.** An inverter on each StrongARM output (same load on both sides whatever the latch holds),
and the SR latch after the inverters (NOR latch after the NMOS-input comparator, NAND after the PMOS
one). After the fix, `benches/vwin_dev.sp` at tt: trip points within +-1 mV (the ramp's step) of
vlo and vhi.
