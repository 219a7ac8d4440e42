* vco: four-stage pseudo-differential ring, lightly current-starved from the top, with a
* 15-unit graded MOS-capacitor band bank on every ring node and a V-I control input.
* Ring current = header (ibias mirrored up 400:1, its gate pg filtered below 100 kHz) - bleed (a PMOS
* pair steers a 4-unit tail, also from pg, between vctrl and an internal vdd/2; the vctrl side's share,
* mirrored 36:1, is bled from the ring supply). Header and bleed both scale with the bias unit, so the
* unit's spread does not move Kvco/f; the window's centre follows vdd/2.
* band[3:0] binary, decoded to thermometer lines t1..t15 (unit k on when code >= k); code 0 fastest.
* en low: header gate pulled to vdd (tail and bleed follow), ring supply grounded, divider off,
* ckp = ckn = 0. byp high: a 40x replica of the diode drives pg (start-up from 0 V in a few ns).
* SECOND CUT, NOT IN THE LOOP: spice/vco.sp (the first cut) is the block that signoff and the loop
* bench use; this file is the next candidate, kept beside it until it has passed the loop bench.
* Figures: design-time tuning decks (uic start from 0 V, byp high 14-16 ns, bias block driving ibias;
* schematic, tt / ss / ff; the decks were generated for the purpose and are not kept), summarised in
* docs/notes/vco-ss-tuning.md. Decks need a kick (.ic on a1r/b1r),
* `.options klu rshunt=1e9` and a max step of 1 ps (2 ps stops at source breakpoints and at ff).
* Known open: ss is headroom-bound (vr 0.52-0.56 V at vdd = 0.665 V: the header runs near triode and
* takes back about half of the bleed's swing), so per-band span and overlap stay below target there
* (docs/notes/vco-ss-tuning.md); Kvco/f is not flat over the window (pair saturates near vctrl = 0.2 V).

* --- helpers (vdd powered static CMOS) ---
.subckt vco_inv a y vdd vss
N1 y a vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07   $ logic drive for a cap-bank line or a buffer
N2 y a vss vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07   $ matches the PMOS (ASAP7 p/n near equal per fin)
.ends vco_inv
.subckt vco_nand2 a b y vdd vss
N1 y a vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07   $ parallel pull-up, one per input
N2 y b vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07   $ parallel pull-up
N3 y a x vss nmos_rvt l=20n nfin=3 asej=1.093e-15 adej=2.187e-15 psej=2.7e-08 pdej=1.35e-07   $ series pull-down, 1.5x for the stack
N4 x b vss vss nmos_rvt l=20n nfin=3 asej=2.187e-15 adej=1.093e-15 psej=1.35e-07 pdej=2.7e-08   $ series pull-down
Cx x vss {cwl*cfac}
.ends vco_nand2
.subckt vco_nor2 a b y vdd vss
N1 x a vdd vdd pmos_rvt l=20n nfin=3 asej=2.187e-15 adej=1.093e-15 psej=1.35e-07 pdej=2.7e-08   $ series pull-up, 1.5x for the stack
N2 y b x vdd pmos_rvt l=20n nfin=3 asej=1.093e-15 adej=2.187e-15 psej=2.7e-08 pdej=1.35e-07   $ series pull-up
N3 y a vss vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07   $ parallel pull-down
N4 y b vss vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07   $ parallel pull-down
Cx x vss {cwl*cfac}
.ends vco_nor2
* y = !(a | (b & c))
.subckt vco_aoi21 a b c y vdd vss
N1 x a vdd vdd pmos_rvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.35e-07 pdej=1.35e-07   $ pull-up: a in series with (b || c), 1.5x for the stack
N2 y b x vdd pmos_rvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.35e-07 pdej=1.35e-07   $ pull-up branch b
N3 y c x vdd pmos_rvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.35e-07 pdej=1.35e-07   $ pull-up branch c
N4 y a vss vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07   $ pull-down a alone
N5 y b z vss nmos_rvt l=20n nfin=3 asej=1.093e-15 adej=2.187e-15 psej=2.7e-08 pdej=1.35e-07   $ pull-down b & c in series, 1.5x for the stack
N6 z c vss vss nmos_rvt l=20n nfin=3 asej=2.187e-15 adej=1.093e-15 psej=1.35e-07 pdej=2.7e-08   $ pull-down
Cx x vss {cwl*cfac}
Cz z vss {cwl*cfac}
.ends vco_aoi21

* one ring stage: two starved inverters (supply vr) and a cross-coupled latch pair between outputs
.subckt vco_stage ia ib oa ob vr vdd vss
N1 oa ia vr vdd pmos_slvt l=40n nfin=6 m=16 asej=4.374e-15 adej=4.374e-15 psej=2.16e-07 pdej=2.16e-07   $ ring pull-up: 2x length for flicker; slvt for speed from the starved supply
N2 oa ia vss vss nmos_slvt l=40n nfin=6 m=16 asej=4.374e-15 adej=4.374e-15 psej=2.16e-07 pdej=2.16e-07   $ ring pull-down, same strength as the pull-up (symmetric edges)
N3 ob ib vr vdd pmos_slvt l=40n nfin=6 m=16 asej=4.374e-15 adej=4.374e-15 psej=2.16e-07 pdej=2.16e-07   $ other half, identical
N4 ob ib vss vss nmos_slvt l=40n nfin=6 m=16 asej=4.374e-15 adej=4.374e-15 psej=2.16e-07 pdej=2.16e-07   $ other half, identical
N5 oa ob vr vdd pmos_slvt l=40n nfin=4 m=8 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07   $ latch: about half the ring inverter, keeps oa/ob complementary
N6 oa ob vss vss nmos_slvt l=40n nfin=4 m=8 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07   $ latch pull-down
N7 ob oa vr vdd pmos_slvt l=40n nfin=4 m=8 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07   $ latch, other side
N8 ob oa vss vss nmos_slvt l=40n nfin=4 m=8 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07   $ latch, other side
.ends vco_stage

* band bank on one ring node: NMOS capacitors, gate on line k, source and drain on the node.
* line at vdd (unit on): channel inverted over the node's whole swing (Vgs = vdd - v(node) >= 0.2 V),
* so the unit's capacitance barely moves with the ring's supply; line at 0: overlap only.
* slvt, l=100n: large on/off ratio per fin (~0.2 / 0.023 fF, tt). Unit sizes graded so each
* code step lowers f by ~7.5 %.
.subckt vco_bank n l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 l11 l12 l13 l14 l15 vdd vss
N1 n l1 n vss nmos_slvt l=100n nfin=1 m=26 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ unit 1
N2 n l2 n vss nmos_slvt l=100n nfin=1 m=28 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ unit 2
N3 n l3 n vss nmos_slvt l=100n nfin=1 m=31 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ unit 3
N4 n l4 n vss nmos_slvt l=100n nfin=1 m=33 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ unit 4
N5 n l5 n vss nmos_slvt l=100n nfin=1 m=35 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ unit 5
N6 n l6 n vss nmos_slvt l=100n nfin=1 m=38 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ unit 6
N7 n l7 n vss nmos_slvt l=100n nfin=1 m=41 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ unit 7
N8 n l8 n vss nmos_slvt l=100n nfin=1 m=44 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ unit 8
N9 n l9 n vss nmos_slvt l=100n nfin=1 m=47 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ unit 9
N10 n l10 n vss nmos_slvt l=100n nfin=1 m=51 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ unit 10
N11 n l11 n vss nmos_slvt l=100n nfin=1 m=55 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ unit 11
N12 n l12 n vss nmos_slvt l=100n nfin=1 m=59 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ unit 12
N13 n l13 n vss nmos_slvt l=100n nfin=1 m=63 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ unit 13
N14 n l14 n vss nmos_slvt l=100n nfin=1 m=68 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ unit 14
N15 n l15 n vss nmos_slvt l=100n nfin=1 m=73 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ unit 15
N16 n vdd n vss nmos_slvt l=100n nfin=1 m=105 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08   $ fixed base capacitance (sets the top band)
.ends vco_bank

.subckt vco vctrl band0 band1 band2 band3 ibias en byp ckp ckn vdd vss
* --- control inverters ---
Xien en enb vdd vss vco_inv        $ enb for the ring-supply clamp and bias pull-ups
Xibp byp bypb vdd vss vco_inv      $ complement of byp for the replica's sink switch
* --- fixed bias: ibias (5 uA sunk by the bias block) into a PMOS diode, filtered, mirrored up ---
N10 ibias ibias vdd vdd pmos_lvt l=40n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07   $ diode, 5 uA; 4 fins (was 2): half the density, the header loses 10 % (was 14 %) from Vsd 0.245 to 0.155 V at ss; 2x length for flicker
R10 ibias pg {2.5e+06*rfac}   $ filter R: with C10 and the header gate, corner below 100 kHz at ff
C10 pg vdd {1e-12*cfac}   $ filter C to vdd, so the header's Vsg tracks vdd
* start-up (byp high): a zero-volt start leaves pg at vdd (C10 to vdd), and the 5 uA diode alone would
* take ~60 ns to pull 1 pF down. A 40x replica of the diode (N19, fed 40 units by N18) drives pg through
* N11: slews at 200 uA and settles with 40x the diode's gm. No DC current through N11, so pg = the
* replica's Vsg; N11 is an NMOS alone: off, its gate sits 0.35 V below pg and leaks nothing into R10.
N15 nb ibias vdd vdd pmos_lvt l=40n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07   $ unit copy of the bias current (same device as the diode)
N16 nb nb vss vss nmos_lvt l=40n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07   $ its NMOS diode
N17 nb bypb vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07   $ byp low: replica sink off (takes the unit's 5 uA)
N18 pk nb vss vss nmos_lvt l=40n nfin=2 m=40 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07   $ replica sink, 40 units
N19 pk pk vdd vdd pmos_lvt l=40n nfin=4 m=40 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07   $ replica diode, 40x the diode N10: same Vsg at 40 units
N11 pk byp pg vss nmos_slvt l=20n nfin=32 m=4 asej=2.333e-14 adej=2.333e-14 psej=9.18e-07 pdej=9.18e-07   $ bypass switch: its gate is only ~0.3 V above pg; 128 fins let pg settle to 2 mV within ~5 ns of the unit current appearing (32 fins: ~6 ns, ss)
N13 pg en vdd vdd pmos_rvt l=40n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07   $ en low: header gate to vdd. rvt, 2x length: its off-leakage into R10 lifted pg by 30 mV at ss (lvt, l=20n)
N14 vr pg vdd vdd pmos_lvt l=40n nfin=4 m=400 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07   $ header, 400:1 of the diode (2x length: flicker, mirror accuracy); 480:1 pushed vr to 0.57 V at ss (header in triode)
* --- V-I, ratiometric to the bias unit: a PMOS pair steers a tail mirrored from the filtered pg
* between vctrl and vref = vdd/2 (divider inside the block); the vctrl side's share, mirrored up,
* is bled from vr. Low vctrl: the vctrl side takes the tail, most bleed, ring slow; high vctrl: the
* reference side takes it, no bleed, ring fast. Header and bleed both scale with the bias unit and
* share its filter, so Kvco/f does not follow the unit's spread.
R20 vdd vref {300e3*rfac}   $ divider top: 1.2 uA, vref = vdd/2 whatever rfac
R21 vref vrb {300e3*rfac}   $ divider bottom, same R
N20 vrb en vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07   $ en low: divider off (small against 300 kOhm)
C20 vref vdd {100e-15*cfac}   $ split decoupling: vref follows vdd/2 on a supply step; 150 kOhm x 0.2 pF
C21 vref vss {100e-15*cfac}   $ filters the divider's noise above ~5 MHz
N21 ts pg vdd vdd pmos_lvt l=40n nfin=4 m=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07   $ tail: 4 units of the header's device, filtered gate
N22 dd vctrl ts vdd pmos_slvt l=40n nfin=2 m=16 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07   $ pair, vctrl side: wide (low overdrive) so the tail steers over the window; slvt for headroom at vctrl = vdd - 0.2
N23 vss vref ts vdd pmos_slvt l=40n nfin=2 m=16 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07   $ pair, reference side, same device; its current goes to ground
N24 dd dd vss vss nmos_lvt l=40n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07   $ bleed diode: 1 unit, 2x length for flicker and mirror accuracy
N26 vr dd vss vss nmos_lvt l=40n nfin=2 m=36 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07   $ bleed: 36 x the vctrl side's current (tail 4 units: up to 0.36 of the header); 44 gave 0.95 f/V at tt
N25 vr enb vss vss nmos_lvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=2.7e-07 pdej=2.7e-07   $ en low: ring supply to ground, ring stops
* --- band decoder: tK = (code >= K); line lK = tK (line high = unit on) ---
Xd1 band3 band2 a1n vdd vss vco_nor2   $ a1 = b3|b2
Xd2 a1n a1 vdd vss vco_inv
Xd3 band3 band2 a3n vdd vss vco_nand2  $ a3 = b3&b2
Xd4 a3n a3 vdd vss vco_inv
Xd5 a1 band1 s1n vdd vss vco_nor2      $ s1 = T3(1) = a1|b1
Xd6 s1n s1 vdd vss vco_inv
Xd7 band3 a1 band1 s3n vdd vss vco_aoi21  $ s3 = b3|(a1&b1)
Xd8 s3n s3 vdd vss vco_inv
Xd9 a3 band3 band1 s5n vdd vss vco_aoi21  $ s5 = a3|(b3&b1)
Xd10 s5n s5 vdd vss vco_inv
Xd11 a3 band1 s7n vdd vss vco_nand2    $ s7 = a3&b1
Xd12 s7n s7 vdd vss vco_inv
Xd13 band3 b3n vdd vss vco_inv       $ b3 complement for line 8
Xl1 s1 band0 t1n vdd vss vco_nor2      $ t1 = s1|b0
Xl3 a1 s1 band0 t3n vdd vss vco_aoi21  $ t3 = a1|(s1&b0)
Xl5 s3 a1 band0 t5n vdd vss vco_aoi21  $ t5 = s3|(a1&b0)
Xl7 band3 s3 band0 t7n vdd vss vco_aoi21  $ t7 = b3|(s3&b0)
Xl9 s5 band3 band0 t9n vdd vss vco_aoi21  $ t9 = s5|(b3&b0)
Xl11 a3 s5 band0 t11n vdd vss vco_aoi21  $ t11 = a3|(s5&b0)
Xl13 s7 a3 band0 t13n vdd vss vco_aoi21  $ t13 = s7|(a3&b0)
Xl15 s7 band0 t15n vdd vss vco_nand2   $ t15 = s7&b0
* line drivers: lK = tK, each from tK's complement (even K: t2 = s1, t4 = a1, t6 = s3, t8 = b3,
* t10 = s5, t12 = a3, t14 = s7)
Xld1 t1n l1 vdd vss vco_inv
Xld2 s1n l2 vdd vss vco_inv
Xld3 t3n l3 vdd vss vco_inv
Xld4 a1n l4 vdd vss vco_inv
Xld5 t5n l5 vdd vss vco_inv
Xld6 s3n l6 vdd vss vco_inv
Xld7 t7n l7 vdd vss vco_inv
Xld8 b3n l8 vdd vss vco_inv
Xld9 t9n l9 vdd vss vco_inv
Xld10 s5n l10 vdd vss vco_inv
Xld11 t11n l11 vdd vss vco_inv
Xld12 a3n l12 vdd vss vco_inv
Xld13 t13n l13 vdd vss vco_inv
Xld14 s7n l14 vdd vss vco_inv
Xld15 t15n l15 vdd vss vco_inv
* --- ring: a-path and b-path, twisted at the closure (inverting differentially) ---
Xs1 b4 a4 a1r b1r vr vdd vss vco_stage
Xs2 a1r b1r a2r b2r vr vdd vss vco_stage
Xs3 a2r b2r a3r b3r vr vdd vss vco_stage
Xs4 a3r b3r a4 b4 vr vdd vss vco_stage
Xb_a1r a1r l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 l11 l12 l13 l14 l15 vdd vss vco_bank
Xb_b1r b1r l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 l11 l12 l13 l14 l15 vdd vss vco_bank
Xb_a2r a2r l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 l11 l12 l13 l14 l15 vdd vss vco_bank
Xb_b2r b2r l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 l11 l12 l13 l14 l15 vdd vss vco_bank
Xb_a3r a3r l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 l11 l12 l13 l14 l15 vdd vss vco_bank
Xb_b3r b3r l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 l11 l12 l13 l14 l15 vdd vss vco_bank
Xb_a4 a4 l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 l11 l12 l13 l14 l15 vdd vss vco_bank
Xb_b4 b4 l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 l11 l12 l13 l14 l15 vdd vss vco_bank
* --- output buffers: vdd-powered, gated by en (en low: ckp = ckn = 0) ---
N30 o1a b4 vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07   $ first buffer: small load on the ring node
N31 o1a b4 vss vss nmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.35e-07 pdej=1.35e-07   $ strong pull-down lowers the threshold toward vr/2
N32 o1b a4 vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07   $ same on the other output
N33 o1b a4 vss vss nmos_lvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.35e-07 pdej=1.35e-07   $ same on the other output
Xo2a o1a en o2a vdd vss vco_nand2   $ en gate
Xo2b o1b en o2b vdd vss vco_nand2   $ en gate
N34 ckp o2a vdd vdd pmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07   $ output driver: TSPC input + wire, ~2.5 fF
N35 ckp o2a vss vss nmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07   $ output driver
N36 ckn o2b vdd vdd pmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07   $ output driver
N37 ckn o2b vss vss nmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07   $ output driver
* --- internal wiring load ---
Cw_enb enb vss {cwl*cfac}
Cw_bypb bypb vss {cwl*cfac}
Cw_pg pg vss {cwl*cfac}
Cw_nb nb vss {cwl*cfac}
Cw_pk pk vss {cwl*cfac}
Cw_vr vr vss {cwl*cfac}
Cw_vrb vrb vss {cwl*cfac}
Cw_vref vref vss {cwl*cfac}
Cw_ts ts vss {cwl*cfac}
Cw_dd dd vss {cwl*cfac}
Cw_a1n a1n vss {cwl*cfac}
Cw_a1 a1 vss {cwl*cfac}
Cw_a3n a3n vss {cwl*cfac}
Cw_a3 a3 vss {cwl*cfac}
Cw_s1n s1n vss {cwl*cfac}
Cw_s1 s1 vss {cwl*cfac}
Cw_s3n s3n vss {cwl*cfac}
Cw_s3 s3 vss {cwl*cfac}
Cw_s5n s5n vss {cwl*cfac}
Cw_s5 s5 vss {cwl*cfac}
Cw_s7n s7n vss {cwl*cfac}
Cw_s7 s7 vss {cwl*cfac}
Cw_b3n b3n vss {cwl*cfac}
Cw_t1n t1n vss {cwl*cfac}
Cw_t3n t3n vss {cwl*cfac}
Cw_t5n t5n vss {cwl*cfac}
Cw_t7n t7n vss {cwl*cfac}
Cw_t9n t9n vss {cwl*cfac}
Cw_t11n t11n vss {cwl*cfac}
Cw_t13n t13n vss {cwl*cfac}
Cw_t15n t15n vss {cwl*cfac}
Cw_l1 l1 vss {cwl*cfac}
Cw_l2 l2 vss {cwl*cfac}
Cw_l3 l3 vss {cwl*cfac}
Cw_l4 l4 vss {cwl*cfac}
Cw_l5 l5 vss {cwl*cfac}
Cw_l6 l6 vss {cwl*cfac}
Cw_l7 l7 vss {cwl*cfac}
Cw_l8 l8 vss {cwl*cfac}
Cw_l9 l9 vss {cwl*cfac}
Cw_l10 l10 vss {cwl*cfac}
Cw_l11 l11 vss {cwl*cfac}
Cw_l12 l12 vss {cwl*cfac}
Cw_l13 l13 vss {cwl*cfac}
Cw_l14 l14 vss {cwl*cfac}
Cw_l15 l15 vss {cwl*cfac}
Cw_a1r a1r vss {cwl*cfac}
Cw_b1r b1r vss {cwl*cfac}
Cw_a2r a2r vss {cwl*cfac}
Cw_b2r b2r vss {cwl*cfac}
Cw_a3r a3r vss {cwl*cfac}
Cw_b3r b3r vss {cwl*cfac}
Cw_a4 a4 vss {cwl*cfac}
Cw_b4 b4 vss {cwl*cfac}
Cw_o1a o1a vss {cwl*cfac}
Cw_o1b o1b vss {cwl*cfac}
Cw_o2a o2a vss {cwl*cfac}
Cw_o2b o2b vss {cwl*cfac}
.ends vco
