* lpf: passive second-order loop filter, rannoch-clock.
* R in series with C1 from vctrl to vss, C2 from vctrl to vss (plain elements, x rfac / x cfac; no
* MOS capacitor: gate tunnelling would leak into vctrl). r, c1, c2 are parameters. Defaults from the
* oscillator's measured gain (2.67 GHz/V at 4.8 GHz, tt, loop bench) and the pump at 37.5 uA (code
* 15): crossover about 10 MHz, zero at 0.53 MHz, pole at 22 MHz, phase margin about 57 deg with the
* reference's sampling delay; C1 = 30 pF (not 15) keeps the zero's slow settling tail after a phase
* step small (docs/notes/loop-tail-and-offset.md).
* Preset: transmission gates put vmid on C1's node (nc1) and on vctrl while preset is high; an
* inverter inside makes the complement. Off, each gate has Vgs about -0.2 V or beyond (vmid and vctrl
* sit 0.2 V or more from either rail), so they leak little although they are low-Vt and wide.
* Bulk of NMOS to vss, of PMOS to vdd.
.subckt lpf vctrl vmid preset vdd vss r=10k c1=30p c2=0.73p
R1 vctrl nc1 {r*rfac}
C1 nc1 vss {c1*cfac}
C2 vctrl vss {c2*cfac}
* preset complement: rvt nfin=2 inverter (drives two TG gates of ~0.1 pF total, settles in < 1 ns)
Ni1 presetb preset vss vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Ni2 presetb preset vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
* vmid -> nc1: lvt TG, nfin=28 each, Ron about 0.25 kOhm at vmid = vdd/2 at the slow corner, so that
* C1 settled to 1 mV within 47 ns at ss from a buffered vmid when it was 15 pF (benches/lpf_dev.sp);
* at 30 pF the same switch takes about twice that (not rerun)
Nc1n nc1 preset vmid vss nmos_lvt l=20n nfin=28 asej=2.041e-14 adej=2.041e-14 psej=8.1e-07 pdej=8.1e-07
Nc1p nc1 presetb vmid vdd pmos_lvt l=20n nfin=28 asej=2.041e-14 adej=2.041e-14 psej=8.1e-07 pdej=8.1e-07
* vmid -> vctrl: C2 is 20x smaller than C1, nfin=6 settles it as fast; vctrl also sees nc1 via R
Nc2n vctrl preset vmid vss nmos_lvt l=20n nfin=6 asej=4.374e-15 adej=4.374e-15 psej=2.16e-07 pdej=2.16e-07
Nc2p vctrl presetb vmid vdd pmos_lvt l=20n nfin=6 asej=4.374e-15 adej=4.374e-15 psej=2.16e-07 pdej=2.16e-07
Cw1 nc1 vss {cwl*cfac}
Cw2 presetb vss {cwl*cfac}
.ends lpf
