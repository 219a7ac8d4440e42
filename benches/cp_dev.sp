* cp_dev: design-time DC bench of the charge pump (spice/cp.sp), alone.
* ibias from an ideal 5 uA sink (stand-in for the bias block's NMOS mirror output), vctrl held by a
* DC source; up/dn static. Prints the current into vctrl for up (up=1, dn=0), dn (up=0, dn=1) and idle
* (both 0), at vctrl = 0.2, 0.35, 0.5 V and vdd-0.2 V, codes 1, 8, 15; mismatch = (Iup-Idn)/mean.
* Also the supply power at idle (includes the 5 uA ibias branch), and with en low the current into
* vctrl (leakage only; positive = into vctrl). Run: tools/simdeck.sh benches/cp_dev.sp CORNER RUNDIR cp
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
Vdd vdd 0 {vdd}
Ib ibias 0 5u
Vvc vctrl 0 0.35
Vup up 0 0
Vupb upb 0 {vdd}
Vdn dn 0 0
Vdnb dnb 0 {vdd}
Vi0 i0 0 {vdd}
Vi1 i1 0 0
Vi2 i2 0 0
Vi3 i3 0 0
Ven en 0 {vdd}
X1 up upb dn dnb i0 i1 i2 i3 en ibias vctrl vdd 0 cp
Cx1 vctrl 0 {cwx*cfac}
Cx2 ibias 0 {cwx*cfac}
Cx3 up 0 {cwx*cfac}
Cx4 upb 0 {cwx*cfac}
Cx5 dn 0 {cwx*cfac}
Cx6 dnb 0 {cwx*cfac}
.options method=trap
.control
op
set vd = "$&v(vdd)"
let vtop = $vd - 0.2
set vtop = "$&vtop"
foreach c 1 8 15
  let b0 = $c - 2*floor($c/2)
  let b1 = floor($c/2) - 2*floor($c/4)
  let b2 = floor($c/4) - 2*floor($c/8)
  let b3 = floor($c/8)
  let x0 = b0*$vd
  let x1 = b1*$vd
  let x2 = b2*$vd
  let x3 = b3*$vd
  alter vi0 dc = $&x0
  alter vi1 dc = $&x1
  alter vi2 dc = $&x2
  alter vi3 dc = $&x3
  foreach vcv 0.2 0.35 0.5 $vtop
    alter vvc dc = $vcv
    alter vup dc = 0
    alter vupb dc = $vd
    alter vdn dc = 0
    alter vdnb dc = $vd
    op
    let vm = floor(1000*$vcv+0.5)
    set vm = "$&vm"
    let iid = i(vvc)
    let pw = -1e6*i(vdd)*v(vdd)
    echo "iidle_c{$c}_v{$vm} = $&iid"
    echo "pwr_uw_c{$c}_v{$vm} = $&pw"
    set iid = "$&iid"
    alter vup dc = $vd
    alter vupb dc = 0
    op
    let iu = i(vvc)
    set iu = "$&iu"
    echo "iup_c{$c}_v{$vm} = $&iu"
    alter vup dc = 0
    alter vupb dc = $vd
    alter vdn dc = $vd
    alter vdnb dc = 0
    op
    let idn = -i(vvc)
    let mm = 100*($iu - idn)/(0.5*($iu + idn))
    echo "idn_c{$c}_v{$vm} = $&idn"
    echo "mism_pct_c{$c}_v{$vm} = $&mm"
  end
end
* en low: both legs' gates pulled off; current into vctrl with up=1 (then dn=1), code 15
alter ven dc = 0
foreach vcv 0.2 $vtop
  alter vvc dc = $vcv
  let vm = floor(1000*$vcv+0.5)
  set vm = "$&vm"
  alter vup dc = $vd
  alter vupb dc = 0
  alter vdn dc = 0
  alter vdnb dc = $vd
  op
  let iu = i(vvc)
  echo "ioff_up_en0_v{$vm} = $&iu"
  alter vup dc = 0
  alter vupb dc = $vd
  alter vdn dc = $vd
  alter vdnb dc = 0
  op
  let idn = i(vvc)
  echo "ioff_dn_en0_v{$vm} = $&idn"
end
.endc
.end
