# lpf: preset of a 20 pF C1 at ss is limited by vmid's follower

**Seen.** `benches/lpf_dev.sp` (schematic, C1 = 20 pF, the largest the preset is sized for, from
0 V, vmid from the bias block): C1's node within 1 mV of vmid 60 ns after preset rises at tt, 84 ns
at ss, 44 ns at ff (target about 50 ns). The switch from vmid to C1's node was 28 fins (lvt) per device.

**Cause.** Not the switch alone: when preset closes, vmid falls from 0.335 V to 0.077 V (ss) and
recovers at the rate of the bias block's follower (400 uA tail into 22 pF), and C1's node follows it
within about 30 mV. From a stiff vmid (100 Ohm source, a copy in the same deck) the switch at 40
fins settles 20 pF to 1 mV in 34 / 47 / 25 ns (tt / ss / ff).

**Fix.** The C1 switch is 40 fins per device (47 ns from a stiff source at ss); the remaining time
is the bias block's vmid follower: a find for the bias block (more drive, or a settling time in the
BIAS state that covers 84 ns at ss). Leakage into the filter with preset low (vctrl and C1's node
held at 0.2 V, vdd/2, vdd - 0.2 V): at most 0.64 nA at ss, 125 C (0.087 nA at tt, 0.11 nA at ff), against the
static-error budget's 3 ps x 22.5 uA / 3.33 ns = 20 nA.
