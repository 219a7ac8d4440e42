* spe_search: the open-loop part of the static-phase-error bench (tools/rbench/bench_spe.cpp).
* refbuf, pfd, cp and bias on transistors; vctrl held by a source at the control voltage that gives
* 4.8 GHz (the closed run's lock point), so that the pump's net charge per reference cycle can be
* read against the phase error at the PFD's inputs. The reference enters through 50 Ohm from a
* source with 25 ps edges; fb comes from a source with 25 ps edges through 1 kOhm, its edges placed
* by the bench (one phase error per reference cycle). Codes and enables through 1 kOhm from a tie
* supply. Mismatch: the bench puts its alter lines in the control block ({{alters}}).
* Fields: {{icp0}}..{{icp3}} (0 or {vdd}), {{vctrl}}, {{t_ref}} (first reference edge), {{t_en}}, {{fb_pwl}},
* {{tstop}}, {{tmax}}, {{raw}}.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.param tref = {1/300e6}
.param tedge = 25p

Vdd vdd 0 {vdd}
Vtie tie 0 {vdd}
.subckt spe_tie out vss v=0
R1 out n {1k}
Vx n vss {v}
.ends spe_tie
Xi0 i0 0 spe_tie v={{icp0}}
Xi1 i1 0 spe_tie v={{icp1}}
Xi2 i2 0 spe_tie v={{icp2}}
Xi3 i3 0 spe_tie v={{icp3}}
Xen en 0 spe_tie v={vdd}
* pump and PFD enable: low at the operating point (PFD outputs held low, the pump's legs parked
* on its dump node, so its balance servo starts settled), rising with a real edge at {{t_en}}
Vcpen cpsrc 0 PWL(0 0 {{t_en}} 0 {{{t_en}}+tedge} {vdd})
Rcpen cpsrc cp_en 1k

Xbias en ibias_cp ibias_vco ibias_dd vmid vlo vhi vdd 0 bias
* the bias block's other outputs, loaded as in their blocks: the diodes of the vco and dutydet
Nlv ibias_vco ibias_vco vdd vdd pmos_lvt l=40n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Nld ibias_dd ibias_dd vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Xrefbuf refclk_in ref vdd 0 refbuf
Xpfd ref fb cp_en up upb dn dnb vdd 0 pfd
Xcp up upb dn dnb i0 i1 i2 i3 cp_en ibias_cp vctrl vdd 0 cp
* vctrl held at the lock point; its current is the pump's output (positive into the source = up)
Vvc vctrl 0 {{vctrl}}

* crossing-wire loads on the nets between blocks, as in spice/pll.sp
Cx_ref ref 0 {cwx*cfac}
Cx_fb fb 0 {cwx*cfac}
Cx_up up 0 {cwx*cfac}
Cx_upb upb 0 {cwx*cfac}
Cx_dn dn 0 {cwx*cfac}
Cx_dnb dnb 0 {cwx*cfac}
Cx_ibcp ibias_cp 0 {cwx*cfac}
Cx_vmid vmid 0 {cwx*cfac}
Cx_i0 i0 0 {cwx*cfac}
Cx_i1 i1 0 {cwx*cfac}
Cx_i2 i2 0 {cwx*cfac}
Cx_i3 i3 0 {cwx*cfac}
Cx_en en 0 {cwx*cfac}
Cx_cpen cp_en 0 {cwx*cfac}

Vref refsrc 0 PULSE(0 {vdd} {{t_ref}} {tedge} {tedge} {tref/2-tedge} {tref})
Rref refsrc refclk_in 50
Vfb fbsrc 0 PWL({{fb_pwl}})
Rfb fbsrc fb 1k

.options method=trap klu rshunt=1e9
.control
{{alters}}
tran 1p {{tstop}} 0 {{tmax}}
write {{raw}} v(ref) v(fb) i(vvc) v(up) v(dn)
.endc
.end
