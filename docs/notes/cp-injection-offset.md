# cp: fixed net charge while up and dn pulse together (pending pump-injection)

**Seen.** The first loop settled with fb leading by 5-8 ps: about 0.2 fC of net up charge a cycle
while both PFD outputs pulse in the dead zone (docs/notes/loop-tail-and-offset.md).

**Measured on the new pump alone.** `benches/cp_dev_tran.sp` drives up/upb and dn/dnb from two copies
of a PFD-like output stage fed from one source, so the pulses at the pump's pins are equal, and
integrates the current into a held vctrl (code 9, fine steps: 1 ps, reltol 1e-4; the default steps
leave about 0.02 fC of noise). With the switch drivers first sized alike (NAND2 pull-up 2 fins, NOR2
pull-up stack 3 fins): +0.06 fC at tt and +0.09 fC at ss for 35 ps pulses (vctrl 0.35 V); up alone
gave 0.829 fC and dn alone 0.764 fC for the same 35 ps, so dn's vctrl switch conducted about 2.6 ps
less than up's.

**Cause.** The vctrl switches' gates come from a NAND2 (up side, active low) and a NOR2 (dn side,
active high). The NOR2's turn-on edge goes through a series PMOS stack, slower than the NAND2's
series NMOS stack, and its turn-off through parallel NMOS, faster than the NAND2's parallel PMOS: the
dn switch opens late and closes early.

**Fix.** The dn-side NOR2's pull-up stack 5 fins, the up-side NAND2's pull-ups 3 fins. Net charge of
equal 25/35/45 ps pulses (`benches/cp_dev_tran.sp`, vctrl 0.35 V): tt +0.007/+0.019/+0.023 fC; ss
-0.053/-0.008/+0.005 fC; ff +0.004/+0.010/+0.013 fC; at ss and vctrl 0.2 V -0.133/-0.041/-0.018 fC.
So the pump's own fixed charge at 35 ps is now at most 0.04 fC (about 1.5 ps of phase at 27 uA),
a fifth of the 0.2 fC before, with no larger current.

**Left.** With the PFD in front (the spe bench's open-loop search, vctrl held at the 4.8 GHz point),
the zero of net charge still sits at -9.0 ... +0.1 ps at tt (fb leading), -10.0 ... -0.8 ps at ss and
-8.7 ... +4.0 ps at ff over ten seeds (docs/notes/cp-spe-flow-runs.md). At zero phase error between the PFD's input pins, its up output rises about 3 ps before dn
(pulse widths at the pump's pins from the same deck: up 34.3 ps, dn 33.3 ps, with fb 2 ps ahead),
so most of what remains is the PFD's and its input edges' (ref from refbuf, fb from a 1 kOhm driver):
a find for the PFD.

**Later, on the redesigned oscillator** (docs/notes/cp-spe-real-vco.md; spe bench, code 6): the
bench now splits each seed's static error at the pump's pins. The nominal seed's error is -3.5 /
-4.5 / -2.3 ps at tt / ss / ff, and the pump's share of it -2.8 / -4.8 / -1.4 ps: with equal pulse
widths from the real PFD the pump delivers net up charge of about 0.04 / 0.09 / 0.02 fC (tt / ss /
ff, code 6), against +0.004 ... +0.023 fC above with PFD-like drivers at code 9 (at ss even
-0.053 ... +0.005). The PFD's share is within 0.8 ps.

