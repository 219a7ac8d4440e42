* bias: self-biased current reference, bias outputs, vmid buffer and window thresholds.
* Reference: beta multiplier in weak inversion, I = n*Vt*ln(K)/R1 with K = 8 (PTAT). The PTAT rise
* with temperature and the resistor's spread move the other way at the CI corners (ss hot, R high;
* ff cold, R low), which keeps the unit inside +-25 %; at the crossings they add (see below).
* Outputs ibias_cp, ibias_vco, ibias_dd: NMOS mirrors of the reference's NMOS diode (one branch for
* cp and vco), each sinking 5 uA from a PMOS diode in the receiving block.
* vmid = vdd/2 from the threshold divider through a 5-transistor OTA follower (400 uA tail);
* vlo/vhi from the divider (vdd-proportional: 0.357 and 0.643 vdd), each held by a capacitor against
* the window comparators' kickback (docs/notes/bias-divider-kickback.md).
* en low: PMOS gates high, NMOS gates low, divider, start-up and the buffer's tail off.
* Schematic runs, benches/bias_dev.sp (receivers: the pump, the duty detector, a stand-in of the
* VCO's bias input, vwin, the lpf), tt / ss / ff:
*   outputs (cp, vco, dd) 4.82 4.84 4.75 / 6.07 6.11 5.99 / 4.43 4.45 4.37 uA (-5 / +22 / -13 %
*   of 5 uA); each output 2.5-6 % above the reference branch; cp against vco -0.4 to -0.8 %;
*   mismatch seeds 1..10 at tt: cp 4.15-5.99, vco 3.95-5.89 uA, cp against vco -10.0 to +6.6 %
*   (docs/notes/bias-mismatch.md);
*   vmid - vdd/2: +2.5 to +2.9 mV (seeds: up to 14 mV); vlo 250.8 / 238.4 / 263.2 mV, vhi 450.4 /
*   428.0 / 472.9 mV (vdd-proportional: 0.25 V and vdd - 0.25 V at tt, 12-13 mV from them at ss
*   and ff, inside the 0.2 V .. vdd - 0.2 V window);
*   start-up from en, every output within 1 % (tools/rbench/blocks_meas.cpp, measure_bias; vlo is
*   the last): 63 / 79 / 49 ns; the preset of C1 (30 pF, lpf) to 1 mV of vmid, the worse of C1
*   from 0 V and from near vdd: 111 / 152 / 80 ns; power 243 / 272 / 239 uW; with en low
*   0.42 / 1.19 / 0.48 uA;
*   leakage into vlo and vhi (vwin's gates) at ss, 125 C: 0.15 and 0.18 pA; the start-up node x
*   (2 MOhm pull-up) sits at 19 / 28 / 12 mV, held by N5.
.subckt bias_inv a y vdd vss
N1 y a vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07   $ control inverter, light load
N2 y a vss vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07   $ control inverter
.ends bias_inv

.subckt bias en ibias_cp ibias_vco ibias_dd vmid vlo vhi vdd vss
Xi1 en enb vdd vss bias_inv
* --- reference core ---
* Sizes for matching: a row of mismatch seeds holds every device to sigma(Vt) = 20 mV / sqrt(fins),
* whatever its length, and the core and the outputs run in weak inversion (gm/I about 35 /V), so an
* output's error is about 1 / sqrt(fins) of a pair: 8-fin devices gave 1.7 to 10.9 uA over ten seeds
* at tt (docs/notes/bias-mismatch.md). 256-fin diode and outputs: about 6 % an output; 256-fin
* PMOS mirror: its ratio error moves an output by about 1.5 times itself; the 2048-fin K pair: 2 %
N1 n1 n1 vss vss nmos_rvt l=40n nfin=4 m=64 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07   $ diode, 256 fins: weak inversion at 5 uA; 2x length for flicker
N2 n3 n1 s2 vss nmos_rvt l=40n nfin=4 m=512 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07   $ K = 8 times N1: sets dVgs = n Vt ln 8 across R1
R1 s2 vss {13.8e3*rfac}                         $ I ~ n Vt ln8 / R1: outputs 4.8 uA at tt, centred between ss (hot, R high) and ff
N3 n1 n3 vdd vdd pmos_lvt l=100n nfin=4 m=64 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07   $ PMOS mirror 1:1, 256 fins; 5x length: less DIBL between its diode (Vsd ~0.2 V) and N3 (~0.4 V)
N4 n3 n3 vdd vdd pmos_lvt l=100n nfin=4 m=64 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07   $ PMOS diode
* --- start-up: x high while n1 is low pulls n3 down and n1 up through N6 ---
R2 vdd x {2e6*rfac}                              $ weak pull-up, 0.35 uA once started
N5 x n1 vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07   $ holds x low once the core runs (n1 ~ 0.3 V)
N6 n1 x n3 vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ start-up injector, off once x is low
N7 x enb vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07   $ en low: start-up held off
* --- en off switches ---
N8 n3 en vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07   $ en low: PMOS gates to vdd
N9 n1 enb vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07   $ en low: NMOS gates to vss
* --- outputs: same device as N1, 5 uA each ---
N10 ibias_cp n1 vss vss nmos_rvt l=40n nfin=4 m=64 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07   $ pump bias, same branch as the vco's
N11 ibias_vco n1 vss vss nmos_rvt l=40n nfin=4 m=64 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07   $ vco bias
N12 ibias_dd n1 vss vss nmos_rvt l=40n nfin=4 m=64 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07   $ duty-detector bias
* --- the vmid buffer's tail reference: a 5 uA copy into a 32-fin diode, the tail 80 times that
* (400 uA); an 8-fin diode's mismatch spread the tail, so the preset time and the power, over
* 150-430 uW in ten seeds at tt ---
N19 nt n3 vdd vdd pmos_lvt l=100n nfin=4 m=64 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07   $ copy of N4's current (5 uA)
N20 nt nt vss vss nmos_rvt l=40n nfin=4 m=8 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07   $ tail reference diode, 32 fins
N21 nt enb vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07   $ en low: tail gate to vss
* --- divider: vhi = 0.643 vdd, vmid = vdd/2, vlo = 0.357 vdd (0.45 / 0.35 / 0.25 V at 0.7 V) ---
* 4 uA string, 2.5:1:1:2.5: vlo and vhi see about 40 kOhm; each window comparator's decision takes
* about 0.05 fC from its threshold, which on 40 kOhm alone swung vlo by +-50 mV at the decision
* (the first cut's 0.7 uA string) and moved its mean by Q f R
R3 vdd vhi {62.5e3*rfac}
R4 vhi dm {25e3*rfac}
R5 dm vlo {25e3*rfac}
R6 vlo dbot {62.5e3*rfac}
* threshold capacitors: a 0.05 fC kick moves vlo or vhi by 0.25 mV, the mean by Q f R = 0.6 mV;
* 40 kOhm x 0.2 pF = 8 ns, so they settle with the rest of the block
Clo vlo vss {0.2e-12*cfac}
Chi vhi vss {0.2e-12*cfac}
N13 dbot en vss vss nmos_lvt l=20n nfin=16 asej=1.166e-14 adej=1.166e-14 psej=4.86e-07 pdej=4.86e-07   $ en low: divider off; 16 fins: about 2 mV across it at 4 uA (0.5 % of R6's drop)
* --- vmid buffer: NMOS-input 5T OTA in unity feedback ---
N14 tl nt vss vss nmos_rvt l=40n nfin=4 m=640 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07   $ tail 80 x N20 = 400 uA: slews 30 pF at 13 mV/ns
N15 da dm tl vss nmos_slvt l=20n nfin=8 m=8 asej=5.832e-15 adej=5.832e-15 psej=2.7e-07 pdej=2.7e-07   $ input pair, slvt: headroom at vmid = 0.33 V (ss)
N16 vmid vmid tl vss nmos_slvt l=20n nfin=8 m=8 asej=5.832e-15 adej=5.832e-15 psej=2.7e-07 pdej=2.7e-07   $ feedback side, same as N15
N17 da da vdd vdd pmos_lvt l=20n nfin=8 m=8 asej=5.832e-15 adej=5.832e-15 psej=2.7e-07 pdej=2.7e-07   $ mirror load
N18 vmid da vdd vdd pmos_lvt l=20n nfin=8 m=8 asej=5.832e-15 adej=5.832e-15 psej=2.7e-07 pdej=2.7e-07   $ mirror output
Cc vmid vss {200e-15*cfac}                       $ keeps the follower damped when the preset switch is open
* --- internal wiring load ---
Cw1 enb vss {cwl*cfac}
Cw2 n1 vss {cwl*cfac}
Cw3 n3 vss {cwl*cfac}
Cw4 s2 vss {cwl*cfac}
Cw5 x vss {cwl*cfac}
Cw6 dm vss {cwl*cfac}
Cw7 dbot vss {cwl*cfac}
Cw8 tl vss {cwl*cfac}
Cw9 da vss {cwl*cfac}
Cw10 nt vss {cwl*cfac}
.ends bias
