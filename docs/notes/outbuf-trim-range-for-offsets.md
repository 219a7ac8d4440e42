# outbuf: a wider trim range for the seeds' untrimmed duty and the detector's offsets

**Seen.** The dcc bench on the redesigned oscillator (design-time runs of `build/bin/rbench dcc`,
schematic) put one seed's untrimmed duty at 54.0 % at tt and 55.6 % at ff (seed 2): the oscillator's
and the buffer's own mismatch, not the trim stage's middle, which sits near 50.5 %. The search needs
both chop phases' flip codes inside 0..63, i.e. the untrimmed error plus the detector's offset in
each phase inside the range from code 32. The first cut's range at ff, -6.5 / +5.9 %
(`outbuf-trim-corner-spread.md`), held seed 2's 5.6 % only with less than 1 % left for the offset.

**Fix.** The skewed pair's strong devices: pH's pull-up 6 -> 8 fins, pL's pull-down 8 -> 11 fins
(the weak sides stay at 3), so both ends move out by about a quarter. `benches/dcc_outbuf_dev.sp`
(outbuf alone, ideal-edged ckp/ckn through two inverters, design-time runs):

| corner | code 32 | range from 32 | steps 0-1 / 31-32 / 32-33 / 62-63 |
|---|---|---|---|
| tt | 51.10 % | -10.61 / +9.80 % | 0.319 / 0.344 / 0.337 / 0.296 % |
| ss | 52.88 % | -18.17 / +15.76 % | 0.626 / 0.530 / 0.533 / 0.498 % |
| ff | 50.70 % | -8.18 / +7.54 % | 0.235 / 0.266 / 0.267 / 0.220 % |

The first cut in the same deck at ff: code 32 at 50.48 %, -6.64 / +6.17 %, steps 0.18-0.22 %.
pL's pull-down at 13 fins (ff: -8.54 / +7.78 %, code 32 at 50.45 %) was tried and not kept: it
moves the middle by only 0.25 % and makes ss's steps coarser still.

**Cost.** Every step is a quarter larger: at ss up to 0.63 % (half a step, 0.31 %, is what the
search leaves at most), against the first-cut budget of 0.25 %, which six bits could not meet with
a range of +-8 % anyway (`outbuf-trim-six-bits.md`). The row is the duty after trim, 48-52 %.

**Then.** With the input stage that compares ckp with ckn (`outbuf-input-crossing.md`), code 32 in
the same deck sits at 52.2 / 54.9 / 51.4 % (tt / ss / ff) with the same ranges (tt -10.6 / +9.8 %,
ss -17.7 / +16.0 %, ff -8.2 / +7.5 %), and the oscillator's seeds spread the untrimmed duty over
41.8-59.1 % at ff (runs/dcc-times.txt): two of ten seeds had both flip codes at an end of the range
at ff (trimmed 51.6 % and 49.4 %, inside the row only because the clipped midpoints fell near the
flip). The range at ff is short of that spread; a seventh bit, or a spread that the oscillator
does not make, is what it needs.
