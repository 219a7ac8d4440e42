# logic: a target near the slowest band's low end failed calibration

**Seen.** The `logic` bench's case band_edges (loop model around the Verilated logic, hand-made
typical parameters, the oscillator's table scaled so that 4.8 GHz lies 5 mV above vlo in band 15):
`cal_fail` 0.93 µs after reset release, no lock. The same target in any other band locked.

**Cause.** ACQUIRE took `lo` held for 8 cycles as a request for a slower band, and a request past
band 15 (or band 0) raised `cal_fail` at once. The search had chosen band 15 correctly (the check
count was 4 counts off, inside CAL_WIN), but the loop, settling from vmid towards 0.255 V with a
settling time of about 1.5 µs, undershot below vlo = 0.25 V for longer than the 64 ignored cycles
and the 8 held ones. In a middle band the same undershoot steps to a neighbour that holds the
target; at an end band there is none, and the logic gave up although the band could lock (vlo sits
50 mV inside the control window's end at 0.2 V).

**Fix.** A step past an end band is refused like a reversal (rule C4): stepping stops and lock may
be flagged with `lo` or `hi` high (`rtl/rannoch_acquire.sv`). `cal_fail` comes from the check
count (CAL_WIN) or from ACQUIRE's time limit, now ACQ_LIMIT = 1200 cycles (4 µs, twice the
lock-time limit, restarted by each step). band_edges now locks at all 32 edges, band 15's low end
in 1.74 µs with the pump code first used (15) and 1.86 µs with code 9 (`runs/logic-bench-hand-tt.txt`);
the directed test `logic_ctrl_acquire_past_slowest_band_stops_then_times_out` holds
the limit.
