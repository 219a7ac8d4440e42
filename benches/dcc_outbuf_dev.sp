* dcc_outbuf_dev: design-time bench of outbuf's trim range and middle steps (schematic), a shortened
* benches/outbuf_dev.sp: the same ckp/ckn stimulus (4.8 GHz pulses, 15 ps edges, 50 ohm and two
* inverters each) and load (20 fF and the crossing wire, {cwx*cfac} on every port), oe held high;
* the trim code steps through 32 (to 2.67 ns), then 0 1 63 62 31 33, 1.667 ns (8 cycles) each.
* clk_out goes to $SIGNOFF_DIR/ob.dat; the crossing duty per code is read from that file over each
* code's window from 0.3 ns after the code change (code 32: from 0.5 ns).
* Run: build/bin/rbench dev benches/dcc_outbuf_dev.sp CORNER RUNDIR outbuf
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
Vt0 tr0 0 PWL(0 0 2646.7p 0 2666.7p 0 4313.4p 0 4333.4p {vdd} 5980.1p {vdd} 6000.1p {vdd} 7646.8p {vdd} 7666.8p 0 9313.5p 0 9333.5p {vdd} 10980.2p {vdd} 11000.2p {vdd})
Vt1 tr1 0 PWL(0 0 2646.7p 0 2666.7p 0 4313.4p 0 4333.4p 0 5980.1p 0 6000.1p {vdd} 7646.8p {vdd} 7666.8p {vdd} 9313.5p {vdd} 9333.5p {vdd} 10980.2p {vdd} 11000.2p 0)
Vt2 tr2 0 PWL(0 0 2646.7p 0 2666.7p 0 4313.4p 0 4333.4p 0 5980.1p 0 6000.1p {vdd} 7646.8p {vdd} 7666.8p {vdd} 9313.5p {vdd} 9333.5p {vdd} 10980.2p {vdd} 11000.2p 0)
Vt3 tr3 0 PWL(0 0 2646.7p 0 2666.7p 0 4313.4p 0 4333.4p 0 5980.1p 0 6000.1p {vdd} 7646.8p {vdd} 7666.8p {vdd} 9313.5p {vdd} 9333.5p {vdd} 10980.2p {vdd} 11000.2p 0)
Vt4 tr4 0 PWL(0 0 2646.7p 0 2666.7p 0 4313.4p 0 4333.4p 0 5980.1p 0 6000.1p {vdd} 7646.8p {vdd} 7666.8p {vdd} 9313.5p {vdd} 9333.5p {vdd} 10980.2p {vdd} 11000.2p 0)
Vt5 tr5 0 PWL(0 {vdd} 2646.7p {vdd} 2666.7p 0 4313.4p 0 4333.4p 0 5980.1p 0 6000.1p {vdd} 7646.8p {vdd} 7666.8p {vdd} 9313.5p {vdd} 9333.5p 0 10980.2p 0 11000.2p {vdd})
Rt0 tr0 trim0 1k
Rt1 tr1 trim1 1k
Rt2 tr2 trim2 1k
Rt3 tr3 trim3 1k
Rt4 tr4 trim4 1k
Rt5 tr5 trim5 1k
Voe oe0 0 {vdd}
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
.tran 0.5p 12.67n 0 1p
.control
run
wrdata $SIGNOFF_DIR/ob.dat v(clk_out)
meas tran iavg avg i(vddo) from=1n to=2.667n
.endc
.end
