# vco: the redesign with junction areas (one oscillator, spice/vco.sp)

**Why.** With the junction rule the first cut ran 38 % slow at tt and its top band reached 3.7 GHz
(`docs/notes/junction-areas.md`); at ss its bands left a gap and overlapped by 4–22 %
(`vco-ss-tuning.md`); at ff no deck found its operating point (`vco-op-sparse.md`); its bias filter
stepped by up to 30 mV when `byp` fell (review L3, `vco-pg-leak-ss.md`); and its 307 transistors
(a 15-line thermometer decoder and 128 band capacitors) made every bench that holds it slow. The
second cut (`spice/next/vco.sp`, removed) fixed part of ss and the start-up but kept the rest.

**What it is now** (125 transistors; each device's reason is on its line in `spice/vco.sp`):
- Ring: four pseudo-differential stages, 192-fin slvt inverters at l = 40 nm (flicker), a latch of a
  quarter of that, supplied from vr; vr sits at 0.40–0.46 V, so the header keeps 0.2 V and more.
- Band bank: four binary units per ring node (20, 40, 80, 160 fins, pmos_slvt, l = 200 nm), gate on
  the node, source and drain on the band line; bit k drives line k through two inverters sized to the
  line (`vco-band-line-settling.md`). The junctions sit on the static lines, so they load no ring
  node. A plain 44 fF capacitor per node sets the top band. The binary code gives steps that shrink
  towards the slow bands (tt 7.7 % … 3.7 %); the fast bands, with the largest steps, are the ones
  used at ff, where the gain is highest.
- V-I: two degenerated halves on vctrl, an NMOS one adding current into vr and a PMOS one bleeding
  it out, each mirrored 40:1; their knees lie at opposite ends of the window, so the sum tunes evenly
  over it (Kvco/f within ±4 % over the ratios at each corner). Gain 1/R: `vco-kvco-corners.md`.
- Filtered bias: the 5 µA into a diode, a unit copy, a 64× replica node pk as the filter's input,
  R10 = 400 kΩ, C10 = 5.3 pF to vdd (98 kHz at ff), the header's gate on pg; `byp` shorts R10 with a
  transmission gate. `vco-bias-filter.md`.
- en low: every node held at a rail (`vco-op-ff.md`); the ring starts from that state by itself.
- Outputs: two inverters per side from vdd; ckp follows a4.

**Figures** (osc bench, schematic, commit 4d39e25, `runs/osc-ci.txt`):

| corner | slowest band at 0.2 V | fastest band at vdd − 0.2 V | least overlap | Kvco at 4.8 GHz | power at 4.8 GHz |
|---|---|---|---|---|---|
| tt | 2.25 GHz | 5.99 GHz | 60.5 % | 3.34 GHz/V | 1.83 mW |
| ss | 2.63 GHz | 5.29 GHz | 46.2 % | 2.00 GHz/V | 1.90 mW |
| ff | 1.78 GHz | 6.79 GHz | 61.6 % | 4.71 GHz/V | 1.87 mW |

Each ratio's frequency (3.0, 3.6, 4.2, 4.8 GHz) lies in a band with vctrl 44–112 mV inside vwin's
window (0.25 V … vdd − 0.25 V) at every corner; no band leaves a gap at any corner.

**The osc bench** (`tools/rbench/bench_osc.cpp`, `vco_table.cpp`, `benches/osc.sp`): one transient
a corner. The bias block is on from the start; the vco's en rises at 0.5 ns; byp stays high, so pg
is the replica's voltage as in the band search (the step when byp falls is measured apart:
`measure_vco_bias_settling`). From 15 ns vctrl takes four levels from 0.192 V to vdd − 0.192 V
through 100 Ω into the filter, and at each level the bands step in Gray-code order (one line moves
a step). Each window waits 0.15 ns (0.25 ns when line 2 or 3 moves, 0.6 ns more after a vctrl step)
and then holds 1.2 periods of the band's slowest expected f; f comes from every full period of the
ring's a-side nodes, rising and falling (eight phases a period, so 1.125 periods always hold one).
The loads are div2 on ckp and outbuf on ckp and ckn; they are powered up from 0 V in the first ns,
as neither has an operating point of its own at −40 C. outbuf is about 60 % of the run's time (a
design-time comparison at tt, 45 ns with and without it: 133 s and 54 s; f moved by 6.5e-5). Wall
time: 163 / 160 / 201 s at tt / ss / ff (`runs/osc-times.txt`), against 6 minutes.
Since commit c8f508e a probe run comes first: it measures when pg has settled and bands 0 and 15 at
the slow end, the sweep starts once pg has settled and each band's window is sized from the probe
in place of the fixed 15 ns and the slowest f expected at ff (docs/notes/vco-bench-start-ss-cold.md,
docs/notes/vco-bench-windows-ff-rc-high.md).

**Not done or open.** A deck that starts with the vco's en high finds no operating point at ff
(`vco-op-ff.md`). Phase noise is not simulated here (the model's estimate). The crossings (ss cold,
ff hot at low supply) are not run. A ratiometric V-I and geometric band steps were not built.
