#!/usr/bin/env python3
# osc_record.py: a record of osc bench runs (signoff sim signoff/rannoch.toml osc --corner C [--at ...]
# -j 1 --out DIR/NAME, its printout and GNU time's status line "exit N wall S user S sys S" in
# DIR/NAME.log) for runs/: each run's printout as printed (a line over 600 characters cut there and
# marked "..."), then the figures that the notes cite, copied from the run's command.log (rbench's
# "name = value" lines); Kvco/f is Kvco at vdd/2 over f at vdd/2.
#
#   tools/oscrec/osc_record.py DIR NAME:COMMIT ...   (writes to stdout)
#
# Fails when a run's log, status line or command.log is missing.
import glob
import re
import sys


def figures(path):
    logs = glob.glob(f"{path}/spec/osc/*/command.log")
    if len(logs) != 1:
        sys.exit(f"osc_record: {path}: expected one command.log, found {len(logs)}")
    f = {}
    for line in open(logs[0]):
        m = re.match(r"^([a-z_0-9]+) = (\S+)$", line.strip())
        if m:
            f[m.group(1)] = m.group(2)
    return f


def main():
    if len(sys.argv) < 3:
        sys.exit("usage: osc_record.py DIR NAME:COMMIT ...")
    root = sys.argv[1]
    for arg in sys.argv[2:]:
        name, commit = arg.split(":")
        log = open(f"{root}/{name}.log").read().splitlines()
        status = [l for l in log if re.match(r"^exit \S+ wall \S+ user \S+ sys \S+$", l)]
        if not status:
            sys.exit(f"osc_record: {name}: no status line")
        ex, wall, user, sy = re.findall(r"exit (\S+) wall (\S+) user (\S+) sys (\S+)", status[-1])[0]
        print(f"[{name}] commit {commit}")
        for line in log:
            if line.startswith("Command exited") or line is status[-1]:
                continue
            print("  " + (line if len(line) <= 600 else line[:600] + " ..."))
        print(f"  status: exit {ex}, wall {wall} s, core {float(user) + float(sy):.1f} s (user + sys)")
        f = figures(f"{root}/{name}")
        if "fmin_ghz" in f:
            g = lambda k: float(f[k])
            print(f"  figures: fmin {g('fmin_ghz'):.4f} GHz, fmax {g('fmax_ghz'):.4f} GHz, least overlap "
                  f"{g('overlap_pct'):.2f} % (pair {int(g('overlap_pair'))}), ratios found {int(g('ratios_found'))}; "
                  f"probe: pg settled at {g('probe_pg_settle_ns'):.1f} ns, bands 0 / 15 at the slow end "
                  f"{g('probe_f0_ghz'):.3f} / {g('probe_f15_ghz'):.3f} GHz; pg's move over the sweep "
                  f"{g('pg_settle_mv'):.3f} mV; ngspice probe {g('probe_wall_s'):.0f} s, sweep {g('sweep_wall_s'):.0f} s")
            print("  band  f_lo   f_vmid f_hi   Kvco(GHz/V) Kvco/f(/V) step_to_next(%) overlap_with_next(%)")
            for b in range(16):
                s = f"  {b:4d}  {g(f'f_lo_ghz_b{b}'):.3f}  {g(f'f_vmid_ghz_b{b}'):.3f}  {g(f'f_hi_ghz_b{b}'):.3f}  " \
                    f"{g(f'kvco_ghz_per_v_b{b}'):.3f}       {g(f'kvco_ghz_per_v_b{b}') / g(f'f_vmid_ghz_b{b}'):.3f}"
                if b < 15:
                    s += f"       {g(f'step_pct_b{b}'):6.2f}          {g(f'overlap_pct_b{b}'):6.2f}"
                print(s)
            for r in ("3g0", "3g6", "4g2", "4g8"):
                if f"band_{r}" in f:
                    print(f"  {r[0]}.{r[2]} GHz: band {int(g('band_' + r))}, vctrl {g('vctrl_' + r):.4f} V, margin "
                          f"{g('margin_mv_' + r):.1f} mV, Kvco {g('kvco_ghz_per_v_' + r):.3f} GHz/V, Kvco/f "
                          f"{g('kvco_rel_' + r):.3f} /V")
                else:
                    print(f"  {r[0]}.{r[2]} GHz: no band reaches it inside vwin's window")
            if "p_vco_mw_4g8" in f:
                print(f"  vco power at the 4.8 GHz choice {g('p_vco_mw_4g8'):.3f} mW")
        print()


main()
