# outbuf: a range of +-8 % and steps of 0.25 % do not fit in six bits

**Asked.** Trim range at least +-8 % and every step at most 0.25 %, at tt, ss and ff, with the
six-bit code of the logic (`trim[5:0]`, 64 codes).

**Why it cannot hold.** Sixty-four codes make 63 steps. With every step at most 0.25 %, code 0 and
code 63 are at most 63 x 0.25 = 15.75 % apart, while +-8 % needs 16 %. This holds for any trim
stage, before corners are counted: the two targets contradict each other by 0.25 %.

**Corners make it worse.** The interpolator's two ends are set by the skew of two skewed
inverters, a gate-delay difference; at a fixed 4.8 GHz the span scales with gate delay: 1.49x tt at
ss and 0.78x at ff (`outbuf-trim-corner-spread.md`: spans 15.9 / 23.6 / 12.4 %). With the span set so
that ss's largest step is 0.25 %, ff's range would be about +-3.7 %; with ff's range at +-8 %,
ss's steps would be about 0.5 %. A span that follows the period instead needs phases of the
oscillator that outbuf does not receive (only ckp and ckn, half a period apart), or an R*C skew
(its spread over the CI corners is 0.77-1.27x, about as wide).

**What the row needs.** The specification's row is the duty after trim, 50 +- 2 %; the targets
above are first-cut budgets. The search needs the range to hold the untrimmed error plus the
detector's offset in each chop phase (the flip codes must lie inside 0..63), and the residual after
trim is half a step plus what chopping leaves of the detector (`dutydet-crossing-stage.md`). The
first cut's sizing (spans 15.9 / 23.6 / 12.4 %: steps up to 0.29 / 0.42 / 0.23 %, range -8.3/+7.5,
-12.6/+11.0, -6.5/+5.9 %) is kept: at ss half a step is 0.21 %; at ff the range holds an untrimmed
error plus offset up to about 6 %. The dcc bench prints each seed's flip codes and a flag when a
flip code reaches the end of the range, so a seed that runs out of range shows.

**Open.** Meeting both targets needs a seventh trim bit (a port and register change in the logic
and outbuf), or a span taken from the oscillator's own phases.
