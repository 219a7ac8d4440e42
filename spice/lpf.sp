* lpf: passive second-order loop filter, rannoch-clock.
* R in series with C1 from vctrl to vss, C2 from vctrl to vss (plain elements, x rfac / x cfac; no
* MOS capacitor: gate tunnelling would leak into vctrl). The values and the pump code per ratio
* (code 6, 15 uA, at every ratio: the logic's ICP_RESET) come from the loop model at tt, ss and ff
* (docs/notes/loop-design-filter.md gives its figures per corner and ratio and the runs):
*   r  = 11 kOhm: with code 6 the tt -3 dB bandwidth sits at 8.8-9.4 MHz, near the 4-16 MHz window's
*        centre, leaving the loop gain room to fall to about 0.4x or rise to about 1.6x at tt;
*   c1 = 8.2 pF: R*C1 = 90 ns (was 180): the zero at 1.8 MHz keeps the margin near 57-61 deg at
*        every corner and ratio while the slow closed-loop pole's tail stays short for lock and
*        relock at ss and for the loop bench's settling run (3 R*C1);
*   c2 = 0.45 pF: unchanged, the ripple pole at about 34 MHz (C1/C2 = 18); the pump's pulse charge
*        at lock lands on C2, so a smaller C2 would raise the reference spur (spe bench).
* Preset: transmission gates put vmid on C1's node (nc1) and on vctrl while preset is high; an
* inverter inside makes the complement. Off, each gate has Vgs about -0.2 V or beyond (vmid and vctrl
* sit 0.2 V or more from either rail), so they leak little although they are low-Vt and wide.
* Schematic runs, benches/lpf_dev.sp (C1 = 20 pF from 0 V, docs/notes/lpf-preset-vmid-ss.md): from
* the bias block's vmid, C1's node within 1 mV of vmid 60 / 84 / 44 ns (tt / ss / ff) after preset
* rises, vmid's follower being the limit; from a stiff vmid (100 Ohm source, a copy in the same deck)
* 34 / 47 / 25 ns. Off-state leakage into the filter (vctrl and C1's node at 0.2 V, vdd/2,
* vdd-0.2 V): at most 0.09 / 0.64 / 0.11 nA.
* Bulk of NMOS to vss, of PMOS to vdd.
.subckt lpf vctrl vmid preset vdd vss r=11k c1=8.2p c2=0.45p
R1 vctrl nc1 {r*rfac}
C1 nc1 vss {c1*cfac}
C2 vctrl vss {c2*cfac}
* preset complement: rvt nfin=2 inverter (drives two TG gates of ~0.1 pF total, settles in < 1 ns)
Ni1 presetb preset vss vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Ni2 presetb preset vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
* vmid -> nc1: lvt TG, nfin=40 each: C1 up to 20 pF (22 pF at ss) settles to 1 mV within 47 ns at
* ss from a stiff vmid (benches/lpf_dev.sp); 28 fins took 46.5 ns for 16.5 pF
Nc1n nc1 preset vmid vss nmos_lvt l=20n nfin=40 asej=2.916e-14 adej=2.916e-14 psej=1.134e-06 pdej=1.134e-06
Nc1p nc1 presetb vmid vdd pmos_lvt l=20n nfin=40 asej=2.916e-14 adej=2.916e-14 psej=1.134e-06 pdej=1.134e-06
* vmid -> vctrl: C2 is 20x smaller than C1, nfin=6 settles it as fast; vctrl also sees nc1 via R
Nc2n vctrl preset vmid vss nmos_lvt l=20n nfin=6 asej=4.374e-15 adej=4.374e-15 psej=2.16e-07 pdej=2.16e-07
Nc2p vctrl presetb vmid vdd pmos_lvt l=20n nfin=6 asej=4.374e-15 adej=4.374e-15 psej=2.16e-07 pdej=2.16e-07
Cw1 nc1 vss {cwl*cfac}
Cw2 presetb vss {cwl*cfac}
.ends lpf
