* cp_dev_tran: design-time transient bench of the charge pump (spice/cp.sp), alone.
* ibias from an ideal 5 uA sink, vctrl held by a DC source (vc). up, upb, dn, dnb each come from a
* bench inverter (rvt nfin=4, a PFD-like driver) fed by a source with 10 ps edges. Source pulse
* widths 0 (a runt), 5, 10, 20, 50, 100, 200 ps: up alone, dn alone, then both together (the PFD's
* reset pulse). Prints the charge into vctrl for each pulse (idle baseline removed; dn's charge
* printed positive as drawn out), the width at the pump's up/dn port (50 %; a runt that never
* crosses half-supply reports the next pulse's width: read it with its peak) and the port's peak.
* Run: tools/simdeck.sh benches/cp_dev_tran.sp CORNER RUNDIR cp   (params code, vc below)
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.param code=8 vc=0.35
Vdd vdd 0 {vdd}
Ib ibias 0 5u
Vvc vctrl 0 {vc}
Vi0 i0 0 {vdd*(code-2*floor(code/2))}
Vi1 i1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vi2 i2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vi3 i3 0 {vdd*floor(code/8)}
Ven en 0 {vdd}
.subckt cpb_inv a y vdd vss
N1 y a vss vss nmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07
N2 y a vdd vdd pmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07
.ends cpb_inv
* source idle high -> up (after the inverter) idle low; the b source makes upb
Vaup aup 0 PWL(0p {vdd} 1000p {vdd} 1010p 0 1010p 0 1020p {vdd} 3000p {vdd} 3010p 0 3015p 0 3025p {vdd} 5000p {vdd} 5010p 0 5020p 0 5030p {vdd} 7000p {vdd} 7010p 0 7030p 0 7040p {vdd} 9000p {vdd} 9010p 0 9060p 0 9070p {vdd} 11000p {vdd} 11010p 0 11110p 0 11120p {vdd} 13000p {vdd} 13010p 0 13210p 0 13220p {vdd} 29000p {vdd} 29010p 0 29010p 0 29020p {vdd} 31000p {vdd} 31010p 0 31015p 0 31025p {vdd} 33000p {vdd} 33010p 0 33020p 0 33030p {vdd} 35000p {vdd} 35010p 0 35030p 0 35040p {vdd} 37000p {vdd} 37010p 0 37060p 0 37070p {vdd} 39000p {vdd} 39010p 0 39110p 0 39120p {vdd} 41000p {vdd} 41010p 0 41210p 0 41220p {vdd})
Vbup bup 0 PWL(0p 0 1000p 0 1010p {vdd} 1010p {vdd} 1020p 0 3000p 0 3010p {vdd} 3015p {vdd} 3025p 0 5000p 0 5010p {vdd} 5020p {vdd} 5030p 0 7000p 0 7010p {vdd} 7030p {vdd} 7040p 0 9000p 0 9010p {vdd} 9060p {vdd} 9070p 0 11000p 0 11010p {vdd} 11110p {vdd} 11120p 0 13000p 0 13010p {vdd} 13210p {vdd} 13220p 0 29000p 0 29010p {vdd} 29010p {vdd} 29020p 0 31000p 0 31010p {vdd} 31015p {vdd} 31025p 0 33000p 0 33010p {vdd} 33020p {vdd} 33030p 0 35000p 0 35010p {vdd} 35030p {vdd} 35040p 0 37000p 0 37010p {vdd} 37060p {vdd} 37070p 0 39000p 0 39010p {vdd} 39110p {vdd} 39120p 0 41000p 0 41010p {vdd} 41210p {vdd} 41220p 0)
Vadn adn 0 PWL(0p {vdd} 15000p {vdd} 15010p 0 15010p 0 15020p {vdd} 17000p {vdd} 17010p 0 17015p 0 17025p {vdd} 19000p {vdd} 19010p 0 19020p 0 19030p {vdd} 21000p {vdd} 21010p 0 21030p 0 21040p {vdd} 23000p {vdd} 23010p 0 23060p 0 23070p {vdd} 25000p {vdd} 25010p 0 25110p 0 25120p {vdd} 27000p {vdd} 27010p 0 27210p 0 27220p {vdd} 29000p {vdd} 29010p 0 29010p 0 29020p {vdd} 31000p {vdd} 31010p 0 31015p 0 31025p {vdd} 33000p {vdd} 33010p 0 33020p 0 33030p {vdd} 35000p {vdd} 35010p 0 35030p 0 35040p {vdd} 37000p {vdd} 37010p 0 37060p 0 37070p {vdd} 39000p {vdd} 39010p 0 39110p 0 39120p {vdd} 41000p {vdd} 41010p 0 41210p 0 41220p {vdd})
Vbdn bdn 0 PWL(0p 0 15000p 0 15010p {vdd} 15010p {vdd} 15020p 0 17000p 0 17010p {vdd} 17015p {vdd} 17025p 0 19000p 0 19010p {vdd} 19020p {vdd} 19030p 0 21000p 0 21010p {vdd} 21030p {vdd} 21040p 0 23000p 0 23010p {vdd} 23060p {vdd} 23070p 0 25000p 0 25010p {vdd} 25110p {vdd} 25120p 0 27000p 0 27010p {vdd} 27210p {vdd} 27220p 0 29000p 0 29010p {vdd} 29010p {vdd} 29020p 0 31000p 0 31010p {vdd} 31015p {vdd} 31025p 0 33000p 0 33010p {vdd} 33020p {vdd} 33030p 0 35000p 0 35010p {vdd} 35030p {vdd} 35040p 0 37000p 0 37010p {vdd} 37060p {vdd} 37070p 0 39000p 0 39010p {vdd} 39110p {vdd} 39120p 0 41000p 0 41010p {vdd} 41210p {vdd} 41220p 0)
Xd1 aup up vdd 0 cpb_inv
Xd2 bup upb vdd 0 cpb_inv
Xd3 adn dn vdd 0 cpb_inv
Xd4 bdn dnb vdd 0 cpb_inv
X1 up upb dn dnb i0 i1 i2 i3 en ibias vctrl vdd 0 cp
Cx1 vctrl 0 {cwx*cfac}
Cx2 ibias 0 {cwx*cfac}
Cx3 up 0 {cwx*cfac}
Cx4 upb 0 {cwx*cfac}
Cx5 dn 0 {cwx*cfac}
Cx6 dnb 0 {cwx*cfac}
.options method=trap
.tran 1p 45000p 0 1p
.control
run
let vh = 0.5*v(vdd)[0]
set vh = "$&vh"
meas tran q_up_w0 integ i(vvc) from=800p to=2600p
meas tran wu_up_w0 trig v(up) val=$vh td=1000p rise=1 targ v(up) val=$vh td=1000p fall=1
meas tran pu_up_w0 max v(up) from=1000p to=1300p
meas tran q_up_w5 integ i(vvc) from=2800p to=4600p
meas tran wu_up_w5 trig v(up) val=$vh td=3000p rise=1 targ v(up) val=$vh td=3000p fall=1
meas tran pu_up_w5 max v(up) from=3000p to=3300p
meas tran q_up_w10 integ i(vvc) from=4800p to=6600p
meas tran wu_up_w10 trig v(up) val=$vh td=5000p rise=1 targ v(up) val=$vh td=5000p fall=1
meas tran pu_up_w10 max v(up) from=5000p to=5300p
meas tran q_up_w20 integ i(vvc) from=6800p to=8600p
meas tran wu_up_w20 trig v(up) val=$vh td=7000p rise=1 targ v(up) val=$vh td=7000p fall=1
meas tran pu_up_w20 max v(up) from=7000p to=7300p
meas tran q_up_w50 integ i(vvc) from=8800p to=10600p
meas tran wu_up_w50 trig v(up) val=$vh td=9000p rise=1 targ v(up) val=$vh td=9000p fall=1
meas tran pu_up_w50 max v(up) from=9000p to=9300p
meas tran q_up_w100 integ i(vvc) from=10800p to=12600p
meas tran wu_up_w100 trig v(up) val=$vh td=11000p rise=1 targ v(up) val=$vh td=11000p fall=1
meas tran pu_up_w100 max v(up) from=11000p to=11300p
meas tran q_up_w200 integ i(vvc) from=12800p to=14600p
meas tran wu_up_w200 trig v(up) val=$vh td=13000p rise=1 targ v(up) val=$vh td=13000p fall=1
meas tran pu_up_w200 max v(up) from=13000p to=13300p
meas tran q_dn_w0 integ i(vvc) from=14800p to=16600p
meas tran wd_dn_w0 trig v(dn) val=$vh td=15000p rise=1 targ v(dn) val=$vh td=15000p fall=1
meas tran pd_dn_w0 max v(dn) from=15000p to=15300p
meas tran q_dn_w5 integ i(vvc) from=16800p to=18600p
meas tran wd_dn_w5 trig v(dn) val=$vh td=17000p rise=1 targ v(dn) val=$vh td=17000p fall=1
meas tran pd_dn_w5 max v(dn) from=17000p to=17300p
meas tran q_dn_w10 integ i(vvc) from=18800p to=20600p
meas tran wd_dn_w10 trig v(dn) val=$vh td=19000p rise=1 targ v(dn) val=$vh td=19000p fall=1
meas tran pd_dn_w10 max v(dn) from=19000p to=19300p
meas tran q_dn_w20 integ i(vvc) from=20800p to=22600p
meas tran wd_dn_w20 trig v(dn) val=$vh td=21000p rise=1 targ v(dn) val=$vh td=21000p fall=1
meas tran pd_dn_w20 max v(dn) from=21000p to=21300p
meas tran q_dn_w50 integ i(vvc) from=22800p to=24600p
meas tran wd_dn_w50 trig v(dn) val=$vh td=23000p rise=1 targ v(dn) val=$vh td=23000p fall=1
meas tran pd_dn_w50 max v(dn) from=23000p to=23300p
meas tran q_dn_w100 integ i(vvc) from=24800p to=26600p
meas tran wd_dn_w100 trig v(dn) val=$vh td=25000p rise=1 targ v(dn) val=$vh td=25000p fall=1
meas tran pd_dn_w100 max v(dn) from=25000p to=25300p
meas tran q_dn_w200 integ i(vvc) from=26800p to=28600p
meas tran wd_dn_w200 trig v(dn) val=$vh td=27000p rise=1 targ v(dn) val=$vh td=27000p fall=1
meas tran pd_dn_w200 max v(dn) from=27000p to=27300p
meas tran q_both_w0 integ i(vvc) from=28800p to=30600p
meas tran wu_both_w0 trig v(up) val=$vh td=29000p rise=1 targ v(up) val=$vh td=29000p fall=1
meas tran pu_both_w0 max v(up) from=29000p to=29300p
meas tran wd_both_w0 trig v(dn) val=$vh td=29000p rise=1 targ v(dn) val=$vh td=29000p fall=1
meas tran pd_both_w0 max v(dn) from=29000p to=29300p
meas tran q_both_w5 integ i(vvc) from=30800p to=32600p
meas tran wu_both_w5 trig v(up) val=$vh td=31000p rise=1 targ v(up) val=$vh td=31000p fall=1
meas tran pu_both_w5 max v(up) from=31000p to=31300p
meas tran wd_both_w5 trig v(dn) val=$vh td=31000p rise=1 targ v(dn) val=$vh td=31000p fall=1
meas tran pd_both_w5 max v(dn) from=31000p to=31300p
meas tran q_both_w10 integ i(vvc) from=32800p to=34600p
meas tran wu_both_w10 trig v(up) val=$vh td=33000p rise=1 targ v(up) val=$vh td=33000p fall=1
meas tran pu_both_w10 max v(up) from=33000p to=33300p
meas tran wd_both_w10 trig v(dn) val=$vh td=33000p rise=1 targ v(dn) val=$vh td=33000p fall=1
meas tran pd_both_w10 max v(dn) from=33000p to=33300p
meas tran q_both_w20 integ i(vvc) from=34800p to=36600p
meas tran wu_both_w20 trig v(up) val=$vh td=35000p rise=1 targ v(up) val=$vh td=35000p fall=1
meas tran pu_both_w20 max v(up) from=35000p to=35300p
meas tran wd_both_w20 trig v(dn) val=$vh td=35000p rise=1 targ v(dn) val=$vh td=35000p fall=1
meas tran pd_both_w20 max v(dn) from=35000p to=35300p
meas tran q_both_w50 integ i(vvc) from=36800p to=38600p
meas tran wu_both_w50 trig v(up) val=$vh td=37000p rise=1 targ v(up) val=$vh td=37000p fall=1
meas tran pu_both_w50 max v(up) from=37000p to=37300p
meas tran wd_both_w50 trig v(dn) val=$vh td=37000p rise=1 targ v(dn) val=$vh td=37000p fall=1
meas tran pd_both_w50 max v(dn) from=37000p to=37300p
meas tran q_both_w100 integ i(vvc) from=38800p to=40600p
meas tran wu_both_w100 trig v(up) val=$vh td=39000p rise=1 targ v(up) val=$vh td=39000p fall=1
meas tran pu_both_w100 max v(up) from=39000p to=39300p
meas tran wd_both_w100 trig v(dn) val=$vh td=39000p rise=1 targ v(dn) val=$vh td=39000p fall=1
meas tran pd_both_w100 max v(dn) from=39000p to=39300p
meas tran q_both_w200 integ i(vvc) from=40800p to=42600p
meas tran wu_both_w200 trig v(up) val=$vh td=41000p rise=1 targ v(up) val=$vh td=41000p fall=1
meas tran pu_both_w200 max v(up) from=41000p to=41300p
meas tran wd_both_w200 trig v(dn) val=$vh td=41000p rise=1 targ v(dn) val=$vh td=41000p fall=1
meas tran pd_both_w200 max v(dn) from=41000p to=41300p
meas tran q_base integ i(vvc) from=43100p to=44900p
let qb = 1e15*q_base
echo "qfc_base_1p8ns = $&qb"
let qn = 1e15*(q_up_w0 - q_base)
echo "qfc_up_w0 = $&qn"
let x = 1e12*wu_up_w0
echo "wup_ps_up_w0 = $&x"
let x = 1e3*pu_up_w0
echo "vpk_up_mv_up_w0 = $&x"
let qn = 1e15*(q_up_w5 - q_base)
echo "qfc_up_w5 = $&qn"
let x = 1e12*wu_up_w5
echo "wup_ps_up_w5 = $&x"
let x = 1e3*pu_up_w5
echo "vpk_up_mv_up_w5 = $&x"
let qn = 1e15*(q_up_w10 - q_base)
echo "qfc_up_w10 = $&qn"
let x = 1e12*wu_up_w10
echo "wup_ps_up_w10 = $&x"
let x = 1e3*pu_up_w10
echo "vpk_up_mv_up_w10 = $&x"
let qn = 1e15*(q_up_w20 - q_base)
echo "qfc_up_w20 = $&qn"
let x = 1e12*wu_up_w20
echo "wup_ps_up_w20 = $&x"
let x = 1e3*pu_up_w20
echo "vpk_up_mv_up_w20 = $&x"
let qn = 1e15*(q_up_w50 - q_base)
echo "qfc_up_w50 = $&qn"
let x = 1e12*wu_up_w50
echo "wup_ps_up_w50 = $&x"
let x = 1e3*pu_up_w50
echo "vpk_up_mv_up_w50 = $&x"
let qn = 1e15*(q_up_w100 - q_base)
echo "qfc_up_w100 = $&qn"
let x = 1e12*wu_up_w100
echo "wup_ps_up_w100 = $&x"
let x = 1e3*pu_up_w100
echo "vpk_up_mv_up_w100 = $&x"
let qn = 1e15*(q_up_w200 - q_base)
echo "qfc_up_w200 = $&qn"
let x = 1e12*wu_up_w200
echo "wup_ps_up_w200 = $&x"
let x = 1e3*pu_up_w200
echo "vpk_up_mv_up_w200 = $&x"
let qn = -1e15*(q_dn_w0 - q_base)
echo "qfc_dn_w0 = $&qn"
let x = 1e12*wd_dn_w0
echo "wdn_ps_dn_w0 = $&x"
let x = 1e3*pd_dn_w0
echo "vpk_dn_mv_dn_w0 = $&x"
let qn = -1e15*(q_dn_w5 - q_base)
echo "qfc_dn_w5 = $&qn"
let x = 1e12*wd_dn_w5
echo "wdn_ps_dn_w5 = $&x"
let x = 1e3*pd_dn_w5
echo "vpk_dn_mv_dn_w5 = $&x"
let qn = -1e15*(q_dn_w10 - q_base)
echo "qfc_dn_w10 = $&qn"
let x = 1e12*wd_dn_w10
echo "wdn_ps_dn_w10 = $&x"
let x = 1e3*pd_dn_w10
echo "vpk_dn_mv_dn_w10 = $&x"
let qn = -1e15*(q_dn_w20 - q_base)
echo "qfc_dn_w20 = $&qn"
let x = 1e12*wd_dn_w20
echo "wdn_ps_dn_w20 = $&x"
let x = 1e3*pd_dn_w20
echo "vpk_dn_mv_dn_w20 = $&x"
let qn = -1e15*(q_dn_w50 - q_base)
echo "qfc_dn_w50 = $&qn"
let x = 1e12*wd_dn_w50
echo "wdn_ps_dn_w50 = $&x"
let x = 1e3*pd_dn_w50
echo "vpk_dn_mv_dn_w50 = $&x"
let qn = -1e15*(q_dn_w100 - q_base)
echo "qfc_dn_w100 = $&qn"
let x = 1e12*wd_dn_w100
echo "wdn_ps_dn_w100 = $&x"
let x = 1e3*pd_dn_w100
echo "vpk_dn_mv_dn_w100 = $&x"
let qn = -1e15*(q_dn_w200 - q_base)
echo "qfc_dn_w200 = $&qn"
let x = 1e12*wd_dn_w200
echo "wdn_ps_dn_w200 = $&x"
let x = 1e3*pd_dn_w200
echo "vpk_dn_mv_dn_w200 = $&x"
let qn = 1e15*(q_both_w0 - q_base)
echo "qfc_both_w0 = $&qn"
let x = 1e12*wu_both_w0
echo "wup_ps_both_w0 = $&x"
let x = 1e3*pu_both_w0
echo "vpk_up_mv_both_w0 = $&x"
let x = 1e12*wd_both_w0
echo "wdn_ps_both_w0 = $&x"
let x = 1e3*pd_both_w0
echo "vpk_dn_mv_both_w0 = $&x"
let qn = 1e15*(q_both_w5 - q_base)
echo "qfc_both_w5 = $&qn"
let x = 1e12*wu_both_w5
echo "wup_ps_both_w5 = $&x"
let x = 1e3*pu_both_w5
echo "vpk_up_mv_both_w5 = $&x"
let x = 1e12*wd_both_w5
echo "wdn_ps_both_w5 = $&x"
let x = 1e3*pd_both_w5
echo "vpk_dn_mv_both_w5 = $&x"
let qn = 1e15*(q_both_w10 - q_base)
echo "qfc_both_w10 = $&qn"
let x = 1e12*wu_both_w10
echo "wup_ps_both_w10 = $&x"
let x = 1e3*pu_both_w10
echo "vpk_up_mv_both_w10 = $&x"
let x = 1e12*wd_both_w10
echo "wdn_ps_both_w10 = $&x"
let x = 1e3*pd_both_w10
echo "vpk_dn_mv_both_w10 = $&x"
let qn = 1e15*(q_both_w20 - q_base)
echo "qfc_both_w20 = $&qn"
let x = 1e12*wu_both_w20
echo "wup_ps_both_w20 = $&x"
let x = 1e3*pu_both_w20
echo "vpk_up_mv_both_w20 = $&x"
let x = 1e12*wd_both_w20
echo "wdn_ps_both_w20 = $&x"
let x = 1e3*pd_both_w20
echo "vpk_dn_mv_both_w20 = $&x"
let qn = 1e15*(q_both_w50 - q_base)
echo "qfc_both_w50 = $&qn"
let x = 1e12*wu_both_w50
echo "wup_ps_both_w50 = $&x"
let x = 1e3*pu_both_w50
echo "vpk_up_mv_both_w50 = $&x"
let x = 1e12*wd_both_w50
echo "wdn_ps_both_w50 = $&x"
let x = 1e3*pd_both_w50
echo "vpk_dn_mv_both_w50 = $&x"
let qn = 1e15*(q_both_w100 - q_base)
echo "qfc_both_w100 = $&qn"
let x = 1e12*wu_both_w100
echo "wup_ps_both_w100 = $&x"
let x = 1e3*pu_both_w100
echo "vpk_up_mv_both_w100 = $&x"
let x = 1e12*wd_both_w100
echo "wdn_ps_both_w100 = $&x"
let x = 1e3*pd_both_w100
echo "vpk_dn_mv_both_w100 = $&x"
let qn = 1e15*(q_both_w200 - q_base)
echo "qfc_both_w200 = $&qn"
let x = 1e12*wu_both_w200
echo "wup_ps_both_w200 = $&x"
let x = 1e3*pu_both_w200
echo "vpk_up_mv_both_w200 = $&x"
let x = 1e12*wd_both_w200
echo "wdn_ps_both_w200 = $&x"
let x = 1e3*pd_both_w200
echo "vpk_dn_mv_both_w200 = $&x"
.endc
.end
