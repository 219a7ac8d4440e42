* rannoch-clock duty-cycle bench (dcc): vco at 4.8 GHz, outbuf driving 20 fF and the crossing wire,
* dutydet, bias; div2 as the vco's other load. Template for build/bin/rbench dcc, which runs it in
* ngspice's shared library and drives the logic's pins from the Verilated rannoch_trim
* (tools/rbench/bench_dcc.cpp says what runs on transistors and what does not).
* Fields: {{band0}}..{{band3}} the band code (0 or {vdd}), {{vctrl}} the control voltage, {{save}} the
* nodes written, {{ic}} extra initial conditions.
* Logic-driven pins (trim0..5, chop, dclk, oe) come from EXTERNAL sources that the bench sets (20 ps
* edges), each through 1 kohm; codes and enables tie through 1 kohm; every net between blocks
* carries the crossing wire {cwx*cfac}.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
* KLU; 1 Gohm from every node to ground (rshunt, < 1 nA) for the dynamic nodes without a DC path
.options method=trap klu rshunt=1e9

Vdd vdd 0 {vdd}
Vtie tie 0 {vdd}
* static codes and enables
Rb0 bs0 band0 1k
Vb0 bs0 0 {{band0}}
Rb1 bs1 band1 1k
Vb1 bs1 0 {{band1}}
Rb2 bs2 band2 1k
Vb2 bs2 0 {{band2}}
Rb3 bs3 band3 1k
Vb3 bs3 0 {{band3}}
Ren tie en 1k
Rbyp byp 0 1k
* control voltage through the filter's resistor, with its second capacitor
Vvc vcs 0 {{vctrl}}
Rvc vcs vctrl {12k*rfac}
Cvc vctrl 0 {0.45p*cfac}
* logic-driven pins: the bench's sources, 1 kohm each
Vx_trim0 s_trim0 0 dc 0 external
Vx_trim1 s_trim1 0 dc 0 external
Vx_trim2 s_trim2 0 dc 0 external
Vx_trim3 s_trim3 0 dc 0 external
Vx_trim4 s_trim4 0 dc 0 external
Vx_trim5 s_trim5 0 dc 0 external
Vx_chop s_chop 0 dc 0 external
Vx_dclk s_dclk 0 dc 0 external
Vx_oe s_oe 0 dc 0 external
Rx_trim0 s_trim0 trim0 1k
Rx_trim1 s_trim1 trim1 1k
Rx_trim2 s_trim2 trim2 1k
Rx_trim3 s_trim3 trim3 1k
Rx_trim4 s_trim4 trim4 1k
Rx_trim5 s_trim5 trim5 1k
Rx_chop s_chop chop 1k
Rx_dclk s_dclk dclk 1k
Rx_oe s_oe oe 1k
* the blocks
Xbias en ibias_cp ibias_vco ibias_dd vmid vlo vhi vdd 0 bias
Xvco vctrl band0 band1 band2 band3 ibias_vco en byp ckp ckn vdd 0 vco
Xdiv2 ckp ck2 vdd 0 div2
Xob ckp ckn trim0 trim1 trim2 trim3 trim4 trim5 oe clk_out vdd 0 outbuf
Xdd clk_out chop dclk ibias_dd dec vdd 0 dutydet
* the SoC's clock load, and the logic's input on dec (a 1-fin gate)
Cload clk_out 0 {20f*cfac}
Ndl_p decb dec vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=3.645e-16 psej=8.1e-08 pdej=2.7e-08
Ndl_n decb dec 0 0 nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=3.645e-16 psej=8.1e-08 pdej=2.7e-08
Cdl decb 0 {cwl*cfac}
* div2's output drives fbdiv in the loop: its crossing wire stands for that here
Cx_ck2 ck2 0 {cwx*cfac}
* crossing wires
Cx_ckp ckp 0 {cwx*cfac}
Cx_ckn ckn 0 {cwx*cfac}
Cx_clk clk_out 0 {cwx*cfac}
Cx_dec dec 0 {cwx*cfac}
Cx_vctrl vctrl 0 {cwx*cfac}
Cx_ibcp ibias_cp 0 {cwx*cfac}
Cx_ibvco ibias_vco 0 {cwx*cfac}
Cx_ibdd ibias_dd 0 {cwx*cfac}
Cx_vmid vmid 0 {cwx*cfac}
Cx_vlo vlo 0 {cwx*cfac}
Cx_vhi vhi 0 {cwx*cfac}
Cx_t0 trim0 0 {cwx*cfac}
Cx_t1 trim1 0 {cwx*cfac}
Cx_t2 trim2 0 {cwx*cfac}
Cx_t3 trim3 0 {cwx*cfac}
Cx_t4 trim4 0 {cwx*cfac}
Cx_t5 trim5 0 {cwx*cfac}
Cx_chop chop 0 {cwx*cfac}
Cx_dclk dclk 0 {cwx*cfac}
Cx_oe oe 0 {cwx*cfac}
Cx_b0 band0 0 {cwx*cfac}
Cx_b1 band1 0 {cwx*cfac}
Cx_b2 band2 0 {cwx*cfac}
Cx_b3 band3 0 {cwx*cfac}
Cx_en en 0 {cwx*cfac}
Cx_byp byp 0 {cwx*cfac}
* start: one ring pair held apart so the ring starts at once; the detector's latches, window and
* copies in their state with clk_out low (with KLU the operating point needs them)
.ic v(xvco.a1r)=0 v(xvco.b1r)=0.5 v(xdd.q)=0 v(xdd.qb)={vdd} v(xdd.w)=0 v(xdd.w1)={vdd}
+ v(xdd.x)=0 v(xdd.xb)={vdd} {{ic}}
.save {{save}}
.end
