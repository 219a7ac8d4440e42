* dcc_offset_dev: design-time bench of dutydet's offsets with mismatch (schematic): four instances
* on one clk_out, each with its own threshold offsets (rbench dev ... -- seed=N; seed 0: none).
* clk_out: a 4.8 GHz clock from a behavioural source with tanh edges, through 50 ohm and two
* inverters (6 fins, then outbuf's driver: 22 / 18 fins) into 20 fF and the crossing wire, as in
* benches/dutydet_dev.sp; its programmed duty is 50 % for three reference cycles, then 52 %.
* dclk: 300 MHz, high for the first half of each cycle, 20 ps edges, through 1 kohm; chop (through
* 1 kohm) is low in cycles 0 and 1, high in cycles 2 and 3, low in cycle 4. X1 has its own supply
* (its mean current over cycles 1-4 is printed as idd1). Read from $SIGNOFF_DIR/off.dat: A - B at
* each window's close (w falling) and clk_out's crossing duty inside that window, cycles 1-4.
* With A - B = g (duty - c) + o in chop 0 and -g (duty - c) + o in chop 1, cycles 1 and 2 give the
* offset o (half the distance of the two phases' flip points, in mV; / g in % of duty) and, with
* cycles 3 and 4, the gain g and the centre c (the duty where chopping leaves the decision).
* Run: build/bin/rbench dev benches/dcc_offset_dev.sp CORNER RUNDIR bias dutydet -- seed=N
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.options method=trap klu rshunt=1e9
.param fck=4.8e9
.param tref={16/fck}
Vdd vdd 0 {vdd}
Vtie tie 0 {vdd}
Ren tie en 1k
Xbias en ibcp ibvco ibdd vmid vlo vhi vdd 0 bias
Bs s0 0 V = {vdd}*0.5*(tanh(((time*fck-floor(time*fck))-0.25)/0.02)-tanh(((time*fck-floor(time*fck))-0.25-v(dn))/0.02))
Vdn dn 0 PWL(0 0.5 {3*tref} 0.5 {3*tref+1p} 0.52)
Rs s0 s1 50
Nd1p s2 s1 vdd vdd pmos_lvt l=20n nfin=6 asej=4.374e-15 adej=4.374e-15 psej=2.16e-07 pdej=2.16e-07
Nd1n s2 s1 0 0 nmos_lvt l=20n nfin=6 asej=4.374e-15 adej=4.374e-15 psej=2.16e-07 pdej=2.16e-07
Nd2p co s2 vdd vdd pmos_lvt l=20n nfin=22 asej=1.604e-14 adej=1.604e-14 psej=6.48e-07 pdej=6.48e-07
Nd2n co s2 0 0 nmos_lvt l=20n nfin=18 asej=1.312e-14 adej=1.312e-14 psej=5.4e-07 pdej=5.4e-07
Cl co 0 {20f*cfac}
Cx co 0 {cwx*cfac}
Vck ck0 0 PULSE(0 {vdd} -10p 20p 20p {tref/2-20p} {tref})
Rck ck0 dclk 1k
Cck dclk 0 {cwx*cfac}
* chop low in cycles 0 and 1, high from cycle 2
Vc cs 0 PWL(0 0 {2*tref-100p} 0 {2*tref-80p} {vdd} {4*tref-100p} {vdd} {4*tref-80p} 0)
Rc cs chop 1k
Cc chop 0 {cwx*cfac}
Cb0 ibdd 0 {cwx*cfac}
Cb1 ibcp 0 {cwx*cfac}
Cb2 ibvco 0 {cwx*cfac}
Rb1 ib1 0 100k                $ X3, X4: their ibias diodes loaded by a resistor (nothing mirrors it)
Rb2 ib2 0 100k
X1 co chop dclk ibdd d1 vdd1 0 dutydet
Vdd1 vdd1 0 {vdd}
X2 co chop dclk ibcp d2 vdd 0 dutydet
X3 co chop dclk ib1 d3 vdd 0 dutydet
X4 co chop dclk ib2 d4 vdd 0 dutydet
Cd1 d1 0 {cwx*cfac}
Cd2 d2 0 {cwx*cfac}
Cd3 d3 0 {cwx*cfac}
Cd4 d4 0 {cwx*cfac}
.ic v(x1.q)=0 v(x1.qb)={vdd} v(x1.w)=0 v(x1.w1)={vdd} v(x1.x)=0 v(x1.xb)={vdd}
+ v(x2.q)=0 v(x2.qb)={vdd} v(x2.w)=0 v(x2.w1)={vdd} v(x2.x)=0 v(x2.xb)={vdd}
+ v(x3.q)=0 v(x3.qb)={vdd} v(x3.w)=0 v(x3.w1)={vdd} v(x3.x)=0 v(x3.xb)={vdd}
+ v(x4.q)=0 v(x4.qb)={vdd} v(x4.w)=0 v(x4.w1)={vdd} v(x4.x)=0 v(x4.xb)={vdd}
.tran 1p {5*tref} 0 3p
.control
{{alters}}
run
meas tran idd1 avg i(vdd1) from=3.3333e-9 to=16.6666e-9
print idd1
wrdata $SIGNOFF_DIR/off.dat v(co) v(x1.a) v(x1.b) v(x1.w) v(d1) v(x2.a) v(x2.b) v(x2.w) v(d2) v(x3.a) v(x3.b) v(x3.w) v(d3) v(x4.a) v(x4.b) v(x4.w) v(d4)
rusage totiter traniter tranpoints
.endc
.end
