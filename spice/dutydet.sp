* dutydet: duty-cycle detector of rannoch-clock (the duty-trim search of outbuf decides on it).
*
* dec = 1 when clk_out's crossing duty (the share of the period that clk_out spends above vdd/2,
* judged at its vdd/2 crossings) is above 50 %, in both chop phases.
*
* How it judges the crossing, not the mean:
*   input network: gi = 0.70 clk_out + 0.22 vdd (Ri1-3: 0.70 of its swing, centred at 0.57 vdd);
*     gr = the same network with clk_out replaced by vdd/2 (Rr1-4, bypassed by Cgr): gi = gr
*     exactly when clk_out crosses vdd/2, at every corner (equal resistors, one spread).
*   threshold stage: two NMOS devices (32 fins) on ga and gb, each with its own 1 k source
*     resistor to vss: no shared tail, so each current follows its own gate on both edges and no
*     node couples them (a tailed pair made the edge where the reference device turns on late, by
*     an amount that moved with the tail current: docs/notes/dutydet-crossing-stage.md). Their drain
*     currents are equal exactly when ga = gb; PMOS diodes carry them.
*   current comparators: z1 = +I(a) - I(b), z2 = +I(b) - I(a) (PMOS copies of one drain current
*     against NMOS copies of the other) swing in opposite directions and switch where the drain
*     currents are equal, whatever the copies' mismatch. Two inverters per side give x (high while
*     clk_out is above vdd/2, chop 0) and xb.
*   integrator: x and xb each through a window switch and 23 k / 20 k into 60 fF (A, B), reset to
*     vss before each window: A - B grows with mean(x) - mean(xb) = vdd (2 duty - 1) over whole
*     cycles. x and xb make one rising and one falling edge per cycle each, so their inverters'
*     thresholds cancel in the difference; what their two paths do not share (z1 and z2 switch
*     with different edge shapes) left A - B 11.5 mV high in both chop phases with equal
*     resistors at tt, and the larger resistor on A takes it out (it moves both flip codes apart,
*     not their midpoint). About 9 mV of A - B per 1 % of duty at tt.
*   comparator: PMOS-input StrongARM latch on A, B (near 0.25 V at the decision; 32-fin inputs,
*     8-fin latch pairs), an SR latch, the chop multiplexer and an output inverter.
*   matching: every offset after the chop swap moves the two chop phases' flip codes apart by the
*     same amount; the copies' mismatch, referred to the gates, was the largest
*     (docs/notes/dutydet-matching.md), so the gates see 0.70 of clk_out's swing and the threshold
*     devices and every copy have 32 fins.
*   chop = 0: ga = gi, gb = gr; chop = 1: ga = gr, gb = gi. The swap sits at the threshold
*     devices' gates, so every offset after it (those devices, the copies, inverters, integrator,
*     comparator) changes
*     sign with chop, and the output's sense is restored after the latch (dec = q xor chop):
*     dec = 1 always means duty above 50 %.
*
* Decision timing (clk = dclk from the logic, rtl/rannoch_trim.sv):
*   During a search the logic gates its reference clock onto dclk: dclk is high for the first half
*   of every reference cycle. The logic sets trim (and chop) at the rising reference edge.
*   reset   : A and B are held at vss whenever the window is closed, except during the decision.
*   window  : w = dclk sampled by two flip-flops on xb's rising edges (clk_out's edges): the window
*             opens on the second clk_out edge after dclk rises and closes on the second after dclk
*             falls, so it holds a whole number of clk_out cycles (8 at 4.8 GHz from a 300 MHz
*             reference) at any frequency and starts at least one clk_out cycle after the trim or
*             chop change.
*   decide  : when the window has closed and dclk is low (lat = nor(dclk, w)), the StrongARM
*             evaluates; a pulse of about 100 ps (lat and not lat delayed) holds A and B for it,
*             then the reset starts. dec settles within about 0.7 ns of dclk's fall and holds until
*             the next decision.
*   read    : the logic samples dec at the next rising reference edge: one decision per reference
*             cycle, on the code set at the edge before.
* ibias: the bias block sinks 5 uA from the diode Nib, which is its load and nothing more: the threshold
* stage's currents are set by its source resistors (a bias-mirrored tail is what moved the threshold
* with mismatch), the comparator and the logic take no bias current.
*
* Figures (schematic; no layout):
*   benches/dcc_offset_dev.sp (design-time runs, a clean clk_out; docs/notes/dutydet-matching.md),
*   no mismatch: the centre (the duty where chopping leaves the decision) 49.54 / 49.78 / 49.59 %
*   at tt / ss / ff; the offset common to both chop phases -0.01 / -0.23 / +0.34 %; integrator gain
*   9.0 / 6.4 / 10.6 mV per %; supply current 0.96 / 0.81 / 1.20 mA. With mismatch (three instances
*   a seed, the fourth with its offsets removed from the rendered deck; offset less the design's
*   own): tt seed 1 -0.9, +0.5, -3.0 %, seed 2 -0.4, +0.2, -1.6 %;
*   ss seed 1 -1.6, +0.5, -3.6 % (first cut, tt seed 1: -1.3, +0.9, -5.0, +7.7 %).
*   The dcc bench, 10 seeds on the redesigned oscillator (runs/dcc-times.txt, signoff sim at the
*   commits named there): the detector's offset per seed (half the distance of the two chop
*   phases' flip points) -3.6 to +3.5 % at tt, -4.2 to +5.2 % at ss (seed 4's comparator offset
*   bounded at 19.5 mV), -3.1 to +2.6 % at ff; the centre per seed 50.0-50.4 % (tt), 50.1-51.2 % (ss),
*   49.5-50.1 % (ff, less seed 2 whose flip codes both sat at code 0-1); integrator gain 8.4 / 6.4 /
*   10.5 mV per % (tt / ss / ff).

