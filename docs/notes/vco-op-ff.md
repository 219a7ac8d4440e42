# vco: no operating point at ff (-40 C) with en low, nor with en high

**Symptom.** The osc bench's deck at ff (0.735 V, -40 C) stopped at its operating point: "gmin
stepping failed ... source stepping failed ... Transient op failed, timestep too small; trouble with
node en", with the vco's en held low from the start (so that the ring is off). The same deck at tt
and ss solved at once.

**Cause (en low).** With en low the ring supply is grounded and the bias block is off, so several
nodes were held by nothing that conducts at -40 C: the PMOS diode nodes of the bias input, the V-I
and the bleed mirrors (diodes at zero current), the PMOS half's source between its off switch and
its resistor, and the ring nodes (every ring device off with its source at 0 V). Their conductance
at -40 C is far below ngspice's gmin steps, so Newton's matrix was singular on them in turn.

**Fix.** With en low every such node is held at a rail by a small switch: each ring node low (an
NMOS each), the bias diode, the V-I diode and the PMOS half's source high or low, the copy's and
the bleed's diodes low, the ring supply grounded, the header gate high. The operating point with
en low then solves at every corner with no .ic, no nodeset and no rshunt (osc bench, tt, ss, ff).
The a-side hold-downs have 2 fins and the b-side's 1: when en rises their release kicks the pair
apart, and the ring starts in its differential mode with no help (osc bench at commit 4d39e25:
ckp's first rising edge 5.4, 4.3 and 5.9 ns after en rises at tt, ss and ff).

**Still open: en high at -40 C.** A deck that starts with the vco's en high still finds no
operating point at ff: the ring's DC point is its metastable one (every inverter at its threshold),
and at -40 C ngspice's gmin and source stepping do not reach it (tt and ss do). The block's start
is en low, as the logic sequences it (OFF, then BIAS raises en): a deck that holds the vco should
start with en low and raise it through its driver, as the osc bench does.

**Also seen (not the vco's).** div2 alone (its clock input held at 0 V) and outbuf alone (inputs at
0 V) find no operating point at ff either: div2's dynamic stage and outbuf's flip-flops have nodes
with no DC path. The osc bench therefore powers its loads up from 0 V (their supply ramps over the
first ns); the vco's own supply is on from the start.
