# spice/: the blocks of rannoch-clock

One hand-written subcircuit a file, `spice/NAME.sp`, defining `.subckt NAME ...` and any helpers it
needs, named with the block's prefix (`vco_stage`, `pfd_edge`): signoff reads every file, and a name
defined twice is an error. `pll.sp` is the top level (not a listed cell); it defines no leaf.

## Conventions
- ASAP7 BSIM-CMG devices, names start with N: `N1 d g s b nmos_rvt l=20n nfin=2`. Flavours
  `nmos_rvt`, `pmos_rvt`, `nmos_lvt`, `pmos_lvt`, `nmos_slvt`, `pmos_slvt`; size by `nfin` (and `m`),
  `l=20n` nominal (longer where flicker or matching needs it). Every device has a short comment on
  the same line or the line above giving the reason for its size.
- Bulk of NMOS to `vss`, of PMOS to `vdd`.
- Junction areas and perimeters on every transistor, by one geometric rule (below); `build/bin/jrule
  apply FILE` writes them, and a unit test holds every netlist in `spice/` and `benches/` to it.
- Every internal net carries `C... net vss {cwl*cfac}`; ports get their crossing load in pll.sp
  (`{cwx*cfac}`), and a bench that holds a block alone adds `{cwx*cfac}` on each of its ports.
- Resistors `{R*rfac}`, capacitors `{C*cfac}`: ASAP7 has no passive devices. No MOS capacitor on
  vctrl or C1 (gate tunnelling leaks).
- No ideal source, switch, delay or amplifier inside a block.
- Logic levels 0 / vdd; every `en` is active high.
- Supplies are always the last two ports: `vdd vss`.

## Ports (in → out, then supplies)

| cell | ports |
|---|---|
| refbuf | `refclk_in ref vdd vss` |
| pfd | `ref fb en up upb dn dnb vdd vss` |
| cp | `up upb dn dnb icp0 icp1 icp2 icp3 en ibias vctrl vdd vss` |
| lpf | `vctrl vmid preset vdd vss` |
| vco | `vctrl band0 band1 band2 band3 ibias en byp ckp ckn vdd vss` |
| div2 | `ck ck2 vdd vss` |
| fbdiv | `ck2 sel0 sel1 fb vdd vss` |
| bias | `en ibias_cp ibias_vco ibias_dd vmid vlo vhi vdd vss` |
| outbuf | `ckp ckn trim0 trim1 trim2 trim3 trim4 trim5 oe clk_out vdd vss` |
| dutydet | `clk_out chop clk ibias dec vdd vss` |
| lockwin | `up dn ref wide vdd vss` |
| vwin | `vctrl vlo vhi clk lo hi vdd vss` |

- Bias currents: each `ibias*` port carries a nominal 5 µA that the bias block **sinks** (an NMOS
  mirror output in bias) from a diode-connected PMOS to vdd inside the receiving block; the receiver
  mirrors it up as it needs. `ibias_cp` and `ibias_vco` come from one branch (their spread cancels in
  Icp·Kvco).
- `icp[3:0]`: pump current = code × 2.5 µA (code 1…15); bit 0 is the least significant.
- `band[3:0]`: binary code 0…15, decoded inside vco to 15 graded thermometer units; code 0 is the
  fastest band (least capacitance), 15 the slowest.
- `byp` (vco): high bypasses the filter on the VCO's fixed bias, for start-up; low in operation.
- `sel1 sel0` (fbdiv): 00 → ÷5, 01 → ÷6, 10 → ÷7, 11 → ÷8, so N = 2 × (5 + sel) = 10, 12, 14, 16.
- `trim[5:0]` (outbuf): code 32 is the middle (no correction); lower codes lower the duty.
- `preset` (lpf): high connects `vmid` to vctrl and to C1's node.
- `vwin`: clocked on `clk` (ref); `lo` = vctrl below vlo, `hi` = vctrl above vhi, held until the
  next decision.

## Junction rule
The kit's model file leaves its junction section empty and its own cell netlists set no areas, but
BSIM-CMG's instance parameters `asej adej psej pdej` are live with the model's default junction
capacitances, and the sidewall term dominates. Every transistor carries them from its fin count
(`nfin`, times `nf`) and the kit's geometry: fin pitch fp = 27 nm; a diffusion's length along the
channel ld = 27 nm, half the contacted gate pitch of 54 nm (a contacted diffusion lies between two
gates and is shared with the neighbouring device). For each source and drain:
- contacted: area = nfin·fp·ld, perimeter = nfin·fp + 2·ld (the three edges not under the gate);
- shared: a node that is the source or drain of exactly two transistors and of nothing else but
  capacitors (no gate, no port, no resistor or other element) is one uncontacted diffusion between
  two gates of a stack, counted once: each of the two carries half of it, area nfin·fp·ld/2 and
  perimeter ld (half of its two open sides).
`m` is left to ngspice (each of the m devices has its own junctions). The rule is
`rannoch::meas::junction_rule` (`meas/netlist.cpp`); the values are written as numbers on each
line (`asej=1.458e-15 adej=... psej=1.08e-07 pdej=...` for a contacted 2-fin device).

## Mismatch
ASAP7 has no mismatch models. A bench that runs with mismatch gives every flattened transistor
instance its own `delvtrand` (an `alter` line before the analysis), drawn with sigma = 20 mV /
√(nfin·nf·m) from one generator keyed by the seed and the instance's flattened name
(`rannoch/mismatch.hpp`; `Context::mismatch_alters` in the bench driver), so two instances of one
subcircuit draw apart.

## Design-time runs
`build/bin/rbench dev DECK CORNER RUNDIR CELL... [-- name=value ...]` (`tools/rbench/dev.cpp`) runs one
plain deck outside signoff with the same header and netlist that signoff hands a command bench: the
corner's model file, `.temp`, `.param vdd` and params from `signoff/rannoch.limits.toml`, the cells'
`spice/CELL.sp`, a `.spiceinit` with one thread and the kit's OSDI; run output stays in RUNDIR.
After `--`, `vdd=`, `temp=`, `process=` or a corner param (`rfac`, `cfac`, `cwl`, `cwx`) moves the
corner (`ss -- temp=-40` is the slow, cold crossing); any other `name=value` fills the deck's
`{{name}}` field. It fails on an ngspice error or abort (the bench driver's `log_error`), on a failed
measurement ("out of interval", "failed", an empty or reversed `from`/`to` window) and on a printed
figure `fail` or `*_fail` that is not 0. Decks in `benches/` write `.include $SIGNOFF_HEADER` and
`.include $SIGNOFF_NETLIST`.
