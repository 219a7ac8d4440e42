* rannoch-clock top level: every analog block of the loop, wired as in the plan's block diagram.
* Not a listed cell: a deck includes it after $SIGNOFF_NETLIST. It defines no leaf block.
* The logic (rannoch_ctrl) is outside this subcircuit: its codes and controls are ports, and the
* signals it reads (ref, fb, wide, lo, hi, dec) are ports too. Every net that crosses blocks carries
* the crossing wire load {cwx*cfac}.
*
* Ports: refclk_in (pad) -> clk_out (pad); codes band[3:0], icp[3:0], trim[5:0], sel[1:0];
* controls en (bias, vco), cp_en (pfd and pump), preset (filter), byp (vco bias filter), oe, chop,
* dclk (duty detector's decision clock); to the logic: ref, fb, wide, lo, hi, dec; vctrl brought out
* for benches.
.subckt pll refclk_in clk_out band0 band1 band2 band3 icp0 icp1 icp2 icp3
+ trim0 trim1 trim2 trim3 trim4 trim5 sel0 sel1 en cp_en preset byp oe chop dclk
+ ref fb wide lo hi dec vctrl vdd vss
Xrefbuf refclk_in ref vdd vss refbuf
Xpfd ref fb cp_en up upb dn dnb vdd vss pfd
Xcp up upb dn dnb icp0 icp1 icp2 icp3 cp_en ibias_cp vctrl vdd vss cp
Xlpf vctrl vmid preset vdd vss lpf
Xvco vctrl band0 band1 band2 band3 ibias_vco en byp ckp ckn vdd vss vco
Xdiv2 ckp ck2 vdd vss div2
Xfbdiv ck2 sel0 sel1 fb vdd vss fbdiv
Xbias en ibias_cp ibias_vco ibias_dd vmid vlo vhi vdd vss bias
Xoutbuf ckp ckn trim0 trim1 trim2 trim3 trim4 trim5 oe clk_out vdd vss outbuf
Xdutydet clk_out chop dclk ibias_dd dec vdd vss dutydet
Xlockwin up dn ref wide vdd vss lockwin
Xvwin vctrl vlo vhi ref lo hi vdd vss vwin
* crossing-wire loads on every net between blocks
Cx_ref ref vss {cwx*cfac}
Cx_fb fb vss {cwx*cfac}
Cx_up up vss {cwx*cfac}
Cx_upb upb vss {cwx*cfac}
Cx_dn dn vss {cwx*cfac}
Cx_dnb dnb vss {cwx*cfac}
Cx_vctrl vctrl vss {cwx*cfac}
Cx_vmid vmid vss {cwx*cfac}
Cx_ckp ckp vss {cwx*cfac}
Cx_ckn ckn vss {cwx*cfac}
Cx_ck2 ck2 vss {cwx*cfac}
Cx_ibcp ibias_cp vss {cwx*cfac}
Cx_ibvco ibias_vco vss {cwx*cfac}
Cx_ibdd ibias_dd vss {cwx*cfac}
Cx_vlo vlo vss {cwx*cfac}
Cx_vhi vhi vss {cwx*cfac}
Cx_clk clk_out vss {cwx*cfac}
Cx_wide wide vss {cwx*cfac}
Cx_lo lo vss {cwx*cfac}
Cx_hi hi vss {cwx*cfac}
Cx_dec dec vss {cwx*cfac}
.ends pll
