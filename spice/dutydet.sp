* dutydet: duty-cycle detector of rannoch-clock (for the duty-trim search of outbuf).
*
* dec = 1 when clk_out's duty cycle (share of the period above vdd/2, as the time average of the
* full-swing waveform) is above 50 %, in both chop phases (chop only moves the comparator's offset
* from one side to the other; the logic takes the midpoint of the two phases' flip codes).
*
* Timing (clk = the 300 MHz reference, or slower): a 6-state self-correcting Johnson counter
* (q0 q1 q2) on clk's rising edges makes one frame of 6 clk cycles:
*   S0        reset    : n1, n2 (integrator and its filter) tied to vref; the input resistor's
*                        inner end tied to vref too, so no charge is stored on it
*   S1 .. S4  integrate: exactly 4 clk cycles; clk_out -> R1 -> C1 (current +-vdd/2R1 when high/low)
*   S5        decide   : R1 disconnected, the latch comparator evaluates at the rising clk edge
*                        that enters S5 and its result is held in an SR latch for the whole frame
* dec changes only a few hundred ps after the rising clk edge that enters S5 (once every 6 clk
* cycles) and holds until the same edge of the next frame. A trim or chop change made just after
* a rising clk edge is fully reflected in dec sampled on the 11th rising clk edge after that change
* (or later): the frame in progress may mix old and new; the next one is clean. The counter has no
* reset: it falls into the 6-state cycle within two clk cycles from any power-up state.
* In lock clk_out's period divides clk's exactly, so the 4-cycle window holds a whole number of
* clk_out cycles and the window's edges add no partial-cycle error.
*
* Integrator: clk_out -> R1 (50 k) -> window switch -> n1 with C1 (200 fF), tau1 = 10 ns; n1 starts
* at vref = vdd/2 (resistive divider, 1 pF) and moves by about 4 mV per 1 % of duty at the
* decision (tt; about 6 mV at ff). The integrator measures the waveform's time average: with
* clk_out's unequal edge shapes that sits about 0.8 % below the vdd/2-crossing duty, so dec flips
* near 51 % crossing duty at tt and ff (docs/notes/dutydet-mean-vs-crossing.md). R2/C2 (10 k, 100 fF) filter the 4.8 GHz ripple into n2; vref reaches the other
* comparator input through an equal R2/C2 (r2), so both inputs have the same impedance for kickback.
* Chop: chop = 0 puts n2 on the comparator's + input and r2 on its - input; chop = 1 swaps them, and
* a chop-driven multiplexer inverts the latched result, so dec keeps its meaning.
* ibias: the bias block sinks its 5 uA from the diode-connected PMOS Nib; this first cut takes the
* integration current from R1 (symmetric high/low by construction), so nothing mirrors Nib.

.subckt dutydet clk_out chop clk ibias dec vdd vss
* --- bias receiver
Nib ibias ibias vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07   $ diode load for the bias block's 5 uA sink
* --- reference vdd/2 (ratio of equal resistors), bypassed
Rra vdd vref {40k*rfac}                                $ 8.75 uA divider: recovers vref within a frame
Rrb vref vss {40k*rfac}
Cref vref vss {1p*cfac}                                $ 5x C1: a reset moves vref < 1/5 of n1's swing
* --- integrator
R1 clk_out na {50k*rfac}                               $ +-7 uA from a full-swing clk_out
Nwn na intg n1 vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07   $ window switch (TG), near vref: same R both ways
Nwp na intb n1 vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Ndn na intb vref vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07   $ dump switch: holds na at vref outside the window
Ndp na intg vref vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
C1 n1 vss {200f*cfac}                                  $ tau1 = 10 ns: ~5 mV per % of duty in 13.3 ns
R2 n1 n2 {10k*rfac}                                    $ ripple filter, 1 ns
C2 n2 vss {100f*cfac}
R2r vref r2 {10k*rfac}                                 $ same impedance on the reference input
C2r r2 vss {100f*cfac}
Nr1n n1 rst vref vss nmos_lvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07   $ reset TG: 4 fins, n1 settles in << 3.3 ns
Nr1p n1 rstb vref vdd pmos_lvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07
Nr2n n2 rst vref vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07   $ reset TG for n2
Nr2p n2 rstb vref vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
* --- chop swap: chop = 0: cip = n2, cim = r2; chop = 1: cip = r2, cim = n2
Nc1n n2 chopb cip vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07   $ TGs at vdd/2: both halves conduct
Nc1p n2 chop cip vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Nc2n r2 chopb cim vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Nc2p r2 chop cim vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Nc3n n2 chop cim vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Nc3p n2 chopb cim vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Nc4n r2 chop cip vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Nc4p r2 chopb cip vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Nci_p chopb chop vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ chop inverse, static
Nci_n chopb chop vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
* --- latch comparator (StrongARM), evaluates while lat is high; oa falls when cip > cim
Nk0 tn lat vss vss nmos_lvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07   $ tail switch
Nk1 xa cip tn vss nmos_lvt l=20n nfin=16 asej=1.166e-14 adej=1.166e-14 psej=4.86e-07 pdej=4.86e-07   $ input pair: 16 fins, sigma(Vos) ~ 5 mV = ~1 % duty
Nk2 xb cim tn vss nmos_lvt l=20n nfin=16 asej=1.166e-14 adej=1.166e-14 psej=4.86e-07 pdej=4.86e-07
Nk3 oa ob xa vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07   $ cross-coupled pair
Nk4 ob oa xb vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Nk5 oa ob vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Nk6 ob oa vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Nk7 oa lat vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ precharge while lat is low
Nk8 ob lat vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Nk9 xa lat vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Nk10 xb lat vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
* --- SR latch (NAND pair): q = 1 after oa falls (cip > cim), q = 0 after ob falls
Nq1a q oa vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ minimum gates: loads oa/ob equally
Nq1b q qb vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Nq1c q oa s1 vss nmos_rvt l=20n nfin=1 asej=3.645e-16 adej=7.29e-16 psej=2.7e-08 pdej=8.1e-08
Nq1d s1 qb vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=3.645e-16 psej=8.1e-08 pdej=2.7e-08
Nq2a qb ob vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Nq2b qb q vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Nq2c qb ob s2 vss nmos_rvt l=20n nfin=1 asej=3.645e-16 adej=7.29e-16 psej=2.7e-08 pdej=8.1e-08
Nq2d s2 q vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=3.645e-16 psej=8.1e-08 pdej=2.7e-08
* --- output: m = chop ? q : qb, dec = not m
Nm1n qb chopb m vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ TG mux, minimum
Nm1p qb chop m vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Nm2n q chop m vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Nm2p q chopb m vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
No_p dec m vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07   $ drives the logic's input and the crossing wire
No_n dec m vss vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
* --- frame counter: Johnson q0 -> q1 -> q2, d0 = not(q2 or (q1 and not q0)) (self-correcting)
Xf0 d0 clk q0 q0n vdd vss dutydet_dff
Xf1 q0 clk q1 q1n vdd vss dutydet_dff
Xf2 q1 clk q2 q2n vdd vss dutydet_dff
Na1 d0 q2 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ AOI21, minimum (300 MHz)
Na2 d0 q1 a1 vss nmos_rvt l=20n nfin=1 asej=3.645e-16 adej=7.29e-16 psej=2.7e-08 pdej=8.1e-08
Na3 a1 q0n vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=3.645e-16 psej=8.1e-08 pdej=2.7e-08
Na4 a2 q2 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Na5 d0 q1 a2 vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Na6 d0 q0n a2 vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
* rst = S0 = nor(q0, q2)
Nr_a rst q0 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ NOR2, drives the reset TGs' NMOS
Nr_b rst q2 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Nr_c rst q2 a3 vdd pmos_rvt l=20n nfin=2 asej=7.29e-16 adej=1.458e-15 psej=2.7e-08 pdej=1.08e-07
Nr_d a3 q0 vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=7.29e-16 psej=1.08e-07 pdej=2.7e-08
Nrb_p rstb rst vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ reset inverse
Nrb_n rstb rst vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
* intg = S1..S4 = q0 or q1; intb = nor(q0, q1)
Ni_a intb q0 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ NOR2
Ni_b intb q1 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Ni_c intb q1 a4 vdd pmos_rvt l=20n nfin=2 asej=7.29e-16 adej=1.458e-15 psej=2.7e-08 pdej=1.08e-07
Ni_d a4 q0 vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=7.29e-16 psej=1.08e-07 pdej=2.7e-08
Nig_p intg intb vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ window enable
Nig_n intg intb vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
* lat = S5 = q2 and not q1 = nor(q2n, q1)
Nl_a lat q2n vss vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07   $ NOR2, drives the comparator's tail and precharge
Nl_b lat q1 vss vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Nl_c lat q1 a5 vdd pmos_rvt l=20n nfin=4 asej=1.458e-15 adej=2.916e-15 psej=2.7e-08 pdej=1.62e-07
Nl_d a5 q2n vdd vdd pmos_rvt l=20n nfin=4 asej=2.916e-15 adej=1.458e-15 psej=1.62e-07 pdej=2.7e-08
* internal wire loads
Cw1 vref vss {cwl*cfac}
Cw2 na vss {cwl*cfac}
Cw3 n1 vss {cwl*cfac}
Cw4 n2 vss {cwl*cfac}
Cw5 r2 vss {cwl*cfac}
Cw6 cip vss {cwl*cfac}
Cw7 cim vss {cwl*cfac}
Cw8 chopb vss {cwl*cfac}
Cw9 tn vss {cwl*cfac}
Cw10 xa vss {cwl*cfac}
Cw11 xb vss {cwl*cfac}
Cw12 oa vss {cwl*cfac}
Cw13 ob vss {cwl*cfac}
Cw14 q vss {cwl*cfac}
Cw15 qb vss {cwl*cfac}
Cw16 s1 vss {cwl*cfac}
Cw17 s2 vss {cwl*cfac}
Cw18 m vss {cwl*cfac}
Cw19 d0 vss {cwl*cfac}
Cw20 q0 vss {cwl*cfac}
Cw21 q1 vss {cwl*cfac}
Cw22 q2 vss {cwl*cfac}
Cw23 q0n vss {cwl*cfac}
Cw24 q1n vss {cwl*cfac}
Cw25 q2n vss {cwl*cfac}
Cw26 a1 vss {cwl*cfac}
Cw27 a2 vss {cwl*cfac}
Cw28 rst vss {cwl*cfac}
Cw29 rstb vss {cwl*cfac}
Cw30 a3 vss {cwl*cfac}
Cw31 intb vss {cwl*cfac}
Cw32 intg vss {cwl*cfac}
Cw33 a4 vss {cwl*cfac}
Cw34 lat vss {cwl*cfac}
Cw35 a5 vss {cwl*cfac}
.ends dutydet

* Rising-edge static master-slave flip-flop with both outputs (q takes d at ck's rising edge).
.subckt dutydet_dff d ck q qn vdd vss
Nc1_p cb ck vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ local clock inverters, minimum (300 MHz)
Nc1_n cb ck vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Nc2_p cc cb vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Nc2_n cc cb vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Nm1_n d cb m vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ master TG, open while ck is low
Nm1_p d cc m vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Nm2_p mb m vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ master latch
Nm2_n mb m vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Nm3_p mf mb vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Nm3_n mf mb vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Nm4_n mf cc m vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ master feedback, closed while ck is high
Nm4_p mf cb m vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Ns1_n mb cc s vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ slave TG, open while ck is high
Ns1_p mb cb s vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Ns2_p q s vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ output inverter
Ns2_n q s vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Ns3_p sf q vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ slave feedback
Ns3_n sf q vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Ns4_n sf cb s vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ closed while ck is low
Ns4_p sf cc s vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Nn_p qn q vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ inverse output
Nn_n qn q vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Cw1 cb vss {cwl*cfac}
Cw2 cc vss {cwl*cfac}
Cw3 m vss {cwl*cfac}
Cw4 mb vss {cwl*cfac}
Cw5 mf vss {cwl*cfac}
Cw6 s vss {cwl*cfac}
Cw7 sf vss {cwl*cfac}
.ends dutydet_dff
