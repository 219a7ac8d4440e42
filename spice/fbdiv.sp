* fbdiv: divide-by-5..8 on ck2 (sel1 sel0 = 00 5, 01 6, 10 7, 11 8).
* A 3-bit loadable down-counter s2 s1 s0 of static master-slave flip-flops clocked on ck2's
* rising edge. Terminal count is 000; there the next state is loaded with 1 sel1 sel0 (= 4 + sel),
* otherwise the state decrements, so the period is 5 + sel ck2 cycles. All eight states lie on
* the count chain (any state counts down to 000 and loads), so it starts from any power-up state
* and has no lock-up state. sel enters only at terminal count and only through bits 1 and 0.
* fb is s2 (flip-flop output, buffered): it rises on the load edge, stays high 1..4 cycles (states
* 7..4) and low 4 cycles (states 3..0); s2's next state never depends on sel, so a change of sel
* can shorten neither pulse below one ck2 period.
*   next s2 = s2 xnor (s1 or s0)             (1 at terminal count)
*   next s1 = not( (s1 xor s0) or (tc and not sel1) )
*   next s0 = not( s0 or (tc and not sel0) )
*   tc = not( s2 or s1 or s0 )
* Schematic runs with junction areas, benches/div_dev.sp (after div2, fb loaded by 1.5 fF and its
* wire), tt / ss / ff: every modulus right at 4.8 GHz in and /10, /16 at 1 GHz and at the corner's
* top (7.5 / 6 / 9 GHz); ck2 rising to fb rising 69-70 / 101-103 / 48-49 ps; fb high 1.01 (/10) to
* 4.02 (/16) ck2 periods, low 3.97-3.99; from five start states (all-zero nodes among them) the
* right ratio after the first load; sel 11 -> 00 -> 11 ending 90, 60, 30 and 0 ps before a loading
* edge: the new ratio at once (90, 60 ps; 30 ps too at ff) or one count later, shortest high / low
* pulse 1.013 / 1.024 / 1.007 and 3.986 / 3.974 / 3.992 ck2 periods (tt / ss / ff), no runt
* (docs/notes/div-ratio-change-window.md); 7.6 / 6.9 / 8.6 uW at
* 4.8 GHz in. With the real pfd, lockwin and the logic's clock buffer on fb (tools/rbench/
* blocks_meas.cpp), ckp falling to fb rising through both dividers: 111 / 162 / 78 ps.
.subckt fbdiv ck2 sel0 sel1 fb vdd vss
* local clock buffer: ck2 sees one 2-fin inverter; ckb and ckl each drive 12 one-fin gates
Nc1p ckb ck2 vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Nc1n ckb ck2 vss vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Nc2p ckl ckb vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Nc2n ckl ckb vss vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
* state flip-flops
Xf0 n0 ckl ckb s0 s0b vdd vss fbdiv_dff
Xf1 n1 ckl ckb s1 s1b vdd vss fbdiv_dff
Xf2 n2 ckl ckb s2 s2b vdd vss fbdiv_dff
* sel inverters (static inputs, 1 fin)
Ns0p sel0b sel0 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Ns0n sel0b sel0 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Ns1p sel1b sel1 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Ns1n sel1b sel1 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
* ob = nor(s1, s0): 2-stack PMOS at 2 fins, NMOS 1 fin
Nob1p ob1 s1 vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=7.29e-16 psej=1.08e-07 pdej=2.7e-08
Nob2p ob s0 ob1 vdd pmos_rvt l=20n nfin=2 asej=7.29e-16 adej=1.458e-15 psej=2.7e-08 pdej=1.08e-07
Nob1n ob s1 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Nob2n ob s0 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
* o = nand(s1b, s0b) = s1 or s0: 2-stack NMOS at 2 fins, PMOS 1 fin
No1p o s1b vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
No2p o s0b vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
No1n o s1b on1 vss nmos_rvt l=20n nfin=2 asej=7.29e-16 adej=1.458e-15 psej=2.7e-08 pdej=1.08e-07
No2n on1 s0b vss vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=7.29e-16 psej=1.08e-07 pdej=2.7e-08
* tc = nor(s2, o): 2-stack PMOS at 2 fins (drives two AOI inputs), NMOS 1 fin
Nt1p tc1 s2 vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=7.29e-16 psej=1.08e-07 pdej=2.7e-08
Nt2p tc o tc1 vdd pmos_rvt l=20n nfin=2 asej=7.29e-16 adej=1.458e-15 psej=2.7e-08 pdej=1.08e-07
Nt1n tc s2 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Nt2n tc o vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
* n2 = aoi22(s2 & ob, s2b & o) = s2 xnor o: stacks of two, PMOS 2 fins, NMOS 1 fin
N21n n2 s2 n2a vss nmos_rvt l=20n nfin=1 asej=3.645e-16 adej=7.29e-16 psej=2.7e-08 pdej=8.1e-08
N22n n2a ob vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=3.645e-16 psej=8.1e-08 pdej=2.7e-08
N23n n2 s2b n2b vss nmos_rvt l=20n nfin=1 asej=3.645e-16 adej=7.29e-16 psej=2.7e-08 pdej=8.1e-08
N24n n2b o vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=3.645e-16 psej=8.1e-08 pdej=2.7e-08
N21p n2p s2 vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
N22p n2p ob vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
N23p n2 s2b n2p vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
N24p n2 o n2p vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
* n1 = aoi222(s1 & s0b, s1b & s0, tc & sel1b): NMOS pairs 1 fin, PMOS 3-stack of pairs 2 fins
N11n n1 s1 n1a vss nmos_rvt l=20n nfin=1 asej=3.645e-16 adej=7.29e-16 psej=2.7e-08 pdej=8.1e-08
N12n n1a s0b vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=3.645e-16 psej=8.1e-08 pdej=2.7e-08
N13n n1 s1b n1b vss nmos_rvt l=20n nfin=1 asej=3.645e-16 adej=7.29e-16 psej=2.7e-08 pdej=8.1e-08
N14n n1b s0 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=3.645e-16 psej=8.1e-08 pdej=2.7e-08
N15n n1 tc n1c vss nmos_rvt l=20n nfin=1 asej=3.645e-16 adej=7.29e-16 psej=2.7e-08 pdej=8.1e-08
N16n n1c sel1b vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=3.645e-16 psej=8.1e-08 pdej=2.7e-08
N11p n1p s1 vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
N12p n1p s0b vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
N13p n1q s1b n1p vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
N14p n1q s0 n1p vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
N15p n1 tc n1q vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
N16p n1 sel1b n1q vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
* n0 = aoi21(tc & sel0b, s0): NMOS 1 fin, PMOS 2-stack 2 fins
N01n n0 tc n0a vss nmos_rvt l=20n nfin=1 asej=3.645e-16 adej=7.29e-16 psej=2.7e-08 pdej=8.1e-08
N02n n0a sel0b vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=3.645e-16 psej=8.1e-08 pdej=2.7e-08
N03n n0 s0 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
N01p n0p tc vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
N02p n0p sel0b vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
N03p n0 s0 n0p vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
* fb driver from s2b for pfd + lockwin + logic clock (~1.5 fF) and 1 fF of wire: PMOS 4 fins
* for a sharp rising (timing) edge; NMOS 2 fins so the fall lags the rise a little and a
* one-cycle high pulse is not narrower than a ck2 period at vdd/2
Nfbp fb s2b vdd vdd pmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07
Nfbn fb s2b vss vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
* local wiring
Cw01 ckb vss {cwl*cfac}
Cw02 ckl vss {cwl*cfac}
Cw03 n0 vss {cwl*cfac}
Cw04 n1 vss {cwl*cfac}
Cw05 n2 vss {cwl*cfac}
Cw06 s0 vss {cwl*cfac}
Cw07 s0b vss {cwl*cfac}
Cw08 s1 vss {cwl*cfac}
Cw09 s1b vss {cwl*cfac}
Cw10 s2 vss {cwl*cfac}
Cw11 s2b vss {cwl*cfac}
Cw12 sel0b vss {cwl*cfac}
Cw13 sel1b vss {cwl*cfac}
Cw14 ob vss {cwl*cfac}
Cw15 o vss {cwl*cfac}
Cw16 tc vss {cwl*cfac}
Cw17 ob1 vss {cwl*cfac}
Cw18 on1 vss {cwl*cfac}
Cw19 tc1 vss {cwl*cfac}
Cw20 n2a vss {cwl*cfac}
Cw21 n2b vss {cwl*cfac}
Cw22 n2p vss {cwl*cfac}
Cw23 n1a vss {cwl*cfac}
Cw24 n1b vss {cwl*cfac}
Cw25 n1c vss {cwl*cfac}
Cw26 n1p vss {cwl*cfac}
Cw27 n1q vss {cwl*cfac}
Cw28 n0a vss {cwl*cfac}
Cw29 n0p vss {cwl*cfac}
.ends fbdiv

