* cp: current-steering charge pump with a dump-node balance servo, rannoch-clock.
* Current = icp x 2.5 uA (code 1..15): binary legs of 1, 2, 4, 8 units. Each unit is a PMOS source
* and an NMOS sink (lvt, l=100n, 4 fins). The sources mirror the reference diode Ndio (2 units,
* carrying the 5 uA that the bias block sinks on ibias). All sources share one drain node (sp) and
* all sinks one (sn); one steering pair per side sends the current to vctrl or to the dump node.
* Up/down balance: the dump node is a capacitor (Cd, from dump to park) that every unit's current
* reaches whenever it is not steered to vctrl. The servo amplifier (cp_ota) compares dump with park
* and sets the sinks' gate (vbn) so that Cd's charge stays constant, i.e. the very legs that drive
* vctrl source and sink the same current at the present vctrl. So up/dn matching rests on the
* servo's offset times the legs' output conductance, not on matching a replica to the legs: no
* device pair's mismatch enters the up/dn ratio (review L4). A type-2 loop: Rz and Cz at vbn give
* the zero.
* Switch drive: the four steering gates are made here from up, upb, dn, dnb and en by one gate each
* (NAND2 / NOR2), so the switches' edges do not depend on the PFD's drivers, and the PFD sees one
* small gate per output. en low parks both sides on the dump node (no current into vctrl); the legs
* keep running, so the servo stays settled for the next enable.
* Park: park is a unity-gain follower of vctrl. While one side alone steers to vctrl, the other
* side's current goes to park instead of dump, so the servo integrates the legs' imbalance only
* while both sides are off vctrl (docs/notes/cp-servo-windup.md). And since Cd hangs from park and
* the servo reads dump - park, a move of vctrl moves both of the servo's inputs together: the
* servo's input is the legs' integrated imbalance alone, so a long one-sided pulse that carries
* vctrl far does not wind the sinks up (docs/notes/pfd-ff-pump-windup.md).
* Bulk of NMOS to vss, of PMOS to vdd. Every internal net carries {cwl*cfac}.
* Schematic runs (ibias from the bias block; notes docs/notes/cp-*.md, pump-table-pulses.md):
*  benches/cp_dev.sp, code 9, vctrl 0.2 V / vdd/2 / vdd-0.2 V: I_up 24.0/23.8/22.3 uA (tt),
*   28.2/27.3/24.5 (ss), 22.4/22.1/21.2 (ff); up/dn mismatch within 1.05 %; servo offset (dump -
*   vctrl) -0.2 ... -3.1 mV; the pump's own supply power 28-33 uW; en low (up = dn = 0): leakage
*   into vctrl at most 14 pA (tt), 0.29 nA (ss), 25 pA (ff).
*  rbench pump (tt, every code, 5 points over the window): worst up/dn mismatch 2.5 % (code 1).
*  benches/cp_dev_tran.sp (equal up/dn pulses from PFD-like drivers, code 9, vctrl 0.35 V), net charge
*   of 25/35/45 ps pulses: -0.044/-0.031/-0.027 fC (tt), -0.160/-0.115/-0.102 (ss), -0.020/-0.015/
*   -0.013 (ff) with the drivers' l=40n devices (rbench dev, commit f950242); with the real PFD in
*   front (the spe bench) the pump's fixed charge is about 0.02 fC at most (below).
*  A 1 ns up-alone pulse (dump node 2-18 mV off) settles back to 0.05 mV in 140-250 ns at codes
*   1, 9, 15, tt/ss/ff, with no ringing (a design-time deck, not kept).
*  spe bench (signoff sim signoff/rannoch.toml spe --corner C at commit f950242, runs/spe-flow-runs.txt;
*   code 6, the redesigned vco's gain, ten seeds with mismatch): I_up/I_dn at the lock point within
*   -4.4 ... +1.4 % over the three corners; static phase error (with the PFD) at worst 6.7 / 6.1 /
*   7.2 ps at tt / ss / ff. Nominal seed (no mismatch, RANNOCH_SPE_NOMINAL=1): -1.3 / -0.2 ps at
*   tt / ss, of which the pump's share (the pulse-width difference at its pins that it needs for
*   zero net charge) -0.4 / +0.1 ps; ff's open-loop zero -1.0 ps. Before the drivers' l=40n devices
*   (commit 466ab56) the nominal seed read -3.5 / -4.5 / -2.3 ps: the steering pairs handed over
*   break-before-make (docs/notes/cp-spe-real-vco.md).
*  With Cd from dump to park, the servo on dump - park and the follower's om=2 (commit 4b8780d):
*  benches/cp_dev_windup.sp (rbench dev; vctrl carried +0.10 V over 30 cycles of up alone for 3.0 ns
*   of each, then -0.20 V over 30 of dn alone; runs/cp-onesided.txt): every cycle's current within
*   1.93 / 4.25 / 1.75 % (code 6) and 3.80 / 7.00 / 2.10 % (code 15) of the settled short-pulse
*   value at its vctrl at tt / ss / ff (up within 1.11 %); before (Cd to vss, servo on vctrl) dn
*   went 11.1 -> 71.6 uA over the train at tt, code 6. Planted pump_mirror fault (copy, tt, code 6):
*   3.77 uA, 0.26 of the pump's.
*  pfdcp bench (signoff sim ... pfdcp --corner C, RANNOCH_JOBS=2, 10 ps largest step; runs/cp-pfdcp.txt,
*   commit 4b8780d): i_up / i_dn 14.48 / 14.51 uA (tt), 17.95 / 18.15 (ss), 13.11 / 13.35 (ff);
*   sign range 3313.6 / 3313.5 / 3313.8 ps, none wrong; no solver stop; the sinks along the
*   fb-leading sweep at ff 13.35 -> 13.30 uA (17.5 -> 133.5 before).
*  spe bench (signoff sim ... spe --corner C, RANNOCH_JOBS=2, 10 ps; runs/spe-cp-park.txt, commit
*   4b8780d): I_up/I_dn at the lock point over ten seeds -4.44 ... +3.10 % (tt), -5.03 ... +0.53 (ss),
*   -4.92 ... +1.54 (ff); static phase error at worst 6.21 / 5.62 / 9.30 ps (ff: seed 1, 5.89 ps at
*   d54eb7c with om=1); spur at worst -81.4 / -86.7 / -77.0 dBc.
*  rbench pump (every code, five points over the window, no mismatch; runs/cp-pump-table.txt):
*   worst up/dn -4.89 % (tt), -9.79 % (ss: at 0.465 V, the window's top; -2.53 % with the servo on
*   dump - vctrl; open, docs/notes/cp-servo-windup.md), -2.40 % (ff).
*  The runs listed before these (cp_dev, rbench pump, cp_dev_tran, the 1 ns pulse, the spe figures of
*  f950242) were made before the park and this change, and were not rerun with them.
* ---------------------------------------------------------------------------------------------
* cp_ota: complementary-input (NMOS + PMOS pair) symmetric OTA, so the input works from 0.2 V to
* vdd-0.2 V at 0.665 V. Each pair's differential current is summed into two diodes (pa, na) that
* drive the output mirrors. Tails: PMOS from vbp (pump unit), NMOS from vbnf. tm = tail units,
* om = the output mirrors' multiplier.
.subckt cp_ota inp inn out vbp vbnf vdd vss tm=1 om=1
* tails: the pump's unit device, so they mirror the reference diode
Ntp tp vbp vdd vdd pmos_lvt l=100n nfin=4 m={tm} asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07
Ntn tn vbnf vss vss nmos_lvt l=100n nfin=4 m={tm} asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07
* input pairs: slvt for the lowest Vgs (range); 16 fins each for a small offset (sigma 7 mV a pair):
* the offset sets dump - park (the follower's, park - vctrl), which leaks through the off switches
* into vctrl
Nn1 pa inp tn vss nmos_slvt l=20n nfin=16 asej=1.166e-14 adej=1.166e-14 psej=4.86e-07 pdej=4.86e-07
Nn2 pb inn tn vss nmos_slvt l=20n nfin=16 asej=1.166e-14 adej=1.166e-14 psej=4.86e-07 pdej=4.86e-07
Np1 na inp tp vdd pmos_slvt l=20n nfin=16 asej=1.166e-14 adej=1.166e-14 psej=4.86e-07 pdej=4.86e-07
Np2 nb inn tp vdd pmos_slvt l=20n nfin=16 asej=1.166e-14 adej=1.166e-14 psej=4.86e-07 pdej=4.86e-07
* diode loads: slvt l=40n, nfin=4: about 0.2 V drop, leaves headroom for the pairs at 0.665 V
Ndpa pa pa vdd vdd pmos_slvt l=40n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07
Ndpb pb pb vdd vdd pmos_slvt l=40n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07
Ndna na na vss vss nmos_slvt l=40n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07
Ndnb nb nb vss vss nmos_slvt l=40n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07
* cross mirrors: PMOS pair's nb current flipped into pa, NMOS pair's pb current into na (1:1)
Nxn pa nb vss vss nmos_slvt l=40n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07
Nxp na pb vdd vdd pmos_slvt l=40n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07
* output mirrors: source = om x I(pa), sink = om x I(na) (om = 1 for the servo; 2 for the follower)
Nop out pa vdd vdd pmos_slvt l=40n nfin=4 m={om} asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07
Non out na vss vss nmos_slvt l=40n nfin=4 m={om} asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07
Cw1 tp vss {cwl*cfac}
Cw2 tn vss {cwl*cfac}
Cw3 pa vss {cwl*cfac}
Cw4 pb vss {cwl*cfac}
Cw5 na vss {cwl*cfac}
Cw6 nb vss {cwl*cfac}
.ends cp_ota

* ---------------------------------------------------------------------------------------------
* cp_leg: one binary leg of k units, source into sp and sink from sn. Its code bit e (eb = not e)
* switches the source's gate between vbp and vdd and the sink's between vbn and vss (static).
.subckt cp_leg e eb vbp vbn sp sn vdd vss k=1
* gate switches: transmission gates onto the bias lines, nfin=2 (no DC current, only settling)
Ntgp1 gp e vbp vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Ntgp2 gp eb vbp vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Noffp gp e vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Ntgn1 gn e vbn vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Ntgn2 gn eb vbn vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Noffn gn eb vss vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
* unit source/sink: lvt l=100n nfin=4, 2.5 uA a unit (0.6 uA a fin): long for output resistance and
* a lower gm/I, so that the reference diode's mismatch moves the pump current less
Nsrc sp gp vdd vdd pmos_lvt l=100n nfin=4 m={k} asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07
Nsnk sn gn vss vss nmos_lvt l=100n nfin=4 m={k} asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07
Cw1 gp vss {cwl*cfac}
Cw2 gn vss {cwl*cfac}
.ends cp_leg

* cp_bit: e = code bit buffered, eb = its complement (two rvt inverters: static control)
.subckt cp_bit bit e eb vdd vss
Ni1 eb bit vss vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Ni2 eb bit vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Ni3 e eb vss vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Ni4 e eb vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
.ends cp_bit

* ---------------------------------------------------------------------------------------------
.subckt cp up upb dn dnb icp0 icp1 icp2 icp3 en ibias vctrl vdd vss
* reference diode: 2 units (the 5 uA sunk by the bias block); vbp = ibias
Ndio ibias ibias vdd vdd pmos_lvt l=100n nfin=4 m=2 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07
* vbp filter against switch kicks through the sources' Cgd
Cbp ibias vdd {0.3p*cfac}
* fixed NMOS bias for the servo amplifier's NMOS tail: one 2.5 uA unit into an NMOS diode
Nbf1 vbnf ibias vdd vdd pmos_lvt l=100n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07
Nbf2 vbnf vbnf vss vss nmos_lvt l=100n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07
* en complement for the switch drivers
Nen1 enb en vss vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Nen2 enb en vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
* code bits
Xb0 icp0 e0 eb0 vdd vss cp_bit
Xb1 icp1 e1 eb1 vdd vss cp_bit
Xb2 icp2 e2 eb2 vdd vss cp_bit
Xb3 icp3 e3 eb3 vdd vss cp_bit
* binary legs 1, 2, 4, 8 units
Xl0 e0 eb0 ibias vbn sp sn vdd vss cp_leg k=1
Xl1 e1 eb1 ibias vbn sp sn vdd vss cp_leg k=2
Xl2 e2 eb2 ibias vbn sp sn vdd vss cp_leg k=4
Xl3 e3 eb3 ibias vbn sp sn vdd vss cp_leg k=8
* --- switch drivers: one gate per switch, lvt 3 fins (the switch gate is 8 fins plus wire) ---
* guo = NAND(up, en): PMOS switch to vctrl, on (low) while up and en
Ngu1 guo up gus vss nmos_lvt l=20n nfin=3 asej=1.093e-15 adej=2.187e-15 psej=2.7e-08 pdej=1.35e-07
Ngu2 gus en vss vss nmos_lvt l=20n nfin=3 asej=2.187e-15 adej=1.093e-15 psej=1.35e-07 pdej=2.7e-08
Ngu3 guo up vdd vdd pmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.35e-07 pdej=1.35e-07
Ngu4 guo en vdd vdd pmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.35e-07 pdej=1.35e-07
* gud = NOR(upb, enb): PMOS switch to dump, on (low) while upb or not en
Ngd1 gud upb vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Ngd2 gud enb vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
* pull-up stack l=40n: gud's rise (dump switch off) comes after guo's fall has turned the vctrl
* switch on, so the up pair hands over make-before-break (at l=20n the sources' node sp rose 50 mV
* in the gap and then emptied into vctrl: a fixed up charge; docs/notes/cp-spe-real-vco.md)
Ngd3 gud upb gds vdd pmos_lvt l=40n nfin=3 asej=1.093e-15 adej=2.187e-15 psej=2.7e-08 pdej=1.35e-07
Ngd4 gds enb vdd vdd pmos_lvt l=40n nfin=3 asej=2.187e-15 adej=1.093e-15 psej=1.35e-07 pdej=2.7e-08
* gdo = NOR(dnb, enb): NMOS switch to vctrl, on (high) while dn and en
* pull-downs l=40n: gdo's fall (vctrl switch off) waits for gdd's rise to turn the dump switch on,
* so the dn pair hands over make-before-break at turn-off (at l=20n the sinks' node sn fell 57 mV in
* the gap and was refilled from dump, not vctrl)
Nho1 gdo dnb vss vss nmos_lvt l=40n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Nho2 gdo enb vss vss nmos_lvt l=40n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Nho3 gdo dnb hos vdd pmos_lvt l=20n nfin=5 asej=1.822e-15 adej=3.645e-15 psej=2.7e-08 pdej=1.89e-07
Nho4 hos enb vdd vdd pmos_lvt l=20n nfin=5 asej=3.645e-15 adej=1.822e-15 psej=1.89e-07 pdej=2.7e-08
* gdd = NAND(dn, en): NMOS switch to dump, on (high) while dnb or not en
Nhd1 gdd dn hds vss nmos_lvt l=20n nfin=3 asej=1.093e-15 adej=2.187e-15 psej=2.7e-08 pdej=1.35e-07
Nhd2 hds en vss vss nmos_lvt l=20n nfin=3 asej=2.187e-15 adej=1.093e-15 psej=1.35e-07 pdej=2.7e-08
Nhd3 gdd dn vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Nhd4 gdd en vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
* --- steering switches: lvt l=20n (slvt leaks 5x more at ss, 125 C, through the off switch while
* dump sits an offset away from vctrl); 8 fins carry 37.5 uA at either end of the window
Nsuo sp guo vctrl vdd pmos_lvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=2.7e-07 pdej=2.7e-07
Nsud sp gud dl vdd pmos_lvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=2.7e-07 pdej=2.7e-07
Nsdo sn gdo vctrl vss nmos_lvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=2.7e-07 pdej=2.7e-07
Nsdd sn gdd dl vss nmos_lvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=2.7e-07 pdej=2.7e-07
* --- park: while one side alone steers to vctrl (up alone or dn alone), the other side's current
* leaves the servo's sensor: the legs' off node dl moves from dump to park, a follower of vctrl that
* sources or sinks it. So dump integrates I_src - I_snk only while both sides are off vctrl, and
* the sinks' current does not follow the duty of up and dn (docs/notes/cp-servo-windup.md).
* pk = up alone or dn alone, from the switch gates: gud.gdd = up.en.!(dn.en), guo.gdo = the same
* for dn (AOI22 and an inverter, 1 fin each: one small load on each gate net)
Npk1 pkb gud k1 vss nmos_lvt l=20n nfin=1 asej=3.645e-16 adej=7.29e-16 psej=2.7e-08 pdej=8.1e-08
Npk2 k1 gdd vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=3.645e-16 psej=8.1e-08 pdej=2.7e-08
Npk3 pkb guo k2 vss nmos_lvt l=20n nfin=1 asej=3.645e-16 adej=7.29e-16 psej=2.7e-08 pdej=8.1e-08
Npk4 k2 gdo vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=3.645e-16 psej=8.1e-08 pdej=2.7e-08
Npk5 k3 gud vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Npk6 k3 gdd vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Npk7 pkb guo k3 vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Npk8 pkb gdo k3 vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Npk9 pk pkb vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Npk10 pk pkb vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
* dl to dump (on unless pk) and to park (on while pk): transmission gates of 8 fins a half, as the
* steering switches, carrying a leg's whole current (37.5 uA at code 15) with a small drop
Ns1n dl pkb dump vss nmos_lvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=2.7e-07 pdej=2.7e-07
Ns1p dl pk dump vdd pmos_lvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=2.7e-07 pdej=2.7e-07
Ns2n dl pk park vss nmos_lvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=2.7e-07 pdej=2.7e-07
Ns2p dl pkb park vdd pmos_lvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=2.7e-07 pdej=2.7e-07
* park follower: the servo's amplifier as a unity-gain buffer of vctrl, tails of 8 units (20 uA),
* output mirrors of 2 (om=2): it sources or sinks a side's whole current at up to code 15 (to about
* four tails). Its loaded error (park - vctrl while it takes a parked side's current) is brought to
* dump each cycle by dl, sp or sn when pk closes, and winds the sinks a little: with om=1 (about
* twice a tail) 156 / -201 mV at ss, code 15, and dn's current over a 30-cycle dn train went to
* 14 % off its settled short-pulse value; om=2 halves the input swing it needs (93 / -143 mV) and
* gives 7.0 % (benches/cp_dev_windup.sp, runs/cp-onesided.txt) for 20 uA more. It holds no charge
* that reaches vctrl (park never connects to vctrl). It also carries Cd's lower plate, so the legs'
* imbalance current that reaches dump flows into it.
Xpb vctrl park park ibias vbnf vdd vss cp_ota tm=8 om=2
* --- dump node and balance servo: dump above park -> vbn up -> more sink current
* Cd's other plate is park, not vss, and the servo compares dump with park: dump - park is the legs'
* integrated imbalance alone, whatever vctrl does. While one side alone drives vctrl, dl is on park,
* no current reaches dump, and dump rides on Cd with park (which follows vctrl), so the servo's input
* stays where it was and the sinks do not wind up, however far vctrl moves; after it, both inputs
* have moved together and nothing has to be slewed back through the legs. With Cd to vss, dump stood
* still while vctrl moved, and the servo then drove the sinks until the legs' imbalance had carried
* dump after vctrl: 17.5 -> 133.5 uA over a one-sided sweep at ff, and with a reference held on a
* capacitor while one side drives and taken from park between (the variant of
* docs/notes/pfd-ff-pump-windup.md) dn still went 8.7 -> 26.8 uA over a dn train at tt against
* 14.7 uA from short pulses (docs/notes/cp-servo-windup.md, runs/cp-onesided.txt). The imbalance current that reaches dump
* flows through Cd into park, the follower's output, never into vctrl. 2 pF: the servo's
* integrating capacitor (crossover below), and 200 times dump's own capacitance to vss (switch
* junctions, input gates, wire), so that a move of park leaves dump - park within 0.5 % of it.
Cd dump park {2p*cfac}
Xsv dump park vbn ibias vbnf vdd vss cp_ota tm=1
* loop zero: Rz, Cz at vbn (crossover about 3 MHz at code 1, 50 MHz at code 15; zero 1.6 MHz)
Rz vbn z {20k*rfac}
Cz z vss {5p*cfac}
Cw1 vbnf vss {cwl*cfac}
Cw2 enb vss {cwl*cfac}
Cw3 sp vss {cwl*cfac}
Cw4 sn vss {cwl*cfac}
Cw5 vbn vss {cwl*cfac}
Cw6 dump vss {cwl*cfac}
Cw7 guo vss {cwl*cfac}
Cw8 gud vss {cwl*cfac}
Cw9 gdo vss {cwl*cfac}
Cw10 gdd vss {cwl*cfac}
Cw11 gus vss {cwl*cfac}
Cw12 gds vss {cwl*cfac}
Cw13 hos vss {cwl*cfac}
Cw14 hds vss {cwl*cfac}
Cw15 e0 vss {cwl*cfac}
Cw16 eb0 vss {cwl*cfac}
Cw17 e1 vss {cwl*cfac}
Cw18 eb1 vss {cwl*cfac}
Cw19 e2 vss {cwl*cfac}
Cw20 eb2 vss {cwl*cfac}
Cw21 e3 vss {cwl*cfac}
Cw22 eb3 vss {cwl*cfac}
Cw23 z vss {cwl*cfac}
Cw24 dl vss {cwl*cfac}
Cw25 pk vss {cwl*cfac}
Cw26 pkb vss {cwl*cfac}
Cw27 k1 vss {cwl*cfac}
Cw28 k2 vss {cwl*cfac}
Cw29 k3 vss {cwl*cfac}
Cw30 park vss {cwl*cfac}
.ends cp
