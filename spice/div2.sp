* div2: TSPC divide-by-2 on the VCO's single-ended output.
* ck (full swing, up to the VCO's top frequency) -> input inverter -> ckn clocks a 9-device
* true single-phase-clock flip-flop whose stage-3 output qb (= D inverted) is fed back to D, so
* it toggles on every falling edge of ck. qb -> two inverters -> ck2 (drives fbdiv's clock input
* plus the crossing wire). Stage 3 is dynamic while ckn is low: at 1 GHz (below the slowest band at
* every corner) it floats for 500 ps.
* Schematic runs with junction areas, benches/div_dev.sp (ck from a 4-fin driver with outbuf's input
* on it), tt / ss / ff: ck2 = ck / 2 at every point of 1, 2, 3, 4.8 GHz, the corner's top (7.5 / 6 /
* 9 GHz) and 1.5 and 2 times it: 1 to 15 / 12 / 18 GHz; ck falling to ck2 rising 45 / 66 / 31 ps;
* input 0.22 / 0.19 / 0.25 fF; 5.9 / 5.4 / 6.7 uW at 4.8 GHz.
.subckt div2 ck ck2 vdd vss
* input inverter: the only gate on ck, 2 fins each keeps the VCO's load near 0.5 fF
Ni1p ckn ck vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Ni1n ckn ck vss vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
* stage 1 (p-latch, transparent while ckn low): x = not qb
N1p a qb vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=7.29e-16 psej=1.08e-07 pdej=2.7e-08
* series clock PMOS: 2 fins so x rises within a half period at ss
N2p x ckn a vdd pmos_rvt l=20n nfin=2 asej=7.29e-16 adej=1.458e-15 psej=2.7e-08 pdej=1.08e-07
* pull-down on the data: 1 fin, x is a light node
N1n x qb vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
* stage 2 (precharge y while ckn low, evaluate y = not x when high)
N3p y ckn vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
* evaluate stack: 2 fins each, y must fall early in the short high phase
N2n y x b vss nmos_rvt l=20n nfin=2 asej=7.29e-16 adej=1.458e-15 psej=2.7e-08 pdej=1.08e-07
N3n b ckn vss vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=7.29e-16 psej=1.08e-07 pdej=2.7e-08
* stage 3 (qb = not y while ckn high, holds while low)
* pull-up 2 fins: the rising qb edge sets the next half period's x
N4p qb y vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
N4n qb ckn c vss nmos_rvt l=20n nfin=2 asej=7.29e-16 adej=1.458e-15 psej=2.7e-08 pdej=1.08e-07
N5n c y vss vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=7.29e-16 psej=1.08e-07 pdej=2.7e-08
* output buffer: a 1-fin inverter keeps qb light, a 2-fin one drives fbdiv and 1 fF of wire
Nb1p qo qb vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Nb1n qo qb vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Nb2p ck2 qo vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Nb2n ck2 qo vss vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
* local wiring
Cw1 ckn vss {cwl*cfac}
Cw2 a vss {cwl*cfac}
Cw3 x vss {cwl*cfac}
Cw4 y vss {cwl*cfac}
Cw5 b vss {cwl*cfac}
Cw6 qb vss {cwl*cfac}
Cw7 c vss {cwl*cfac}
Cw8 qo vss {cwl*cfac}
.ends div2
