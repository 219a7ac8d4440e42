* cp: current-steering charge pump, rannoch-clock.
* up/dn legs run all the time; differential switches steer each leg's current either to vctrl or to
* a dump node that a transistor unity-gain buffer (cp_ota as follower) holds at vctrl, so no charge
* is shared when a switch changes. Current = icp x 2.5 uA: binary legs 1, 2, 4, 8 of a 2.5 uA unit,
* mirrored from ibias (5 uA sunk by the bias block from the diode Ndio; unit = ibias/2).
* The NMOS sinks are replica-biased: a replica leg (always steered, m=2) has its middle node held at
* vctrl by cp_ota (replica amplifier) acting on vbn, so Idn = Iup at the actual vctrl.
* en low pulls every leg's source/sink gate off (vctrl left floating); replica and buffer stay on.
* Bulk of NMOS to vss, of PMOS to vdd. Every internal net carries {cwl*cfac}.
* Schematic runs (tools/simdeck.sh, ibias from an ideal 5 uA sink, no mismatch seeds yet):
*  benches/cp_dev.sp tt/ss/ff: code 8 = 20.5/20.0/18.9 uA at vctrl 0.2/0.35/0.5 V (tt); up/dn
*   mismatch <= 0.95 % at codes 1, 8, 15 over vctrl 0.2 V ... vdd-0.2 V at all three corners;
*   37-72 uW from vdd (ibias branch included).
*  benches/cp_dev_tran.sp tt/ss/ff (code 8, vctrl 0.35 V): charge = I x (port pulse width + 0..4 ps),
*   no dead time down to a 10 ps port pulse; up and dn together net < 0.03 fC.
* Open: with en low AND up/dn held high, off-leg leakage into vctrl is 47 nA at ss (legs' sources
* gated off at Vgs = 0); in the loop the PFD holds up = dn = 0 when en is low (then about 1 nA).

* ---------------------------------------------------------------------------------------------
* cp_ota: complementary-input (NMOS + PMOS pair) symmetric OTA, so the input works from 0.2 V to
* vdd-0.2 V at 0.665 V. Each pair's differential current is summed into two diodes (pa, na) that
* drive the output mirrors (ratio b). Tails: PMOS from vbp (pump unit), NMOS from vbnf.
* tm = tail current in pump units (2.5 uA); b = output mirror ratio.
.subckt cp_ota inp inn out vbp vbnf vdd vss tm=2 b=1
* tails: same device as the pump unit (pmos/nmos_lvt l=60n nfin=2) so they mirror the bias lines
Ntp tp vbp vdd vdd pmos_lvt l=60n nfin=2 m={tm} asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Ntn tn vbnf vss vss nmos_lvt l=60n nfin=2 m={tm} asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
* input pairs: slvt for the lowest Vgs (range), nfin=4 keeps them in weak inversion (gm/I high)
Nn1 pa inp tn vss nmos_slvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07
Nn2 pb inn tn vss nmos_slvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07
Np1 na inp tp vdd pmos_slvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07
Np2 nb inn tp vdd pmos_slvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07
* diode loads: slvt l=40n, nfin=4 -> about 0.2 V drop, leaves headroom for the pairs at 0.665 V
Ndpa pa pa vdd vdd pmos_slvt l=40n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07
Ndpb pb pb vdd vdd pmos_slvt l=40n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07
Ndna na na vss vss nmos_slvt l=40n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07
Ndnb nb nb vss vss nmos_slvt l=40n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07
* cross mirrors: PMOS pair's nb current flipped into pa, NMOS pair's pb current into na (1:1)
Nxn pa nb vss vss nmos_slvt l=40n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07
Nxp na pb vdd vdd pmos_slvt l=40n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07
* output mirrors, ratio b: source = b*I(pa), sink = b*I(na)
Nop out pa vdd vdd pmos_slvt l=40n nfin=4 m={b} asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07
Non out na vss vss nmos_slvt l=40n nfin=4 m={b} asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07
Cw1 tp vss {cwl*cfac}
Cw2 tn vss {cwl*cfac}
Cw3 pa vss {cwl*cfac}
Cw4 pb vss {cwl*cfac}
Cw5 na vss {cwl*cfac}
Cw6 nb vss {cwl*cfac}
.ends cp_ota

* ---------------------------------------------------------------------------------------------
* cp_leg: one binary leg of k units. Source (PMOS) and sink (NMOS) gates are switched between the
* bias line and off by e/eb (e = icp bit AND en); steering pairs of slvt switches.
.subckt cp_leg up upb dn dnb e eb vbp vbn vctrl dump vdd vss k=1
* gate switches: transmission gates onto the bias lines, nfin=2 (no DC current, only settling)
Ntgp1 gp e vbp vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Ntgp2 gp eb vbp vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Noffp gp e vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Ntgn1 gn e vbn vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Ntgn2 gn eb vbn vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Noffn gn eb vss vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
* unit source/sink: lvt l=60n nfin=2 (1.25 uA/fin, Vsd,sat about 0.1 V; long for output resistance)
Nsrc sp gp vdd vdd pmos_lvt l=60n nfin=2 m={k} asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Nsnk sn gn vss vss nmos_lvt l=60n nfin=2 m={k} asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
* steering switches: slvt nfin=2 per unit, enough at vctrl = 0.2 V (PMOS) / vdd-0.2 V (NMOS)
Nsuo sp upb vctrl vdd pmos_slvt l=20n nfin=2 m={k} asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Nsud sp up dump vdd pmos_slvt l=20n nfin=2 m={k} asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Nsdo sn dn vctrl vss nmos_slvt l=20n nfin=2 m={k} asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Nsdd sn dnb dump vss nmos_slvt l=20n nfin=2 m={k} asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Cw1 gp vss {cwl*cfac}
Cw2 gn vss {cwl*cfac}
Cw3 sp vss {cwl*cfac}
Cw4 sn vss {cwl*cfac}
.ends cp_leg

