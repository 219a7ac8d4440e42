* refbuf_dev: design-time bench for refbuf (schematic, one corner a run).
* A 300 MHz pulse, 0 to vdd, with 20 ps and then 30 ps edges, drives refclk_in through the
* off-chip source's 50 ohm; refclk_in carries the crossing wire; ref drives what it drives in
* spice/pll.sp: the pfd (enabled; fb from a second 300 MHz source through 1 kOhm, 1 ns after ref),
* lockwin (on the pfd's outputs), vwin's clock (vctrl, vlo, vhi held inside the window), the
* logic's clock buffer (a 2-fin inverter) and the crossing wire. Prints ref's 10-90 % rise and
* fall, the delays refclk_in -> ref (50 %), the duty of ref, and refbuf's supply power.
* Run: build/bin/rbench dev benches/refbuf_dev.sp CORNER RUNDIR refbuf pfd lockwin vwin
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.param trs=20p fref=300e6
.csparam vddv={vdd}
Vdd vd 0 {vdd}
Vsrc src 0 PULSE(0 {vdd} 100p {trs} {trs} {0.5/fref-trs} {1/fref})
Rsrc src refclk_in 50
Cin refclk_in 0 {cwx*cfac}
Xrb refclk_in ref vd 0 refbuf
Cref ref 0 {cwx*cfac}
* the loads of ref, on their own supply
Vld vl 0 {vdd}
Vfb fbs 0 PULSE(0 {vdd} 1.1n 25p 25p {0.5/fref-25p} {1/fref})
Rfb fbs fb 1k
Cfb fb 0 {cwx*cfac}
Xpfd ref fb vl up upb dn dnb vl 0 pfd
Cup up 0 {cwx*cfac}
Cupb upb 0 {cwx*cfac}
Cdn dn 0 {cwx*cfac}
Cdnb dnb 0 {cwx*cfac}
Xlw up dn ref wide vl 0 lockwin
Cwide wide 0 {cwx*cfac}
Vvc vcs 0 {vdd/2}
Rvc vcs vctrl 10k
Cvc vctrl 0 {0.73p*cfac}
Vvlo vls 0 {0.357*vdd}
Rvlo vls vlo 100k
Vvhi vhs 0 {0.643*vdd}
Rvhi vhs vhi 100k
Xvw vctrl vlo vhi ref lo hi vl 0 vwin
Clo lo 0 {cwx*cfac}
Chi hi 0 {cwx*cfac}
Nlp lr ref vl vl pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=7.29e-16 psej=1.08e-07 pdej=2.7e-08
Nln lr ref 0 0 nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=7.29e-16 psej=1.08e-07 pdej=2.7e-08
Clr lr 0 {cwl*cfac}
.options method=trap
.control
set noaskquit
let fail = 0
let tl = vector(2)
compose tl values 20e-12 30e-12
let j = 0
while j < 2
  let tr = tl[j]
  alterparam trs = $&tr
  reset
  tran 0.5p 7n
  let v10 = 0.1*vddv
  let v50 = 0.5*vddv
  let v90 = 0.9*vddv
  * second period, 3.43 ns on
  meas tran tr1 when v(ref)=$&v10 rise=2
  meas tran tr9 when v(ref)=$&v90 rise=2
  meas tran tf9 when v(ref)=$&v90 fall=2
  meas tran tf1 when v(ref)=$&v10 fall=2
  meas tran ti5r when v(refclk_in)=$&v50 rise=2
  meas tran to5r when v(ref)=$&v50 rise=2
  meas tran ti5f when v(refclk_in)=$&v50 fall=2
  meas tran to5f when v(ref)=$&v50 fall=2
  meas tran ii1 when v(refclk_in)=$&v10 rise=2
  meas tran ii9 when v(refclk_in)=$&v90 rise=2
  meas tran idd avg i(vdd) from=3.433e-9 to=6.767e-9
  let rise = (tr9 - tr1)*1e12
  let fall = (tf1 - tf9)*1e12
  let dr = (to5r - ti5r)*1e12
  let df = (to5f - ti5f)*1e12
  let duty = 100*(to5f - to5r)*300e6
  let inedge = (ii9 - ii1)*1e12
  let p = -idd*vddv*1e6
  let tps = tr*1e12
  echo "src_edge_ps_$&j = $&tps"
  echo "in_rise_10_90_ps_$&j = $&inedge"
  echo "ref_rise_10_90_ps_$&j = $&rise"
  echo "ref_fall_10_90_ps_$&j = $&fall"
  echo "delay_rise_ps_$&j = $&dr"
  echo "delay_fall_ps_$&j = $&df"
  echo "ref_duty_pct_$&j = $&duty"
  echo "p_refbuf_uw_$&j = $&p"
  if rise > 20
    let fail = fail + 1
  end
  if fall > 20
    let fail = fail + 1
  end
  let j = j + 1
end
echo "refbuf_fail = $&fail"
.endc
.end
