* noise_filter: the loop filter's noise at vctrl with the pump's current off (the open loop's),
* for the random-jitter estimate (template for tools/rbench/loop_noise.cpp, measure_filter_noise):
* spice/lpf.sp with preset low (through 1 kOhm from the logic), vmid from a source (its preset
* switches are off), vctrl held at <vctrl> only through a noiseless 1 TOhm (a pole near 0.02 Hz,
* far below the band), so the noise at vctrl is R's 4kTR shaped by C1 and C2 (and the off switches'
* own noise): C1 / (C1 + C2) / (1 + s R C1 C2 / (C1 + C2)) in series with R.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

Vdd vdd 0 {vdd}
Vpr prs 0 0
Rpr prs preset 1k
Vvm vm 0 {{vmid}}
Rvm vm vmid 1k noisy=0
Xlpf vctrl vmid preset vdd 0 lpf
Cx_vctrl vctrl 0 {cwx*cfac}
Cx_vmid vmid 0 {cwx*cfac}
Vvc vh 0 DC {{vctrl}} AC 1
Rh vctrl vh 1e12 noisy=0
.options method=trap sparse
.control
set appendwrite
op
write {{raw}} v(vctrl) v(xlpf.nc1)
noise v(vctrl) vvc dec 10 1k 10g
setplot previous
write {{raw}} onoise_spectrum
.endc
.end
