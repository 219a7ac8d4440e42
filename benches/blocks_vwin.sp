* blocks_vwin: the window comparators' trip points for the loop model and the logic, at the corner
* (template for tools/rbench/blocks_meas.cpp, measure_vwin; rbench fills the double-braced fields).
* vwin as in spice/pll.sp: clocked by ref (refbuf from the 300 MHz source through the line's 50 ohm),
* vlo and vhi from the bias block (en high, its ibias outputs into 2-fin PMOS diodes as the
* receivers' inputs), vctrl from a source through 100 ohm onto the filter's C2. The source ramps
* vctrl 1 or 2 mV per reference cycle up through vlo, jumps, up through vhi, then down through vhi
* and vlo ({{vctrl_pwl}}). The bias block runs from the operating point (en high through 1 kOhm
* from the logic): .nodeset leads it to the running state of its reference (without it ngspice found
* no operating point). The deck writes its own raw file ({{raw}}) after the mismatch lines.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.param tref={1/300e6}
.param tedge=25p

Vdd vdd 0 {vdd}
Vrx vrx 0 {vdd}
* bias block, running
Vens ens 0 {vdd}
.nodeset v(xb.n1)=0.33 v(xb.n3)={vdd-0.27} v(xb.x)=0 v(xb.enb)=0 v(xb.dm)={vdd/2} v(vmid)={vdd/2}
+ v(vlo)={0.357*vdd} v(vhi)={0.643*vdd}
Ren ens en 1k
Xb en ibcp ibvco ibdd vmid vlo vhi vdd 0 bias
Np1 ibcp ibcp vrx vrx pmos_lvt l=40n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Np2 ibvco ibvco vrx vrx pmos_lvt l=40n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Np3 ibdd ibdd vrx vrx pmos_lvt l=40n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Cx_vmid vmid 0 {cwx*cfac}
Cx_vlo vlo 0 {cwx*cfac}
Cx_vhi vhi 0 {cwx*cfac}
* reference clock
Vref refsrc 0 PULSE(0 {vdd} 0.5n {tedge} {tedge} {tref/2-tedge} {tref})
Rref refsrc refclk_in 50
Cx_rin refclk_in 0 {cwx*cfac}
Xrb refclk_in ref vrx 0 refbuf
Cx_ref ref 0 {cwx*cfac}
* control voltage
Vvc vcs 0 PWL({{vctrl_pwl}})
Rvc vcs vctrl 100
Cvc vctrl 0 {0.73p*cfac}
Cx_vctrl vctrl 0 {cwx*cfac}
Xvw vctrl vlo vhi ref lo hi vdd 0 vwin
Cx_lo lo 0 {cwx*cfac}
Cx_hi hi 0 {cwx*cfac}
.options method=trap klu
.control
{{alters}}
* the step is held at 4 ps: with 10 or 20 ps ngspice stopped at a decision ("timestep too small",
* trouble with a node held at a rail through a resistance: en, the bias block's enb, vlo)
tran 2p {{tstop}} 0 4p
write {{raw}} v(ref) v(vctrl) v(lo) v(hi) v(vlo) v(vhi)
.endc
.end
