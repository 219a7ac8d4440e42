# vco-noise: the oscillator's free-running phase noise by source (the VCO part of random jitter)

What the random-jitter estimate takes from the oscillator (rannoch/phase_noise.hpp, Entry::Vco):
S_phi(f) of the free-running output phase, one-sided, 1 kHz to 1 GHz at 10 points a decade, for
three sources: `vco_ring` (the ring's own devices), `vco_bias_header` (the bias block, its replica,
the filter R10 C10 and the header N14) and `vco_vi_mirror` (the V-I stage: R20, R21, their input
devices, diodes and 40:1 mirrors into vr, review T5). The loop filter's own noise on vctrl is not
counted here. Code: tools/rbench/vco_noise.cpp (measure_vco_noise, called by the model bench at its
N = 16 operating point), meas/isf.cpp (the arithmetic, tests/unit/test_isf.cpp), the design-time
bench `rbench vco-noise` (tools/rbench/bench_vco_noise.cpp; `signoff sim signoff/rannoch.toml
vco-noise --corner C`). All of it an estimate from simulated sensitivities and .noise, schematic with
wire loads, no mismatch; never the jitter of a noiseless run.

## Method (each step's equation is in the code's comments)

- **ISF.** 24 charge kicks of 0.2 fC into ring node a2r in one transient (1 ps largest step, 208
  steps a cycle at 4.8 GHz), kick k at phase k s / 24 of the cycle (s = 11: each phase once), 2.458
  periods apart. Each kick's phase shift is read from the ring's 16 edge trains (8 nodes, rising and
  falling): one period and an offset a train fitted over the window before the kick and the window
  from 1.25 periods after it; the shift is the mean offset change. h(theta) = dphi / dq (rad/C);
  normalised, Gamma = h q_max with q_max = I_ring / (8 f), a node's charge a cycle from the supply.
- **Device noise.** Ring stage 2 frozen at 32 points of one unkicked cycle (its inputs, outputs,
  the next stage's outputs and vr held by sources at the transient's values), .noise of the current
  into a2r at each point, every device's part (white = total - 1/f; 1/f = BSIM-CMG's 1overf part).
  S_phi = 8 sum_dev [mean(h_d^2 S_w) + (mean(h_d sqrt(S_fl)))^2] / (2 pi f)^2: white through the
  rms of the effective ISF, flicker through its DC part; the 8 nodes are alike and independent.
- **The supply's share of the ring's noise.** A PMOS of the ring sits between vr and the node: its
  noise current leaves vr as it enters the node, so it moves the phase by (h - h_vr) i, not h i. vr
  is fed by current sources, so a charge into vr moves the phase: h_vr = 2 pi K_I for a slow
  current. The kicks show it: while a2r is high, its PMOS passes a kick's charge on to vr, and Gamma
  there sits at 0.4-0.5, next to 2 pi K_I q_max = 0.47 (tt). A design run with the kicks into vr
  itself (RANNOCH_VCO_NOISE_KICK_NODE=vr, tt, band 2, vctrl 0.43 V, 2026-12-21) gave vr's ISF rms
  0.4599 and mean 0.4598 against 2 pi K_I q_max = 0.4682: vr's ISF is flat over the cycle to 2 % and
  its DC value is the sensitivity run's within 1.8 %; the PMOS devices use h - 2 pi K_I. Counted
  through h alone, the ring's noise came out at -89.2 dBc/Hz at 1 MHz (tt, band 2, 0.43 V, the
  design runs below); with the return, the bench's point (tt, band 1, 0.334 V) gives -93.4.
- **Header and mirror.** K_I = df / dI of a current into vr: +-10 uA steps in a transient (3 ps
  largest step), K_I = (f+ - f-) / 20 uA. The noise current into vr from each device with vr held
  (.noise of the vco with the bias block, byp low so the filter is in, vctrl from an ideal source),
  summed over the header's devices and over the V-I's; S_phi = K_I^2 S_i / f^2.

## Checks (design-time runs, 2026-12-21, tt, band 2, vctrl 0.43 V, f 4.806 GHz)

- Linearity: kicks of 0.1 fC and 0.2 fC: gamma_rms 0.39518 / 0.39454, gamma_dc 0.23133 / 0.23089,
  L(1 MHz) of the ring -89.135 / -89.152 dBc/Hz (before the vr return was counted): within 0.2 %.
  The largest shift at 0.2 fC is 0.0036 rad (0.12 ps).
