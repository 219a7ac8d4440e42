# cp: up/dn mismatch at the window's top at ss since the servo reads dump against park

**Runs.** The pump table (`build/bin/rbench dev bench:pump ss RUNDIR bias cp`, schematic, no
mismatch, every code at five points from 0.2 V to vdd - 0.2 V; runs/cp-pump-table.txt): with the
pump of commit 4b8780d the worst up/dn mismatch is -9.79 % at 0.465 V (code 15 -9.3 %, code 9
-8.0 %, code 1 -6.3 %), against the architecture's 5 % over the window. The same command on a copy
of the pump before the T2 change (Cd to vss, the servo on dump - vctrl): -2.53 %; on the first cut
of the change (Cd to park, the servo on dump - park, the follower's output mirrors at om = 1):
-9.79 %. tt (-4.89 %) and ff (-2.40 %) stay within it.

**Cause (likely, not run).** The servo now balances the legs at park's voltage, the follower's
copy of vctrl. At ss, 125 C and 0.465 V the follower's output falls short of vctrl (up below dn:
the balance was struck below vctrl), and there the sources, 0.2 V from vdd, move their current
steeply with their drain voltage, so a few mV of follower error is a few percent of current. Not
measured: park - vctrl at that point.

**Fix.** None taken yet. The mismatch is inside the loop's own static error budget (static phase
error at ss 5.69 ps over ten seeds in CI run 8, limit 20), so the T2 repair stays; the candidates are
a follower with more gain at the window's top (its offset cancelled by the servo then), or the
servo's reference taken through a level that the follower's error does not reach. Pending
`pump-table-ss-top`.
