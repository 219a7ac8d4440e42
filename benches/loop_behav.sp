* rannoch-clock closed loop, settling run of the specification's two-run form, N = 16 (4.8 GHz).
* Transistors: refbuf, pfd, cp, lpf, bias, lockwin, vwin (spice/*.sp), each loaded as in spice/pll.sp.
* The logic: rannoch_ctrl through d_cosim (Verilator; benches/cosim/loop_cosim.v, built by mk/cosim.mk).
* Behavioural, and nothing else (review L5):
*   Bfctl, Aosc  the oscillator and the dividers: fb's frequency f(band, vctrl)/N from the law fitted
*                to the oscillator measured at this corner in the same bench, integrated in phase by
*                an XSPICE controlled oscillator whose rising edge ends each count (the dividers'
*                delay is a constant shift of fb, which the start's placement of fb takes in);
*   Afbb         fb's driver: a bridge with real edges through 1 kOhm (as the logic's outputs below);
*   Abr, Apb*, Api*, Actrl, Ad  the logic, its bridges (inputs judged at vdd/2; outputs with 20 ps
*                edges through 1 kOhm) and the preset codes given to its wrapper.
* The blocks not in this run are stood in for by their input devices on transistors, as drawn in
* their own netlists: the oscillator's V-I input on vctrl (Nvi, Rvi) and the bias receivers' diodes
* in vco and dutydet (Nvd, Ndd).
* Template for build/bin/rbench loop (tools/rbench/bench_loop.cpp), which fills the double-braced
* fields: the first reference edge, the frequency law, the oscillator's starting phase, the preset
* codes given to the logic's wrapper, the preset control voltage, the stop time and step control.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

.param tref = {1/300e6}
.param tedge = 25p

Vdd vdd 0 {vdd}

* ---- reference: 300 MHz from a source with real edges through the 50 Ohm of the line
Vref refsrc 0 PULSE(0 {vdd} {{t_ref}} {tedge} {tedge} {tref/2-tedge} {tref})
Rref refsrc refclk_in 50

* ---- transistor blocks, wired as in spice/pll.sp
Xrefbuf refclk_in ref vdd 0 refbuf
Xpfd ref fb cp_en up upb dn dnb vdd 0 pfd
Xcp up upb dn dnb icp0 icp1 icp2 icp3 cp_en ibias_cp vctrl vdd 0 cp
Xlpf vctrl vmid preset vdd 0 lpf
Xbias aen ibias_cp ibias_vco ibias_dd vmid vlo vhi vdd 0 bias
Xlockwin up dn ref wide vdd 0 lockwin
Xvwin vctrl vlo vhi ref lo hi vdd 0 vwin
* the receivers of ibias_vco and ibias_dd, whose blocks are not in this run: their input diodes, as
* drawn in spice/vco.sp (N10) and spice/dutydet.sp (Nib)
Nvd ibias_vco ibias_vco vdd vdd pmos_lvt l=40n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Ndd ibias_dd ibias_dd vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
* the oscillator's load on vctrl: its V-I input device with its degeneration, as drawn in
* spice/vco.sp (N21, R20), the drain held at vdd
Nvi vdd vctrl vsv 0 nmos_slvt l=40n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=2.7e-07 pdej=2.7e-07
Rvi vsv 0 {5000*rfac}
* crossing-wire loads, as in spice/pll.sp
Cx_ref ref 0 {cwx*cfac}
Cx_fb fb 0 {cwx*cfac}
Cx_up up 0 {cwx*cfac}
Cx_upb upb 0 {cwx*cfac}
Cx_dn dn 0 {cwx*cfac}
Cx_dnb dnb 0 {cwx*cfac}
Cx_vctrl vctrl 0 {cwx*cfac}
Cx_vmid vmid 0 {cwx*cfac}
Cx_ibcp ibias_cp 0 {cwx*cfac}
Cx_ibvco ibias_vco 0 {cwx*cfac}
Cx_ibdd ibias_dd 0 {cwx*cfac}
Cx_vlo vlo 0 {cwx*cfac}
Cx_vhi vhi 0 {cwx*cfac}
Cx_wide wide 0 {cwx*cfac}
Cx_lo lo 0 {cwx*cfac}
Cx_hi hi 0 {cwx*cfac}

* ---- behavioural oscillator and dividers
* fb's frequency: the fitted law of the band on the band pins at vctrl, divided by N from div_sel;
* the controlled oscillator runs at 1 MHz + 1 GHz x fctl (a control of 0 stays a positive frequency)
Bfctl fctl 0 V={{{fctl}}}
* fb: rises where the phase passes half a cycle, falls at the whole cycle
Aosc fctl fbd loop_osc
.model loop_osc d_osc(cntl_array=[0 1] freq_array=[1e6 1.001e9] duty_cycle=0.5 init_phase={{init_phase}}
+ rise_delay=1e-12 fall_delay=1e-12)
Afbb [fbd] [fbs] loop_drv
Rfb fbs fb 1k

* ---- the logic: rannoch_ctrl in its wrapper (preset codes on inputs, held until ACQUIRE)
Abr [ref wide lo hi] [refd wided lod hid] loop_adc
.model loop_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model loop_one d_pullup(load=0)
.model loop_zero d_pulldown(load=0)
Apb3 pb3 {{pband3}}
Apb2 pb2 {{pband2}}
Apb1 pb1 {{pband1}}
Apb0 pb0 {{pband0}}
Api3 pi3 {{picp3}}
Api2 pi2 {{picp2}}
Api1 pi1 {{picp1}}
Api0 pi0 {{picp0}}
* each output bit whose preset value is 1 is inverted here (~), as the wrapper sends it inverted
* (benches/cosim/loop_cosim.v); the logic's outputs come 20 ps after the clock edge
Actrl [refd fbd wided lod hid pb3 pb2 pb1 pb0 pi3 pi2 pi1 pi0]
+ [{{inv_b3}}db3 {{inv_b2}}db2 {{inv_b1}}db1 {{inv_b0}}db0 {{inv_i3}}di3 {{inv_i2}}di2 {{inv_i1}}di1 {{inv_i0}}di0
+ ~ds1 ~ds0 dpre dcpen dbyp ~daen dlock dcalf ~dheld] loop_ctrl
.model loop_ctrl d_cosim simulation="$ROOT/build/cosim/loop_cosim.so" delay=20p
* outputs through a bridge with real edges and 1 kOhm to each pin
Ad [db3 db2 db1 db0 di3 di2 di1 di0 ds1 ds0 dpre dcpen daen dlock dcalf dheld]
+ [sb3 sb2 sb1 sb0 si3 si2 si1 si0 ss1 ss0 spre scpen saen slock scalf sheld] loop_drv
.model loop_drv dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p)
Rb3 sb3 band3 1k
Rb2 sb2 band2 1k
Rb1 sb1 band1 1k
Rb0 sb0 band0 1k
Ri3 si3 icp3 1k
Ri2 si2 icp2 1k
Ri1 si1 icp1 1k
Ri0 si0 icp0 1k
Rs1 ss1 sel1 1k
Rs0 ss0 sel0 1k
Rpre spre preset 1k
Rcpen scpen cp_en 1k
Raen saen aen 1k
Rlock slock lock 1k
Rcalf scalf cal_fail 1k
Rheld sheld held 1k
* crossing-wire loads on the logic's pins
Cx_b3 band3 0 {cwx*cfac}
Cx_b2 band2 0 {cwx*cfac}
Cx_b1 band1 0 {cwx*cfac}
Cx_b0 band0 0 {cwx*cfac}
Cx_i3 icp3 0 {cwx*cfac}
Cx_i2 icp2 0 {cwx*cfac}
Cx_i1 icp1 0 {cwx*cfac}
Cx_i0 icp0 0 {cwx*cfac}
Cx_s1 sel1 0 {cwx*cfac}
Cx_s0 sel0 0 {cwx*cfac}
Cx_pre preset 0 {cwx*cfac}
Cx_cpen cp_en 0 {cwx*cfac}
Cx_aen aen 0 {cwx*cfac}
Cx_lock lock 0 {cwx*cfac}
Cx_calf cal_fail 0 {cwx*cfac}
Cx_held held 0 {cwx*cfac}

* The run starts from the operating point with the preset voltage on vctrl and C1's node (.ic). The
* nodes of dynamic logic that have no DC path get 1 GOhm to ground (rshunt). Step control: the
* largest step and the charge tolerance that lets the truncation error of the blocks' wire
* capacitances hold the step down through each switching cascade; with the default tolerance the
* step grows through a cascade and Newton fails (docs/notes/loop-settling-steps.md).
.ic v(vctrl)={{vctrl0}} v(xlpf.nc1)={{vctrl0}}
* The PFD's two halves start in their reset state (ub, xd, xs high: both outputs low, both decisions
* precharged), as pfdcp.sp starts them: with the clear la the operating point otherwise found no
* solution in some decks (docs/notes/pfd-op-start-state.md).
.ic v(xpfd.xu.ub)={vdd} v(xpfd.xd.ub)={vdd} v(xpfd.xu.xd)={vdd} v(xpfd.xd.xd)={vdd} v(xpfd.xu.xs)={vdd} v(xpfd.xd.xs)={vdd}
.options method=trap klu rshunt=1e9 {{options}}
.save v(ref) v(fb) v(refsrc) v(vctrl) v(xlpf.nc1) i(vdd) v(up) v(dn) v(wide) v(lo) v(hi) v(cp_en)
+ v(preset) v(aen) v(band3) v(band2) v(band1) v(band0) v(icp3) v(icp2) v(icp1) v(icp0) v(lock)
+ v(cal_fail) v(held) v(fctl)
.tran 1p {{tstop}} 0 {{tmax}}
.end