- Settling: each kick's shift read from 1.0, 1.25, 1.5, 2.0 and 2.5 periods after it (the same run
  read again) agreed within 1e-5 rad, except the first kick while the period still drifted after
  the start (hence the 12 ns start then; 40 ns since C10 went to 15.9 pF, docs/notes/vco-header-noise.md).
- Sensitivity: the mean of f at +-10 uA lies 45 ppm (tt) from f0 against a step of about 3000 ppm.

## Figures and budgets

Figures by corner: runs/vco-noise.txt (the bench's printout, commit, wall and core time). The
budgets (architecture: vco 2.5 ps, bias->vco header 1.0, V-I mirror 1.0, RSS 3.9 of 5 ps) apply to
the locked loop; the bench's `rj_hp8m_*` figures pass each source through x^4 / (1 + x^4), x = f /
8 MHz, a rough stand-in for a type-II loop's |1/(1+G)|^2 without peaking, to judge a source against
its budget. The model's noise transfer gives the row's figure.

With the V-I mirrors at 10:1 (commit b5c5d70, docs/notes/vco-vi-mirror-noise.md):

| corner | band, vctrl | f (GHz) | gamma_rms, gamma_dc | L(1 MHz) ring / header / V-I (dBc/Hz) | rj_hp8m ring / header / V-I / sum (ps) |
|---|---|---|---|---|---|
| tt | 1, 0.334 V | 4.807 | 0.395, 0.237 | -93.5 / -72.2 / -87.1 | 0.35 / 0.63 / 0.71 / 1.02 |
| ss | 1, 0.355 V | 4.804 | 0.383, 0.207 | -93.3 / -78.2 / -90.9 | 0.36 / 0.36 / 0.46 / 0.69 |
| ff | 1, 0.326 V | 4.807 | 0.408, 0.255 | -93.6 / -68.0 / -85.2 | 0.35 / 0.96 / 0.89 / 1.36 |

(schematic, bench vco-noise, runs/vco-noise.txt; measure_vco_noise took 134 / 127 / 157 core seconds
at tt / ss / ff, with other runs on the machine.) Free-running jitter 10 kHz-150 MHz (no loop), ring
/ header / V-I: tt 14.6 / 1619 / 50.3 ps, ss 17.9 / 1057 / 34.1 ps, ff 12.7 / 1968 / 59.2 ps (the
header's flicker from the bias block dominates the free-running figure; the loop removes it).

Before the change (mirrors 40:1, commit 11a2766):

| corner | band, vctrl | f (GHz) | gamma_rms, gamma_dc | L(1 MHz) ring / header / V-I (dBc/Hz) | rj_hp8m ring / header / V-I / sum (ps) |
|---|---|---|---|---|---|
| tt | 1, 0.334 V | 4.808 | 0.397, 0.236 | -93.4 / -72.2 / -81.3 | 0.36 / 0.63 / 1.39 / 1.57 |
| ss | 1, 0.355 V | 4.804 | 0.382, 0.204 | -93.2 / -78.2 / -85.1 | 0.36 / 0.36 / 0.90 / 1.03 |
| ff | 1, 0.326 V | 4.810 | 0.407, 0.254 | -93.4 / -68.0 / -79.4 | 0.36 / 0.96 / 1.74 / 2.02 |

**The V-I mirror was over its 1.0 ps budget** at 40:1 by the rough figure at tt (1.39 ps) and ff
(1.74 ps), and the mirrors went to 10:1 (docs/notes/vco-vi-mirror-noise.md): 0.71 / 0.46 / 0.89 ps
now. The ring is well under its 2.5 ps; the header is at 0.96 ps of its 1.0 at ff, the closest to
its budget: its noise at 1-10 MHz is the filter resistor R10's (400 kOhm, the filter's pole near
75 kHz leaves it 13 times down at 1 MHz) and the header device N14's own. The model bench's estimate
then put the header at 2.02 ps at tt, twice its budget, and C10 went from 5.3 to 15.9 pF
(docs/notes/vco-header-noise.md): the header's L(1 MHz) -81.4 / -87.1 / -77.2 dBc/Hz, rj_hp8m 0.39 /
0.26 / 0.51 ps at tt / ss / ff (runs/vco-noise.txt, section "C10 15.9 pF").
