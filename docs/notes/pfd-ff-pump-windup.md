# pfdcp at ff: the wrong sign at +12 ps came from the pump's sinks, wound up by the fb-leading sweep (fixed: Cd from dump to park)

**Run (before).** `signoff sim signoff/rannoch.toml pfdcp --corner ff` on a plain copy of the branch at
commit eeeaa57 (spice/pfd.sp and spice/cp.sp as on main then), one ngspice thread, RANNOCH_JOBS=1,
schematic: ngspice 22.7 s (calibration) + 831.1 s (run). sign_range_ps 11.863, sign_wrong 1,
sign_first_wrong_ps +12.097 (CI run 2 printed the same point as +11.9 ps), dead_zone_ps 0.862,
both_pulse_phi_max_ps 12.12, i_up_ua 13.10, i_dn_ua 21.42, vctrl 0.225-0.385 V. Per-cycle lines of
its command.log (charge q, up and dn high times):

| cycle | phi (ps) | q (fC) | up (ps) | dn (ps) | where |
|---|---|---|---|---|---|
| 60 | +12.120 | +0.158 | 34.75 | 18.85 | at rest, before the sweeps |
| 134 | +12.096 | **-0.025** | 35.01 | 18.99 | right after the fb-leading sweep (judged: wrong) |

**Cause.** The PFD's pulses at the two +12 ps points are the same within 0.3 ps (up - dn 15.9 and
16.0 ps): the sign comes from the pump, not from the PFD's pulse widths. Along the fb-leading sweep
(dn high for 1.66 to 3.33 ns of each cycle, up never) the pump's sink current, q over dn's high
time, grew from 17.5 uA (-1678 ps) to 27.6 (-3210 ps), 53.5 (-3234 ps), 100 (-3276 ps) and 133.5 uA
(-3314 ps) at code 6 (15 uA), while the source current along the fb-lagging sweep stayed at 13.4 uA.
So the dn current in the reset pulse of the next +12 ps error still carried part of that wind-up,
and 19 ps of it outweighed 35 ps of up. spice/cp.sp parks the idle side on a follower while one side
alone drives vctrl and freezes the servo's sensor (dump) then, but fed vctrl itself to the servo's
other input: with vctrl held only through the filter's preset switches, a dn pulse of most of a
period pulls vctrl down (to 0.225 V here), the servo reads dump (frozen near 0.35 V) above it and
raises the sinks' gate for as long as the sweep lasts. This is the likely cause that
docs/notes/cp-servo-windup.md left open; the figures above show it at ff.

