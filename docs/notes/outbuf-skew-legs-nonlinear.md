# outbuf: binary skew legs on one inverter gave a badly non-linear trim

**Seen.** First cut of the trim stage: one inverter (2-fin base) with binary pull-up and pull-down
legs (switch + signal device in series, 1 to 32 fins), code k adding k units of pull-down and
63 - k of pull-up. benches/outbuf_dev.sp at tt, 4.8 GHz (schematic): duty 33.1 % at code 0,
45.2 % at 32, 58.7 % at 63, but the step was 2.9 % at 0 -> 1 and 3.1 % at 62 -> 63 against
0.03-0.06 % around code 32.

**Cause.** An edge's delay goes as 1/(drive); with legs as strong as the base, the drive ratio runs
from about 1:16 to 16:1, so the duty moves mostly at the code ends. Making the legs a small part of
the drive needs either legs far weaker than one fin or a node tens of fF heavier for the same range.

**Fix.** The trim became an interpolator: 63 identical 1-fin tristate units always drive x; k of them
invert pH (a copy of the clock skewed to a high duty) and 63 - k invert pL (skewed low). The total
drive is the same at every code and the duty moves linearly from pL's to pH's. tt steps are now
0.24-0.29 % over the whole code range.
