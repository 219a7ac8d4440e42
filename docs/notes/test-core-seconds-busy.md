# Unit test core_seconds_counts_waited_children failed on a busy machine

**Seen.** `build/bin/meas_tests` reported 1 failure of 221 while design-time runs filled the
machine: `core_seconds_counts_waited_children: c2 - c1 > 0.2`. Three reruns on a quieter machine passed.

**Cause.** The test's child busy-looped for 0.3 s of wall time and expected over 0.2 s of CPU time
to be counted; with more runnable processes than cores the child got less than two thirds of a core
in its 0.3 s, so the counting was right and the test wrong.

**Fix.** The child does a fixed amount of work (80 000 shell additions, about 0.3 s of one core
here), and the test expects more than 0.1 s counted (tests/unit/test_driver_parallel.cpp).
