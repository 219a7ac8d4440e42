# outbuf: trim range and step follow gate delay, so no corner meets both targets

**Seen.** benches/outbuf_dev.sp (schematic, 4.8 GHz, design-time runs), duty at trim codes
0 / 32 / 63 and the largest measured step:

| corner | code 0 | code 32 | code 63 | range from 32 | largest step |
|---|---|---|---|---|---|
| tt | 41.97 % | 50.29 % | 57.82 % | -8.32 / +7.53 % | 0.288 % (31 -> 32) |
| ss | 38.06 % | 50.65 % | 61.63 % | -12.59 / +10.99 % | 0.415 % (0 -> 1) |
| ff | 43.85 % | 50.32 % | 56.26 % | -6.47 / +5.94 % | 0.229 % (31 -> 32) |

Targets: range at least +-8 %, step at most 0.25 %. ss misses the step, ff misses the range, and tt
misses both by a little.

**Cause.** The two ends of the trim are set by the skew between two skewed inverters (pH, pL), a
gate-delay difference in ps; at a fixed 4.8 GHz it is 1.5x larger at ss and 0.8x at ff than at tt.
Independently of corners, the targets cannot both hold with 6 bits: 63 steps of at most 0.25 %
cover at most 15.75 %, less than the 16 % of +-8 %; from code 32 upward there are only 31 steps
(7.75 %). The interpolator itself is near-linear (steps within +-13 % of their mean at tt).

**Open.** Options: a 7th bit, or ends that track the period instead of gate delay (skew made
from R*C, spread +-25 % instead of 0.8-1.5x, or a skew referred to the VCO's own phases). For the
specification's row (50 +- 2 % after trim) the present block trims to within half a step
(<= 0.21 % at ss) wherever the untrimmed error plus detector offset stays inside the range, which
at ff is -6.5 / +5.9 %.

**Later.** The two targets also contradict each other before corners: 63 steps of at most 0.25 %
span at most 15.75 % (`outbuf-trim-six-bits.md`, which says what the duty row needs instead).