* fbdiv_dff: static master-slave flip-flop, rising edge of ck (ckb = not ck, both from fbdiv's
* clock buffer). Master transparent while ck low, slave while ck high; each latch holds with a
* clocked (C2MOS) feedback inverter, so state survives a stopped clock. q = d sampled, qn = not q.
* All devices 1 fin: each node drives one or two gates at <= 4.5 GHz clock.
.subckt fbdiv_dff d ck ckb q qn vdd vss
* master: input transmission gate, on while ck low
Nm1n d ckb m vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Nm1p d ck m vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
* master forward inverter
Nm2p mb m vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Nm2n mb m vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
* master feedback, enabled while ck high
Nm3p mf1 mb vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=3.645e-16 psej=8.1e-08 pdej=2.7e-08
Nm4p m ckb mf1 vdd pmos_rvt l=20n nfin=1 asej=3.645e-16 adej=7.29e-16 psej=2.7e-08 pdej=8.1e-08
Nm4n m ck mf2 vss nmos_rvt l=20n nfin=1 asej=3.645e-16 adej=7.29e-16 psej=2.7e-08 pdej=8.1e-08
Nm3n mf2 mb vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=3.645e-16 psej=8.1e-08 pdej=2.7e-08
* slave: transmission gate, on while ck high
Ns1n mb ck s vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Ns1p mb ckb s vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
* slave forward inverter, q = not s
Ns2p q s vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Ns2n q s vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
* slave feedback, enabled while ck low
Ns3p sf1 q vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=3.645e-16 psej=8.1e-08 pdej=2.7e-08
Ns4p s ck sf1 vdd pmos_rvt l=20n nfin=1 asej=3.645e-16 adej=7.29e-16 psej=2.7e-08 pdej=8.1e-08
Ns4n s ckb sf2 vss nmos_rvt l=20n nfin=1 asej=3.645e-16 adej=7.29e-16 psej=2.7e-08 pdej=8.1e-08
Ns3n sf2 q vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=3.645e-16 psej=8.1e-08 pdej=2.7e-08
* qn output inverter, isolates the feedback loop from the logic load
No1p qn q vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
No1n qn q vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
* local wiring
Cw1 m vss {cwl*cfac}
Cw2 mb vss {cwl*cfac}
Cw3 s vss {cwl*cfac}
Cw4 mf1 vss {cwl*cfac}
Cw5 mf2 vss {cwl*cfac}
Cw6 sf1 vss {cwl*cfac}
Cw7 sf2 vss {cwl*cfac}
.ends fbdiv_dff
