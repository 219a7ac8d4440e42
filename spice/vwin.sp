* vwin: window comparators on vctrl, rannoch-clock.
* Two StrongARM latches decide on clk's rising edge (clk = ref, 300 MHz); each feeds an SR latch that
* holds the result until the next decision.  hi = vctrl > vhi (vhi about vdd-0.25 V: NMOS-input
* latch, outputs precharged high, NOR SR latch); lo = vctrl < vlo (vlo about 0.25 V: PMOS-input
* latch, outputs reset low, NAND SR latch); inverters between each latch and its SR latch.
* Inputs are gates only: no DC current from vctrl, vlo, vhi.
* The two latches kick vctrl in opposite directions (NMOS drains fall, PMOS drains rise), so their
* kickback partly cancels; input devices are small for the same reason.
* Bulk of NMOS to vss, of PMOS to vdd.
* Schematic runs, benches/vwin_dev.sp tt/ss/ff (ideal threshold sources): trip points within +-1 mV
* (the bench's step) of vlo and vhi; kickback on vctrl (lpf network) 0.08-0.12 mV peak-to-peak,
* 0.03-0.04 fC per decision; about 1 uW at 300 MHz.
* With the bias block's own vlo and vhi and ref from refbuf (tools/rbench/blocks_meas.cpp,
* measure_vwin, vctrl ramped 1 mV a cycle up and down through each threshold), tt / ss / ff:
* lo trips at 250.5-251.3 / 238.0-238.8 / 263.0-263.8 mV against vlo = 250.8 / 238.5 / 263.3 mV,
* hi at 450.5-450.7 / 428.0-428.2 / 473.0-473.2 mV against vhi = 450.5 / 428.0 / 472.9 mV: every
* offset within the ramp's +-0.5 mV resolution, no hysteresis beyond it. The first bias cut's
* unloaded divider let the decisions kick the thresholds by +-50 mV and shifted both trip points
* inwards by more than 10 mV (docs/notes/bias-divider-kickback.md).

* NMOS-input StrongARM + inverters + NOR SR latch: q = 1 when inp > inn at clk's rising edge
.subckt vwin_san inp inn clk q vdd vss
* tail: nfin=4 (fast regeneration at ss)
Nt s clk vss vss nmos_lvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07
* input pair: nfin=4, sigma(Vt) about 10 mV, small gate charge for kickback
N1 p inp s vss nmos_lvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07
N2 r inn s vss nmos_lvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07
* cross-coupled pair: nfin=2
N3 om on p vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
N4 on om r vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
N5 om on vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
N6 on om vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
* precharge while clk is low: nfin=2 (outputs) / 1 (internal) reach vdd within the low half-cycle
N7 om clk vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
N8 on clk vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
N9 p clk vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
N10 r clk vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
* inverters on om/on (lvt nfin=2): the same load on both outputs whatever the latch holds (an SR
* latch on om/on directly loads them by its state and gave a state-dependent offset of about 10 mV)
N11 omb om vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
N12 omb om vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
N13 onb on vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
N14 onb on vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
* NOR SR latch (rvt nfin=2): omb high (om fell: inp > inn) -> qb low; onb high -> qb high
N15 qb omb vss vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
N16 qb qm vss vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
N17 qb omb x1 vdd pmos_rvt l=20n nfin=2 asej=7.29e-16 adej=1.458e-15 psej=2.7e-08 pdej=1.08e-07
N18 x1 qm vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=7.29e-16 psej=1.08e-07 pdej=2.7e-08
N19 qm onb vss vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
N20 qm qb vss vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
N21 qm onb x2 vdd pmos_rvt l=20n nfin=2 asej=7.29e-16 adej=1.458e-15 psej=2.7e-08 pdej=1.08e-07
N22 x2 qb vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=7.29e-16 psej=1.08e-07 pdej=2.7e-08
* output q = not qb (rvt nfin=2 inverter, buffers the port)
N23 q qb vss vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
N24 q qb vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Cw1 s vss {cwl*cfac}
Cw2 p vss {cwl*cfac}
Cw3 r vss {cwl*cfac}
Cw4 om vss {cwl*cfac}
Cw5 on vss {cwl*cfac}
Cw6 qb vss {cwl*cfac}
Cw9 qm vss {cwl*cfac}
Cw10 omb vss {cwl*cfac}
Cw11 onb vss {cwl*cfac}
Cw7 x1 vss {cwl*cfac}
Cw8 x2 vss {cwl*cfac}
.ends vwin_san

* PMOS-input StrongARM + inverters + NAND SR latch: q = 1 when inp < inn at clk's rising edge (clkb falls)
.subckt vwin_sap inp inn clkb q vdd vss
* tail: nfin=4
Nt s clkb vdd vdd pmos_lvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07
* input pair: nfin=4
N1 p inp s vdd pmos_lvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07
N2 r inn s vdd pmos_lvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07
* cross-coupled pair: nfin=2
N3 om on p vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
N4 on om r vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
N5 om on vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
N6 on om vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
* reset low while clkb is high (clk low)
N7 om clkb vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
N8 on clkb vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
N9 p clkb vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
N10 r clkb vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
* the lower input's side (p) rises first -> om high. Inverters on om/on (lvt nfin=2) for a
* state-independent load, then a NAND SR latch (rvt nfin=2): omb low (inp < inn) -> qb low
N11 omb om vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
N12 omb om vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
N13 onb on vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
N14 onb on vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
* qm = NAND(omb, qb), qb = NAND(onb, qm): omb low -> qm high -> qb low
N15 qm omb vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
N16 qm qb vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
N17 qm omb x1 vss nmos_rvt l=20n nfin=2 asej=7.29e-16 adej=1.458e-15 psej=2.7e-08 pdej=1.08e-07
N18 x1 qb vss vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=7.29e-16 psej=1.08e-07 pdej=2.7e-08
N19 qb onb vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
N20 qb qm vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
N21 qb onb x2 vss nmos_rvt l=20n nfin=2 asej=7.29e-16 adej=1.458e-15 psej=2.7e-08 pdej=1.08e-07
N22 x2 qm vss vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=7.29e-16 psej=1.08e-07 pdej=2.7e-08
* q = not qb (rvt nfin=2 inverter, buffers the port)
N23 q qb vss vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
N24 q qb vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Cw1 s vss {cwl*cfac}
Cw2 p vss {cwl*cfac}
Cw3 r vss {cwl*cfac}
Cw4 om vss {cwl*cfac}
Cw5 on vss {cwl*cfac}
Cw6 qb vss {cwl*cfac}
Cw7 qm vss {cwl*cfac}
Cw8 x1 vss {cwl*cfac}
Cw9 x2 vss {cwl*cfac}
Cw10 omb vss {cwl*cfac}
Cw11 onb vss {cwl*cfac}
.ends vwin_sap

.subckt vwin vctrl vlo vhi clk lo hi vdd vss
* clk complement for the PMOS latch's tail and reset (rvt nfin=4: drives about 10 fins)
Nc1 clkb clk vss vss nmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07
Nc2 clkb clk vdd vdd pmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07
* hi = vctrl > vhi
Xh vctrl vhi clk hi vdd vss vwin_san
* lo = vctrl < vlo
Xl vctrl vlo clkb lo vdd vss vwin_sap
Cw1 clkb vss {cwl*cfac}
.ends vwin
