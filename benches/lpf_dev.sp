* lpf_dev: design-time bench of the loop filter's preset (spice/lpf.sp), alone.
* vmid from a DC source at vdd/2 through 100 Ohm (a buffer's output impedance); C1 and vctrl start
* at 0 V (power-up). preset rises at 1 ns (20 ps edge), falls at 100 ns. Prints the time for C1's node
* (nc1) and vctrl to come within 1 mV of vmid, the step on vctrl and nc1 when preset opens, and the
* off-state leakage into vctrl (DC, second copy, vctrl held at 0.2 V and vdd-0.2 V, vmid at vdd/2).
* Run: tools/simdeck.sh benches/lpf_dev.sp CORNER RUNDIR lpf
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
Vdd vdd 0 {vdd}
Vm vm0 0 {vdd/2}
Rm vm0 vmid 100
Vpre preset 0 PWL(0 0 1n 0 1.02n {vdd} 100n {vdd} 100.02n 0)
X1 vctrl vmid preset vdd 0 lpf
Cx1 vctrl 0 {cwx*cfac}
Cx2 vmid 0 {cwx*cfac}
Cx3 preset 0 {cwx*cfac}
* leakage copy: preset held low, vctrl2 held by a source
Vm2 vmid2 0 {vdd/2}
Vp2 preset2 0 0
Vvc2 vctrl2 0 0.2
X2 vctrl2 vmid2 preset2 vdd 0 lpf
.ic v(vctrl)=0 v(x1.nc1)=0
.options method=trap
.tran 10p 200n 0 10p uic
.control
run
let vm = v(vmid)[length(v(vmid))-1]
let vmt = 0.5*v(vdd)[0]
let tgt = vmt - 1m
set tgt = "$&tgt"
meas tran tnc1 when v(x1.nc1)=$tgt cross=1
meas tran tvc when v(vctrl)=$tgt cross=1
meas tran vnc1_on find v(x1.nc1) at=99n
meas tran vvc_on find v(vctrl) at=99n
meas tran vvc_off find v(vctrl) at=101n
meas tran vnc1_off find v(x1.nc1) at=101n
meas tran vvc_end find v(vctrl) at=200n
let t1 = 1e9*(tnc1 - 1n)
let t2 = 1e9*(tvc - 1n)
let s1 = 1e3*(vvc_off - vvc_on)
let s2 = 1e3*(vnc1_off - vnc1_on)
let e1 = 1e3*(vnc1_on - vmt)
let d1 = 1e3*(vvc_end - vvc_off)
echo "settle_nc1_1mv_ns = $&t1"
echo "settle_vctrl_1mv_ns = $&t2"
echo "err_nc1_at_99ns_mv = $&e1"
echo "step_vctrl_open_mv = $&s1"
echo "step_nc1_open_mv = $&s2"
echo "drift_vctrl_100ns_mv = $&d1"
* leakage, preset low (second copy)
let vdv = v(vdd)[0]
set vd = "$&vdv"
let x = $vd - 0.2
set vhi = "$&x"
foreach vv 0.2 $vhi
  alter vvc2 dc = $vv
  op
  let il = 1e12*i(vvc2)
  let xm = floor(1000*$vv + 0.5)
  set xm = "$&xm"
  echo "leak_into_vctrl_pa_v{$xm} = $&il"
end
.endc
.end
