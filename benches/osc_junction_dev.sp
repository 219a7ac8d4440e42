* osc_junction_dev: design-time deck for the junction-area comparison (docs/notes/junction-areas.md).
* The vco with the bias block (ibias_vco), in two windows of one transient:
*   window 0: band 7 at vctrl = 0.37 V;  window 1: band 0 (the top band) at vctrl = vdd - 0.2 V.
* The band lines and vctrl step between the windows through 1 kOhm / 10 kOhm from sources with
* 20 ps edges. f from ckp's rising crossings of vdd/2 over the last 4 cycles of each window.
* Loads: ckp and ckn each drive one 2-fin inverter plus 1 fF of wire and {cwx*cfac}.
* A kick on one ring pair (.ic) and nodesets on the bias nodes start the ring at once; the same deck
* serves a netlist with and without junction areas.
* Output: f_ghz_w0, f_ghz_w1, idd_ma_w0, idd_ma_w1.
* Run: tools/simdeck.sh benches/osc_junction_dev.sp tt RUNDIR vco bias
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.options method=trap klu
.param tw=3n tr=20p
Vdd vdd 0 {vdd}
Vdl vdl 0 {vdd}
Xbias en ibc ibias ibd vmidb vlo vhi vdl 0 bias
Vibc vdl ibc 0
Vibd vdl ibd 0
Ven ens 0 {vdd}
Ren ens en 1k
Vbyp byps 0 0
Rbyp byps byp 1k
* vctrl: 0.37 V in window 0, vdd - 0.2 V in window 1, through 10 kOhm
Vc vc 0 PWL(0 0.37 {tw} 0.37 {tw+tr} {vdd-0.2})
Rc vc vctrl 10k
* band 7 = 0111 in window 0, band 0 in window 1
Vb0 b0s 0 PWL(0 {vdd} {tw} {vdd} {tw+tr} 0)
Vb1 b1s 0 PWL(0 {vdd} {tw} {vdd} {tw+tr} 0)
Vb2 b2s 0 PWL(0 {vdd} {tw} {vdd} {tw+tr} 0)
Vb3 b3s 0 0
Rb0 b0s b0 1k
Rb1 b1s b1 1k
Rb2 b2s b2 1k
Rb3 b3s b3 1k
Xvco vctrl b0 b1 b2 b3 ibias en byp ckp ckn vdd 0 vco
N1 ldp ckp vdl vdl pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=7.29e-16 psej=1.08e-07 pdej=2.7e-08
N2 ldp ckp 0 0 nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=7.29e-16 psej=1.08e-07 pdej=2.7e-08
N3 ldn ckn vdl vdl pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=7.29e-16 psej=1.08e-07 pdej=2.7e-08
N4 ldn ckn 0 0 nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=7.29e-16 psej=1.08e-07 pdej=2.7e-08
Cwp ckp 0 1f
Cwn ckn 0 1f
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
.nodeset v(ibias)=0.35 v(xvco.pg)=0.35 v(vctrl)=0.37
.tran 1p {2*tw} 0 1p
.control
run
let vh = 0.5*v(vdd)[0]
let k = 0
let nbad = 0
let tw = 3e-9
while k < 2
  let t1 = (k+1)*tw
  let t0 = t1 - 1.9e-9
  meas tran tr1 when v(ckp)=$&vh rise=1 td=$&t0
  meas tran tr5 when v(ckp)=$&vh rise=5 td=$&t0
  meas tran iw avg i(vdd) from=$&t0 to=$&t1
  if (tr1 > t0) & (tr5 < t1) & (tr5 > tr1)
    let fg = 4/(tr5-tr1)/1e9
  else
    let fg = 0
    let nbad = nbad + 1
  end
  let ima = -iw*1e3
  echo "f_ghz_w$&k = $&fg"
  echo "idd_ma_w$&k = $&ima"
  let k = k + 1
end
echo "meas_failed = $&nbad"
.endc
.end
