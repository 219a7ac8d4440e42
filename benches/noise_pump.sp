* noise_pump: the charge pump's output current noise with its sources on (up and dn both steering
* to vctrl, as in the reset pulse at lock), for the random-jitter estimate (template for
* tools/rbench/loop_noise.cpp, measure_pump_noise). cp with the bias block (its ibias_cp), the
* other bias outputs loaded as in spe_pump.sp; code bits <b0>..<b3> (0 or 1) and cp_en high
* through 1 kOhm; vctrl held at <vctrl> through Rh (10 Ohm, noiseless), so the noise across Rh is
* the pump's current noise times 10 Ohm (the pump's output resistance is some MOhm).
* The servo (spice/cp.sp) balances the legs through its dump node, which has no DC path while both
* sides steer to vctrl: the first operating point is taken with up = dn = 0 (both legs on dump, the
* servo settled), and for the noise the sinks' gate vbn is held at that point's value through a
* noiseless 1 mOhm (Rhb), and dump is tied to park through a noiseless 1 GOhm (it floats otherwise).
* So the servo's own noise at vbn (its amplifier, Rz) is not in the figure, nor its following of
* the sources' slow noise (which moves the sinks with the sources while both sides are off vctrl,
* and so takes that part out of up - dn): the figure counts the sources' and the sinks' noise as
* independent at every offset.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

Vdd vdd 0 {vdd}
.subckt np_tie out vss v=0
R1 out n {1k}
Vx n vss {v}
.ends np_tie
Xi0 i0 0 np_tie v={ {{b0}}*vdd }
Xi1 i1 0 np_tie v={ {{b1}}*vdd }
Xi2 i2 0 np_tie v={ {{b2}}*vdd }
Xi3 i3 0 np_tie v={ {{b3}}*vdd }
Xce cp_en 0 np_tie v={vdd}
Xen en 0 np_tie v={vdd}
Xbias en ibias_cp ibias_vco ibias_dd vmid vlo vhi vdd 0 bias
Nlv ibias_vco ibias_vco vdd vdd pmos_lvt l=40n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07
Nld ibias_dd ibias_dd vdd vdd pmos_lvt l=40n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Xcp up upb dn dnb i0 i1 i2 i3 cp_en ibias_cp vctrl vdd 0 cp
* up, upb, dn, dnb through 1 kOhm from sources the control block sets
Vup us 0 0
Vupb ubs 0 {vdd}
Vdn ds 0 0
Vdnb dbs 0 {vdd}
Rup us up 1k
Rupb ubs upb 1k
Rdn ds dn 1k
Rdnb dbs dnb 1k
* vctrl held through a noiseless 10 Ohm (with the few fF on vctrl, a pole near 3 THz)
Vvc vh 0 DC {{vctrl}} AC 1
Rh vctrl vh 10 noisy=0
* vbn's hold (open until closed) and dump's DC path
Vhb hb 0 0
Rhb hb xcp.vbn 1e15 noisy=0
Rdp xcp.dump xcp.park 1e9 noisy=0
Cx_up up 0 {cwx*cfac}
Cx_upb upb 0 {cwx*cfac}
Cx_dn dn 0 {cwx*cfac}
Cx_dnb dnb 0 {cwx*cfac}
Cx_vctrl vctrl 0 {cwx*cfac}
Cx_ibcp ibias_cp 0 {cwx*cfac}
* rshunt: 1 nS from every node to ground, noiseless (a conductance, not a resistor device): at ff
* (-40 C) the operating point with both sides on and vbn held found no solution without it (gmin
* and source stepping failed, nan on the code pins; the first, with both sides off, solved); with it
* the deck ran in 2.7 s. 1 nS is below the pump's output conductance (its output resistance is some
* MOhm) and vctrl is held through 10 ohm.
.options method=trap sparse rshunt=1e9
.control
set appendwrite
op
write {{raw}} v(xcp.vbn) v(vctrl) i(vvc)
let vb = v(xcp.vbn)
alter vhb dc = $&vb
alter rhb = 1e-3
alter vup dc = {{vdd}}
alter vupb dc = 0
alter vdn dc = {{vdd}}
alter vdnb dc = 0
op
write {{raw}} v(xcp.vbn) v(vctrl) i(vvc) i(vhb)
noise v(vctrl,vh) vvc dec 10 1k {{noise_top}}
setplot previous
write {{raw}} onoise_spectrum
.endc
.end
