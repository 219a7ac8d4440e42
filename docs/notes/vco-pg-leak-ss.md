# vco: header gate lifted 30 mV at ss by the en pull-up's leakage (ring current -17 %)

**Symptom.** DC check of the vco's bias path (diode, 2.5 MOhm filter R, header and pull-up, schematic,
ideal unit sink at the corner's bias current): at ss (0.665 V, 125 C) the filtered header gate pg sat
30.5 mV above the diode node ibias, against 2 mV at tt and 0.5 mV at ff; the 360-unit header then
gave 1.86 mA instead of 2.24 mA.

**Cause.** The en pull-up on pg (first cut: pmos_lvt, l = 20 nm, 2 fins) is off with Vsd = vdd - pg
~0.35 V and leaks ~9 nA at 125 C (2e-10 A at tt) into the 2.9 MOhm filter resistor (R x rfac). The
first cut's ss table (runs/vco-tuning-first-cut.txt) ran at this lowered header current.

**Fix (in the second cut, spice/next/vco.sp, not yet in the loop).** Pull-up N13 as pmos_rvt, l = 40 nm, 4 fins: in the same check the offset falls to 8.4 mV at
ss and 1.4 mV at tt (what remains is mostly other currents into pg, the header's gate current among
them; not separated). Every device on pg is now either rvt/long or held off with a
negative Vgs (the start-up switch, vco-zero-volt-start.md). Any device added on pg must be checked
for leakage at ss against R10 (1 nA = 2.9 mV there).

**Now (the redesign).** The filter's input is a 64x replica node, R10 is 400 kOhm with C10 5.3 pF,
the en pull-up is two 1-fin rvt devices in series (0.2 nA at ss), and the bypass is a transmission
gate whose halves cancel their kicks: the step when byp falls is in `vco-bias-filter.md`.
