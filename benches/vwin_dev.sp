* vwin_dev: design-time bench of the window comparators (spice/vwin.sp), with the loop filter
* (spice/lpf.sp) for the kickback part.
* clk: 300 MHz source with 20 ps edges through a bench inverter (rvt nfin=4). vlo = 0.25 V and
* vhi = vdd-0.25 V from DC sources (stand-ins for the bias block's divider).
* X1 (thresholds): vctrl1 from a source ramping 2 mV per clock cycle, vlo-12 mV -> vlo+12 mV over
*   12 cycles (after 2 cycles at the start value), then vhi-12 mV -> vhi+12 mV over 12 cycles; the
*   trip point is vctrl1 when lo falls / hi rises (resolution 2 mV, i.e. +-1 mV).
* X3 (kickback): vctrl on the lpf network (preset low) held by a DC source through 1 MOhm at 0.25 V
*   (on vlo, where the PMOS latch is balanced); a 0 V source in series with the comparator's vctrl
*   pin gives the charge it takes per decision. Prints the peak-to-peak ripple on vctrl in cycle 20
*   and the charge in the 300 ps after clk's rising edge and over the whole cycle.
* Run: build/bin/rbench dev benches/vwin_dev.sp CORNER RUNDIR vwin lpf
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.param tck = 3.3333n
Vdd vdd 0 {vdd}
Vck ckin 0 PULSE({vdd} 0 {tck/2} 20p 20p {tck/2-20p} {tck})
N1 clk ckin 0 0 nmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07
Vdd2 vdd2 0 {vdd}
N2 clk ckin vdd2 vdd2 pmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07
Vlo vlo 0 0.25
Vhi vhi 0 {vdd-0.25}
Vr1 vctrl1 0 PWL(0 0.238 {2*tck} 0.238 {14*tck} 0.262 {14*tck+10p} {vdd-0.262} {26*tck} {vdd-0.238})
X1 vctrl1 vlo vhi clk lo1 hi1 vdd 0 vwin
* kickback copies
Vm vmid 0 {vdd/2}
Vp0 pre0 0 0
Vh3 h3 0 0.25
Rh3 h3 vctrl3 1e6
Xf3 vctrl3 vmid pre0 vdd 0 lpf
Va3 vctrl3 vk3 0
X3 vk3 vlo vhi clk lo3 hi3 vdd 0 vwin
Cx1 vctrl1 0 {cwx*cfac}
Cx3 vctrl3 0 {cwx*cfac}
Cx4 vlo 0 {cwx*cfac}
Cx5 vhi 0 {cwx*cfac}
Cx6 clk 0 {cwx*cfac}
Cx7 lo1 0 {cwx*cfac}
Cx8 hi1 0 {cwx*cfac}
Cx11 lo3 0 {cwx*cfac}
Cx12 hi3 0 {cwx*cfac}
.options method=trap
.tran 2p {26*tck+0.5n} 0 2p
.control
run
let vh = 0.5*v(vdd)[0]
set vh = "$&vh"
let vhi0 = v(vhi)[0]
meas tran vtrip_lo find v(vctrl1) when v(lo1)=$vh fall=1 td=2n
meas tran vtrip_hi find v(vctrl1) when v(hi1)=$vh rise=1 td=2n
meas tran tlo when v(lo1)=$vh fall=1 td=2n
meas tran thi when v(hi1)=$vh rise=1 td=2n
meas tran lo_start find v(lo1) at=6n
meas tran hi_start find v(hi1) at=6n
let ofl = 1e3*(vtrip_lo - 0.25)
let ofh = 1e3*(vtrip_hi - vhi0)
echo "offset_lo_mv = $&ofl"
echo "offset_hi_mv = $&ofh"
* kickback, cycle 20 (clk rising at about (20+0.5)*tck + inverter delay)
let t0 = 20.5*3.3333e-9
let t1 = t0 + 3.3333e-9
set t0 = "$&t0"
set t1 = "$&t1"
meas tran tedge when v(clk)=$vh rise=1 td=$t0
let tke = tedge + 300e-12
let tend = tedge + 3.3333e-9
meas tran vmax3 max v(vctrl3) from=$t0 to=$t1
meas tran vmin3 min v(vctrl3) from=$t0 to=$t1
meas tran qk3 integ i(va3) from=$&tedge to=$&tke
meas tran qc3 integ i(va3) from=$&tedge to=$&tend
meas tran vb3 find v(vctrl3) at=$&tedge
meas tran va3 find v(vctrl3) at=$&tend
let a = 1e3*(vmax3 - vmin3)
echo "kick_pp_mv_v250 = $&a"
let a = 1e15*qk3
echo "kick_q300ps_fc_v250 = $&a"
let a = 1e15*qc3
echo "kick_qcycle_fc_v250 = $&a"
let a = 1e6*(va3 - vb3)
echo "kick_cycle_step_uv_v250 = $&a"
* supply current of the two comparators over cycle 20 (the clock inverter has its own supply)
meas tran iavg avg i(vdd) from=$t0 to=$t1
let p = -1e6*iavg*v(vdd)[0]/2
echo "pwr_uw_per_vwin = $&p"
.endc
.end
