* outbuf_dev: design-time bench of outbuf alone (schematic).
* ckp/ckn: 4.8 GHz pulse sources, 15 ps edges, through 50 ohm and two inverters each (real edges,
* real source impedance); ckn is ckp shifted by half a period. clk_out drives 20 fF + the crossing
* wire; every port carries {cwx*cfac}. The trim code steps through 15 codes, 8 cycles each
* (windows of 1.667 ns from 1 ns: 32 0 1 2 16 15 17 31 33 47 48 49 61 62 63); oe is then dropped,
* raised and dropped again (26.95, 28.73, 30.66 ns) at times unrelated to
* the clock. clk_out, ckp, ckn, the supply current, en and oe go to $SIGNOFF_DIR/outbuf_dev.dat; duty per
* window (vdd/2 crossings), steps and the oe pulses are read from that file.
* Run: tools/simdeck.sh benches/outbuf_dev.sp CORNER RUNDIR outbuf
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.options method=trap rshunt=1e9
* rshunt (1 Gohm on every node, < 1 nA): without it the ff (-40 C) operating point returns NaN

Vdd vdd 0 {vdd}
Vddo vddo 0 {vdd}
* --- clock stimulus: pulse -> 50 ohm -> two inverters (2 fins) -> ckp / ckn
Vsp sp0 0 PULSE(0 {vdd} 50p 15p 15p 89.2p 208.333p)
Vsn sn0 0 PULSE(0 {vdd} 154.167p 15p 15p 89.2p 208.333p)
Rsp sp0 sp1 50
Rsn sn0 sn1 50
Nsp1p sp2 sp1 vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Nsp1n sp2 sp1 0 0 nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Nsp2p ckp sp2 vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Nsp2n ckp sp2 0 0 nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Nsn1p sn2 sn1 vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Nsn1n sn2 sn1 0 0 nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Nsn2p ckn sn2 vdd vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Nsn2n ckn sn2 0 0 nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
* --- trim code and oe (logic levels through 1 kohm)
Vt0 tr0 0 PWL(0.0p 0 4333.3p 0 4353.3p {vdd} 6000.0p {vdd} 6020.0p 0 9333.3p 0 9353.3p {vdd} 17666.7p {vdd} 17686.7p 0 19333.3p 0 19353.3p {vdd} 22666.7p {vdd} 22686.7p 0 24333.3p 0 24353.3p {vdd})
Vt1 tr1 0 PWL(0.0p 0 6000.0p 0 6020.0p {vdd} 7666.7p {vdd} 7686.7p 0 9333.3p 0 9353.3p {vdd} 11000.0p {vdd} 11020.0p 0 12666.7p 0 12686.7p {vdd} 14333.3p {vdd} 14353.3p 0 16000.0p 0 16020.0p {vdd} 17666.7p {vdd} 17686.7p 0 22666.7p 0 22686.7p {vdd})
Vt2 tr2 0 PWL(0.0p 0 9333.3p 0 9353.3p {vdd} 11000.0p {vdd} 11020.0p 0 12666.7p 0 12686.7p {vdd} 14333.3p {vdd} 14353.3p 0 16000.0p 0 16020.0p {vdd} 17666.7p {vdd} 17686.7p 0 21000.0p 0 21020.0p {vdd})
Vt3 tr3 0 PWL(0.0p 0 9333.3p 0 9353.3p {vdd} 11000.0p {vdd} 11020.0p 0 12666.7p 0 12686.7p {vdd} 14333.3p {vdd} 14353.3p 0 16000.0p 0 16020.0p {vdd} 17666.7p {vdd} 17686.7p 0 21000.0p 0 21020.0p {vdd})
Vt4 tr4 0 PWL(0.0p 0 7666.7p 0 7686.7p {vdd} 9333.3p {vdd} 9353.3p 0 11000.0p 0 11020.0p {vdd} 14333.3p {vdd} 14353.3p 0 17666.7p 0 17686.7p {vdd})
Vt5 tr5 0 PWL(0.0p {vdd} 2666.7p {vdd} 2686.7p 0 14333.3p 0 14353.3p {vdd})
Rt0 tr0 trim0 1k
Rt1 tr1 trim1 1k
Rt2 tr2 trim2 1k
Rt3 tr3 trim3 1k
Rt4 tr4 trim4 1k
Rt5 tr5 trim5 1k
Voe oe0 0 PWL(0 {vdd} 26937p {vdd} 26957p 0 28723p 0 28743p {vdd} 30651p {vdd} 30671p 0)
Roe oe0 oe 1k
X1 ckp ckn trim0 trim1 trim2 trim3 trim4 trim5 oe clk_out vddo 0 outbuf
Cl clk_out 0 {20f*cfac}
Cx1 ckp 0 {cwx*cfac}
Cx2 ckn 0 {cwx*cfac}
Cx3 trim0 0 {cwx*cfac}
Cx4 trim1 0 {cwx*cfac}
Cx5 trim2 0 {cwx*cfac}
Cx6 trim3 0 {cwx*cfac}
Cx7 trim4 0 {cwx*cfac}
Cx8 trim5 0 {cwx*cfac}
Cx9 oe 0 {cwx*cfac}
Cx10 clk_out 0 {cwx*cfac}
.tran 0.5p 32.5n 0 0.5p
.control
run
wrdata $SIGNOFF_DIR/outbuf_dev.dat v(clk_out) v(ckp) v(ckn) i(vddo) v(x1.en) v(oe)
meas tran iavg avg i(vddo) from=1.833n to=2.667n
.endc
.end
