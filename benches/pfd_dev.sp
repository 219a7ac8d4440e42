* pfd_dev: design-time bench of the edge-detector PFD alone (schematic, one corner per run).
* The design's figures come from the pfdcp bench (benches/pfdcp.sp: the PFD on the pump's switch
* gates and lockwin as in spice/pll.sp, driven by refbuf). This deck keeps the PFD's first-cut light
* load (0.3 fF of switch gate plus the crossing wire per output) for quick checks of its logic alone;
* with that load its delays and pulses are shorter than in the loop.
* ref and fb: pulse sources with 15 ps edges through 1 kOhm into two bench inverters each (real
* source impedance and real edges); fb delayed by phi (ps). Each output carries 0.3 fF of switch gate
* plus {cwx*cfac} of crossing wire; every port carries {cwx*cfac}.
* Per phi it prints the (up - dn) high time in one steady reference cycle (ud_ps: an ideal pump's
* charge / I), each output's high time in that cycle and its peak / vdd (a lagging output that never
* reaches vdd/2 has not pulsed).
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
Cref ref vss {cwx*cfac}
Cfb fb vss {cwx*cfac}
Cen en vss {cwx*cfac}
* pump switch gates (~0.3 fF each) plus the crossing wire
Cup up vss {0.3f*cfac + cwx*cfac}
Cupb upb vss {0.3f*cfac + cwx*cfac}
Cdn dn vss {0.3f*cfac + cwx*cfac}
Cdnb dnb vss {0.3f*cfac + cwx*cfac}
.options method=trap
.control
* |phi| > 100 ps: 3 periods, measured over the third; |phi| <= 100 ps (no state carried from one
* cycle to the next): the second edge pair, measured from T to T + 1 ns (both outputs are low
* outside their pulses, so this is the cycle's whole charge). Max step 2 ps.
set coarse = ( 20 -20 40 -40 50 -50 200 -200 500 -500 1667 -1667 2500 -2500 3000 -3000 3313 -3313 )
set fine = ( -10 -9 -8 -7 -6 -5 -4 -3 -2 -1 0 1 2 3 4 5 6 7 8 9 10 )
let vd = 0
foreach p $coarse $fine
  alterparam phi = $p
  reset
  let pa = abs($p)
  if pa > 100
    tran 0.5p 10.05n 0 2p
    let m0 = 6666.66e-12
  else
    tran 0.5p 4.4n 0 2p
    let m0 = 3333.33e-12
  end
  let m1 = m0 + 3333.33e-12
  if pa <= 100
    let m1 = m0 + 1000e-12
  end
  meas tran iu integ v(up) from=$&m0 to=$&m1
  meas tran id integ v(dn) from=$&m0 to=$&m1
  meas tran pu max v(up) from=$&m0 to=$&m1
  meas tran pd max v(dn) from=$&m0 to=$&m1
  let vd = v(vdd)[0]
  let hu = iu/vd/1e-12
  let hd = id/vd/1e-12
  let ud = hu - hd
  let ppu = pu/vd
  let ppd = pd/vd
  echo "phi=$p ud_ps=$&ud up_ps=$&hu dn_ps=$&hd up_peak=$&ppu dn_peak=$&ppd"
end
.endc
.end
