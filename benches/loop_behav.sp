* rannoch-clock closed loop, behavioural: the first loop closed, before the blocks were transistors,
* and the settling run of the specification's two-run form (oscillator and dividers fitted to their
* benches at the corner). Behavioural here: the oscillator (f = f0 + kvco*(vctrl - v0), its phase
* integrated on a 1 F node in cycles), the dividers (N = 16, fb's rising edge at each 16th cycle),
* a tri-state PFD of XSPICE flip-flops with a 20 ps reset and the pump (icp into the filter).
* The filter is the lpf's network. The fields f0, v0, kvco, icp, n, r, c1, c2, phi0 are parameters.
.include $SIGNOFF_HEADER
.param f0=4.8e9 v0=0.35 kvco=2.4e9 icp=20u n=16 r=10k c1=15p c2=0.73p phi0=100p
.param tref={1/300e6}
Vdd vdd 0 {vdd}

* reference: rising edges at k*tref (the offset phi0 moves fb's edges instead)
Vref ref 0 PULSE(0 {vdd} {tref} 10p 10p {tref/2-10p} {tref})

* oscillator phase in cycles: fb's rising edges fall phi0 after the reference's at the start
Bph 0 ph I={f0 + kvco*(v(vctrl)-v0)}
Cph ph 0 1
.ic v(ph)={-(tref+phi0)*f0} v(vctrl)={v0} v(nc1)={v0}
* divider: fb high in the first half of each N-cycle count
Bfb fb 0 V={vdd*(0.5+0.5*tanh(30*sin(2*pi*v(ph)/n)))}

* PFD: two flip-flops with D = 1, reset by both high through a 20 ps delay
Abr [ref fb en] [refa fba ena] abr
* the PFD sees edges only after en, while both inputs are low
Ven en 0 PWL(0 0 {0.75*tref} 0 {0.75*tref+10p} {vdd})
Ag1 [refa ena] refd and0
Ag2 [fba ena] fbd and0
.model and0 d_and(rise_delay=1e-12 fall_delay=1e-12)
.model abr adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
Aone one_d pone
.model pone d_pullup(load=0)
Aup one_d refd NULL rstd upd NULL dff1
Adn one_d fbd NULL rstd dnd NULL dff1
.model dff1 d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 ic=0)
Aand [upd dnd] rstd and20
.model and20 d_and(rise_delay=20e-12 fall_delay=1e-12)
Abk [upd dnd] [up dn] dbr
.model dbr dac_bridge(out_low=0 out_high=1 t_rise=5e-12 t_fall=5e-12)

* pump: icp into vctrl while up, out while dn
Bcp 0 vctrl I={icp*(v(up)-v(dn))}
* filter: the lpf's network (R in series with C1, C2)
Rf vctrl nc1 {r*rfac}
C1 nc1 0 {c1*cfac}
C2 vctrl 0 {c2*cfac}

.options method=trap
.tran 1p 500n 0 5p
.control
run
let tr = 1/300e6
* phase error at each reference edge after the start, from the oscillator's phase (in seconds)
let k = 0
echo "behavioural loop: t_ns  phase_error_ps  vctrl_mV"
while k < 149
  let tk = tr + k*tr + 5p
  meas tran phk find v(ph) at=$&tk
  let pe = (phk/16 - floor(phk/16 + 0.5)) * 16 / 4.8e9
  meas tran vk find v(vctrl) at=$&tk
  if (k % 10) = 0
    echo "$&tk $&pe $&vk"
  end
  let k = k + 1
end
echo "phase_error_end_ps = $&pe"
.endc
.end
