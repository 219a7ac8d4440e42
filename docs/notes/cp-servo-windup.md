# cp: the balance servo wound up under a one-sided phase error (fixed: the idle side parks on a follower, and Cd hangs from it)

**Failure.** The pfdcp bench's row pfd_range fails at every corner (sign range 0 / 0 / 11.86 ps at
tt / ss / ff, runs/pfdcp-times.txt): right after each of its sweeps towards +-T the judged 12 ps
point of the other sign takes net charge of the wrong sign (tt: +0.42 fC at -12 ps, -2.38 fC at
+12 ps; docs/notes/pfd-bench-pump-servo-windup.md). Every other tested error up to +-(T - 19.5 ps)
has the right sign.

**Runs.** A design-time deck of the pump alone, benches/cp_dev_windup.sp (PFD-like drivers from
benches/cp_dev_tran.sp, bias block, vctrl held at 0.35 V by a source, code 9): one 12 ps dn-leading
cycle at rest (A), then N cycles with up high for 3.025 ns and dn for the last 25 ps of each, then
two 12 ps dn-leading cycles (B, C). All three must take net charge of dn's sign (negative).
`build/bin/rbench dev benches/cp_dev_windup.sp CORNER RUNDIR bias cp`, schematic, spice/cp.sp as on
main at commit 1751572 (before the fix), run folder outside the tree; N = 3 and 10 are the same deck written with
N = 3 and 10 (the generator in its header). Charges in fC, up positive; vbn is the sinks' gate,
0.291 V at rest at tt.

| corner | N | A | B | C | vbn after the N cycles (min) | dump after (vctrl 0.35 V) | ngspice |
|---|---|---|---|---|---|---|---|
| tt | 3 | -0.316 | **+0.278** | -0.016 | 0.235 V | 0.314 V | 25 s |
| tt | 10 | -0.316 | **+0.357** | **+0.158** | 0.211 V | 0.304 V | 59 s |
| tt | 30 | -0.316 | **+0.471** | **+0.241** | 0.200 V (0.198) | 0.323 V | 123-155 s |
| ss | 30 | -0.562 | **+0.545** | **+0.129** | 0.171 V (0.169), from 0.294 | 0.307 V | 92 s |
| ff | 30 | -0.264 | **+0.397** | **+0.174** | 0.222 V (0.218), from 0.291 | 0.336 V | 107 s |

Three one-sided cycles already turn the sign of the next 12 ps error; the sinks' gate falls 56 mV
in those 10 ns.

**Cause.** The dump node is the servo's sensor: a 2 pF capacitor that every unit's current reaches
while it is not steered to vctrl, so its charge integrates I_src - I_snk over the time both sides
are parked. While up alone steers the sources to vctrl, the sinks stay on dump and it receives
-I_snk alone: 67 fC (34 mV) per cycle of the deck at code 9. The servo (an OTA into Rz = 20 kOhm
and Cz = 5 pF at vbn, tens of MHz of crossover) answers within the pulse by lowering vbn, through
Rz at once (2.5 uA of OTA output gives 50 mV) and through Cz over the following cycles. So the
sink current follows the duty of up and dn, not their balance: after the up-heavy cycles the dn
pulse of a 12 ps dn-leading error carries less charge than the reset pulse's up current.

**Tried first (design-time only, not kept): a slower servo.** The same deck at tt, N = 30, with
Rz = 4 kOhm and Cz = 25 pF (the proportional and the integral paths five times slower), the cells
file edited in the run folder: B = -1.169 fC, C = -0.994 fC (dn's sign), vbn 0.291 -> 0.251 V (min
0.243 V), dump 0.349 -> 0.020 V. The sign was right for the wrong reason: with the servo unable to
follow, dump ran to the rail within about ten cycles, and the sinks' node, parked on it, swings
0.33 V when it switches to vctrl (several fC of dn charge at each switch, whatever the error); the
sink current still fell by the 40 mV on vbn, and dump's 0.66 pC takes microseconds to come back
at a few per cent of pump current. A servo that acts only while neither side steers to vctrl (its
output or input switched) fails the same way: dump itself is the integrator, and the inactive
side's whole current still reaches it during the window. Holding dump within tens of mV by its
capacitance alone would take of the order of 50 pF (30 cycles at code 15 put 3.4 pC on it).

