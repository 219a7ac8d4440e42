# div_dev bench: operating point fails on div2 + fbdiv

**Seen:** a first bench of div2 driving fbdiv at tt stopped at time zero: gmin stepping, source
stepping and the transient operating point all failed ("timestep too small", trouble at the
stimulus inverter's node), with or without an `.ic` on one flip-flop; a run with another `.ic`
value happened to pass. Even one ASAP7 inverter needs gmin stepping to find its operating point.

**Cause:** the dividers hold many regenerative loops and, in the TSPC stage and the clocked latch
feedback, nodes with no DC path while the clock stands still; Newton from zero found no solution.

**Fix (bench only, no circuit change):** every run starts with `tran ... uic` from a full set of
initial conditions (the counter state in each flip-flop's master, slave and outputs, div2's stage
nodes, the clock buffers); every other node starts at 0 V with the supply on. One self-start case
sets all of these to 0 V as well. The state is a parameter, so the same deck starts from
several counter states.

Also in that deck: ngspice keeps a vector made with `let` in the plot that was current when it
was made, and a new `tran` hides it; the loop tables and counters are therefore made in the
`const` plot before the first `tran`.