**Tried first (not taken): a held reference.** The servo's reference is held too: a transmission gate (2 fins a half) opens
while pk (one side alone on vctrl) and Chs (2 pF, equal to the sensor's Cd) holds the reference, so
that dump and its reference freeze together. The gate takes the reference from park (the
follower's copy of vctrl, idle while pk is low), not from vctrl.

- First with the gate on vctrl itself (commit 3209d45): `signoff sim ... pfdcp --corner tt` on a
  copy: the sweeps no longer wound the pump (sink current 18.0 uA at -3314 ps), but every small
  error right after a one-sided stretch took a large charge, of the wrong sign at three judged
  points (-11.95 ps: +0.413 fC; -11.95 ps after the fb-lagging sweep: +1.167 fC; +12.10 ps after
  the fb-leading sweep: -1.645 fC; 0 ps points up to +0.61 fC): Chs, held at the old vctrl,
  traded its charge with vctrl each time pk opened. The ff run of that cut was stopped.
- With the gate on park (commit e460649), tt: row pfd_range met (3313.57 ps, 80 errors tested,
  none of the wrong sign), dead zone 0 ps (grid 0.466 ps, smallest slope 0.169), i_up 14.47 uA,
  i_dn 14.99 uA (CI run 2 at tt: 14.5 against 21.7 uA), plateaus 14.46 / 14.71 uA, reset pulse
  24.5 ps, no lagging pulse outside the dead zone, both outputs pulse up to 50.2 ps, vctrl
  0.327-0.374 V (cal 23.4 s, run 749.4 s of ngspice). The judged points after the sweeps:
  -11.995 ps -0.092 fC (at rest -0.158), +12.142 ps +0.156 fC (at rest +0.193).

- ss (same commit, signoff sim): pfd_range met (3313.6 ps, none wrong), dead zone 0 ps (grid
  0.464 ps), i_up 17.94 uA, i_dn 18.70 uA, reset pulse 34.5 ps, vctrl 0.292-0.372 V (cal 26.0 s,
  run 801.1 s).
- ff (same commit): under `signoff sim` the run at the bench's coarse step stopped with ngspice's
  "timestep too small" at 367.7 ns (trouble reported at node i0, the pump code's tie; the first
  cycle of the fb-leading far sweep), the bench rendered the run again at 1.7 ps throughout, and
  signoff stopped it at its 25-minute limit: no figure. `rbench dev bench:pfdcp ff` on the same
  copy (no time limit) gave the same stop (657.5 s) and then, at 1.7 ps, pfd_range 3313.8 ps (80
  tested, none wrong), dead zone 0.41 ps (grid 0.464 ps), i_up 13.37 uA, i_dn 13.71 uA, reset
  pulse 18.1 ps, both outputs pulse up to 12.06 ps (the grid's last point before 50 ps), vctrl
  0.354-0.385 V; the +12.06 ps point after the fb-leading sweep +0.142 fC (before: -0.025 fC);
  ngspice 1052.7 s for the retry, 1733.5 s in all.
- Which change stops the solver: the run's deck with the coarse step, cut at 372 ns, and the cells
  of the same commit but spice/cp.sp as at eeeaa57 (the mended PFD kept) ran through 367.7 ns
  (ngspice 569 s, design-time, run folder): the stop comes with the held reference. Not found yet
  why, nor a variant of the hold that runs through; until then pfdcp at ff does not finish inside
  signoff's 25 minutes (open).

**Loop bench at ff** (`signoff sim signoff/rannoch.toml loop --corner ff` on the copy of commit
e460649, RANNOCH_JOBS=1, schematic, 1328 s of ngspice, about 26 minutes): model_agreement met,
step_mismatch_pct 5.62 (CI run 2: 274 % with the lost edge in the open-loop PFD run); lock_error
4.79 ps, model_lock_error 5.52 ps, pump up / dn in the model 13.29 / 13.44 uA, power 3.31 mW; the
run printed settled = 0 (settle_ns 133.3). Its open-loop PFD run uses the model's short grid, not
the -43.9 ps point where an edge is still lost (docs/notes/pfd-ff-lost-edge.md).

**Not run with this change.** The spe bench (static phase error and I_up/I_dn over ten mismatch
seeds), benches/cp_dev.sp, cp_dev_tran.sp and cp_dev_windup.sp, the model bench's pump table and
bandwidth, and the loop bench at tt and ss: a pump change moves static_phase_error, the model's
bandwidth and the loop, which must be rerun. The follower's offset now adds to the servo's in dump - vctrl
(not measured with mismatch). Chs adds 2 pF of plain capacitor.

**Judged again at a 10 ps largest step (T6), and the fix taken.** The held reference above was
built again on the tree of commit afa17b2 (the pfdcp bench's largest step 10 ps) and run in
benches/cp_dev_windup.sp, which now carries vctrl through one-sided trains of both signs
(docs/notes/cp-servo-windup.md, runs/cp-onesided.txt): at tt, code 6, no solver stop, but dn's
current over the dn train went 8.7 -> 26.8 uA against 14.7 uA from short pulses (82 %), and 8.2 uA
right after the up train. The reference, held while one side drives, still reaches the new vctrl
in the few hundred ps a cycle that both sides are off it, while dump has to be carried there by the
legs' imbalance: slower than before (11.1 -> 71.6 uA on the tree's own pump), the same wind-up.
So it was not taken for its wind-up, not for the stop.

Taken instead (commit d54eb7c, and 4b8780d for the follower's output mirrors): Cd hangs from park
rather than vss, and the servo compares dump with park. A move of vctrl moves both of the servo's
inputs together, so nothing winds however far vctrl goes; no hold gate, no held capacitor. Runs:
runs/cp-onesided.txt (trains of both signs at tt, ss, ff, codes 6 and 15), runs/cp-pfdcp.txt,
runs/spe-cp-park.txt. pfdcp at ff on 4b8780d (`RANNOCH_JOBS=2 signoff sim signoff/rannoch.toml
pfdcp --corner ff`, 10 ps largest step, 391 s wall, 600 core s, no solver stop, solver_retries 0):
row pfd_range met, 3313.75 ps (80 tested, none wrong), dead zone 0.43 ps, i_up 13.11 uA, i_dn
13.35 uA, the +12.1 ps point right after the fb-leading sweep +0.148 fC, the sinks along that
sweep 13.35 -> 13.30 uA; vctrl 0.356-0.385 V. At tt 3313.62 ps, i_up / i_dn 14.48 / 14.51 uA; at
ss 3313.50 ps, 17.95 / 18.15 uA; none wrong. The lost edge near +-42 ps at ff
(docs/notes/pfd-ff-lost-edge.md) is the PFD's; the pfdcp grid has no point there.

**The solver stop at 100 ps.** The stop at 367.7 ns (trouble reported at i0) came with the held
reference at the bench's former 100 ps largest step. At 10 ps the pump of d54eb7c and of 4b8780d
ran every pfdcp corner through with no retry (six runs, runs/cp-pfdcp.txt), and the held
reference ran the windup deck through at 10 ps. The held reference was not run in the pfdcp bench
at 10 ps, so whether 10 ps alone removes its stop there is not known; its node and cause were not
found. It is not taken for its wind-up (above), which no step size changes.

**State in the tree.** spice/cp.sp carries the fix of commit d54eb7c (above), not the held
reference. The PFD's latch is not in the tree (docs/notes/pfd-ff-lost-edge.md).