.subckt dutydet clk_out chop clk ibias dec vdd vss
* --- input network: gi = (clk_out/2.86k + vdd/9.09k) / (1/2.86k + 1/9.09k + 1/25k) = 0.70 clk_out +
* 0.22 vdd (2 k Thevenin): 0.70 of clk_out's swing around 0.57 vdd; gr: clk_out replaced by the
* Thevenin equivalent of vdd/2 through 2.86 k (5.71 k to vdd and 5.71 k to vss)
Ri1 clk_out gi {2.86k*rfac}                 $ 0.70 of clk_out's swing (+-245 mV): every offset after the gates, referred to them, costs time in inverse to this slope
Ri2 vdd gi {9.09k*rfac}                     $ sets the gates' middle at 0.57 vdd (0.40 V); 2 k Thevenin keeps the gates' RC at a few ps
Ri3 gi vss {25k*rfac}
Rr1 vdd gr {5.71k*rfac}                      $ Rr1 || Rr2 = 2.86 k from vdd/2: gr = gi at clk_out = vdd/2
Rr2 gr vss {5.71k*rfac}
Rr3 vdd gr {9.09k*rfac}
Rr4 gr vss {25k*rfac}
Cgr gr vss {30f*cfac}                      $ holds gr against the pair's kickback (about 60 ps with the 2 k network)
* --- chop swap at the pair's gates
Nci_p chopb chop vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ chop inverse, static
Nci_n chopb chop vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Nc1n gi chopb ga vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07   $ chop 0: gi to ga (TG at 0.26..0.54 V)
Nc1p gi chop ga vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Nc2n gr chopb gb vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07   $ chop 0: gr to gb
Nc2p gr chop gb vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Nc3n gi chop gb vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07   $ chop 1: gi to gb
Nc3p gi chopb gb vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Nc4n gr chop ga vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07   $ chop 1: gr to ga
Nc4p gr chopb ga vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
* --- threshold stage: two NMOS devices, each with its own source resistor to vss (no shared tail:
* each device's current follows its own gate on both edges, and no node couples the two); their
* drain currents are equal exactly when ga = gb
Nib ibias ibias vdd vdd pmos_lvt l=40n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07   $ diode: the bias block's 5 uA load (nothing mirrors it, see the header)
Npa da ga sa vss nmos_slvt l=20n nfin=32 asej=2.333e-14 adej=2.333e-14 psej=9.18e-07 pdej=9.18e-07   $ 32 fins: sigma(dVt) of the pair 5 mV (chopped; it moves the two flip codes apart)
Npb db gb sb vss nmos_slvt l=20n nfin=32 asej=2.333e-14 adej=2.333e-14 psej=9.18e-07 pdej=9.18e-07
Rsa sa vss {1k*rfac}                            $ degeneration: about 70 uA at the crossing
Rsb sb vss {1k*rfac}
Nla da da vdd vdd pmos_slvt l=20n nfin=32 asej=2.333e-14 adej=2.333e-14 psej=9.18e-07 pdej=9.18e-07   $ diode loads, 32 fins like every copy: a copy's mismatch moves its comparator's switching point (docs/notes/dutydet-matching.md)
Nlb db db vdd vdd pmos_slvt l=20n nfin=32 asej=2.333e-14 adej=2.333e-14 psej=9.18e-07 pdej=9.18e-07
* --- current comparators: z1 = +I(a) - I(b), z2 = +I(b) - I(a), each a PMOS copy of one drain current
* against an NMOS copy of the other, on a node with no other load but the next inverter: z1 and z2
* swing rail to rail in opposite directions and switch where the two drain currents are equal,
* whatever the tail carries in each state and whatever the copies' mismatch (it moves the switching
* point, and chopping takes it out)
Nua z1 da vdd vdd pmos_slvt l=20n nfin=32 asej=2.333e-14 adej=2.333e-14 psej=9.18e-07 pdej=9.18e-07   $ +I(a) into z1
Nub z2 db vdd vdd pmos_slvt l=20n nfin=32 asej=2.333e-14 adej=2.333e-14 psej=9.18e-07 pdej=9.18e-07   $ +I(b) into z2
Nva na da vdd vdd pmos_slvt l=20n nfin=32 asej=2.333e-14 adej=2.333e-14 psej=9.18e-07 pdej=9.18e-07   $ I(a) into the NMOS diode na
Nvb nc db vdd vdd pmos_slvt l=20n nfin=32 asej=2.333e-14 adej=2.333e-14 psej=9.18e-07 pdej=9.18e-07   $ I(b) into the NMOS diode nc
Nwa na na vss vss nmos_lvt l=20n nfin=32 asej=2.333e-14 adej=2.333e-14 psej=9.18e-07 pdej=9.18e-07   $ NMOS diodes
Nwb nc nc vss vss nmos_lvt l=20n nfin=32 asej=2.333e-14 adej=2.333e-14 psej=9.18e-07 pdej=9.18e-07
Nsa z1 nc vss vss nmos_lvt l=20n nfin=32 asej=2.333e-14 adej=2.333e-14 psej=9.18e-07 pdej=9.18e-07   $ -I(b) from z1
Nsb z2 na vss vss nmos_lvt l=20n nfin=32 asej=2.333e-14 adej=2.333e-14 psej=9.18e-07 pdej=9.18e-07   $ -I(a) from z2
* --- regeneration: two inverters per side; x = z1 squared (high while clk_out is above vdd/2, chop 0)
Nr1p ia z1 vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Nr1n ia z1 vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Nr2p x ia vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07   $ drives the integrator and the dummy
Nr2n x ia vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Nr3p ib z2 vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07   $ same on the other side
Nr3n ib z2 vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Nr4p xb ib vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07   $ drives the integrator and the flip-flops' clocks
Nr4n xb ib vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
* dummy on x: the two flip-flops' clock gates on xb (4 fins of each kind), so x and xb see one load
Nd1p xd1 x vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=7.29e-16 psej=1.08e-07 pdej=2.7e-08
Nd1n xd1 x vss vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=7.29e-16 psej=1.08e-07 pdej=2.7e-08
Nd2p xd2 x vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=7.29e-16 psej=1.08e-07 pdej=2.7e-08
Nd2n xd2 x vss vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=7.29e-16 psej=1.08e-07 pdej=2.7e-08
* --- integrator: window switches, 20 k into 60 fF, reset to vss
Nwa1 x w ax vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07   $ window TG, x side
Nwa2 x wb ax vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Nwb1 xb w bx vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07   $ window TG, xb side
Nwb2 xb wb bx vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Ria ax a {23k*rfac}                             $ tau = 1.4 ns against the 1.67 ns window; 23 k against Rib's 20 k takes out the x path's systematic excess (A - B +11.5 mV at tt with equal resistors, in both chop phases)
Rib bx b {20k*rfac}                             $ tau = 1.2 ns
Cia a vss {60f*cfac}
Cib b vss {60f*cfac}
Nza a rst vss vss nmos_lvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07   $ reset: 60 fF to vss in well under 0.5 ns
Nzb b rst vss vss nmos_lvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07
* --- window: dclk through two positive-edge TSPC flip-flops clocked by xb (each inverts)
Xs1 clk xb w1 vdd vss dutydet_tspc
Xs2 w1 xb w vdd vss dutydet_tspc
Nwi_p wb w vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07   $ window inverse for the TGs
Nwi_n wb w vss vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
* --- control: lat = nor(dclk, w); dp = lat and not(lat delayed); rst = nor(w, dp)
Nl1 l1 clk vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=7.29e-16 psej=1.08e-07 pdej=2.7e-08   $ NOR2 (series pull-up)
Nl2 lat w l1 vdd pmos_rvt l=20n nfin=2 asej=7.29e-16 adej=1.458e-15 psej=2.7e-08 pdej=1.08e-07
Nl3 lat clk vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Nl4 lat w vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Nl5 latb lat vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07   $ latb: the StrongARM's tail and reset
Nl6 latb lat vss vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Rld lat ld {40k*rfac}                           $ delay: 40 k into the inverter's gate and 4 fF
Cld ld vss {4f*cfac}
Nl7 ldb ld vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Nl8 ldb ld vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Nl9 latd ldb vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Nl10 latd ldb vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Np1 p1 latb vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=7.29e-16 psej=1.08e-07 pdej=2.7e-08   $ dp = nor(latb, latd)
Np2 dp latd p1 vdd pmos_rvt l=20n nfin=2 asej=7.29e-16 adej=1.458e-15 psej=2.7e-08 pdej=1.08e-07
Np3 dp latb vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Np4 dp latd vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Nq1 q1 w vdd vdd pmos_rvt l=20n nfin=4 asej=2.916e-15 adej=1.458e-15 psej=1.62e-07 pdej=2.7e-08   $ rst = nor(w, dp), drives the two reset switches
Nq2 rst dp q1 vdd pmos_rvt l=20n nfin=4 asej=1.458e-15 adej=2.916e-15 psej=2.7e-08 pdej=1.62e-07
Nq3 rst w vss vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Nq4 rst dp vss vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
* --- StrongARM, PMOS inputs (A, B near 0.25 V), outputs reset low while lat is low
Nk0 tp latb vdd vdd pmos_lvt l=20n nfin=16 asej=1.166e-14 adej=1.166e-14 psej=4.86e-07 pdej=4.86e-07   $ tail switch, on while lat is high; sized with the 32-fin pair
Nk1 pa a tp vdd pmos_slvt l=20n nfin=32 asej=2.333e-14 adej=2.333e-14 psej=9.18e-07 pdej=9.18e-07   $ input pair: 32 fins, sigma(dVt) of the pair 5 mV (chopped)
Nk2 pb b tp vdd pmos_slvt l=20n nfin=32 asej=2.333e-14 adej=2.333e-14 psej=9.18e-07 pdej=9.18e-07
Nk3 oa ob pa vdd pmos_lvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=2.7e-07 pdej=2.7e-07   $ cross-coupled pairs: 8 fins (with 2 fins the dcc bench bounded the comparator's offset at up to 15 mV in a seed)
Nk4 ob oa pb vdd pmos_lvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=2.7e-07 pdej=2.7e-07
Nk5 oa ob vss vss nmos_lvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=2.7e-07 pdej=2.7e-07
Nk6 ob oa vss vss nmos_lvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=2.7e-07 pdej=2.7e-07
Nk7 oa latb vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ reset while lat is low
Nk8 ob latb vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Nk9 pa latb vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Nk10 pb latb vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
* --- SR latch (NOR pair): ob rises when a is above b (q = 1), oa when b is above a (q = 0)
Ns1 s1 oa vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=7.29e-16 psej=1.08e-07 pdej=2.7e-08   $ q = nor(oa, qb)
Ns2 q qb s1 vdd pmos_rvt l=20n nfin=2 asej=7.29e-16 adej=1.458e-15 psej=2.7e-08 pdej=1.08e-07
Ns3 q oa vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Ns4 q qb vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Ns5 s2 ob vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=7.29e-16 psej=1.08e-07 pdej=2.7e-08   $ qb = nor(ob, q)
Ns6 qb q s2 vdd pmos_rvt l=20n nfin=2 asej=7.29e-16 adej=1.458e-15 psej=2.7e-08 pdej=1.08e-07
Ns7 qb ob vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Ns8 qb q vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
* --- output: mb = chop ? q : qb, dec = not mb (= q xor chop)
Nm3n qb chopb mb vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ TG mux, minimum
Nm3p qb chop mb vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Nm4n q chop mb vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Nm4p q chopb mb vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
No_p dec mb vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07   $ drives the logic's input and the crossing wire
No_n dec mb vss vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
* internal wire loads
Cw1 gi vss {cwl*cfac}
Cw2 gr vss {cwl*cfac}
Cw3 ga vss {cwl*cfac}
Cw4 gb vss {cwl*cfac}
Cw5 chopb vss {cwl*cfac}
Cw7 sa vss {cwl*cfac}
Cw51 sb vss {cwl*cfac}
Cw8 da vss {cwl*cfac}
Cw43 z1 vss {cwl*cfac}
Cw44 z2 vss {cwl*cfac}
Cw45 na vss {cwl*cfac}
Cw46 nc vss {cwl*cfac}
Cw9 db vss {cwl*cfac}
Cw10 ia vss {cwl*cfac}
Cw11 ib vss {cwl*cfac}
Cw12 x vss {cwl*cfac}
Cw13 xb vss {cwl*cfac}
Cw14 xd1 vss {cwl*cfac}
Cw15 xd2 vss {cwl*cfac}
Cw16 ax vss {cwl*cfac}
Cw17 bx vss {cwl*cfac}
Cw18 a vss {cwl*cfac}
Cw19 b vss {cwl*cfac}
Cw20 w1 vss {cwl*cfac}
Cw21 w vss {cwl*cfac}
Cw22 wb vss {cwl*cfac}
Cw23 l1 vss {cwl*cfac}
Cw24 lat vss {cwl*cfac}
Cw25 latb vss {cwl*cfac}
Cw26 ld vss {cwl*cfac}
Cw27 ldb vss {cwl*cfac}
Cw28 latd vss {cwl*cfac}
Cw29 p1 vss {cwl*cfac}
Cw30 dp vss {cwl*cfac}
Cw31 q1 vss {cwl*cfac}
Cw32 rst vss {cwl*cfac}
Cw33 tp vss {cwl*cfac}
Cw34 pa vss {cwl*cfac}
Cw35 pb vss {cwl*cfac}
Cw36 oa vss {cwl*cfac}
Cw37 ob vss {cwl*cfac}
Cw38 s1 vss {cwl*cfac}
Cw39 s2 vss {cwl*cfac}
Cw40 q vss {cwl*cfac}
Cw41 qb vss {cwl*cfac}
Cw42 mb vss {cwl*cfac}
.ends dutydet

* Positive-edge true single-phase clock flip-flop (nine transistors): qb takes not(d) at ck's rising
* edge. Dynamic; its clock (xb, 4.8 GHz) never stops while the detector is in use.
.subckt dutydet_tspc d ck qb vdd vss
Nt1 t1 d vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=3.645e-16 psej=8.1e-08 pdej=2.7e-08   $ stage 1: n1 = not d while ck is low
Nt2 n1 ck t1 vdd pmos_rvt l=20n nfin=1 asej=3.645e-16 adej=7.29e-16 psej=2.7e-08 pdej=8.1e-08
Nt3 n1 d vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Nt4 n2 ck vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ stage 2: n2 precharged while ck is low, = d after the edge
Nt5 n2 n1 t2 vss nmos_rvt l=20n nfin=1 asej=3.645e-16 adej=7.29e-16 psej=2.7e-08 pdej=8.1e-08
Nt6 t2 ck vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=3.645e-16 psej=8.1e-08 pdej=2.7e-08
Nt7 qb n2 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ stage 3: qb = not n2 while ck is high, held while low
Nt8 qb ck t3 vss nmos_rvt l=20n nfin=1 asej=3.645e-16 adej=7.29e-16 psej=2.7e-08 pdej=8.1e-08
Nt9 t3 n2 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=3.645e-16 psej=8.1e-08 pdej=2.7e-08
Cw1 t1 vss {cwl*cfac}
Cw2 n1 vss {cwl*cfac}
Cw3 n2 vss {cwl*cfac}
Cw4 t2 vss {cwl*cfac}
Cw5 t3 vss {cwl*cfac}
.ends dutydet_tspc
