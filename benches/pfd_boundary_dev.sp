* pfd_boundary_dev: design-time deck that locates the PFD's set/kill boundary, many edge pairs in
* one transient (schematic, one corner and one mismatch seed a run).
* The PFD on its real load, as benches/pfd_ff_dev.sp: ref from a pulse source with 25 ps edges
* through the line's 50 Ohm into refbuf; fb from a supply-level source with 25 ps edges through
* 1 kOhm; the PFD drives the pump (switch gates and drivers; bias from the bias block; code bits
* b3..b0) and lockwin's input NOR, with every crossing wire of spice/pll.sp; vctrl held at 0.35 V by a
* source through the 0 V sense source Vsns. Both enabled from the start; .ic starts every storage
* node reset.
* One edge pair a cycle of {{tb}} ps: ref's source edge k at 300 ps + k tb; fb's source edge k at
* 300 ps + k tb + pin + phi_k. Both sources are PWL, their corners written out in ps by the commands
* recorded in runs/pfd-boundary.txt (fields refpwl and fbpwl; each high for tb/2, edges of 25 ps).
* Largest step: 1 ps (tmax=1). At 2 ps, four runs of about 60 stopped in the solver on a source's
* corner (docs/notes/pfd-boundary-deck-solver-stop.md). Each
* pair's pulses end well inside its cycle (|phi| <= tb/4), so every cycle starts from the reset
* state and the cycles are independent points.
* Printed per cycle k (window from 300 ps + k tb - tb/4 to the next one): the pins' rising
* crossings (vdd/2) and their difference dphi (the phase error at the pins); up's and dn's high time
* (integral / vdd) and the lagging output's peak / vdd; up - dn and its error against dphi; the
* pump's net charge (fC, up positive); up and dn at the window's end (a lost edge leaves the leader
* high into the next cycle).
* Fields: tb (cycle, ps), nc (cycles), refpwl, fbpwl, b0..b3, tmax (largest step, ps), alters (mismatch
* lines of rbench dev's seed=N).
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.param tedge=25p tr0=300p tb={{tb}}p
Vdd vdd 0 {vdd}
Vtie tie 0 {vdd}
.subckt pfdbnd_tie out hi vss v=0
R1 out n {1k}
Vx n vss {v}
.ends pfdbnd_tie
Xi0 i0 tie 0 pfdbnd_tie v={vdd*{{b0}}}
Xi1 i1 tie 0 pfdbnd_tie v={vdd*{{b1}}}
Xi2 i2 tie 0 pfdbnd_tie v={vdd*{{b2}}}
Xi3 i3 tie 0 pfdbnd_tie v={vdd*{{b3}}}
Xen en tie 0 pfdbnd_tie v={vdd}
Xcpen cp_en tie 0 pfdbnd_tie v={vdd}
Vref refsrc 0 PWL({{refpwl}})
Rref refsrc refclk_in 50
Vfb fbsrc 0 PWL({{fbpwl}})
Rfb fbsrc fb 1k
Xrefbuf refclk_in ref vdd 0 refbuf
Xpfd ref fb cp_en up upb dn dnb vdd 0 pfd
Xcp up upb dn dnb i0 i1 i2 i3 cp_en ibias_cp cpo vdd 0 cp
Vsns cpo vctrl 0
Vct vctrl 0 0.35
Xbias en ibias_cp ibias_vco ibias_dd vmid vlo vhi vdd 0 bias
Nrv ibias_vco ibias_vco vdd vdd pmos_lvt l=60n nfin=2 m=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Nrd ibias_dd ibias_dd vdd vdd pmos_lvt l=60n nfin=2 m=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
* lockwin's input NOR (spice/lockwin.sp, Npo1..Npo4) and the inverter after it
Npo1 po1 up vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=7.29e-16 psej=1.08e-07 pdej=2.7e-08
Npo2 pb dn po1 vdd pmos_lvt l=20n nfin=2 asej=7.29e-16 adej=1.458e-15 psej=2.7e-08 pdej=1.08e-07
Npo3 pb up vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Npo4 pb dn vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Npip p pb vdd vdd pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=3.645e-16 psej=8.1e-08 pdej=2.7e-08
Npin p pb vss vss nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=3.645e-16 psej=8.1e-08 pdej=2.7e-08
Vss vss 0 0
Cpo1 po1 0 {cwl*cfac}
Cpb pb 0 {cwl*cfac}
Cp p 0 {cwl*cfac}
Cvwin ref 0 {0.97f*cfac}
Cx_ref ref 0 {cwx*cfac}
Cx_fb fb 0 {cwx*cfac}
Cx_up up 0 {cwx*cfac}
Cx_upb upb 0 {cwx*cfac}
Cx_dn dn 0 {cwx*cfac}
Cx_dnb dnb 0 {cwx*cfac}
Cx_vctrl vctrl 0 {cwx*cfac}
Cx_ibcp ibias_cp 0 {cwx*cfac}
Cx_cpen cp_en 0 {cwx*cfac}
.ic v(xpfd.xu.ub)={vdd} v(xpfd.xd.ub)={vdd} v(xpfd.xu.xd)={vdd} v(xpfd.xd.xd)={vdd}
+ v(xpfd.xu.xs)={vdd} v(xpfd.xd.xs)={vdd}
.options method=trap rshunt=1e9
.save v(ref) v(fb) v(up) v(dn) i(vsns) v(vdd)
.control
{{alters}}
let tbs = {{tb}}e-12
let ncy = {{nc}}
let tend = 300e-12 + (ncy + 0.25) * tbs
tran 0.5p $&tend 0 {{tmax}}p
let vd = v(vdd)[0]
let vh = vd/2
let k = 0
while k < ncy
  let kk = k + 1
  let w0 = 300e-12 + k * tbs - tbs/4
  let w1 = w0 + tbs
  meas tran tref when v(ref)=$&vh rise=$&kk
  meas tran tfb when v(fb)=$&vh rise=$&kk
  meas tran iu integ v(up) from=$&w0 to=$&w1
  meas tran id integ v(dn) from=$&w0 to=$&w1
  meas tran pu max v(up) from=$&w0 to=$&w1
  meas tran pd max v(dn) from=$&w0 to=$&w1
  meas tran eu find v(up) at=$&w1
  meas tran ed find v(dn) at=$&w1
  meas tran q integ vsns#branch from=$&w0 to=$&w1
  let dphi = (tfb - tref)/1e-12
  let hu = iu/vd/1e-12
  let hd = id/vd/1e-12
  let ud = hu - hd
  let err = ud - dphi
  let lagpk = pu/vd
  if dphi > 0
    let lagpk = pd/vd
  end
  let eeu = eu/vd
  let eed = ed/vd
  let qf = q/1e-15
  echo "cycle=$&k dphi_ps=$&dphi up_ps=$&hu dn_ps=$&hd ud_ps=$&ud err_ps=$&err lag_peak=$&lagpk q_fc=$&qf up_end=$&eeu dn_end=$&eed"
  let k = k + 1
end
.endc
.end
