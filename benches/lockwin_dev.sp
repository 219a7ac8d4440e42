* lockwin_dev: design-time bench of lockwin driven by the PFD (schematic, one corner per run).
* The design's figures come from the pfdcp bench (benches/pfdcp.sp: lockwin on the PFD's outputs,
* the PFD on the pump's switch gates as in spice/pll.sp). This deck keeps the first cut's light PFD
* load (0.3 fF plus the crossing wire per output), under which the PFD is faster than in the loop, so
* it shows lockwin's capture with more margin than the loop has.
* ref and fb: pulse sources with 15 ps edges through 1 kOhm into two bench inverters each; fb delayed
* by phi (ps). The PFD's outputs carry 0.3 fF of switch gate plus {cwx*cfac} each, as in pfd_dev.
* Per phi, 3 reference periods and a bit; over the third cycle (from 250 ps after its ref edge, past
* the capture, to 50 ps after the next ref edge) it prints wide's min and max / vdd, and the widest up or
* dn pulse it saw in that cycle. Expected: wide set (min > 0.5) for |phi| = 150 ps, clear (max < 0.5)
* for |phi| = 50 ps and for dead-zone reset pulses (phi = 0, +-5 ps).
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.param T=3333.33p phi=0 tb=200p
.param tdr='tb + max(0, -phi)*1p' tdf='tb + max(0, phi)*1p'
Vdd vdd 0 {vdd}
Vss vss 0 0
Ven en 0 {vdd}
Vr sr 0 PULSE(0 {vdd} {tdr} 15p 15p {T/2-15p} {T})
Vf sf 0 PULSE(0 {vdd} {tdf} 15p 15p {T/2-15p} {T})
Rr sr gr 1k
Rf sf gf 1k
* bench drivers (stimulus, not IP): two inverters each
Nbr1p rb gr vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Nbr1n rb gr vss vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Nbr2p ref rb vdd vdd pmos_rvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.35e-07 pdej=1.35e-07
Nbr2n ref rb vss vss nmos_rvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.35e-07 pdej=1.35e-07
Nbf1p fbb gf vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Nbf1n fbb gf vss vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Nbf2p fb fbb vdd vdd pmos_rvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.35e-07 pdej=1.35e-07
Nbf2n fb fbb vss vss nmos_rvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.35e-07 pdej=1.35e-07
Xp ref fb en up upb dn dnb vdd vss pfd
Xw up dn ref wide vdd vss lockwin
Cref ref vss {cwx*cfac}
Cfb fb vss {cwx*cfac}
Cen en vss {cwx*cfac}
Cup up vss {0.3f*cfac + cwx*cfac}
Cupb upb vss {0.3f*cfac + cwx*cfac}
Cdn dn vss {0.3f*cfac + cwx*cfac}
Cdnb dnb vss {0.3f*cfac + cwx*cfac}
Cwide wide vss {cwx*cfac}
.options method=trap
.control
set phis = ( 150 -150 50 -50 0 5 -5 )
foreach p $phis
  alterparam phi = $p
  reset
  tran 0.5p 10.6n 0 2p
  let tr = 200e-12 + 2*3333.33e-12
  if $p < 0
    let tr = tr - $p*1e-12
  end
  let m0 = tr + 250e-12
  let m1 = tr + 3333.33e-12 + 50e-12
  meas tran wmin min v(wide) from=$&m0 to=$&m1
  meas tran wmax max v(wide) from=$&m0 to=$&m1
  let m2 = tr - 500e-12
  let m3 = tr + 2833.33e-12
  meas tran iu integ v(up) from=$&m2 to=$&m3
  meas tran id integ v(dn) from=$&m2 to=$&m3
  let vd = v(vdd)[0]
  let a = wmin/vd
  let b = wmax/vd
  let hu = iu/vd/1e-12
  let hd = id/vd/1e-12
  echo "phi=$p wide_min=$&a wide_max=$&b up_ps=$&hu dn_ps=$&hd"
end
.endc
.end
