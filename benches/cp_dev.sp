* cp_dev: design-time bench of the charge pump (spice/cp.sp) with the bias block, alone.
* The pump balances up and down with a servo on its dump node, so its currents are read from short
* pulses from the settled operating point, as in benches/spe_pump.sp (which the bench code uses):
* up and dn together for 60 and 120 ps (slope = I_up - I_dn), then up alone for 60 and 120 ps
* (slope = I_up). For code `code` at vctrl = 0.2 V, vdd/2 and vdd - 0.2 V it prints I_up, I_dn, their
* mismatch, the servo's offset (dump - vctrl) and vbn at the operating point, and the pump's own
* supply power (its own source; the bias block's 5 uA branch into the pump's diode is not in it);
* then, with cp_en low and up = dn = 0, the leakage into vctrl at the same voltages. No rshunt: it
* would add about 1 GOhm on vctrl and on each device terminal's internal node there (a few nA).
* Run: tools/simdeck.sh benches/cp_dev.sp CORNER RUNDIR bias cp   (edit code on the .param line)
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.param code=9 tedge=20p
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Xbias en ibias_cp ibias_vco ibias_dd vmid vlo vhi vdd 0 bias
Nlv ibias_vco ibias_vco vdd vdd pmos_lvt l=40n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Nld ibias_dd ibias_dd vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Vi0 i0 0 {vdd*(code-2*floor(code/2))}
Vi1 i1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vi2 i2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vi3 i3 0 {vdd*floor(code/8)}
Vce cen 0 {vdd}
Rce cen cp_en 1k
Vvc vctrl 0 0.35
.param a1=0.3n a2=0.8n a3=1.3n a4=1.8n w1=60p w2=120p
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
* the pump on its own supply source, so that its power is printed alone
Vddcp vddcp 0 {vdd}
X1 up upb dn dnb i0 i1 i2 i3 cp_en ibias_cp vctrl vddcp 0 cp
Cx1 vctrl 0 {cwx*cfac}
Cx2 ibias_cp 0 {cwx*cfac}
Cx3 up 0 {cwx*cfac}
Cx4 upb 0 {cwx*cfac}
Cx5 dn 0 {cwx*cfac}
Cx6 dnb 0 {cwx*cfac}
Cx7 cp_en 0 {cwx*cfac}
.options method=trap klu chgtol=1e-16
.control
op
let vdv = v(vdd)
set vd = "$&vdv"
let x = $vd - 0.2
set vhi = "$&x"
let x = $vd/2
set vmd = "$&x"
foreach vv 0.2 $vmd $vhi
  alter vvc dc = $vv
  let xm = floor(1000*$vv + 0.5)
  set xm = "$&xm"
  op
  let off = 1e3*(v(x1.dump) - v(vctrl))
  let vb = v(x1.vbn)
  let pw = -1e6*i(vddcp)*v(vddcp)
  echo "servo_offset_mv_v{$xm} = $&off"
  echo "vbn_v{$xm} = $&vb"
  echo "pwr_uw_v{$xm} = $&pw"
  tran 1p 2.4n 0 5p
  meas tran qb1 integ i(vvc) from=0.2n to=0.7n
  meas tran qb2 integ i(vvc) from=0.7n to=1.2n
  meas tran qu1 integ i(vvc) from=1.2n to=1.7n
  meas tran qu2 integ i(vvc) from=1.7n to=2.35n
  let iu = 1e6*(qu2 - qu1)/60p
  let id = iu - 1e6*(qb2 - qb1)/60p
  let mm = 100*(iu - id)/(0.5*(iu + id))
  echo "iup_ua_v{$xm} = $&iu"
  echo "idn_ua_v{$xm} = $&id"
  echo "mism_pct_v{$xm} = $&mm"
end
alter vce dc = 0
foreach vv 0.2 $vmd $vhi
  alter vvc dc = $vv
  let xm = floor(1000*$vv + 0.5)
  set xm = "$&xm"
  op
  let il = 1e12*i(vvc)
  echo "leak_en0_pa_v{$xm} = $&il"
end
.endc
.end
