* lpf_dev: design-time bench of the loop filter's preset (spice/lpf.sp), with the bias block's
* buffered vmid (its ibias outputs loaded by diodes as in their blocks). C1 at 20 pF (the largest
* the preset is sized for), R and C2 at the defaults. C1's node and vctrl start at 0 V (power-up);
* preset rises at 40 ns (bias settled), 20 ps edge through 1 kOhm, and falls at 160 ns. Prints the
* time for C1's node (nc1) and vctrl to come within 1 mV of vmid's final value, the same for a copy
* whose vmid is a stiff source (vdd/2 through 100 Ohm: the switch alone), the steps on vctrl
* and nc1 when preset opens, and the off-state leakage into the filter (three copies with preset
* low, vctrl held at 0.2 V, vdd/2 and vdd - 0.2 V, vmid from the same bias block: their currents at
* the operating point).
* No rshunt: it would read as a few nA of leakage.
* Run: tools/simdeck.sh benches/lpf_dev.sp CORNER RUNDIR bias lpf
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Xbias en ibias_cp ibias_vco ibias_dd vmid vlo vhi vdd 0 bias
Nlc ibias_cp ibias_cp vdd vdd pmos_lvt l=100n nfin=4 m=2 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07
Nlv ibias_vco ibias_vco vdd vdd pmos_lvt l=40n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Nld ibias_dd ibias_dd vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Vpre ps 0 PWL(0 0 40n 0 40.02n {vdd} 160n {vdd} 160.02n 0)
Rpre ps preset 1k
X1 vctrl vmid preset vdd 0 lpf c1=20p
Cx1 vctrl 0 {cwx*cfac}
Cx2 vmid 0 {cwx*cfac}
Cx3 preset 0 {cwx*cfac}
* stiff-source copy: vmid3 at vdd/2 through 100 Ohm, same preset, C1 from 0 V (the switch alone)
Vm3 vm3 0 {vdd/2}
Rm3 vm3 vmid3 100
X3 vctrl3 vmid3 preset vdd 0 lpf c1=20p
Cx4 vctrl3 0 {cwx*cfac}
* leakage copies: preset held low, vctrl held by a source at 0.2 V, vdd/2 and vdd - 0.2 V; their
* current at the operating point is the filter's leakage (C1's node follows through R)
Vp2 preset2 0 0
Vla vla 0 0.2
Vlb vlb 0 {vdd/2}
Vlc vlc 0 {vdd-0.2}
X2a vla vmid preset2 vdd 0 lpf c1=20p
X2b vlb vmid preset2 vdd 0 lpf c1=20p
X2c vlc vmid preset2 vdd 0 lpf c1=20p
.ic v(vctrl)=0 v(x1.nc1)=0 v(vctrl3)=0 v(x3.nc1)=0
.options method=trap klu
.tran 20p 240n 0 50p uic
.control
* leakage into the filter: the operating point, before the run (preset low in the copies)
op
let la_p = 1e12*i(vla)
let lb_p = 1e12*i(vlb)
let lc_p = 1e12*i(vlc)
echo "leak_into_filter_pa_v200 = $&la_p"
echo "leak_into_filter_pa_vmid = $&lb_p"
echo "leak_into_filter_pa_vtop = $&lc_p"
run
let vmt = v(vmid)[length(v(vmid))-1]
let tgt = vmt - 1m
set tgt = "$&tgt"
meas tran tnc1 when v(x1.nc1)=$tgt cross=1
meas tran tvc when v(vctrl)=$tgt cross=1
let tgt3 = 0.5*v(vdd)[0] - 1m
set tgt3 = "$&tgt3"
meas tran tnc3 when v(x3.nc1)=$tgt3 cross=1
meas tran vnc1_on find v(x1.nc1) at=159n
meas tran vvc_on find v(vctrl) at=159n
meas tran vvc_off find v(vctrl) at=161n
meas tran vnc1_off find v(x1.nc1) at=161n
meas tran vvc_end find v(vctrl) at=240n
let t1 = 1e9*(tnc1 - 40n)
let t2 = 1e9*(tvc - 40n)
let t3 = 1e9*(tnc3 - 40n)
let s1 = 1e3*(vvc_off - vvc_on)
let s2 = 1e3*(vnc1_off - vnc1_on)
let e1 = 1e3*(vnc1_on - vmt)
let d1 = 1e3*(vvc_end - vvc_off)
let vm1 = 1e3*vmt
echo "vmid_mv = $&vm1"
echo "settle_nc1_1mv_ns = $&t1"
echo "settle_vctrl_1mv_ns = $&t2"
echo "settle_nc1_stiff_vmid_1mv_ns = $&t3"
echo "err_nc1_at_159ns_mv = $&e1"
echo "step_vctrl_open_mv = $&s1"
echo "step_nc1_open_mv = $&s2"
echo "drift_vctrl_80ns_mv = $&d1"
.endc
.end
