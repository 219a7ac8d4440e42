* refbuf: reference clock input buffer, non-inverting (two inverters).
* refclk_in carries the input pad's 50 fF (inside the block) and is driven off-chip through
* 50 ohm with 20-30 ps edges at 300 MHz, 0 to vdd; the 2.5 ps RC keeps its edges near the
* source's. ref drives the pfd, lockwin, vwin's clock and the logic's clock, plus 1 fF of wire.
* Sizes from benches/refbuf_dev.sp at ss (30 ps source edges): 8/3 fins gave a 25 ps rise
* (docs/notes/div-refbuf-ss-edge.md). Schematic runs of that deck with ref driving the real pfd,
* lockwin and vwin and a 2-fin inverter for the logic's clock, 20 / 30 ps source edges, tt / ss / ff:
* ref's 10-90 % rise 7.6 / 11.4 / 5.6 ps, fall 7.2 / 10.3 / 5.5 ps (limit 20 ps); refclk_in to ref
* (50 %) 15.7-17.9 / 19.5-21.8 / 12.8-14.8 ps; duty 49.98 %; about 1 uW.
.subckt refbuf refclk_in ref vdd vss
* input pad capacitance
Cpad refclk_in vss {50f*cfac}
* stage 1: PMOS 6 / NMOS 4 fins (PMOS the weaker per fin at ss) so stage 2's input edge stays
* sharp from a 20-30 ps input edge; its gate load is small beside the pad's 50 fF
N1p r1 refclk_in vdd vdd pmos_rvt l=20n nfin=6 asej=4.374e-15 adej=4.374e-15 psej=2.16e-07 pdej=2.16e-07
N1n r1 refclk_in vss vss nmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07
* stage 2: PMOS 16 / NMOS 12 fins, 10-90 % edge on 4 fF inside 20 ps at ss with margin
N2p ref r1 vdd vdd pmos_rvt l=20n nfin=16 asej=1.166e-14 adej=1.166e-14 psej=4.86e-07 pdej=4.86e-07
N2n ref r1 vss vss nmos_rvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=3.78e-07 pdej=3.78e-07
Cw1 r1 vss {cwl*cfac}
.ends refbuf
