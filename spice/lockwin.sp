* lockwin: pulse-width window on the PFD's up and dn. `wide` is high for the ref cycle after one in
* which up or dn stayed high longer than tau (~90 ps at tt): the loop is not in lock. A dead-zone
* reset pulse (<= 40 ps) never sets it.
*   p    = up OR dn.
*   q    = p delayed through an R-C stage charged by a PMOS (rises ~tau after p, falls at once when
*          p falls), then two inverters to a clean edge (qd).
*   sb   = sticky stage (low = flagged): pulled low by p AND qd (the pulse is still high tau after it
*          rose), held by a keeper, cleared high by clrn.
*   capture: a master-slave flip-flop (lockwin_dff) samples the sticky stage on the rising edge of rck,
*          ref delayed by more than the PFD's own ref-to-output latency (22 stages), so that a
*          dn pulse, which ends that long after ref's rising edge, is complete when captured. `wide`
*          holds a whole cycle.
*   clear: clrn is a pulse that starts 3 stages after rck's rising edge (after the capture) and lasts
*          3 stages: the capture always wins the race against the clear. It ends long before the
*          earliest next set (an up pulse starting at ref + PFD latency, plus tau).
* Schematic runs (benches/lockwin_dev.sp, driven by spice/pfd.sp): tau, p rising to the sticky stage
* set, 66 ps ff / 90 ps tt / 123 ps ss; ref to rck 65 / 89 / 127 ps against ref to up 56 / 75 / 104 ps.
* wide set for phi = +-150 ps, clear for +-50 ps and for dead-zone pulses (phi = 0, +-5 ps) at tt, ss
* and ff. The widest pulse that must not flag is the ss dead-zone leader at phi = 50 ps (86 ps).
* pfdcp bench (benches/pfdcp.sp, lockwin on the PFD's outputs as in spice/pll.sp; `signoff sim
* signoff/rannoch.toml pfdcp` at commit 8fe3477, tt / ss / ff, runs/pfdcp-times.txt), schematic: no
* judged sample wrong (lockwin_errors 0 of 126 / 122 / 127), wide set at +-150 ps and clear at
* +-50 ps and for every dead-zone pulse; the threshold for fb lagging lies between 100 and 125 /
* 125 and 150 / 50 and 75 ps (the 25 ps points), for fb leading between 50 and 150 ps.
* Not run: mismatch, supply noise, frequency error (two edges of one input between the other's).

.subckt lockwin_dff d ck q vdd vss
* positive-edge master-slave flip-flop (transmission gates, static)
Nci ckb ck vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ local clock inverter
Ncj ckb ck vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ local clock inverter
Nt1n d ckb m vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ master input gate, open while ck low
Nt1p d ck m vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ master input gate
Nm1p mb m vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ master inverter
Nm1n mb m vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ master inverter
Nm2p mf mb vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ master feedback inverter
Nm2n mf mb vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ master feedback inverter
Nt2n mf ck m vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ master feedback gate, closed while ck high
Nt2p mf ckb m vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ master feedback gate
Nt3n mb ck sl vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ slave input gate, open while ck high
Nt3p mb ckb sl vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ slave input gate
Ns1p q sl vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ slave inverter: q = d at the rising edge
Ns1n q sl vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ slave inverter
Ns2p sf q vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ slave feedback inverter
Ns2n sf q vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ slave feedback inverter
Nt4n sf ckb sl vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ slave feedback gate, closed while ck low
Nt4p sf ck sl vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ slave feedback gate
C1 ckb vss {cwl*cfac}
C2 m vss {cwl*cfac}
C3 mb vss {cwl*cfac}
C4 mf vss {cwl*cfac}
C5 sl vss {cwl*cfac}
C6 sf vss {cwl*cfac}
.ends lockwin_dff

.subckt lockwin up dn ref wide vdd vss
* p = up OR dn (NOR then inverter)
Npo1 po1 up vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=7.29e-16 psej=1.08e-07 pdej=2.7e-08   $ NOR2 pull-up stack: light load on the pump's switch lines
Npo2 pb dn po1 vdd pmos_lvt l=20n nfin=2 asej=7.29e-16 adej=1.458e-15 psej=2.7e-08 pdej=1.08e-07   $ NOR2 stack
Npo3 pb up vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ NOR2 pull-down
Npo4 pb dn vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ NOR2 pull-down
Npi1 p pb vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ p, gates the set stack
Npi2 p pb vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ p
* delay line: slow rise through R into C (tau), fast fall through the NMOS
Nqp qr pb vdd vdd pmos_lvt l=20n nfin=6 asej=4.374e-15 adej=4.374e-15 psej=2.16e-07 pdej=2.16e-07   $ charges q through R only while p is high; wide, so R (not the PMOS) sets tau
Rq qr q {5.6k*rfac}                        $ with Cq: 0.69 R C ~ 52 ps (tt), plus the PMOS and gates = tau
Cq q vss {13.5f*cfac}                      $ tau's capacitor (plain element)
Nqn q pb vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07   $ empties Cq in a few ps when p falls: the window restarts
Nq1p q1 q vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ threshold inverter on the slow ramp
Nq1n q1 q vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ threshold inverter
Nq2p qd q1 vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ clean edge for the set stack
Nq2n qd q1 vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ clean edge
* sticky stage: sb low = a pulse longer than tau was seen since the last clear
Nst1 sb p st1 vss nmos_lvt l=20n nfin=2 asej=7.29e-16 adej=1.458e-15 psej=2.7e-08 pdej=1.08e-07   $ set stack: pulse still high ...
Nst2 st1 qd vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=7.29e-16 psej=1.08e-07 pdej=2.7e-08   $ ... tau after it rose; beats the keeper
Ncl sb clrn vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07   $ clear, after the capture
Nsi1 s sb vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ sticky output, to the flip-flop
Nsi2 s sb vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ sticky output
Nsk1 sb s vdd vdd pmos_rvt l=40n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ weak keeper (long)
Nsk2 sb s vss vss nmos_rvt l=40n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ weak keeper (long)
* capture clock: ref delayed by 22 inverters (tracks the PFD's ref-to-output latency over corners);
* 188 ps at ss against the PFD's 129 ps on the pump's load (18 gave 155 ps, too close: a 154 ps
* fb-leading error went uncaptured; docs/notes/lockwin-capture-after-pfd-load.md)
Nr1p r1 ref vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ delay stage, light load on ref
Nr1n r1 ref vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ delay stage
Nr2p r2 r1 vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ delay stage
Nr2n r2 r1 vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ delay stage
Nr3p r3 r2 vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ delay stage
Nr3n r3 r2 vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ delay stage
Nr4p r4 r3 vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ delay stage
Nr4n r4 r3 vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ delay stage
Nr5p r5 r4 vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ delay stage
Nr5n r5 r4 vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ delay stage
Nr6p r6 r5 vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ delay stage
Nr6n r6 r5 vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ delay stage
Nr7p r7 r6 vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ delay stage
Nr7n r7 r6 vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ delay stage
Nr8p r8 r7 vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ delay stage
Nr8n r8 r7 vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ delay stage
Nr9p r9 r8 vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ delay stage
Nr9n r9 r8 vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ delay stage
Nr10p r10 r9 vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ delay stage
Nr10n r10 r9 vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ delay stage
Nr11p r11 r10 vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ delay stage
Nr11n r11 r10 vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ delay stage
Nr12p r12 r11 vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ delay stage
Nr12n r12 r11 vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ delay stage
Nr13p r13 r12 vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ delay stage
Nr13n r13 r12 vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ delay stage
Nr14p r14 r13 vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ delay stage
Nr14n r14 r13 vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ delay stage
Nr15p r15 r14 vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ delay stage
Nr15n r15 r14 vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ delay stage
Nr16p r16 r15 vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ delay stage
Nr16n r16 r15 vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ delay stage
Nr17p r17 r16 vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ delay stage
Nr17n r17 r16 vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ delay stage
Nr18p r18 r17 vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ delay stage
Nr18n r18 r17 vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ delay stage
Nr19p r19 r18 vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ delay stage
Nr19n r19 r18 vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ delay stage
Nr20p r20 r19 vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ delay stage
Nr20n r20 r19 vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ delay stage
Nr21p r21 r20 vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ delay stage
Nr21n r21 r20 vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ delay stage
Nr22p rck r21 vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07   $ drives the flip-flop's clock and the clear chain
Nr22n rck r21 vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07   $ as above
Xff s rck wq vdd vss lockwin_dff
* clear pulse: clrn low from rck + 3 stages for 3 stages = NAND(rck delayed 2, rck delayed 5 inverted)
Nc1p k1 rck vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ clear delay stage
Nc1n k1 rck vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ clear delay stage
Nc2p k2 k1 vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ clear delay stage
Nc2n k2 k1 vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ clear delay stage
Nc3p k3 k2 vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ clear delay stage
Nc3n k3 k2 vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ clear delay stage
Nc4p k4 k3 vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ clear delay stage
Nc4n k4 k3 vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ clear delay stage
Nc5p k5 k4 vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ clear delay stage
Nc5n k5 k4 vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ clear delay stage
Nk1p clrn k2 vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ NAND2 pull-up
Nk2p clrn k5 vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ NAND2 pull-up
Nk1n clrn k2 kn vss nmos_lvt l=20n nfin=2 asej=7.29e-16 adej=1.458e-15 psej=2.7e-08 pdej=1.08e-07   $ NAND2 stack
Nk2n kn k5 vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=7.29e-16 psej=1.08e-07 pdej=2.7e-08   $ NAND2 stack
* output buffer
Nw1p wb wq vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ output buffer
Nw1n wb wq vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ output buffer
Nw2p wide wb vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07   $ drives the logic's input and crossing wire
Nw2n wide wb vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07   $ as above
C1 po1 vss {cwl*cfac}
C2 pb vss {cwl*cfac}
C3 p vss {cwl*cfac}
C4 qr vss {cwl*cfac}
C5 q1 vss {cwl*cfac}
C6 qd vss {cwl*cfac}
C7 sb vss {cwl*cfac}
C8 st1 vss {cwl*cfac}
C9 s vss {cwl*cfac}
C10 r1 vss {cwl*cfac}
C11 r2 vss {cwl*cfac}
C12 r3 vss {cwl*cfac}
C13 r4 vss {cwl*cfac}
C14 r5 vss {cwl*cfac}
C15 r6 vss {cwl*cfac}
C16 r7 vss {cwl*cfac}
C17 r8 vss {cwl*cfac}
C18 r9 vss {cwl*cfac}
C19 rck vss {cwl*cfac}
C39 r10 vss {cwl*cfac}
C40 r11 vss {cwl*cfac}
C41 r12 vss {cwl*cfac}
C42 r13 vss {cwl*cfac}
C43 r14 vss {cwl*cfac}
C44 r15 vss {cwl*cfac}
C45 r16 vss {cwl*cfac}
C46 r17 vss {cwl*cfac}
C47 r18 vss {cwl*cfac}
C48 r19 vss {cwl*cfac}
C49 r20 vss {cwl*cfac}
C50 r21 vss {cwl*cfac}
C20 k1 vss {cwl*cfac}
C21 k2 vss {cwl*cfac}
C22 k3 vss {cwl*cfac}
C23 k4 vss {cwl*cfac}
C24 k5 vss {cwl*cfac}
C25 clrn vss {cwl*cfac}
C26 kn vss {cwl*cfac}
C27 wq vss {cwl*cfac}
C28 wb vss {cwl*cfac}
.ends lockwin
