* osc_dev: design-time deck for the vco, one transient per corner.
* Every band 0..15 at vctrl = 0.2 V, vmid (= vdd/2) and vdd - 0.2 V, in windows of tw; frequency from
* rising crossings of vdd/2 on ckp over 2 cycles after 0.35 ns of settling in each window; average
* supply current of the vco in each window. Kick: .ic on one ring pair (a1r low, b1r high); without
* it the operating point fails at some codes (docs/notes/vco-op-sparse.md), with it the ring starts at once.
* ibias: from the bias block (bias.sp, ibias_vco); an ideal 5 uA sink may replace it (lines below).
* Loads: ckp and ckn each drive one TSPC-like input inverter (~0.5 fF) plus 1 fF of crossing wire.
* Output names: f_ghz_bB_vJ and idd_ma_bB_vJ (band B, J = 0: 0.2 V, 1: vmid, 2: vdd - 0.2 V).
* Run: tools/simdeck.sh benches/osc_dev.sp CORNER RUNDIR vco bias
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.options method=trap klu
* KLU: SPARSE 1.3 fails the vco's operating point (singular pivots); KLU solves it in one pass.
.param tw=2.0n tst=1.2n tr=20p vmid={vdd/2}
Vdd vdd 0 {vdd}
Vdl vdl 0 {vdd}
* bias: real block (ibias_vco) ...
Xbias en ibc ibias ibd vmidb vlo vhi vdl 0 bias
Vibc vdl ibc 0
Vibd vdl ibd 0
* ... or an ideal 5 uA sink (comment the block above, uncomment this):
* Iib ibias 0 5u
Ven en 0 {vdd}
Vbyp byp 0 0
* vctrl: 0.2 -> vmid -> vdd-0.2 per band, through 10 kOhm
Vc vc 0 PWL(0 0.2 {tw} 0.2 {tw+tr} {vmid} {2*tw} {vmid} {2*tw+tr} {vdd-0.2} {3*tw} {vdd-0.2} {3*tw+tr} 0.2) r=0 td={tst}
Rc vc vctrl 10k
* band code = window / 3 (binary, real edges)
Vb0 b0 0 PULSE(0 {vdd} {tst+3*tw} {tr} {tr} {3*tw-tr} {6*tw})
Vb1 b1 0 PULSE(0 {vdd} {tst+6*tw} {tr} {tr} {6*tw-tr} {12*tw})
Vb2 b2 0 PULSE(0 {vdd} {tst+12*tw} {tr} {tr} {12*tw-tr} {24*tw})
Vb3 b3 0 PULSE(0 {vdd} {tst+24*tw} {tr} {tr} {24*tw-tr} {48*tw})
Xvco vctrl b0 b1 b2 b3 ibias en byp ckp ckn vdd 0 vco
* TSPC-like input loads, 1 fF wire each
N1 ldp ckp vdl vdl pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=7.29e-16 psej=1.08e-07 pdej=2.7e-08
N2 ldp ckp 0 0 nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=7.29e-16 psej=1.08e-07 pdej=2.7e-08
N3 ldn ckn vdl vdl pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=7.29e-16 psej=1.08e-07 pdej=2.7e-08
N4 ldn ckn 0 0 nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=7.29e-16 psej=1.08e-07 pdej=2.7e-08
Cwp ckp 0 1f
Cwn ckn 0 1f
* crossing loads on the vco's ports
Cxp ckp 0 {cwx*cfac}
Cxn ckn 0 {cwx*cfac}
Cxv vctrl 0 {cwx*cfac}
Cxi ibias 0 {cwx*cfac}
Cxe en 0 {cwx*cfac}
Cxy byp 0 {cwx*cfac}
Cx0 b0 0 {cwx*cfac}
Cx1 b1 0 {cwx*cfac}
Cx2 b2 0 {cwx*cfac}
Cx3 b3 0 {cwx*cfac}
.ic v(xvco.a1r)=0 v(xvco.b1r)=0.5
.nodeset v(ibias)=0.35 v(xvco.pg)=0.35 v(xvco.pv)=0.36 v(xvco.vr)=0.5
.tran 2p {tst+48*tw} 0 2p
.control
run
meas tran vddv avg v(vdd) from=0.1n to=1n
let vh = vddv/2
let tw = 2.0e-9
let tst = 1.2e-9
let k = 0
let nbad = 0
while k < 48
  let b = floor(k/3)
  let j = k - 3*b
  let t0 = tst + k*tw + 0.35e-9
  let t1 = tst + (k+1)*tw
  meas tran ta when v(ckp)=$&vh rise=1 td=$&t0
  meas tran tb when v(ckp)=$&vh rise=3 td=$&t0
  meas tran iw avg i(vdd) from=$&t0 to=$&t1
  if (ta > t0) & (tb < t1) & (tb > ta)
    let f = 2/(tb-ta)
  else
    let f = 0
    let nbad = nbad + 1
  end
  let fg = f/1e9
  let ima = -iw*1e3
  echo "f_ghz_b{$&b}_v$&j = $&fg"
  echo "idd_ma_b{$&b}_v$&j = $&ima"
  let k = k + 1
end
meas tran vctl_i avg i(vc) from=1n to=5n
echo "meas_failed = $&nbad"
echo "vdd_v = $&vddv"
.endc
.end
