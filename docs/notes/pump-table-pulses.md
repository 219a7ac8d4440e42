# pump: currents from short pulses, not from DC

The pump's up/down balance is a servo on its dump node (docs/notes/cp-replica-mismatch.md), so a DC
operating point with dn held on is not the pump at work: the dump node then receives the up
current with nothing to sink it, and the servo runs vbn to a rail. The pump table
(tools/rbench/pump_table.cpp, benches/spe_pump.sp) therefore starts every point from the settled
operating point (both sides on the dump node) and reads the charge of short pulses into a held
vctrl: up and dn together for 60 and 120 ps (the dump node sees neither current, so the servo is not
disturbed; slope = I_up - I_dn), then up alone for 60 and 120 ps (slope = I_up; the servo acts on
the sinks only). The edges' fixed charge cancels in the slopes. A dn pulse alone would move the
servo during the pulse (its proportional path reacts within about 1/(crossover), 3 to 30 ns) and
bias I_dn by about 1 % per 100 ps of pulse.

Cost: 75 points (15 codes, 5 voltages) and 5 leakage points in one ngspice run (`rbench pump`):
82 s at tt with KLU (110 s with the pulses 0.5 ns apart, whose figures it matches within 0.72 %; a
10 ps largest step saved another 13 s but moved figures by up to 6 %). At ff KLU lost the operating
point of one of the 80 analyses after 108 s and the run was made again with Sparse 1.3 (3.5 min in
all), so the deck now runs with Sparse 1.3 first (KLU if that fails): 109 s at tt (figures within
0.02 % of KLU's), 97 s at ff; with KLU, 77 s at ss. Worst up/dn mismatch over every code and the
window: 2.5 % (tt), -2.1 % (ss), -2.0 % (ff); off-state leakage at most 0.013 / 0.72 / 0.025 nA.
The off-state leakage is read with cp_en low and up = dn = 0;
the deck has no rshunt (1 GOhm on every node, including each device terminal's internal node on
vctrl, read as a few nA of leakage in a first version: -2 nS times vctrl beyond vctrl's own share).

The planted fault tests/cases/faults/pump-mirror.patch (reference diode m=8 in place of m=2), in
`benches/cp_dev.sp` at code 9 (vctrl 0.2 V / vdd/2 / vdd - 0.2 V): I_up 6.31/6.13/5.86 uA at tt
(24.0/23.8/22.3 without it), 7.63/7.37/7.03 at ss (28.2/27.3/24.5), 5.84/5.70/5.45 at ff
(22.4/22.1/21.2; that run needed Sparse 1.3 for its operating point): 0.26-0.29 of the pump's
current. By hand (linear loop, the filter's defaults, Kvco 2.68 / 1.39 GHz/V at tt / ss), that
moves the -3 dB bandwidth from about 11.4 to 2.9 MHz at tt and from 7.6 to 2.0 MHz at ss; the
model's figure is the model bench's.
