* bias_dev: design-time deck for the bias block.
* en rises at 10 ns (start-up from the off state); each ibias_* output sinks from a PMOS diode to vdd
* as in the receiving blocks; vmid drives a preset-like switch (NMOS+PMOS) onto 15 pF + 0.73 pF:
* case a from 0 V (switch closed 200..350 ns), case b from vdd (switch closed 400..550 ns). The switch
* (32 fins each side, ~0.4 kOhm) stands for the filter's preset switch; a weaker one sets the time itself.
* Prints the output currents, vmid/vlo/vhi, supply power, the settling time of each preset case
* (to within 5 mV of vmid) and the current drawn with en low.
* Run: build/bin/rbench dev benches/bias_dev.sp CORNER RUNDIR bias
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.options method=trap klu
Vdd vdd 0 {vdd}
Vdl vdl 0 {vdd}
Ven en 0 PWL(0 0 10n 0 10.05n {vdd})
Xb en icp ivco idd vmid vlo vhi vdd 0 bias
* receivers' PMOS diodes (separate supply so the block's own current is Vdd's)
Vmc vdl pc 0
N1 icp icp pc vdl pmos_lvt l=40n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Vmv vdl pv 0
N2 ivco ivco pv vdl pmos_lvt l=40n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Vmd vdl pd 0
N3 idd idd pd vdl pmos_lvt l=40n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
* window comparators' gates (clocked latch inputs), gate load only
N4 0 vlo 0 0 nmos_lvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07
N5 0 vhi 0 0 nmos_lvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07
* preset-like switches onto the filter capacitors
Vsa sa 0 PWL(0 0 200n 0 200.05n {vdd} 350n {vdd} 350.05n 0)
Vsb sb 0 PWL(0 0 400n 0 400.05n {vdd} 550n {vdd} 550.05n 0)
Xia sa sab vdl 0 bias_inv
Xib sb sbb vdl 0 bias_inv
N6 vmid sa ca 0 nmos_lvt l=20n nfin=32 asej=1.166e-14 adej=2.333e-14 psej=2.7e-08 pdej=9.18e-07
N7 vmid sab ca vdl pmos_lvt l=20n nfin=32 asej=1.166e-14 adej=2.333e-14 psej=2.7e-08 pdej=9.18e-07
N8 vmid sb cb 0 nmos_lvt l=20n nfin=32 asej=1.166e-14 adej=2.333e-14 psej=2.7e-08 pdej=9.18e-07
N9 vmid sbb cb vdl pmos_lvt l=20n nfin=32 asej=1.166e-14 adej=2.333e-14 psej=2.7e-08 pdej=9.18e-07
Cla ca 0 {15.73e-12*cfac}
Clb cb 0 {15.73e-12*cfac}
.ic v(ca)=0 v(cb)={vdd}
* crossing loads on the block's ports
Cx1 en 0 {cwx*cfac}
Cx2 icp 0 {cwx*cfac}
Cx3 ivco 0 {cwx*cfac}
Cx4 idd 0 {cwx*cfac}
Cx5 vmid 0 {cwx*cfac}
Cx6 vlo 0 {cwx*cfac}
Cx7 vhi 0 {cwx*cfac}
.tran 50p 600n 0 5p
.control
run
meas tran ioff_ua avg i(vdd) from=2n to=9n
meas tran icp_ua avg i(vmc) from=150n to=190n
meas tran ivco_ua avg i(vmv) from=150n to=190n
meas tran idd_ua avg i(vmd) from=150n to=190n
meas tran ivdd avg i(vdd) from=150n to=190n
meas tran vmid_v avg v(vmid) from=150n to=190n
meas tran vlo_v avg v(vlo) from=150n to=190n
meas tran vhi_v avg v(vhi) from=150n to=190n
meas tran vdd_v avg v(vdd) from=150n to=190n
meas tran ton when i(vmv)=2.5e-6 rise=1
let vm = vmid_v
let vml = vm - 5e-3
let vmh = vm + 5e-3
meas tran ta when v(ca)=$&vml rise=1 td=200n
meas tran tb when v(cb)=$&vmh fall=1 td=400n
meas tran ca_end avg v(ca) from=340n to=350n
meas tran cb_end avg v(cb) from=540n to=550n
let p_mw = -ivdd*vdd_v*1e3
let ioff = -ioff_ua*1e6
let a = icp_ua*1e6
let b = ivco_ua*1e6
let c = idd_ua*1e6
let tup = (ta-200e-9)*1e9
let tdn = (tb-400e-9)*1e9
let tstart = (ton-10e-9)*1e9
echo "icp_ua = $&a"
echo "ivco_ua = $&b"
echo "idd_ua = $&c"
echo "vmid_v = $&vmid_v"
echo "vlo_v = $&vlo_v"
echo "vhi_v = $&vhi_v"
echo "power_mw = $&p_mw"
echo "ioff_ua = $&ioff"
echo "start_ns = $&tstart"
echo "preset_up_ns = $&tup"
echo "preset_down_ns = $&tdn"
echo "ca_end_v = $&ca_end"
echo "cb_end_v = $&cb_end"
.endc
.end
