* pfd_ff_dev: design-time deck of the PFD on its real load, one edge pair per run, for the region
* between the dead zone's reset and the lagger's kill (schematic, one corner per run; written for ff,
* where an fb edge about 43 ps behind ref's was lost, docs/notes/pfd-ff-lost-edge.md).
* ref: a 300 MHz source with 25 ps edges through the line's 50 Ohm into refbuf, as in the pfdcp
* bench; fb: a supply-level source with 25 ps edges through 1 kOhm. The PFD drives the pump (its
* switch gates and drivers; bias from the bias block, code bits b3..b0) and lockwin's input NOR (the
* only devices of lockwin on up and dn, as drawn in spice/lockwin.sp), with every crossing wire of
* spice/pll.sp. vctrl is held at 0.35 V by a source through the 0 V sense source Vsns (a diagnosis
* deck: the filter is not needed to compare charges). PFD and pump are enabled from the start; the
* operating point starts every storage node reset (.ic, as the pfdcp bench).
* Per run: ref's source edge at 300 ps, fb's at 300 ps + {{pin}} ps + phi (pin: the offset between
* the sources that puts fb's pin crossing on ref's at phi = 0, measured at phi = 0 by this deck).
* Printed per phi: the pins' rising crossings (vdd/2) and their difference dphi; up's and dn's high
* time (integral / vdd) and peak over the window; up and dn at the end (1.4 ns: a lost edge leaves
* the leader high); the pump's net charge (fC, up positive).
* Fields: phis (the list of phi in ps), b0..b3 (pump code bits, 0 or 1), pin (ps), tmax (largest step, ps),
* save (a phi whose nodes are written to pfd_ff_dev_save.raw; 9999 for none).
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.param phi=0 pin={{pin}}
.param tedge=25p tr0=300p tref={1/300e6}
Vdd vdd 0 {vdd}
Vtie tie 0 {vdd}
.subckt pfdffdev_tie out hi vss v=0
R1 out n {1k}
Vx n vss {v}
.ends pfdffdev_tie
Xi0 i0 tie 0 pfdffdev_tie v={vdd*{{b0}}}
Xi1 i1 tie 0 pfdffdev_tie v={vdd*{{b1}}}
Xi2 i2 tie 0 pfdffdev_tie v={vdd*{{b2}}}
Xi3 i3 tie 0 pfdffdev_tie v={vdd*{{b3}}}
Xen en tie 0 pfdffdev_tie v={vdd}
Xcpen cp_en tie 0 pfdffdev_tie v={vdd}
Vref refsrc 0 PULSE(0 {vdd} {tr0} {tedge} {tedge} {tref/2-tedge} {tref})
Rref refsrc refclk_in 50
Vfb fbsrc 0 PULSE(0 {vdd} {tr0+pin*1p+phi*1p} {tedge} {tedge} {tref/2-tedge} {tref})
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
.options method=trap rshunt=1e9
.control
set phis = ( {{phis}} )
let vd = 0
foreach p $phis
  alterparam phi = $p
  reset
  tran 0.5p 1.4n 0 {{tmax}}p
  let vd = v(vdd)[0]
  let vh = vd/2
  meas tran tref when v(ref)=$&vh rise=1
  meas tran tfb when v(fb)=$&vh rise=1
  meas tran iu integ v(up) from=0.2n to=1.4n
  meas tran id integ v(dn) from=0.2n to=1.4n
  meas tran pu max v(up) from=0.2n to=1.4n
  meas tran pd max v(dn) from=0.2n to=1.4n
  meas tran eu find v(up) at=1.4n
  meas tran ed find v(dn) at=1.4n
  meas tran q integ vsns#branch from=0.2n to=1.4n
  let dphi = (tfb - tref)/1e-12
  let hu = iu/vd/1e-12
  let hd = id/vd/1e-12
  let ud = hu - hd
  let ppu = pu/vd
  let ppd = pd/vd
  let eeu = eu/vd
  let eed = ed/vd
  let qf = q/1e-15
  echo "phi=$p dphi_ps=$&dphi ud_ps=$&ud up_ps=$&hu dn_ps=$&hd up_peak=$&ppu dn_peak=$&ppd up_end=$&eeu dn_end=$&eed q_fc=$&qf"
  if $p = {{save}}
    write pfd_ff_dev_save.raw
  end
end
.endc
.end
