# cp: up/down ratio resting on a replica pair (review L4)

**Seen.** The first-cut pump set its sinks from a replica leg (source and sink of 2 units, 4 fins
each) through a replica amplifier, against legs of up to 15 units: the review estimated an Iup/Idn
sigma of 18-30 % and 30-50 % at the worst of 10 seeds, 8-19 ps of static phase error from the pump
alone (budget 4 ps).

**Cause.** With a replica, the ratio rests on matching the replica's source and sink to the legs'.
The kit's mismatch is 20 mV / sqrt(fins) whatever the length, and the window leaves the sources and
sinks about 0.17 V at ss (0.665 V, vctrl 0.2 V ... vdd - 0.2 V), so they cannot run far into strong
inversion: a design-time deck of the unit device at ss (not kept: 2.5 uA, l = 40 to
200 nm, 2 and 4 fins) gave gm/I of 11-21 /V (NMOS) and 7-16 /V (PMOS). Even an 8-unit replica
(32 fins) against code 9's 36 fins leaves sigma(Iup/Idn) of about 8 %, about 16 % at the worst of 10
seeds (hand estimate from those gm/I): sizing the replica alone does not reach 10 %.

**Fix.** No replica. Every unit's current reaches the dump node whenever it is not steered to vctrl;
the dump node is a capacitor, and a servo amplifier (complementary-input OTA, 16-fin pairs) compares
it with vctrl and sets the sinks' gate (vbn, with Rz and Cz for the zero of a type-2 loop). The dump
node's charge stays constant only when the very legs that drive vctrl source and sink the same
current at the present vctrl, so no device pair's mismatch enters the ratio; what is left is the
servo's offset times the legs' output conductance and the switches' small differences. Sources and
sinks are 4-fin, 100 nm units (2.5 uA); one steering pair per side (lvt, 8 fins) for all legs; the
reference diode is 2 units (8 fins, 100 nm).

**Figures** (schematic). Nominal, `rbench pump` at tt (every code, vctrl 0.2 ... 0.5 V): worst up/dn mismatch 2.5 % (code 1 at 0.2 V); code 9: 22.2-24.0 uA up, within 1 % of dn.
`benches/cp_dev.sp` code 9 at 0.2 V, vdd/2, vdd - 0.2 V: |mismatch| <= 1.05 % at tt, ss and ff. With
mismatch, the spe bench's seeds 1-10 at the 4.8 GHz point (flow runs in a scratch copy with a
stand-in oscillator, see cp-spe-flow-runs.md): -4.4 ... +1.7 % at tt, -4.4 ... +2.4 % at ss,
-5.3 ... +1.7 % at ff (limit 10 % at the worst seed).

The absolute current is another matter: with mismatch it spread from 13.9 to 44.7 uA at tt over the
ten seeds (code 9, nominal 23.8 uA; 13.8 ... 44.7 uA in the final runs). The pump's own share (reference diode 8 fins against 36 fins of
legs) is a sigma of about 9 %; most of the rest comes from the bias block's ibias_cp mirror (8 fins
against 8, weak inversion). It moves each seed's loop gain, not its static error.

**What is left of the seeds' mismatch.** Seed 2 (-4.4 % at tt) with mismatch on the servo
amplifier's devices alone gives -3.6 % and a servo offset (dump - vctrl) of -21.7 mV; with mismatch
on the legs alone -0.5 % (the nominal figure): the servo's offset, mostly from its mirror devices
(4-fin slvt; their share equals the input pairs' in weak inversion), times the legs' output
conductance (about 1.4 /V for up and dn together at this point). Doubling the mirrors (8 fins,
100 nm) moved seed 2 only to -3.5 % in a trial (not kept): a smaller offset needs a different
amplifier (or longer legs), which the 10 % limit does not ask for today.