**Fix (spice/cp.sp).** While one side alone steers to vctrl (up alone or dn alone), the other
side's current leaves the servo's sensor: the two off switches now meet at a node dl, which a
transmission gate joins to dump (the 2 pF sensor and the servo's input) except during such a
window, and a second gate joins to park during it. park is the output of a unity-gain follower of
vctrl (the servo's own amplifier cell, cp_ota, with tails of 8 units), which sources or sinks the
parked side's current; park never connects to vctrl. So dump integrates I_src - I_snk only while
both sides are off vctrl, and the sinks' current no longer follows the duty of up and dn. The
window signal pk (up alone or dn alone, an AOI22 and an inverter of 1-fin devices) is taken from
the four switch gates, so the steering pairs and their make-before-break drivers are unchanged
but for one small gate load on each gate net. No replica: the up/dn ratio still rests on dump's
balance alone, and the follower's offset only sets the parked node's voltage.

- First with an ideal copy of vctrl for park (a controlled source, run folder only, to test the
  idea): A / B / C = -0.303 / -0.223 / -0.282 fC, vbn within 0.282-0.292 V.
- With the follower, as committed (`rbench dev benches/cp_dev_windup.sp tt`, 116 s): A / B / C =
  -0.303 / -0.210 / -0.276 fC, fail = 0; vbn within 0.281-0.294 V and 0.286 V after the 30 cycles
  (0.198-0.291 V before the fix); dump 0.348 V after them (0.323 V before).
- benches/cp_dev_tran.sp at tt with the park (`rbench dev`, 66 s): net charge of equal 25 / 35 /
  45 ps pulses -0.045 / -0.031 / -0.028 fC, as recorded before the fix (-0.044 / -0.031 / -0.027);
  35 ps of up alone +0.720 fC, of dn alone -0.750 fC (20.6 and 21.4 uA).
- `signoff sim signoff/rannoch.toml pfdcp --corner tt` at commit 18a601b (schematic; cal 19.8 s,
  run 529.9 s of ngspice, about 9.5 minutes in all on the shared machine): row pfd_range met,
  sign range 3313.6 ps (80 errors tested, none of the wrong sign); row pfd_dead_zone met, 0 ps
  (grid 0.46 ps, smallest slope 0.252); offset 1.32 ps (0.050 fC); reset pulse 24.2 ps; no lagging
  pulse outside the dead zone; lockwin 126 checks without error. Pump currents it prints: i_up
  21.6 uA, i_dn 32.8 uA, plateau up 21.6 uA, dn 38.1 uA (46.5 uA before the fix); vctrl 0.178 to
  0.386 V.

**Left (pump).** The pfdcp bench still reads the dn current about 50 % above up's (above). A
likely cause, not yet run: while dump is parked its voltage is frozen, but the servo still
compares it with the moving vctrl; in that bench vctrl is held only through the filter's preset
and moves (0.178-0.386 V over the run; not read within a pulse), so the servo would still raise
the sinks during a long dn pulse. The next step is to freeze the servo's vctrl input during
the window as well (a gate from vctrl to the amplifier's input with a small hold capacitance, on
unless pk), then rerun the deck and the pfdcp bench.

**Not rerun with the park (left for the next runs).** The deck at ss and ff; the spe bench (I_up/
I_dn over ten mismatch seeds and the static error), benches/cp_dev.sp (DC currents, leakage with en
low) and benches/cp_dev_tran.sp (fixed charge of equal pulses) at any corner; the follower's own
offset and its error while it carries 37.5 uA (code 15) were not measured. The follower adds
about 4 tails' worth of current (80 uA, about 56 uW at 0.7 V) and a second 16-fin input pair on
vctrl (gate leakage, as the servo's).


## The second cause: the servo's reference moved with vctrl (fixed: Cd from dump to park)

**Failure.** With the park, a one-sided stretch still wound the sinks whenever vctrl moved under
it: the sink current along the pfdcp bench's fb-leading sweep grew from 17.5 to 133.5 uA at ff
(code 6; docs/notes/pfd-ff-pump-windup.md), and the bench read i_dn 21.7 against i_up 14.5 uA at
tt (CI run 2). benches/cp_dev_windup.sp held vctrl on a source and could not show it.

**Deck.** benches/cp_dev_windup.sp now carries vctrl as a loop filter's node would: +0.10 V over
30 cycles of up alone (3.0 ns high of each 3.33 ns, a 25 ps reset pulse of dn at its end), then
-0.20 V over 30 cycles of dn alone, with four short-pulse cycles (60 and 120 ps, each side alone)
before, between and after, which give the pump's short-pulse currents as the pump table reads
them (the charge's slope against the width). Each train cycle's current is the mean of i(vvc)
over 0.5-2.5 ns into its pulse. `build/bin/rbench dev benches/cp_dev_windup.sp CORNER RUNDIR bias
cp -- code=N`, schematic, run folder outside the tree; every run and each cycle's current in
runs/cp-onesided.txt. At tt, code 6 (short-pulse up / dn 14.56 / 14.7-14.9 uA at 0.35 V):

| spice/cp.sp | dn over the dn train (uA) | dn from short pulses after the up train | worst vs short pulses | ngspice |
|---|---|---|---|---|
| afa17b2 (Cd to vss, servo on dump - vctrl) | 11.1 -> 71.6 | 9.57 | 387 % | 145 s |
| held reference (gate of 2 fins a half opened by pk, Chs 2 pF, from park; Cd to vss) | 8.7 -> 26.8 | 8.24 | 82 % | 134 s |
| d54eb7c (Cd from dump to park, servo on dump - park) | 14.16 -> 14.87 | 14.65 | 5.0 % | 132 s |

**Cause.** dump is frozen while one side alone drives vctrl (dl is on park then), but the servo's
reference moves with vctrl: the servo reads the move as an imbalance and drives the sinks until
the legs' imbalance, in the few hundred ps a cycle that both sides are off vctrl, has carried
dump's 2 pF after vctrl. With the reference held while one side drives and taken from park
between (the variant of docs/notes/pfd-ff-pump-windup.md), the reference still reaches the new
vctrl in those few hundred ps a cycle (the gate's 10 ns time constant only slows it) while dump
again has to be carried there by imbalance: the wind-up is slower (vbn 0.291 -> 0.267 V over the
up train against 0.286 -> 0.190) but of the same kind, 8.24 uA of dn after the up train against
14.69 before it. It was judged on its circuit in this deck, at a 10 ps largest step: no solver
stop; it is not taken because it still winds.

**Fix (spice/cp.sp, commit d54eb7c).** Cd's lower plate goes from vss to park, and the servo
compares dump with park: dump - park is the legs' integrated imbalance alone. While one side
drives vctrl no current reaches dump and it rides on Cd with park, which follows vctrl; afterwards
both inputs have moved together and there is nothing to slew back. The imbalance current that
reaches dump flows through Cd into the follower's output, never into vctrl. No hold gate and no
held capacitor: no node of MOhms, no charge traded when pk opens. The follower's offset moves
dump and park together, so it leaves the servo's input alone; it only shifts the legs' drain
voltage by a few mV from vctrl.

**The follower's loaded error (commit 4b8780d).** At code 15 a second, smaller wind-up showed:
at ss the deck (in its second form: settled short-pulse sets at 0.35, 0.45 and 0.25 V, each cycle
judged against the settled value at its own vctrl, which takes the pump's own slope with vctrl
out) read dn's current over the dn train 14.1 % off (36.5 -> 48.9 uA against 42.5 -> 45.7), and
park stood 156 / -201 mV off vctrl while it took a parked side's 43 uA. Cause: each cycle, when
pk closes, dl and the parked side's drain node (sn or sp, a few fF) come from park's loaded
voltage to dump and bring that charge with them; the servo reads it as imbalance. The follower
(cp_ota with 8-unit tails) could give only about two tails (40 uA at tt) at its output, so near
code 15 its input stood far apart. Its output mirrors doubled (om=2, 20 uA more): 93 / -143 mV,
7.0 %. In the deck's first form (against the 0.35 V value alone, no settled sets at 0.45 / 0.25 V)
the same three read 19.0 % (om=1), 10.4 % (om=2) and 8.6 % (om=4, park 61 / -96 mV; not taken for
its 40 uA more); those runs' records: the run folder only, their figures here.

**Runs (commit 4b8780d, the pump as it stands; runs/cp-onesided.txt).** Worst train cycle against
the settled short-pulse value at its own vctrl, up / dn: code 6 0.32 / 1.93 % (tt), 0.59 / 4.25 %
(ss, 125 C), 0.11 / 1.75 % (ff); code 15 0.40 / 3.80 %, 1.11 / 7.00 %, 0.24 / 2.10 %. Against the
value at 0.35 V alone (the sources' headroom included): at most 6.98 % at code 6 and 10.39 % at
ss, code 15 (dn's last cycle at 0.25 V). Each run 136-167 s of ngspice. The planted pump_mirror
fault on a copy at tt, code 6: 3.77 / 3.75 uA from short pulses, 0.26 of the unpatched pump's.
pfdcp bench: runs/cp-pfdcp.txt (i_up against i_dn at rest within 0.2-1.9 % at d54eb7c); spe:
runs/spe-cp-park.txt.

**Open: up/dn at the window's top at ss.** The pump table at ss (`rbench dev bench:pump ss`,
runs/cp-pump-table.txt) reads up/dn -9.79 % at 0.465 V (code 15 -9.3 %, code 1 -6.3 %) with
the servo on dump - park, against -2.53 % with afa17b2's pump (Cd to vss, servo on dump - vctrl):
over the architecture's 5 % over the window. tt -4.89 %, ff -2.40 %. The legs balance at park's
voltage; likely the follower's output falls short of vctrl there (not run). A servo input that
keeps dump - park for the wind-up but reads the balance at vctrl, or a follower with more
headroom at the top, is the next step.

**Not run.** benches/cp_dev.sp (DC currents, en-low leakage) and benches/cp_dev_tran.sp with this
pump; the follower's offset under mismatch on its own (the spe bench's seeds include it); codes
other than 6 and 15 in the trains.
