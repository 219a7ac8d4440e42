* vco: four-stage pseudo-differential ring, lightly current-starved from the top, with a 4-bit
* binary band bank of PMOS capacitors on every ring node and a complementary V-I control input.
*
* Ring current = header (ibias mirrored 360:1 through a replica and a filter below 100 kHz)
*              + V-I (NMOS half: (vctrl - Vgs)/R20 mirrored 10:1 into the ring supply vr)
*              - bleed (PMOS half: (vdd - vctrl - Vsg)/R21 mirrored 10:1 out of vr).
* The two halves' knees lie at opposite ends of the control window, so their sum tunes evenly over
* it. The V-I's gain is 1/R (x rfac) and the header's current the bias unit's (PTAT / R), so Kvco/f
* goes as 1/(unit x rfac), as the pump current times the filter's R goes the other way: the loop
* gain spreads less over corners than Kvco alone (docs/notes/vco-kvco-corners.md).
* Band: band[3:0] binary, bit k drives line lk (two inverters, line high = unit on), and line lk
* carries the 2^k unit of every node's bank; code 0 is the fastest band. The capacitors have the
* gate on the ring node and source and drain on the line, so their junctions sit on a static line
* and load no ring node (docs/notes/junction-areas.md).
* Filtered bias (review L3): the bias block's 5 uA into the diode N10; a unit copy (N15, N16) feeds
* a 64x replica (N18, N19) whose node pk is the filter's input: R10 to pg, C10 from pg to vdd, the
* header's gate on pg. byp high shorts R10 (N11, N12, a transmission gate): pg then equals pk and
* slews with the replica's 340 uA. byp low: the only DC current through R10 is the leakage into pg
* (the header's gate, the pull-up, the switch), so pg moves off pk by that times R10, about 0.6 mV
* at ss (docs/notes/vco-bias-filter.md); the gate's two halves cancel each other's kick on pg.
* C10 is 15.9 pF, three times the first 5.3 pF: R10's thermal noise on pg was 78 % of the header's
* noise current into vr at 1 MHz (tt), and above the filter's pole it falls as C10^2; the header's own
* channel noise (18 pA/rtHz) is the floor above ~10 MHz (docs/notes/vco-header-noise.md). R10 C10 =
* 6.4 us at tt; the bias step after byp falls is a DC figure and stays; with byp high the replica slews
* pg within 1 mV in about 35 ns at ss (the controller's BIAS state lasts 133 ns).
* en low: the ring supply vr is grounded, every ring node held low, the header gate and the V-I's
* diodes pulled to their off rails, so every node has a DC path at -40 C and the operating point
* is found without help; ckp = ckn = 0. The a-side hold-downs are twice the b-side's: their release
* when en rises starts the ring in its differential mode with no kick from outside.
*
* Figures (schematic, no layout): the osc bench (build/bin/rbench osc: with the bias block, loaded
* by div2 and outbuf, vctrl through the filter's network, byp high), signoff sim at commit 4d39e25,
* runs/osc-ci.txt:
*   corner  f at 0.2 V, slowest band  f at vdd-0.2 V, fastest band  least overlap  Kvco at 4.8 GHz
*   tt      2.25 GHz                   5.99 GHz                      60.5 %         3.34 GHz/V (0.70 f/V)
*   ss      2.63 GHz                   5.29 GHz                      46.2 %         2.00 GHz/V (0.42 f/V)
*   ff      1.78 GHz                   6.79 GHz                      61.6 %         4.71 GHz/V (0.98 f/V)
*   band steps at vdd/2: tt 7.7 % (codes 0/1) .. 3.7 %, ss 5.4 .. 3.0 %, ff 11.6 .. 4.4 %; each ratio's
*   frequency lies in a band with vctrl 44-112 mV inside vwin's window at every corner; supply power
*   at 4.8 GHz 1.83 / 1.90 / 1.87 mW (tt / ss / ff). byp falling (ss, band 7, vdd/2; osc-settle, same
*   commit): f moves by -0.33 % with tau = 2.7 us (docs/notes/vco-bias-filter.md).
*
* After the V-I mirrors went to 10:1 (review T5, docs/notes/vco-vi-mirror-noise.md), the osc bench
* (commits b5c5d70 / 55b8674, same circuit; runs/osc-vi-mirror.txt), tt / ss / ff: f at 0.2 V in the
* slowest band 2.11 / 2.61 / 1.63 GHz, at vdd - 0.2 V in the fastest 5.77 / 5.26 / 6.49 GHz, least
* overlap 63.3 / 47.2 / 64.6 %; 4.8 GHz in band 1 at 0.334 / 0.355 / 0.326 V, Kvco 3.70 / 2.01 / 5.35
* GHz/V, supply power there 1.71 / 1.91 / 1.72 mW.
*
* With C10 at 15.9 pF (docs/notes/vco-header-noise.md; runs/vco-noise.txt, section "C10 15.9 pF"): the
* header's L(1 MHz) -81.4 / -87.1 / -77.2 dBc/Hz at tt / ss / ff (-72.2 / -78.2 / -68.0 with 5.3 pF),
* L(10 MHz) -113.1 / -116.4 / -111.0, through the rough 8 MHz high-pass 0.39 / 0.26 / 0.51 ps (0.63 /
* 0.36 / 0.96); the osc bench at tt: every band's f within 0.063 % of the 5.3 pF run, 4.8 GHz in band
* 1 at 0.3341 V, range rows met (2.112 / 5.770 GHz, overlap 63.4 %).
*
* Conventions: spice/README.md. Sizes: each device's comment. Ports: vctrl band0 band1 band2 band3
* ibias en byp ckp ckn vdd vss.

* --- control inverter ---
.subckt vco_inv a y vdd vss
N1 y a vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07   $ drives a few gates
N2 y a vss vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07   $ matches the PMOS (ASAP7 p/n near equal per fin)
.ends vco_inv

* --- one ring stage: two starved inverters (supply vr) and a cross-coupled latch between outputs
.subckt vco_stage ia ib oa ob vr vdd vss
N1 oa ia vr vdd pmos_slvt l=40n nfin=8 m=24 asej=5.832e-15 adej=5.832e-15 psej=2.7e-07 pdej=2.7e-07   $ ring pull-up: 2x length for flicker; slvt for speed from the starved supply; 192 fins: vr 0.40-0.46 V at the ring's 2.2-2.9 mA
N2 oa ia vss vss nmos_slvt l=40n nfin=8 m=24 asej=5.832e-15 adej=5.832e-15 psej=2.7e-07 pdej=2.7e-07   $ ring pull-down, same strength (symmetric edges)
N3 ob ib vr vdd pmos_slvt l=40n nfin=8 m=24 asej=5.832e-15 adej=5.832e-15 psej=2.7e-07 pdej=2.7e-07   $ other half, identical
N4 ob ib vss vss nmos_slvt l=40n nfin=8 m=24 asej=5.832e-15 adej=5.832e-15 psej=2.7e-07 pdej=2.7e-07   $ other half, identical
N5 oa ob vr vdd pmos_slvt l=40n nfin=8 m=6 asej=5.832e-15 adej=5.832e-15 psej=2.7e-07 pdej=2.7e-07   $ latch, a quarter of the ring inverter: keeps oa, ob complementary without slowing the edges much
N6 oa ob vss vss nmos_slvt l=40n nfin=8 m=6 asej=5.832e-15 adej=5.832e-15 psej=2.7e-07 pdej=2.7e-07   $ latch pull-down
N7 ob oa vr vdd pmos_slvt l=40n nfin=8 m=6 asej=5.832e-15 adej=5.832e-15 psej=2.7e-07 pdej=2.7e-07   $ latch, other side
N8 ob oa vss vss nmos_slvt l=40n nfin=8 m=6 asej=5.832e-15 adej=5.832e-15 psej=2.7e-07 pdej=2.7e-07   $ latch, other side
.ends vco_stage

* --- band bank on one ring node: PMOS capacitors, gate on the node, source and drain on line lk ---
* line at vdd: the channel is inverted over the node's swing (Vsg = vdd - v(node) >= 0.2 V); line at
* 0: overlap only. l = 200 nm: 0.41 / 0.023 fF per fin on / off (tt). Binary units 20 / 40 / 80 /
* 160 fins; Cf, a plain capacitor, is the fixed part that sets the top band.
.subckt vco_bank n l0 l1 l2 l3 vdd vss
N1 l0 n l0 vdd pmos_slvt l=200n nfin=20 m=1 asej=1.458e-14 adej=1.458e-14 psej=5.94e-07 pdej=5.94e-07   $ unit 1
N2 l1 n l1 vdd pmos_slvt l=200n nfin=20 m=2 asej=1.458e-14 adej=1.458e-14 psej=5.94e-07 pdej=5.94e-07   $ unit 2
N3 l2 n l2 vdd pmos_slvt l=200n nfin=20 m=4 asej=1.458e-14 adej=1.458e-14 psej=5.94e-07 pdej=5.94e-07   $ unit 4
N4 l3 n l3 vdd pmos_slvt l=200n nfin=20 m=8 asej=1.458e-14 adej=1.458e-14 psej=5.94e-07 pdej=5.94e-07   $ unit 8
Cf n vss {44f*cfac}
Cw n vss {cwl*cfac}
.ends vco_bank

.subckt vco vctrl band0 band1 band2 band3 ibias en byp ckp ckn vdd vss
Xien en enb vdd vss vco_inv   $ enb for the clamps and hold-downs
Xibp byp bypb vdd vss vco_inv   $ bypb for the bypass's PMOS half
* --- band lines: two inverters per bit; each driver sized to its line's channel charge (8 nodes x
* 20 x 2^k fins) so that a line settles in about 0.15 ns ---
N60 l0b band0 vdd vdd pmos_lvt l=20n nfin=4 m=1 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07   $ pre-driver, 1/4 of the driver
N61 l0b band0 vss vss nmos_lvt l=20n nfin=4 m=1 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07   $ pre-driver
N62 l0 l0b vdd vdd pmos_lvt l=20n nfin=8 m=2 asej=5.832e-15 adej=5.832e-15 psej=2.7e-07 pdej=2.7e-07   $ line 0 driver, 16 fins for 160 fins of bank
N63 l0 l0b vss vss nmos_lvt l=20n nfin=8 m=2 asej=5.832e-15 adej=5.832e-15 psej=2.7e-07 pdej=2.7e-07   $ line 0 driver
N64 l1b band1 vdd vdd pmos_lvt l=20n nfin=4 m=2 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07   $ pre-driver
N65 l1b band1 vss vss nmos_lvt l=20n nfin=4 m=2 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07   $ pre-driver
N66 l1 l1b vdd vdd pmos_lvt l=20n nfin=8 m=4 asej=5.832e-15 adej=5.832e-15 psej=2.7e-07 pdej=2.7e-07   $ line 1 driver, twice line 0's
N67 l1 l1b vss vss nmos_lvt l=20n nfin=8 m=4 asej=5.832e-15 adej=5.832e-15 psej=2.7e-07 pdej=2.7e-07   $ line 1 driver
N68 l2b band2 vdd vdd pmos_lvt l=20n nfin=4 m=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07   $ pre-driver
N69 l2b band2 vss vss nmos_lvt l=20n nfin=4 m=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07   $ pre-driver
N70 l2 l2b vdd vdd pmos_lvt l=20n nfin=8 m=8 asej=5.832e-15 adej=5.832e-15 psej=2.7e-07 pdej=2.7e-07   $ line 2 driver
N71 l2 l2b vss vss nmos_lvt l=20n nfin=8 m=8 asej=5.832e-15 adej=5.832e-15 psej=2.7e-07 pdej=2.7e-07   $ line 2 driver
N72 l3b band3 vdd vdd pmos_lvt l=20n nfin=4 m=8 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07   $ pre-driver
N73 l3b band3 vss vss nmos_lvt l=20n nfin=4 m=8 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07   $ pre-driver
N74 l3 l3b vdd vdd pmos_lvt l=20n nfin=8 m=16 asej=5.832e-15 adej=5.832e-15 psej=2.7e-07 pdej=2.7e-07   $ line 3 driver, 128 fins for 1280 fins of bank
N75 l3 l3b vss vss nmos_lvt l=20n nfin=8 m=16 asej=5.832e-15 adej=5.832e-15 psej=2.7e-07 pdej=2.7e-07   $ line 3 driver
* --- filtered fixed bias ---
N10 ibias ibias vdd vdd pmos_lvt l=40n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07   $ diode for the bias block's 5 uA; 2x length for flicker and matching
N15 nb ibias vdd vdd pmos_lvt l=40n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07   $ unit copy of the bias current, same device as the diode
N16 nb nb vss vss nmos_lvt l=40n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07   $ the copy's NMOS diode
N18 pk nb vss vss nmos_lvt l=40n nfin=2 m=64 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07   $ replica sink, 64 units (340 uA at tt): slews pg, and its low impedance makes the filter's input
N19 pk pk vdd vdd pmos_lvt l=40n nfin=4 m=64 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07   $ replica diode, 64x the diode at 64x its current: pk sits at the diode's voltage
R10 pk pg {400k*rfac}   $ filter R: small, so that the leakage into pg moves pg by under 1 mV at ss
C10 pg vdd {15.9p*cfac}   $ filter C to vdd (the header's Vsg tracks vdd); 3x the first 5.3 pF: R10's noise on pg (78 % of the header's at 1 MHz) falls as C10^2 above the pole, the header's L(1 MHz) 9 dB (docs/notes/vco-header-noise.md); R10 C10 = 6.4 us, 33 kHz at ff (R, C -15 %, -10 %); a metal capacitor: a MOS one's gate leakage would add to pg's through R10 (L3)
N12 pk byp pg vss nmos_slvt l=20n nfin=32 m=8 asej=2.333e-14 adej=2.333e-14 psej=9.18e-07 pdej=9.18e-07   $ bypass (byp high), NMOS half: 256 fins, its gate only ~0.3 V above pg
N11 pk bypb pg vdd pmos_slvt l=20n nfin=32 m=8 asej=2.333e-14 adej=2.333e-14 psej=9.18e-07 pdej=9.18e-07   $ bypass, PMOS half, the same size: its gate's rise cancels the NMOS gate's fall on pg when byp falls
N13 pu en vdd vdd pmos_rvt l=40n nfin=1 asej=7.29e-16 adej=3.645e-16 psej=8.1e-08 pdej=2.7e-08   $ en low: header gate to vdd; two small rvt devices in series leak 0.2 nA into pg at ss (one 4-fin device: 1.5 nA)
N9 pg en pu vdd pmos_rvt l=40n nfin=1 asej=3.645e-16 adej=7.29e-16 psej=2.7e-08 pdej=8.1e-08   $ en low: the stack's second device
N14 vr pg vdd vdd pmos_lvt l=40n nfin=4 m=360 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07   $ header, 360:1 of the diode; 2x length: flicker and mirror accuracy; its gate leakage is most of pg's
* --- en low: every node with a DC path at -40 C ---
N34 ibias en vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ holds the diode node high (bias block off)
N35 nb enb vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ holds the copy's diode low
N36 pv en vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ holds the V-I diode high
N37 nv enb vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ holds the bleed diode low
N25 vr enb vss vss nmos_lvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=2.7e-07 pdej=2.7e-07   $ grounds the ring supply: the ring stops
N50 a1r enb vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07   $ holds a1r low; 2 fins against the b-side's 1: the release's unequal kick starts the ring differentially
N51 b1r enb vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ holds b1r low
N52 a2r enb vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07   $ holds a2r low
N53 b2r enb vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ holds b2r low
N54 a3r enb vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07   $ holds a3r low
N55 b3r enb vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ holds b3r low
N56 a4 enb vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07   $ holds a4 low
N57 b4 enb vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ holds b4 low
* --- V-I, NMOS half: adds (vctrl - Vgs)/R20 x 10 into vr; conducts from the window's low end. The mirror
* is 10:1 (a 4-unit diode into the 40-unit header), not 40:1: its diode's and R20's noise reach vr
* 10 times, not 40 (review T5; docs/notes/vco-vi-mirror-noise.md) ---
N21 pv vctrl sv vss nmos_slvt l=40n nfin=24 m=4 asej=1.75e-14 adej=1.75e-14 psej=7.02e-07 pdej=7.02e-07   $ input, 4 x 24 fins: at the 10:1 mirror's 4x current its Vgs (the half's knee) stays where it was and its gm (~0.8 mS) stays large against 1/R20; gate only, no DC path from vctrl (both halves' gate leakage onto vctrl 17 pA at ss, 125 C, against 4 pA at 1 x 24 fins)
R20 sv sw {6.75k*rfac}   $ degeneration, a quarter of the 40:1 mirror's 27k: the half's gain 10/R20 is unchanged
N22 sw en vss vss nmos_lvt l=20n nfin=4 m=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07   $ en switch, 4x with R20 a quarter: still small against it
N33 sv en vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ en low: holds the source high (input off)
N20 pv pv vdd vdd pmos_lvt l=40n nfin=4 m=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07   $ V-I diode, 4 units of the header's device: the mirror is 10:1
N24 vr pv vdd vdd pmos_lvt l=40n nfin=4 m=40 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07   $ V-I header, 40 units: 10:1 of the diode
* --- V-I, PMOS half: bleeds (vdd - vctrl - Vsg)/R21 x 10 out of vr; conducts to the window's top; 10:1
* as the NMOS half ---
N26 nv vctrl sp vdd pmos_slvt l=40n nfin=24 m=4 asej=1.75e-14 adej=1.75e-14 psej=7.02e-07 pdej=7.02e-07   $ input, as the NMOS half's (4 x 24 fins)
R21 sq sp {6.75k*rfac}   $ degeneration, equal to R20: the halves' gains add evenly over the window
N27 sq enb vdd vdd pmos_lvt l=20n nfin=4 m=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07   $ en switch, 4x with R21 a quarter
N32 sp enb vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ en low: holds the source low (input off)
N28 nv nv vss vss nmos_lvt l=40n nfin=4 m=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07   $ bleed diode, 4 units: the bleed mirror is 10:1
N29 vr nv vss vss nmos_lvt l=40n nfin=4 m=40 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07   $ bleed, 40 units: 10:1 of the diode
* --- ring: a-path and b-path, twisted at the closure (inverting differentially) ---
Xs1 b4 a4 a1r b1r vr vdd vss vco_stage
Xs2 a1r b1r a2r b2r vr vdd vss vco_stage
Xs3 a2r b2r a3r b3r vr vdd vss vco_stage
Xs4 a3r b3r a4 b4 vr vdd vss vco_stage
Xb1 a1r l0 l1 l2 l3 vdd vss vco_bank
Xb2 b1r l0 l1 l2 l3 vdd vss vco_bank
Xb3 a2r l0 l1 l2 l3 vdd vss vco_bank
Xb4 b2r l0 l1 l2 l3 vdd vss vco_bank
Xb5 a3r l0 l1 l2 l3 vdd vss vco_bank
Xb6 b3r l0 l1 l2 l3 vdd vss vco_bank
Xb7 a4 l0 l1 l2 l3 vdd vss vco_bank
Xb8 b4 l0 l1 l2 l3 vdd vss vco_bank
* --- outputs: vdd-powered buffers; with en low the ring nodes are low and ckp = ckn = 0 ---
N40 o1a b4 vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07   $ first buffer: small load on the ring node
N41 o1a b4 vss vss nmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.35e-07 pdej=1.35e-07   $ strong pull-down lowers its threshold towards vr/2
N42 o1b a4 vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07   $ same on the other output
N43 o1b a4 vss vss nmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.35e-07 pdej=1.35e-07   $ same on the other output
N44 ckp o1b vdd vdd pmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07   $ output driver: div2's and outbuf's inputs and the crossing wire
N45 ckp o1b vss vss nmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07   $ output driver
N46 ckn o1a vdd vdd pmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07   $ output driver
N47 ckn o1a vss vss nmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07   $ output driver
* --- internal wiring load ---
Cw_enb enb vss {cwl*cfac}
Cw_bypb bypb vss {cwl*cfac}
Cw_l0b l0b vss {cwl*cfac}
Cw_l0 l0 vss {cwl*cfac}
Cw_l1b l1b vss {cwl*cfac}
Cw_l1 l1 vss {cwl*cfac}
Cw_l2b l2b vss {cwl*cfac}
Cw_l2 l2 vss {cwl*cfac}
Cw_l3b l3b vss {cwl*cfac}
Cw_l3 l3 vss {cwl*cfac}
Cw_nb nb vss {cwl*cfac}
Cw_pk pk vss {cwl*cfac}
Cw_pg pg vss {cwl*cfac}
Cw_pu pu vss {cwl*cfac}
Cw_vr vr vss {cwl*cfac}
Cw_pv pv vss {cwl*cfac}
Cw_sv sv vss {cwl*cfac}
Cw_sw sw vss {cwl*cfac}
Cw_nv nv vss {cwl*cfac}
Cw_sp sp vss {cwl*cfac}
Cw_sq sq vss {cwl*cfac}
Cw_o1a o1a vss {cwl*cfac}
Cw_o1b o1b vss {cwl*cfac}
.ends vco
