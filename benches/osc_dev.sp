* osc_dev: design-time deck for the vco, one transient per corner, outside signoff (the sign-off
* bench is build/bin/rbench osc with benches/osc.sp). Lighter than the bench: ckp and ckn each load a
* 2-fin inverter (div2's input) and twice the crossing wire, no outbuf, vctrl from a source through
* 100 Ohm with no filter; the bias block is on from the start; the vco's en rises at 0.5 ns with byp
* high throughout (pg is the replica's voltage, as in the band search).
* Every band 0..15 at vctrl = 0.2 V, vdd/2 and vdd - 0.2 V in windows of tw; f from the last two
* rising edges of ckp in each window; the vco's mean supply current and its ring supply vr there.
* Output lines: "RES b= B j= J vctrl= V f= GHZ idd= MA vr= V" (J = 0, 1, 2 for the three levels);
* a window with fewer than two rising edges says f= none (a failed measure keeps its old value).
* Run: tools/simdeck.sh benches/osc_dev.sp CORNER RUNDIR vco bias
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.options method=trap klu
.param T0=15n tw=1.1n tr=20p
Vdd vdd 0 {vdd}
Vdb vdb 0 {vdd}
Xbias enbias ibc ibias ibd vmidb vlo vhi vdb 0 bias
Vbe enbias 0 {vdd}
Nc1 ibc ibc vdb vdb pmos_lvt l=40n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07
Nc2 ibd ibd vdb vdb pmos_lvt l=40n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07
Vens ens 0 PWL(0 0 0.5n 0 0.52n {vdd})
Ren ens en 1k
Vbyp byps 0 {vdd}
Rbyp byps byp 1k
Vc vc 0 PWL(0 0.2 {T0+16*tw} 0.2 {T0+16*tw+tr} {vdd/2} {T0+32*tw} {vdd/2} {T0+32*tw+tr} {vdd-0.2})
Rc vc vctrl 100
* band code = window index mod 16 (binary, real edges through 1 kOhm)
Vb0 b0s 0 PULSE(0 {vdd} {T0+tw} {tr} {tr} {tw-tr} {2*tw})
Vb1 b1s 0 PULSE(0 {vdd} {T0+2*tw} {tr} {tr} {2*tw-tr} {4*tw})
Vb2 b2s 0 PULSE(0 {vdd} {T0+4*tw} {tr} {tr} {4*tw-tr} {8*tw})
Vb3 b3s 0 PULSE(0 {vdd} {T0+8*tw} {tr} {tr} {8*tw-tr} {16*tw})
Rb0 b0s b0 1k
Rb1 b1s b1 1k
Rb2 b2s b2 1k
Rb3 b3s b3 1k
Xvco vctrl b0 b1 b2 b3 ibias en byp ckp ckn vdd 0 vco
N1 ldp ckp vdb vdb pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=7.29e-16 psej=1.08e-07 pdej=2.7e-08
N2 ldp ckp 0 0 nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=7.29e-16 psej=1.08e-07 pdej=2.7e-08
N3 ldn ckn vdb vdb pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=7.29e-16 psej=1.08e-07 pdej=2.7e-08
N4 ldn ckn 0 0 nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=7.29e-16 psej=1.08e-07 pdej=2.7e-08
Cxp ckp 0 {2*cwx*cfac}
Cxn ckn 0 {2*cwx*cfac}
Cxv vctrl 0 {cwx*cfac}
Cxi ibias 0 {cwx*cfac}
Cxe en 0 {cwx*cfac}
Cxy byp 0 {cwx*cfac}
Cx0 b0 0 {cwx*cfac}
Cx1 b1 0 {cwx*cfac}
Cx2 b2 0 {cwx*cfac}
Cx3 b3 0 {cwx*cfac}
.tran 1p {T0+48*tw} 0 3p
.control
run
let vh = 0.5*v(vdd)[0]
let k = 0
let tw = 1.1e-9
let t00 = 15e-9
while k < 48
  let b = k - 16*floor(k/16)
  let j = floor(k/16)
  let t1 = t00 + (k+1)*tw
  let t0 = t1 - 0.75e-9
  meas tran ta when v(ckp)=$&vh rise=1 td=$&t0
  meas tran tb when v(ckp)=$&vh rise=2 td=$&t0
  meas tran vcm avg v(vctrl) from=$&t0 to=$&t1
  meas tran iw avg i(vdd) from=$&t0 to=$&t1
  meas tran vrm avg v(xvco.vr) from=$&t0 to=$&t1
  let ima = -iw*1e3
  if (ta > t0) & (tb < t1) & (tb > ta)
    let fg = 1/(tb-ta)/1e9
    echo "RES b= $&b j= $&j vctrl= $&vcm f= $&fg idd= $&ima vr= $&vrm"
  else
    echo "RES b= $&b j= $&j vctrl= $&vcm f= none (fewer than two rising edges in the window) idd= $&ima vr= $&vrm"
  end
  let k = k + 1
end
.endc
.end
