# pfd: first cut set its output ~125 ps after ref's edge

Run: `benches/pfd_dev.sp` single phi, tt (schematic). The first cut (regular-threshold devices, a
three-high NOR window with en in it) gave a 20 ps window whose peak reached only 0.63 V; the set
stack left ub at ~0.25 V at the window's end and ub's inverter, loaded by the cross logic, took
~40 ps more to regenerate: up rose ~125 ps after ref.

Fix: low-threshold devices in the logic (keepers stay regular threshold, 40 nm long), en moved to
the input NAND (the clock stops, so no window opens) so the window is a NOR2, ub's inverter widened to
4 fins and the output stages' first gates reduced to 1 fin. ref to up is now ~75 ps at tt.
