# logic: checking a stored band would have held the loop bench's settling run for about 76 cycles

**Found by reading** (not by a failed run): after the logic's change that checks a stored band by a
count before ACQUIRE (`docs/notes/logic-stored-band-check.md`), the loop bench's d_cosim wrapper
(benches/cosim/loop_cosim.v) still wrote its preset band to BAND with bit 7, which had meant "a cold
start takes the stored band and skips the search". With the check, the logic would have gone from
BIAS to SEARCH's check count (about 76 reference cycles at vmid with the pump off) while the wrapper
held the analog pins at the preset; the bench allows 11 held cycles and its settling run is 63-84
cycles long, so the run would have stopped or spent most of its time held.

**Cause.** One register bit served two uses: the product's stored band (which should be checked: a
band stored at another temperature, supply or ratio may lie bands away) and the bench's start from a
band known exact at its corner (the oscillator's own law).

**Fix.** A parameter of rannoch_ctrl, STORED_CHECK (default 1: checked); the loop bench's instance
alone sets 0 and goes from BIAS straight to ACQUIRE, as before; the wrapper's comment says so.
Shown by an Icarus run of the wrapper (state OFF, BIAS, then ACQUIRE at the 11th reference cycle,
SEARCH skipped; design-time, run folder) and by `signoff sim signoff/rannoch.toml loop --corner tt`
on a copy of the merged tree (held_cycles 10, lock_error_ps 1.88, power 2.97 mW), then by CI runs
3 and 4 at every corner (runs/ci-times.txt). The logic bench's wrong_band case runs the check.
