* dutydet_dev: design-time bench of dutydet alone (schematic), both chop phases at once.
* clk_out: a 4.8 GHz clock from a behavioural source with tanh edges (about 15 ps), through 50 ohm
* and two inverters (6 fins, then outbuf's driver: 22 / 18 fins) into 20 fF and the crossing wire;
* its programmed duty steps once per reference cycle (at dclk's rising edge), from the staircase
* in Vdn (volts = duty), so that each decision sees one duty. The duty at clk_out is measured from
* the waveform in each window (the inverters skew it).
* dclk: 300 MHz, high for the first half of each cycle (the logic's gated reference), 20 ps edges,
* through 1 kohm. clk_out's period is exactly dclk's / 16 (lock at N = 16).
* X0 has chop = 0, X1 chop = 1 (through 1 kohm); ibias from the bias block (ibias_dd to X0,
* ibias_cp to X1). Every port carries {cwx*cfac}.
* Run: tools/simdeck.sh benches/dutydet_dev.sp CORNER RUNDIR bias dutydet
* The run writes $SIGNOFF_DIR/dutydet_dev.dat; the duty per window and both decisions are read from it.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.options method=trap klu rshunt=1e9
* rshunt (1 Gohm on every node, < 1 nA): keeps the ff (-40 C) operating point from NaN
.param fck=4.8e9
.param tref={16/fck}

Vdd vdd 0 {vdd}
Vddd vddd 0 {vdd}
Vtie tie 0 {vdd}
Ren tie en 1k
Xbias en ibcp ibvco ibdd vmid vlo vhi vdd 0 bias
* duty staircase: one value per reference cycle, 0.455 .. 0.545 in 0.5 % steps and back at 0.4975
Vdn dn 0 PWL(0 0.50
+ {1*tref} 0.50 {1*tref+1p} 0.455 {2*tref} 0.455 {2*tref+1p} 0.46 {3*tref} 0.46 {3*tref+1p} 0.465
+ {4*tref} 0.465 {4*tref+1p} 0.47 {5*tref} 0.47 {5*tref+1p} 0.475 {6*tref} 0.475 {6*tref+1p} 0.48
+ {7*tref} 0.48 {7*tref+1p} 0.485 {8*tref} 0.485 {8*tref+1p} 0.49 {9*tref} 0.49 {9*tref+1p} 0.495
+ {10*tref} 0.495 {10*tref+1p} 0.50 {11*tref} 0.50 {11*tref+1p} 0.505 {12*tref} 0.505 {12*tref+1p} 0.51
+ {13*tref} 0.51 {13*tref+1p} 0.515 {14*tref} 0.515 {14*tref+1p} 0.52 {15*tref} 0.52 {15*tref+1p} 0.525
+ {16*tref} 0.525 {16*tref+1p} 0.53 {17*tref} 0.53 {17*tref+1p} 0.535 {18*tref} 0.535 {18*tref+1p} 0.54
+ {19*tref} 0.54 {19*tref+1p} 0.545 {20*tref} 0.545 {20*tref+1p} 0.4975 {21*tref} 0.4975)
Bs s0 0 V = {vdd}*0.5*(tanh(((time*fck-floor(time*fck))-0.25)/0.02)-tanh(((time*fck-floor(time*fck))-0.25-v(dn))/0.02))
Rs s0 s1 50
Nd1p s2 s1 vdd vdd pmos_lvt l=20n nfin=6 asej=4.374e-15 adej=4.374e-15 psej=2.16e-07 pdej=2.16e-07
Nd1n s2 s1 0 0 nmos_lvt l=20n nfin=6 asej=4.374e-15 adej=4.374e-15 psej=2.16e-07 pdej=2.16e-07
Nd2p co s2 vdd vdd pmos_lvt l=20n nfin=22 asej=1.604e-14 adej=1.604e-14 psej=6.48e-07 pdej=6.48e-07
Nd2n co s2 0 0 nmos_lvt l=20n nfin=18 asej=1.312e-14 adej=1.312e-14 psej=5.4e-07 pdej=5.4e-07
Cl co 0 {20f*cfac}
Cx co 0 {cwx*cfac}
* dclk: high for the first half of each reference cycle, rising at n * tref
Vck ck0 0 PULSE(0 {vdd} -10p 20p 20p {tref/2-20p} {tref})
Rck ck0 dclk 1k
Cck dclk 0 {cwx*cfac}
Vc0 c0s 0 0
Rc0 c0s c0 1k
Vc1 c1s 0 {vdd}
Rc1 c1s c1 1k
Cc0 c0 0 {cwx*cfac}
Cc1 c1 0 {cwx*cfac}
Cb0 ibdd 0 {cwx*cfac}
Cb1 ibcp 0 {cwx*cfac}
Cb2 ibvco 0 {cwx*cfac}
Cd0 dec0 0 {cwx*cfac}
Cd1 dec1 0 {cwx*cfac}
X0 co c0 dclk ibdd dec0 vddd 0 dutydet
X1 co c1 dclk ibcp dec1 vddd 0 dutydet
* the latches' and the copies' state at t = 0 (clk_out low): with KLU the operating point does not
* converge without them
.ic v(x0.q)=0 v(x0.qb)={vdd} v(x1.q)=0 v(x1.qb)={vdd} v(x0.w)=0 v(x1.w)=0 v(x0.w1)={vdd} v(x1.w1)={vdd}
+ v(x0.x)=0 v(x0.xb)={vdd} v(x1.x)={vdd} v(x1.xb)=0
.tran 1p {21*tref} 0 3p
.control
run
wrdata $SIGNOFF_DIR/dutydet_dev.dat v(co) v(dclk) v(dec0) v(dec1) v(x0.a) v(x0.b) v(x0.w) v(x1.a) v(x1.b) v(x0.x) v(x0.xb) v(x0.lat) v(x0.rst) v(x1.x) v(x1.xb) v(x1.w) v(x1.lat) v(x0.z1) v(x0.z2) v(x0.ia) v(x0.ib) v(x0.ga) v(x0.gb) v(x0.cs) v(x0.da) v(x0.db) v(x0.gi) v(x0.na)

rusage totiter traniter tranpoints
.endc
.end