* cp_en: e = bit AND en, eb = its complement (NAND2 + inverter, rvt nfin=2: static control)
.subckt cp_en bit en e eb vdd vss
Na1 eb bit x vss nmos_rvt l=20n nfin=2 asej=7.29e-16 adej=1.458e-15 psej=2.7e-08 pdej=1.08e-07
Na2 x en vss vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=7.29e-16 psej=1.08e-07 pdej=2.7e-08
Na3 eb bit vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Na4 eb en vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Ni1 e eb vss vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Ni2 e eb vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Cw1 x vss {cwl*cfac}
.ends cp_en

* ---------------------------------------------------------------------------------------------
.subckt cp up upb dn dnb icp0 icp1 icp2 icp3 en ibias vctrl vdd vss
* reference diode: 2 units (5 uA from the bias block's sink); vbp = ibias
Ndio ibias ibias vdd vdd pmos_lvt l=60n nfin=2 m=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
* vbp filter against switch kicks through the sources' Cgd
Cbp ibias vdd {0.3p*cfac}
* fixed NMOS bias for the OTA tails: one 5 uA branch into an NMOS diode (2 units)
Nbf1 vbnf ibias vdd vdd pmos_lvt l=60n nfin=2 m=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Nbf2 vbnf vbnf vss vss nmos_lvt l=60n nfin=2 m=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
* replica leg, 2 units, always steered to its middle node rr (switches held on)
Nrs rs ibias vdd vdd pmos_lvt l=60n nfin=2 m=2 asej=1.458e-15 adej=7.29e-16 psej=1.08e-07 pdej=2.7e-08
Nrsw rs vss rr vdd pmos_slvt l=20n nfin=2 m=2 asej=1.458e-15 adej=7.29e-16 psej=1.08e-07 pdej=2.7e-08
Nrnw rn vdd rr vss nmos_slvt l=20n nfin=2 m=2 asej=1.458e-15 adej=7.29e-16 psej=1.08e-07 pdej=2.7e-08
Nrn rn vbn vss vss nmos_lvt l=60n nfin=2 m=2 asej=1.458e-15 adej=7.29e-16 psej=1.08e-07 pdej=2.7e-08
* replica amplifier: rr above vctrl -> raise vbn (more sink). Tails 1 unit, b=1. Cc sets the
* dominant pole at vbn (loop through the replica sink's gm into rr's high impedance)
Xra rr vctrl vbn ibias vbnf vdd vss cp_ota tm=1 b=1
Ccn vbn vss {1p*cfac}
* dump buffer: follower, tails 2 units each, b=4 so it sources/sinks up to 50 uA (the full 37.5 uA
* leg current when only one side is steered to vctrl); Cd holds dump during short imbalances
Xbuf vctrl dump dump ibias vbnf vdd vss cp_ota tm=2 b=4
Cd dump vss {0.3p*cfac}
* leg enables
Xe0 icp0 en e0 eb0 vdd vss cp_en
Xe1 icp1 en e1 eb1 vdd vss cp_en
Xe2 icp2 en e2 eb2 vdd vss cp_en
Xe3 icp3 en e3 eb3 vdd vss cp_en
* binary legs 1, 2, 4, 8 units
Xl0 up upb dn dnb e0 eb0 ibias vbn vctrl dump vdd vss cp_leg k=1
Xl1 up upb dn dnb e1 eb1 ibias vbn vctrl dump vdd vss cp_leg k=2
Xl2 up upb dn dnb e2 eb2 ibias vbn vctrl dump vdd vss cp_leg k=4
Xl3 up upb dn dnb e3 eb3 ibias vbn vctrl dump vdd vss cp_leg k=8
Cw1 vbnf vss {cwl*cfac}
Cw2 rs vss {cwl*cfac}
Cw3 rr vss {cwl*cfac}
Cw4 rn vss {cwl*cfac}
Cw5 vbn vss {cwl*cfac}
Cw6 dump vss {cwl*cfac}
Cw7 e0 vss {cwl*cfac}
Cw8 eb0 vss {cwl*cfac}
Cw9 e1 vss {cwl*cfac}
Cw10 eb1 vss {cwl*cfac}
Cw11 e2 vss {cwl*cfac}
Cw12 eb2 vss {cwl*cfac}
Cw13 e3 vss {cwl*cfac}
Cw14 eb3 vss {cwl*cfac}
.ends cp
