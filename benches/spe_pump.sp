* spe_pump: the charge pump's currents into a held vctrl, for the pump table of the loop model
* (tools/rbench/pump_table.cpp) and the static-phase-error bench's per-seed up/dn currents.
* cp with the bias block (its ibias_cp); vctrl held by a source; up, upb, dn, dnb from sources with
* 20 ps edges through 1 kOhm, codes and cp_en through 1 kOhm.
* The pump's up/dn balance comes from a servo on its dump node (spice/cp.sp), so its currents are
* read from short pulses started at the settled operating point, not from DC:
*   both up and dn on for w1 = 60 ps (at 0.15 ns) and w2 = 120 ps (at 0.45 ns): the dump node sees
*     neither current, so the servo is not disturbed; the charge's slope against the width is
*     I_up - I_dn;
*   up alone for w1 (at 0.75 ns) and w2 (at 1.05 ns): the slope is I_up (the servo acts on the sinks
*     only).
* Fixed charge of the edges cancels in the slopes. The control block runs one transient per point
* <points> (lines "alter ... / tran / write", appended into one raw file), then the leakage:
* cp_en low, up = dn = 0, an operating point at each vctrl of <leak_points>.
* Fields: <points>, <leak_points>, <alters> (mismatch), <raw>.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.param tedge = 20p

Vdd vdd 0 {vdd}
.subckt spe_tie out vss v=0
R1 out n {1k}
Vx n vss {v}
.ends spe_tie
* codes: sources the control block alters, through 1 kOhm
Vc0 c0 0 0
Vc1 c1 0 0
Vc2 c2 0 0
Vc3 c3 0 0
Vce cen 0 {vdd}
R0 c0 i0 1k
R1 c1 i1 1k
R2 c2 i2 1k
R3 c3 i3 1k
Rce cen cp_en 1k
Xen en 0 spe_tie v={vdd}
Xbias en ibias_cp ibias_vco ibias_dd vmid vlo vhi vdd 0 bias
* the bias block's other outputs, loaded as in their blocks (the diodes N10 of spice/vco.sp and Nib
* of spice/dutydet.sp)
Nlv ibias_vco ibias_vco vdd vdd pmos_lvt l=40n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07
Nld ibias_dd ibias_dd vdd vdd pmos_lvt l=40n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Xcp up upb dn dnb i0 i1 i2 i3 cp_en ibias_cp vctrl vdd 0 cp
Vvc vctrl 0 0.35

* up: both-pulses at 0.15 ns (60 ps) and 0.45 ns (120 ps), up-alone pulses at 0.75 ns and 1.05 ns;
* dn: the both-pulses only. Complements cross at mid-rail.
.param a1=0.15n a2=0.45n a3=0.75n a4=1.05n w1=60p w2=120p
Vup us 0 PWL(0 0 {a1} 0 {a1+tedge} {vdd} {a1+w1} {vdd} {a1+w1+tedge} 0 {a2} 0 {a2+tedge} {vdd} {a2+w2} {vdd} {a2+w2+tedge} 0
+ {a3} 0 {a3+tedge} {vdd} {a3+w1} {vdd} {a3+w1+tedge} 0 {a4} 0 {a4+tedge} {vdd} {a4+w2} {vdd} {a4+w2+tedge} 0)
Vupb ubs 0 PWL(0 {vdd} {a1} {vdd} {a1+tedge} 0 {a1+w1} 0 {a1+w1+tedge} {vdd} {a2} {vdd} {a2+tedge} 0 {a2+w2} 0 {a2+w2+tedge} {vdd}
+ {a3} {vdd} {a3+tedge} 0 {a3+w1} 0 {a3+w1+tedge} {vdd} {a4} {vdd} {a4+tedge} 0 {a4+w2} 0 {a4+w2+tedge} {vdd})
Vdn ds 0 PWL(0 0 {a1} 0 {a1+tedge} {vdd} {a1+w1} {vdd} {a1+w1+tedge} 0 {a2} 0 {a2+tedge} {vdd} {a2+w2} {vdd} {a2+w2+tedge} 0)
Vdnb dbs 0 PWL(0 {vdd} {a1} {vdd} {a1+tedge} 0 {a1+w1} 0 {a1+w1+tedge} {vdd} {a2} {vdd} {a2+tedge} 0 {a2+w2} 0 {a2+w2+tedge} {vdd})
Rup us up 1k
Rupb ubs upb 1k
Rdn ds dn 1k
Rdnb dbs dnb 1k

* crossing-wire loads on the block's ports
Cx_up up 0 {cwx*cfac}
Cx_upb upb 0 {cwx*cfac}
Cx_dn dn 0 {cwx*cfac}
Cx_dnb dnb 0 {cwx*cfac}
Cx_vctrl vctrl 0 {cwx*cfac}
Cx_ibcp ibias_cp 0 {cwx*cfac}
Cx_i0 i0 0 {cwx*cfac}
Cx_i1 i1 0 {cwx*cfac}
Cx_i2 i2 0 {cwx*cfac}
Cx_i3 i3 0 {cwx*cfac}
Cx_en en 0 {cwx*cfac}
Cx_cpen cp_en 0 {cwx*cfac}

.options {{numerics}} chgtol=1e-16
.control
set appendwrite
{{alters}}
{{points}}
alter vce dc = 0
{{leak_points}}
.endc
.end
