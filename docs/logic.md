# rannoch_ctrl: the logic's description (not built yet)

The logic is SystemVerilog at the reference rate, one module a file in `rtl/`, top `rannoch_ctrl`.
It is not built yet: `signoff/pending` lists it, with its bench, its reset test and its flow. This
page is the description it will be built to; each rule that answers a review case names the case
(`docs/design-review.md`).

## Clocks and reset
`clk_ref` (300 MHz) runs everything; `clk_fb` (up to 800 MHz during band search) runs only a
feedback counter and the reference watchdog. The count is read in the ref domain through a Gray
code on ref's falling edge (at lock fb's edge sits on ref's rising edge); a count within ±1 of the
expected one is a match. `rst_n`: asynchronous assert, synchronised release.

## Ports
`rannoch_ctrl`, in this order:

| port | dir | width | to / from |
|---|---|---|---|
| `clk_ref` | in | 1 | refbuf's `ref` |
| `clk_fb` | in | 1 | fbdiv's `fb` |
| `rst_n` | in | 1 | SoC reset, active low (asynchronous assert, synchronised release) |
| `en` | in | 1 | SoC enable |
| `ratio` | in | 2 | SoC: 0..3 → N = 10, 12, 14, 16 |
| `we`, `addr`, `wdata` | in | 1, 4, 8 | SoC register port (ref domain) |
| `wide` | in | 1 | lockwin |
| `lo`, `hi` | in | 1, 1 | vwin |
| `dec` | in | 1 | dutydet (1 = duty above 50 %) |
| `rdata` | out | 8 | SoC register port |
| `lock`, `ready`, `cal_fail` | out | 1 each | SoC |
| `aen` | out | 1 | analog enable: bias `en`, vco `en` |
| `band` | out | 4 | vco |
| `icp` | out | 4 | cp |
| `trim` | out | 6 | outbuf |
| `div_sel` | out | 2 | fbdiv `sel[1:0]` |
| `preset`, `cp_en`, `byp`, `oe` | out | 1 each | lpf, pfd and cp, vco, outbuf |
| `chop`, `dclk` | out | 1 each | dutydet |

The loop model drives the logic through `model/include/rannoch/controller.hpp` (the same pins).

The duty-trim search is its own module, `rtl/rannoch_trim.sv`, instantiated by `rannoch_ctrl` and
stepped alone by the `dcc` bench: ports `clk` (ref), `rst_n`, `start` (a one-cycle pulse that
begins a search), `dec` (in), `trim[5:0]`, `chop`, `dclk`, `busy`, `done`, `flip0[5:0]`,
`flip1[5:0]` (the flip codes found in chop phases 0 and 1; `trim` ends at their midpoint).

## Sequence
OFF → BIAS → SEARCH → ACQUIRE → LOCKED → TRIM → READY.

- **BIAS**: bias and preset settle. `byp` is high from BIAS through the end of SEARCH, so the VCO's
  filtered fixed bias is settled before any count is made; it drops when ACQUIRE starts
  (second review, case 1). The BIAS state lasts until the bias block's settling from off, as
  measured on transistors at each corner, has passed; the model includes that settling.
- **SEARCH** (preset on, pump off): one coarse count at a middle band, W = 48; the band computed
  from it and the design's band-ratio table; a check count, W ≥ 64, and a ±1 step to the nearest
  centre.
- **ACQUIRE** (preset off, pump on): the band steps when `lo` or `hi` holds for 8 cycles, with two
  rules:
  - `lo` and `hi` are ignored for 64 reference cycles after preset is released and after each
    band step, so that the transient of a large starting phase error does not step away from a
    correct band (second review, case 3);
  - a step that would reverse the previous step is not taken: the present band is kept and
    stepping stops for this acquisition (second review, case 4: comparator offsets can leave a
    frequency that sits at `hi` in one band and at `lo` in the next).
- **LOCKED**: flag after 16 cycles with no `wide` and a matching count.
- **TRIM**: the duty search runs in each chop phase; the code is the midpoint of the two flip codes.
- `cal_fail` when no band brings the count within its window.

Ratio change: drop lock and `oe`, load the modulus at terminal count, predict the band from the
stored one and the ratio table, one check count and ±1, acquire (with the rules above). Loss of
lock: `wide` in 4 of 8 cycles, or a count off by 2 or more. Reference loss: a watchdog in the fb
domain sets a sticky `ref_lost` when no ref edge arrives in 16 fb cycles: `lock`, `oe` and `cp_en`
drop (vctrl holds); its release is synchronised into the ref domain and the sequencer restarts at
ACQUIRE.

## Cases its bench must hold (besides those of the plan)
- the starting phase swept over a full reference period, in the model's lock and relock runs
  (case 3);
- both `vwin` thresholds shifted inwards by their worst offset (case 4);
- bias and filter starting from off, with `byp`, at each corner's settling (case 1).
