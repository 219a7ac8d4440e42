* outbuf: output buffer of rannoch-clock.
* ckp/ckn (VCO pseudo-differential, 3.0-6.9 GHz) -> differential-to-single stage -> 6-bit duty trim
* -> glitch-free output gate on oe -> driver into clk_out (20 fF load + 1 fF crossing wire).
*
* Signal path (all CMOS, full swing after the first stage):
*   ckp, ckn -> NMOS pair with a PMOS mirror load -> ap (high while ckp is below ckn): ap switches
*               where ckp and ckn cross, so its duty is that of ckp - ckn, which is half a period
*               whatever the ring's own output duty (docs/notes/outbuf-input-crossing.md)
*   ap -> b -> c (buffers up to the skewed pair's gate load)
*   c  -> two skewed inverters: pH (strong pull-up, weak pull-down: duty about +10 % at tt) and
*         pL (weak pull-up, strong pull-down: duty about -10 % at tt)
*   pH, pL -> trim interpolator -> x -> inverter -> y (internal clock, in phase with ckp)
*   clk_out = y AND en,  en = oe resynchronised by two flip-flops on y's falling edge
*
* Duty trim: trim[5:0] is a binary code k, trim0 the LSB. The interpolator is 63 identical tristate
* inverter units (1-fin pull-up and pull-down legs, grouped by binary weight with m = 1..32), each
* with two halves: the pH half is enabled when its bit is 1, the pL half when its bit is 0. So k
* units invert pH and 63 - k invert pL, all into x: the total drive on x is the same at every code
* and x's edges move by k/63 of the way from pL's edges to pH's (linear interpolation; 40 fF on x
* keeps its edges slower than the pH-pL separation). Higher code = higher duty; code 32 is the
* middle. The enables are re-driven inside (one fin per two units) so x's edges cannot kick them;
* the trim ports see one fin each. The trim bits must be static while the duty is measured.
*
* Output gate: oe is asynchronous. Two falling-edge flip-flops (dff1 -> dff2, clocked by y) give en,
* which therefore changes only just after y falls, while y is low for a half period. clk_out = y AND
* en then starts with y's next full high phase and stops after a full high phase: no runt. The
* flip-flops' clock-to-q (plus the NAND) must stay below y's low phase at the top frequency.
* When oe is low, clk_out is held low (after at most two clock cycles).
*
* Sizes: design-time runs of benches/outbuf_dev.sp and benches/dcc_outbuf_dev.sp (schematic, tt,
* ss, ff at 4.8 GHz); the trim range and step spread widely over corners
* (docs/notes/outbuf-trim-corner-spread.md, outbuf-trim-range-for-offsets.md). A range of +-8 % with
* steps of at most 0.25 % does not fit in six bits (63 steps x 0.25 % = 15.75 %), at any corner
* (docs/notes/outbuf-trim-six-bits.md).
* Figures (schematic, no layout). benches/dcc_outbuf_dev.sp (outbuf alone, ideal-edged ckp/ckn
* through two inverters, design-time runs), code 32 and the range from it, largest step:
*   tt 52.2 %, -10.6 / +9.8 %, 0.34 %;
*   ss 54.9 %, -17.7 / +16.0 %, 0.60 %;  ff 51.4 %, -8.2 / +7.5 %, 0.27 %
* ckp and ckn of 25 % duty instead of 50 % (each the other half a period later) move clk_out at
* code 32 by +0.9 / +1.7 / +0.7 % (tt / ss / ff); the former input stage moved it by -3.1 % at ff
* (docs/notes/outbuf-input-crossing.md).
* Driven by the oscillator (signoff sim ... dcc, 10 seeds with mismatch, runs/dcc-times.txt):
*   untrimmed (code 32) tt 48.6-57.7 %, ss 53.2-62.0 %, ff 41.8-59.1 %; after the logic's trim
*   tt 49.8-50.4 %, ss 49.7-51.0 %, ff 48.7-51.6 % (ff: seeds 2 and 9 had both flip codes at an end
*   of the range: the range at ff, -8.2 / +7.5 %, is short of the oscillator's spread).

.subckt outbuf ckp ckn trim0 trim1 trim2 trim3 trim4 trim5 oe clk_out vdd vss
* --- input stage: a differential pair compares ckp with ckn, so ap switches where ckp and ckn cross.
* For a ring whose ckn is ckp half a period later, ckp - ckn is positive for exactly half a period
* whatever the shape of each, so clk_out's duty does not follow the ring's own output duty (which
* reached 21 % at ckp in a seed at ff: docs/notes/outbuf-input-crossing.md). ap is high while ckp is
* below ckn (the former inverter's sense).
Nia ap ckp tl vss nmos_slvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07   $ 2 fins: about the gate load that the former 1-fin inverter put on ckp
Nib ad ckn tl vss nmos_slvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07   $ the same on ckn: both ring outputs see one load
Nla ad ad vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07   $ mirror load: the diode on ckn's side
Nlb ap ad vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07   $ its copy pulls ap high while ckn is above ckp
Nt tl vdd vss vss nmos_lvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07   $ tail, gate at vdd: the pair steers it fully with rail-to-rail inputs
* second stage: ap -> b -> c (buffers up to the skewed pair's gate load)
Nb_p b ap vdd vdd pmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.35e-07 pdej=1.35e-07   $ fan-out ~3 from the input stage
Nb_n b ap vss vss nmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.35e-07 pdej=1.35e-07
Nc_p c b vdd vdd pmos_lvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=2.7e-07 pdej=2.7e-07   $ drives both skewed inverters
Nc_n c b vss vss nmos_lvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=2.7e-07 pdej=2.7e-07
* --- skewed pair: pH early rise / late fall (duty up), pL late rise / early fall (duty down)
NsH_p pH c vdd vdd pmos_lvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=2.7e-07 pdej=2.7e-07   $ strong pull-up: 8 against 3 sets the upper end (+9.8 % at tt; 6 fins gave +7.5 %, too little range at ff: docs/notes/outbuf-trim-range-for-offsets.md)
NsH_n pH c vss vss nmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.35e-07 pdej=1.35e-07   $ weak pull-down
NsL_p pL c vdd vdd pmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.35e-07 pdej=1.35e-07   $ weak pull-up
NsL_n pL c vss vss nmos_lvt l=20n nfin=11 asej=8.019e-15 adej=8.019e-15 psej=3.51e-07 pdej=3.51e-07   $ strong pull-down: 11 against 3 sets the lower end (8 fins with pH's 6); the asymmetry against pH centres code 32
* --- trim interpolator: x = inverse of a k/63 : (63-k)/63 mix of pH and pL (k = trim code).
* 63 identical tristate units (binary groups by m), all driving x at all codes, so x's edge shape
* stays the same and the duty moves linearly with the share of units fed by pH.
* leg 0: 1 unit(s); the pH half is on when trim0 = 1, the pL half when trim0 = 0
Nh0dp x0hp pH vdd vdd pmos_rvt l=20n nfin=1 m=1 asej=7.29e-16 adej=3.645e-16 psej=8.1e-08 pdej=2.7e-08   $ unit = 1 fin: the smallest step
Nh0ep x tb0 x0hp vdd pmos_rvt l=20n nfin=1 m=1 asej=3.645e-16 adej=7.29e-16 psej=2.7e-08 pdej=8.1e-08
Nh0en x tt0 x0hn vss nmos_rvt l=20n nfin=1 m=1 asej=3.645e-16 adej=7.29e-16 psej=2.7e-08 pdej=8.1e-08
Nh0dn x0hn pH vss vss nmos_rvt l=20n nfin=1 m=1 asej=7.29e-16 adej=3.645e-16 psej=8.1e-08 pdej=2.7e-08
Nl0dp x0lp pL vdd vdd pmos_rvt l=20n nfin=1 m=1 asej=7.29e-16 adej=3.645e-16 psej=8.1e-08 pdej=2.7e-08
Nl0ep x tt0 x0lp vdd pmos_rvt l=20n nfin=1 m=1 asej=3.645e-16 adej=7.29e-16 psej=2.7e-08 pdej=8.1e-08
Nl0en x tb0 x0ln vss nmos_rvt l=20n nfin=1 m=1 asej=3.645e-16 adej=7.29e-16 psej=2.7e-08 pdej=8.1e-08
Nl0dn x0ln pL vss vss nmos_rvt l=20n nfin=1 m=1 asej=7.29e-16 adej=3.645e-16 psej=8.1e-08 pdej=2.7e-08
Nt0p ta0 trim0 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ the port sees one fin
Nt0n ta0 trim0 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Nv0p tt0 ta0 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ enable (true), one fin per 2 units: holds the gates against x's kick
Nv0n tt0 ta0 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Nu0p tb0 tt0 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ enable (inverse), same sizing
Nu0n tb0 tt0 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
* leg 1: 2 unit(s); the pH half is on when trim1 = 1, the pL half when trim1 = 0
Nh1dp x1hp pH vdd vdd pmos_rvt l=20n nfin=1 m=2 asej=7.29e-16 adej=3.645e-16 psej=8.1e-08 pdej=2.7e-08   $ unit = 1 fin: the smallest step
Nh1ep x tb1 x1hp vdd pmos_rvt l=20n nfin=1 m=2 asej=3.645e-16 adej=7.29e-16 psej=2.7e-08 pdej=8.1e-08
Nh1en x tt1 x1hn vss nmos_rvt l=20n nfin=1 m=2 asej=3.645e-16 adej=7.29e-16 psej=2.7e-08 pdej=8.1e-08
Nh1dn x1hn pH vss vss nmos_rvt l=20n nfin=1 m=2 asej=7.29e-16 adej=3.645e-16 psej=8.1e-08 pdej=2.7e-08
Nl1dp x1lp pL vdd vdd pmos_rvt l=20n nfin=1 m=2 asej=7.29e-16 adej=3.645e-16 psej=8.1e-08 pdej=2.7e-08
Nl1ep x tt1 x1lp vdd pmos_rvt l=20n nfin=1 m=2 asej=3.645e-16 adej=7.29e-16 psej=2.7e-08 pdej=8.1e-08
Nl1en x tb1 x1ln vss nmos_rvt l=20n nfin=1 m=2 asej=3.645e-16 adej=7.29e-16 psej=2.7e-08 pdej=8.1e-08
Nl1dn x1ln pL vss vss nmos_rvt l=20n nfin=1 m=2 asej=7.29e-16 adej=3.645e-16 psej=8.1e-08 pdej=2.7e-08
Nt1p ta1 trim1 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ the port sees one fin
Nt1n ta1 trim1 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Nv1p tt1 ta1 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ enable (true), one fin per 2 units: holds the gates against x's kick
Nv1n tt1 ta1 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Nu1p tb1 tt1 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ enable (inverse), same sizing
Nu1n tb1 tt1 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
* leg 2: 4 unit(s); the pH half is on when trim2 = 1, the pL half when trim2 = 0
Nh2dp x2hp pH vdd vdd pmos_rvt l=20n nfin=1 m=4 asej=7.29e-16 adej=3.645e-16 psej=8.1e-08 pdej=2.7e-08   $ unit = 1 fin: the smallest step
Nh2ep x tb2 x2hp vdd pmos_rvt l=20n nfin=1 m=4 asej=3.645e-16 adej=7.29e-16 psej=2.7e-08 pdej=8.1e-08
Nh2en x tt2 x2hn vss nmos_rvt l=20n nfin=1 m=4 asej=3.645e-16 adej=7.29e-16 psej=2.7e-08 pdej=8.1e-08
Nh2dn x2hn pH vss vss nmos_rvt l=20n nfin=1 m=4 asej=7.29e-16 adej=3.645e-16 psej=8.1e-08 pdej=2.7e-08
Nl2dp x2lp pL vdd vdd pmos_rvt l=20n nfin=1 m=4 asej=7.29e-16 adej=3.645e-16 psej=8.1e-08 pdej=2.7e-08
Nl2ep x tt2 x2lp vdd pmos_rvt l=20n nfin=1 m=4 asej=3.645e-16 adej=7.29e-16 psej=2.7e-08 pdej=8.1e-08
Nl2en x tb2 x2ln vss nmos_rvt l=20n nfin=1 m=4 asej=3.645e-16 adej=7.29e-16 psej=2.7e-08 pdej=8.1e-08
Nl2dn x2ln pL vss vss nmos_rvt l=20n nfin=1 m=4 asej=7.29e-16 adej=3.645e-16 psej=8.1e-08 pdej=2.7e-08
Nt2p ta2 trim2 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ the port sees one fin
Nt2n ta2 trim2 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Nv2p tt2 ta2 vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07   $ enable (true), one fin per 2 units: holds the gates against x's kick
Nv2n tt2 ta2 vss vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Nu2p tb2 tt2 vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07   $ enable (inverse), same sizing
Nu2n tb2 tt2 vss vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
* leg 3: 8 unit(s); the pH half is on when trim3 = 1, the pL half when trim3 = 0
Nh3dp x3hp pH vdd vdd pmos_rvt l=20n nfin=1 m=8 asej=7.29e-16 adej=3.645e-16 psej=8.1e-08 pdej=2.7e-08   $ unit = 1 fin: the smallest step
Nh3ep x tb3 x3hp vdd pmos_rvt l=20n nfin=1 m=8 asej=3.645e-16 adej=7.29e-16 psej=2.7e-08 pdej=8.1e-08
Nh3en x tt3 x3hn vss nmos_rvt l=20n nfin=1 m=8 asej=3.645e-16 adej=7.29e-16 psej=2.7e-08 pdej=8.1e-08
Nh3dn x3hn pH vss vss nmos_rvt l=20n nfin=1 m=8 asej=7.29e-16 adej=3.645e-16 psej=8.1e-08 pdej=2.7e-08
Nl3dp x3lp pL vdd vdd pmos_rvt l=20n nfin=1 m=8 asej=7.29e-16 adej=3.645e-16 psej=8.1e-08 pdej=2.7e-08
Nl3ep x tt3 x3lp vdd pmos_rvt l=20n nfin=1 m=8 asej=3.645e-16 adej=7.29e-16 psej=2.7e-08 pdej=8.1e-08
Nl3en x tb3 x3ln vss nmos_rvt l=20n nfin=1 m=8 asej=3.645e-16 adej=7.29e-16 psej=2.7e-08 pdej=8.1e-08
Nl3dn x3ln pL vss vss nmos_rvt l=20n nfin=1 m=8 asej=7.29e-16 adej=3.645e-16 psej=8.1e-08 pdej=2.7e-08
Nt3p ta3 trim3 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ the port sees one fin
Nt3n ta3 trim3 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Nv3p tt3 ta3 vdd vdd pmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07   $ enable (true), one fin per 2 units: holds the gates against x's kick
Nv3n tt3 ta3 vss vss nmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07
Nu3p tb3 tt3 vdd vdd pmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07   $ enable (inverse), same sizing
Nu3n tb3 tt3 vss vss nmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07
* leg 4: 16 unit(s); the pH half is on when trim4 = 1, the pL half when trim4 = 0
Nh4dp x4hp pH vdd vdd pmos_rvt l=20n nfin=1 m=16 asej=7.29e-16 adej=3.645e-16 psej=8.1e-08 pdej=2.7e-08   $ unit = 1 fin: the smallest step
Nh4ep x tb4 x4hp vdd pmos_rvt l=20n nfin=1 m=16 asej=3.645e-16 adej=7.29e-16 psej=2.7e-08 pdej=8.1e-08
Nh4en x tt4 x4hn vss nmos_rvt l=20n nfin=1 m=16 asej=3.645e-16 adej=7.29e-16 psej=2.7e-08 pdej=8.1e-08
Nh4dn x4hn pH vss vss nmos_rvt l=20n nfin=1 m=16 asej=7.29e-16 adej=3.645e-16 psej=8.1e-08 pdej=2.7e-08
Nl4dp x4lp pL vdd vdd pmos_rvt l=20n nfin=1 m=16 asej=7.29e-16 adej=3.645e-16 psej=8.1e-08 pdej=2.7e-08
Nl4ep x tt4 x4lp vdd pmos_rvt l=20n nfin=1 m=16 asej=3.645e-16 adej=7.29e-16 psej=2.7e-08 pdej=8.1e-08
Nl4en x tb4 x4ln vss nmos_rvt l=20n nfin=1 m=16 asej=3.645e-16 adej=7.29e-16 psej=2.7e-08 pdej=8.1e-08
Nl4dn x4ln pL vss vss nmos_rvt l=20n nfin=1 m=16 asej=7.29e-16 adej=3.645e-16 psej=8.1e-08 pdej=2.7e-08
Nt4p ta4 trim4 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ the port sees one fin
Nt4n ta4 trim4 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Nv4p tt4 ta4 vdd vdd pmos_rvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=2.7e-07 pdej=2.7e-07   $ enable (true), one fin per 2 units: holds the gates against x's kick
Nv4n tt4 ta4 vss vss nmos_rvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=2.7e-07 pdej=2.7e-07
Nu4p tb4 tt4 vdd vdd pmos_rvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=2.7e-07 pdej=2.7e-07   $ enable (inverse), same sizing
Nu4n tb4 tt4 vss vss nmos_rvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=2.7e-07 pdej=2.7e-07
* leg 5: 32 unit(s); the pH half is on when trim5 = 1, the pL half when trim5 = 0
Nh5dp x5hp pH vdd vdd pmos_rvt l=20n nfin=1 m=32 asej=7.29e-16 adej=3.645e-16 psej=8.1e-08 pdej=2.7e-08   $ unit = 1 fin: the smallest step
Nh5ep x tb5 x5hp vdd pmos_rvt l=20n nfin=1 m=32 asej=3.645e-16 adej=7.29e-16 psej=2.7e-08 pdej=8.1e-08
Nh5en x tt5 x5hn vss nmos_rvt l=20n nfin=1 m=32 asej=3.645e-16 adej=7.29e-16 psej=2.7e-08 pdej=8.1e-08
Nh5dn x5hn pH vss vss nmos_rvt l=20n nfin=1 m=32 asej=7.29e-16 adej=3.645e-16 psej=8.1e-08 pdej=2.7e-08
Nl5dp x5lp pL vdd vdd pmos_rvt l=20n nfin=1 m=32 asej=7.29e-16 adej=3.645e-16 psej=8.1e-08 pdej=2.7e-08
Nl5ep x tt5 x5lp vdd pmos_rvt l=20n nfin=1 m=32 asej=3.645e-16 adej=7.29e-16 psej=2.7e-08 pdej=8.1e-08
Nl5en x tb5 x5ln vss nmos_rvt l=20n nfin=1 m=32 asej=3.645e-16 adej=7.29e-16 psej=2.7e-08 pdej=8.1e-08
Nl5dn x5ln pL vss vss nmos_rvt l=20n nfin=1 m=32 asej=7.29e-16 adej=3.645e-16 psej=8.1e-08 pdej=2.7e-08
Nt5p ta5 trim5 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ the port sees one fin
Nt5n ta5 trim5 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Nv5p tt5 ta5 vdd vdd pmos_rvt l=20n nfin=16 asej=1.166e-14 adej=1.166e-14 psej=4.86e-07 pdej=4.86e-07   $ enable (true), one fin per 2 units: holds the gates against x's kick
Nv5n tt5 ta5 vss vss nmos_rvt l=20n nfin=16 asej=1.166e-14 adej=1.166e-14 psej=4.86e-07 pdej=4.86e-07
Nu5p tb5 tt5 vdd vdd pmos_rvt l=20n nfin=16 asej=1.166e-14 adej=1.166e-14 psej=4.86e-07 pdej=4.86e-07   $ enable (inverse), same sizing
Nu5n tb5 tt5 vss vss nmos_rvt l=20n nfin=16 asej=1.166e-14 adej=1.166e-14 psej=4.86e-07 pdej=4.86e-07
Cxx x vss {40f*cfac}                         $ slows x so the pH and pL edges blend (interpolation linearity)
* --- x -> y, the internal clock
Ny_p y x vdd vdd pmos_lvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07   $ restores x's blended edges; drives NAND + flip-flop clocks
Ny_n y x vss vss nmos_lvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07
* --- oe resynchronisation on y's falling edge (two flip-flops against metastability)
Xf1 oe y s1 vdd vss outbuf_dffn
Xf2 s1 y en vdd vss outbuf_dffn
* --- gate and driver: z = NAND(y, en), clk_out = NOT z
Ng_pa z y vdd vdd pmos_lvt l=20n nfin=6 asej=4.374e-15 adej=4.374e-15 psej=2.16e-07 pdej=2.16e-07   $ NAND sized to drive the 40-fin driver (fan-out ~3)
Ng_pb z en vdd vdd pmos_lvt l=20n nfin=6 asej=4.374e-15 adej=4.374e-15 psej=2.16e-07 pdej=2.16e-07
Ng_na z y g1 vss nmos_lvt l=20n nfin=8 asej=2.916e-15 adej=5.832e-15 psej=2.7e-08 pdej=2.7e-07   $ series pair, twice the pull-up for a balanced fall
Ng_nb g1 en vss vss nmos_lvt l=20n nfin=8 asej=5.832e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-08
Ndr_p clk_out z vdd vdd pmos_lvt l=20n nfin=22 asej=1.604e-14 adej=1.604e-14 psej=6.48e-07 pdej=6.48e-07   $ 21 fF at 4.8 GHz: 8 fins gave 40 ps 20-80 % edges
Ndr_n clk_out z vss vss nmos_lvt l=20n nfin=18 asej=1.312e-14 adej=1.312e-14 psej=5.4e-07 pdej=5.4e-07   $ NMOS a little stronger per fin: 18 against 22
* internal wire loads
Cw1 ap vss {cwl*cfac}
Cw2 ad vss {cwl*cfac}
Cw3 b vss {cwl*cfac}
Cw4 tl vss {cwl*cfac}
Cw5 x vss {cwl*cfac}
Cw6 y vss {cwl*cfac}
Cw7 z vss {cwl*cfac}
Cw8 g1 vss {cwl*cfac}
Cw9 s1 vss {cwl*cfac}
Cw10 en vss {cwl*cfac}
Cw11 c vss {cwl*cfac}
Cw12 pH vss {cwl*cfac}
Cw13 pL vss {cwl*cfac}
Cwh0p x0hp vss {cwl*cfac}
Cwh0n x0hn vss {cwl*cfac}
Cwl0p x0lp vss {cwl*cfac}
Cwl0n x0ln vss {cwl*cfac}
Cwt0 tb0 vss {cwl*cfac}
Cwa0 ta0 vss {cwl*cfac}
Cwu0 tt0 vss {cwl*cfac}
Cwh1p x1hp vss {cwl*cfac}
Cwh1n x1hn vss {cwl*cfac}
Cwl1p x1lp vss {cwl*cfac}
Cwl1n x1ln vss {cwl*cfac}
Cwt1 tb1 vss {cwl*cfac}
Cwa1 ta1 vss {cwl*cfac}
Cwu1 tt1 vss {cwl*cfac}
Cwh2p x2hp vss {cwl*cfac}
Cwh2n x2hn vss {cwl*cfac}
Cwl2p x2lp vss {cwl*cfac}
Cwl2n x2ln vss {cwl*cfac}
Cwt2 tb2 vss {cwl*cfac}
Cwa2 ta2 vss {cwl*cfac}
Cwu2 tt2 vss {cwl*cfac}
Cwh3p x3hp vss {cwl*cfac}
Cwh3n x3hn vss {cwl*cfac}
Cwl3p x3lp vss {cwl*cfac}
Cwl3n x3ln vss {cwl*cfac}
Cwt3 tb3 vss {cwl*cfac}
Cwa3 ta3 vss {cwl*cfac}
Cwu3 tt3 vss {cwl*cfac}
Cwh4p x4hp vss {cwl*cfac}
Cwh4n x4hn vss {cwl*cfac}
Cwl4p x4lp vss {cwl*cfac}
Cwl4n x4ln vss {cwl*cfac}
Cwt4 tb4 vss {cwl*cfac}
Cwa4 ta4 vss {cwl*cfac}
Cwu4 tt4 vss {cwl*cfac}
Cwh5p x5hp vss {cwl*cfac}
Cwh5n x5hn vss {cwl*cfac}
Cwl5p x5lp vss {cwl*cfac}
Cwl5n x5ln vss {cwl*cfac}
Cwt5 tb5 vss {cwl*cfac}
Cwa5 ta5 vss {cwl*cfac}
Cwu5 tt5 vss {cwl*cfac}
.ends outbuf

* Falling-edge static master-slave flip-flop: q takes d at ck's falling edge.
* Master transparent while ck is high, slave while ck is low; both latches hold by clocked feedback.
.subckt outbuf_dffn d ck q vdd vss
Nc1_p cb ck vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ local clock inverter, 1 fin: light load on y
Nc1_n cb ck vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Nc2_p cc cb vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ second inverter: cc is ck delayed, pairs with cb
Nc2_n cc cb vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
* master: d -> m while cc high
Nm1_n d cc m vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ transmission gate, minimum
Nm1_p d cb m vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Nm2_p mb m vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ latch inverter, minimum
Nm2_n mb m vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Nm3_p mf mb vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ feedback inverter, minimum
Nm3_n mf mb vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Nm4_n mf cb m vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ feedback gate, closed while cc low
Nm4_p mf cc m vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
* slave: mb -> s while cc low
Ns1_n mb cb s vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ transmission gate, minimum
Ns1_p mb cc s vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Ns2_p q s vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07   $ output inverter drives the next stage
Ns2_n q s vss vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Ns3_p sf q vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ feedback inverter, minimum
Ns3_n sf q vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Ns4_n sf cc s vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ feedback gate, closed while cc high
Ns4_p sf cb s vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Cw1 cb vss {cwl*cfac}
Cw2 cc vss {cwl*cfac}
Cw3 m vss {cwl*cfac}
Cw4 mb vss {cwl*cfac}
Cw5 mf vss {cwl*cfac}
Cw6 s vss {cwl*cfac}
Cw7 sf vss {cwl*cfac}
.ends outbuf_dffn
