# osc bench: the sweep started before the filtered bias had settled at ss, -40 C

**Symptom.** `make crossings` at commit 52c46a4: the osc bench at ss, -40 C (`signoff sim
signoff/rannoch.toml osc --corner ss --at temp=-40`) stopped with "the filtered bias pg moves by
2.88 mV over the sweep (allowed 1 mV): not settled when it starts" (runs/crossings-osc-runs.txt).

**Cause: the bench, not the circuit.** The sweep started at a fixed 15 ns, chosen at the CI
corners. With en low the header gate pg is held at vdd; when en rises (0.5 ns) the replica (N18,
N19 of spice/vco.sp, 64 units of the bias block's current) pulls pk, and through the bypass pg
with C10, down to the diode's voltage. At ss and -40 C the bias block's current is at its least
(PTAT, with R at +15 %), so this takes longest. Read from the run's raw file (the same deck rerun at
commit 6edbca2, build/x, not kept): pg 0.563 V at 5 ns, 0.402 V at 10 ns, 0.3648 V at 12 ns, 0.3476 V
at 15 ns, 0.3448 V at 20 ns, 0.3447 V from 25 ns to the end (62 ns), pg - pk under 0.01 mV from
20 ns: a slew of about 10 ns and then a tail of about 1.5 ns time constant. At 15 ns 2.9 mV were
left, which the check of pg's move over the sweep caught. The chip holds byp high in the logic's
BIAS state for 40 reference cycles (133 ns, rtl/rannoch_seq.sv) before the band search's first
count, so pg has settled to 0.1 mV some 110 ns before the chip uses it: no design failure.

**Fix (tools/rbench/vco_table.cpp, run_vco_sweep).** A probe run of the same deck before the sweep:
band 0 at the sweep's slow-end vctrl for 27.5 ns, then band 15. pg's settling time is read from it
(meas::settle_time to 0.25 mV, a quarter of the sweep's 1 mV allowance, of its mean over the last
ns of band 0), and the sweep starts 1 ns after it (never before 5 ns). When pg has not settled
within the probe, the probe is run again twice as long, up to the BIAS state's 133 ns; pg not
settled by then would be the circuit's failure, and the run says so. The check of pg's move over
the sweep stays.

**After (commit c8f508e, runs/osc-crossings.txt).** At ss, -40 C the probe reads pg settled at
18.6 ns, the sweep starts at 19.6 ns, pg moves by 0.12 mV over it, and the bench measures: range_low
1.520 GHz (met), band_overlap 78.6 % (met), range_high 4.067 GHz, **missed** (at least 4.8 GHz): a
design miss of its own, docs/notes/vco-crossings.md. The probe costs 61 s of the run's 252 s there.
