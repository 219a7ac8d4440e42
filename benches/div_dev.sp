* div_dev: design-time bench for div2 -> fbdiv (schematic, one corner a run).
* Run: build/bin/rbench dev benches/div_dev.sp CORNER RUNDIR div2 fbdiv [-- temp=125 ...]
* Stimulus: a pulse source with 15 ps edges (shorter at the top of the sweep) through two 4-fin
* inverters, as the VCO's 4-fin output driver, onto ck; ck also drives outbuf's 1-fin input
* inverter. Each block port carries the crossing wire; fb carries 1.5 fF of pfd, lockwin and
* logic-clock input besides. The blocks start from set states (.ic, uic: every other node starts at
* 0 V with the supply on), so no operating point is needed (docs/notes/div-bench-op.md).
* Runs:
* (1) div2 over input frequency: flow (1 GHz, below the slowest band's bottom at every corner),
*     2, 3, 4.8 GHz, the corner's top ftop, then 1.5 and 2 x ftop (margin): ck2's period over 5 of
*     its periods against 2/fin, and its swing; every point must pass;
* (2) each modulus at 4.8 GHz: fb period in input cycles (over two periods), high and low time in ck2 periods,
*     ck -> ck2 -> fb delays, each block's power;
* (3) /10 and /16 at flow and at ftop (the whole chain at both ends of the range);
* (4) sel 11 -> 00 -> 11 at 4.8 GHz, the first change (20 ps long) ending 90, 60, 30 and 0 ps
*     before a loading ck2 edge at fbdiv's pin, across the counter's capture of sel: every fb
*     period (10 to 16 input cycles, an even number) and the shortest high and low pulse in ck2
*     periods (no runt);
* (5) start from several counter states and from all-zero nodes.
* Prints div_fail (the number of failed checks); rbench dev fails when it is not 0.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.param fin=4.8e9
.param trs={min(15p, 0.2/fin)}
* top input frequency each corner must divide: ss 6, tt 7.5, ff 9 GHz (told apart by vdd); the VCO
* reaches about 6-7 GHz in its fastest band at ff
.param ftop={vdd < 0.69 ? 6e9 : (vdd > 0.72 ? 9e9 : 7.5e9)}
.param flow=1e9
.param sa0=1 sa1=1 sb0=1 sb1=1 tsw1=1 tsw2=2
.param ke=1 iq=0 i0=0 i1=0 i2=0
.csparam vh={vdd/2}
.csparam vddv={vdd}
.csparam ftopv={ftop}
.csparam flowv={flow}

* supplies: stimulus, div2 and fbdiv apart so each block's power is read alone
Vbuf vb 0 {vdd}
Vd2 vd2 0 {vdd}
Vfb vf 0 {vdd}
* stimulus: the VCO's output driver (4 fins) and outbuf's input inverter (1 fin) as ck's other load
Vsrc src 0 PULSE(0 {vdd} 0 {trs} {trs} {0.5/fin-trs} {1/fin})
Nb1p s1 src vb vb pmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07
Nb1n s1 src 0 0 nmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07
Nb2p ck s1 vb vb pmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07
Nb2n ck s1 0 0 nmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07
Nobp ob ck vb vb pmos_lvt l=20n nfin=1 asej=7.29e-16 adej=3.645e-16 psej=8.1e-08 pdej=2.7e-08
Nobn ob ck 0 0 nmos_lvt l=20n nfin=1 asej=7.29e-16 adej=3.645e-16 psej=8.1e-08 pdej=2.7e-08
Cob ob 0 {cwl*cfac}
* ammeter on div2's input, for its input charge
Vm ck ckd 0
Cck ck 0 {cwx*cfac}
Xd2 ckd ck2 vd2 0 div2
Cck2 ck2 0 {cwx*cfac}
* sel from the logic: static, or 11 -> 00 at tsw1 and back at tsw2 (20 ps edges)
Vs0 sel0 0 PWL(0 {sa0*vdd} {tsw1} {sa0*vdd} {tsw1+20p} {sb0*vdd} {tsw2} {sb0*vdd} {tsw2+20p} {sa0*vdd})
Vs1 sel1 0 PWL(0 {sa1*vdd} {tsw1} {sa1*vdd} {tsw1+20p} {sb1*vdd} {tsw2} {sb1*vdd} {tsw2+20p} {sa1*vdd})
Csel0 sel0 0 {cwx*cfac}
Csel1 sel1 0 {cwx*cfac}
Xfb ck2 sel0 sel1 fb vf 0 fbdiv
Cfb fb 0 {(1.5f+cwx)*cfac}

* start state: stimulus low, div2 in its evaluate phase with qb = iq, counter = i2 i1 i0
.ic v(s1)={ke*vdd} v(xd2.ckn)={ke*vdd} v(xd2.qb)={ke*iq*vdd} v(xd2.y)={ke*(1-iq)*vdd}
+ v(xd2.qo)={ke*(1-iq)*vdd} v(ck2)={ke*iq*vdd} v(xfb.ckb)={ke*(1-iq)*vdd} v(xfb.ckl)={ke*iq*vdd}
+ v(xfb.s0)={ke*i0*vdd} v(xfb.s0b)={ke*(1-i0)*vdd} v(xfb.xf0.s)={ke*(1-i0)*vdd}
+ v(xfb.xf0.m)={ke*i0*vdd} v(xfb.xf0.mb)={ke*(1-i0)*vdd}
+ v(xfb.s1)={ke*i1*vdd} v(xfb.s1b)={ke*(1-i1)*vdd} v(xfb.xf1.s)={ke*(1-i1)*vdd}
+ v(xfb.xf1.m)={ke*i1*vdd} v(xfb.xf1.mb)={ke*(1-i1)*vdd}
+ v(xfb.s2)={ke*i2*vdd} v(xfb.s2b)={ke*(1-i2)*vdd} v(xfb.xf2.s)={ke*(1-i2)*vdd}
+ v(xfb.xf2.m)={ke*i2*vdd} v(xfb.xf2.mb)={ke*(1-i2)*vdd} v(fb)={ke*i2*vdd}
.options method=trap
.save v(ck) v(ck2) v(fb) i(vd2) i(vfb) i(vm)

.control
set noaskquit
* every vector that outlives a tran is made here, in the const plot (a tran's own plot, and
* what is made in it, such as a meas result, is out of sight after the next tran: a value measured
* in one run and used after the next, like c3, is copied into one of these first)
let fail = 0
let j = 0
let k = 0
let f = 0
let fg = 0
let ts = 0
let tstop = 0
let ok = 0
let cont = 1
let fmaxok = 0
let a0 = 0
let a1 = 0
let nexp = 0
let t1 = 0
let t2 = 0
let t1n = 0
let t2n = 0
let hmin = 100
let lmin = 100
let nper = 0
let nbad = 0
let st = 0
let b0 = 0
let b1 = 0
let b2 = 0
let q = 0
let kk = 0
let m = 0
let c3s = 0
let flist = vector(7)
compose flist values 1e9 2e9 3e9 4.8e9 0 0 0
let flist[0] = flowv
let flist[4] = ftopv
let flist[5] = 1.5*ftopv
let flist[6] = 2*ftopv
let cf = vector(8)
compose cf values 4.8e9 4.8e9 4.8e9 4.8e9 0 0 0 0
let cf[4] = flowv
let cf[5] = flowv
let cf[6] = ftopv
let cf[7] = ftopv
let cs0 = vector(8)
compose cs0 values 0 1 0 1 0 1 0 1
let cs1 = vector(8)
compose cs1 values 0 0 1 1 0 1 0 1
* sel changes: how long before the loading ck2 edge the first change ends (compose reads a
* minus sign between values as a subtraction, so the values are positive)
let coff = vector(4)
compose coff values 90e-12 60e-12 30e-12 0
* self-start cases: sel0, sel1, counter state, div2 qb, ke (0: every node starts at 0 V)
let xs0 = vector(5)
compose xs0 values 0 1 0 1 0
let xs1 = vector(5)
compose xs1 values 0 1 1 0 1
let xi = vector(5)
compose xi values 7 0 5 6 0
let xq = vector(5)
compose xq values 0 1 1 0 0
let xk = vector(5)
compose xk values 1 1 1 1 0

* ---- (1) div2 over input frequency: ck2 over 5 of its periods ------------------------------
while j < length(flist)
  let f = flist[j]
  alterparam fin = $&f
  reset
  * the step is held at 1 ps or less: with 2 ps, ngspice stopped at a clock edge after 16 ns at
  * 1 GHz ("timestep too small")
  let ts = 1/(100*f)
  if ts > 1p
    let ts = 1p
  end
  let tstop = 20/f
  tran $&ts $&tstop uic
  let ta = -1
  let tb = -1
  meas tran ta when v(ck2)=$&vh rise=3
  meas tran tb when v(ck2)=$&vh rise=8
  let tm = 4/f
  meas tran vmx max v(ck2) from=$&tm to=$&tstop
  meas tran vmn min v(ck2) from=$&tm to=$&tstop
  let ratio = (tb-ta)*f/5
  let ok = 0
  if ta > 0
    if tb > ta
      if abs(ratio - 2) < 0.01
        if vmx > 0.9*vddv
          if vmn < 0.1*vddv
            let ok = 1
          end
        end
      end
    end
  end
  let fg = f/1e9
  echo "sweep_f_ghz_$&j = $&fg"
  echo "sweep_ratio_$&j = $&ratio"
  echo "sweep_ok_$&j = $&ok"
  if ok = 0
    let cont[0] = 0
    let fail[0] = fail + 1
  end
  if cont = 1
    let fmaxok[0] = fg
  end
  let j = j + 1
end
echo "div2_ok_up_to_ghz = $&fmaxok"
let fg = flowv/1e9
echo "div2_flow_ghz = $&fg"
let fg = ftopv/1e9
echo "div2_ftop_ghz = $&fg"

* ---- (2) each modulus at 4.8 GHz, (3) /10 and /16 at flow and at the corner's top ----------
let j = 0
while j < 8
  let f = cf[j]
  let a0 = cs0[j]
  let a1 = cs1[j]
  let nexp = 2*(5 + a0 + 2*a1)
  alterparam fin = $&f
  alterparam sa0 = $&a0
  alterparam sb0 = $&a0
  alterparam sa1 = $&a1
  alterparam sb1 = $&a1
  reset
  let ts = 1/(200*f)
  if ts > 1p
    let ts = 1p
  end
  * the counter starts at its terminal count: fb's first rise comes with the first ck2 rise
  let tstop = (2*nexp + 6)/f
  tran $&ts $&tstop uic
  let r1 = -1
  let r4 = -1
  let fl = -1
  meas tran r1 when v(fb)=$&vh rise=1
  meas tran r4 when v(fb)=$&vh rise=3
  meas tran fl when v(fb)=$&vh fall=1 td=$&r1
  let ratio = (r4 - r1)*f/2
  let hi = (fl - r1)*f/2
  let lo = (r1 + (r4-r1)/2 - fl)*f/2
  let fg = f/1e9
  echo "mod_fin_ghz_$&j = $&fg"
  echo "mod_sel_$&j = $&a1$&a0"
  echo "mod_ratio_$&j = $&ratio"
  echo "mod_expected_$&j = $&nexp"
  echo "mod_high_ck2_$&j = $&hi"
  echo "mod_low_ck2_$&j = $&lo"
  if abs(ratio - nexp) > 0.01
    let fail[0] = fail + 1
  end
  if r1 < 0
    let fail[0] = fail + 1
  end
  if hi < 1
    let fail[0] = fail + 1
  end
  * ck -> fb: the ck2 rise before fb's 3rd rise, the ck fall before it (div2 toggles on ck's fall)
  let tdc = r4 - 2/f
  let c2 = -1
  meas tran c2 when v(ck2)=$&vh rise=1 td=$&tdc
  let tdk = c2 - 1/f
  let k1 = -1
  meas tran k1 when v(ck)=$&vh fall=1 td=$&tdk
  let dck2 = (c2 - k1)*1e12
  let dfb = (r4 - c2)*1e12
  let dall = (r4 - k1)*1e12
  echo "mod_delay_ck_ck2_ps_$&j = $&dck2"
  echo "mod_delay_ck2_fb_ps_$&j = $&dfb"
  echo "mod_delay_ck_fb_ps_$&j = $&dall"
  * power over two whole fb periods
  meas tran id2 avg i(vd2) from=$&r1 to=$&r4
  meas tran ifb avg i(vfb) from=$&r1 to=$&r4
  let pd2 = -id2*vddv*1e6
  let pfb = -ifb*vddv*1e6
  echo "mod_p_div2_uw_$&j = $&pd2"
  echo "mod_p_fbdiv_uw_$&j = $&pfb"
  * div2's input charge over one rising ck edge: C = Q / vdd
  if j = 3
    let tk = -1
    meas tran tk when v(ck)=$&vh rise=1 td=$&r4
    let tq0 = tk - 0.25/f
    let tq1 = tk + 0.25/f
    meas tran qin integ i(vm) from=$&tq0 to=$&tq1
    let cin = qin/vddv*1e15
    echo "div2_cin_ff = $&cin"
  end
  let j = j + 1
end

* ---- (4) sel 11 -> 00 -> 11 at 4.8 GHz ------------------------------------------------------
* a /16 run gives the loading ck2 edge under fb's 3rd rise; the first sel change (20 ps long)
* ends coff before it, the second 6.6 ns later (inside a /10 count)
alterparam fin = 4.8e9
alterparam sa0 = 1
alterparam sa1 = 1
alterparam sb0 = 1
alterparam sb1 = 1
reset
tran 1p 8n uic
let r3 = -1
meas tran r3 when v(fb)=$&vh rise=3
let tdc = r3 - 417p
meas tran c3 when v(ck2)=$&vh rise=1 td=$&tdc
let c3s[0] = c3 - 20p
let m[0] = 0
while m < length(coff)
  let t1[0] = c3s - coff[m]
  let t2[0] = t1 + 6.6n
  alterparam sa0 = 1
  alterparam sa1 = 1
  alterparam sb0 = 0
  alterparam sb1 = 0
  alterparam tsw1 = $&t1
  alterparam tsw2 = $&t2
  reset
  let tstop = t2 + 9.5n
  tran 1p $&tstop uic
  * fb's rises 1..8 all lie inside the run: 2 periods of /16, the change, 2 or 3 of /10, /16 again
  let k = 1
  let hmin = 100
  let lmin = 100
  let nper = 0
  let nbad = 0
  while k < 8
    let ra = -1
    let rb = -1
    let fa = -1
    meas tran ra when v(fb)=$&vh rise=$&k
    let k2 = k + 1
    meas tran rb when v(fb)=$&vh rise=$&k2
    meas tran fa when v(fb)=$&vh fall=1 td=$&ra
    if ra > 0
      if rb > ra
        let per = (rb - ra)*4.8e9
        let hi = (fa - ra)*2.4e9
        let lo = (rb - fa)*2.4e9
        let mk = 100*(m + 1) + k
        echo "chg_period_$&mk = $&per"
        * every period is a whole number of ck2 periods from 10 to 16 input cycles (one period
        * may mix the old and the new sel's bits: 12 or 14)
        if abs(per/2 - floor(per/2 + 0.5)) > 0.025
          let nbad = nbad + 1
        end
        if per < 9.95
          let nbad = nbad + 1
        end
        if per > 16.05
          let nbad = nbad + 1
        end
        if hi < hmin
          let hmin = hi
        end
        if lo < lmin
          let lmin = lo
        end
        let nper = nper + 1
      end
    end
    let k = k + 1
  end
  let t1n = t1*1e9
  let t2n = t2*1e9
  let cps = coff[m]*1e12
  echo "chg_ends_before_ps_$&m = $&cps"
  echo "chg_tsw1_ns_$&m = $&t1n"
  echo "chg_periods_$&m = $&nper"
  echo "chg_bad_periods_$&m = $&nbad"
  echo "chg_min_high_ck2_$&m = $&hmin"
  echo "chg_min_low_ck2_$&m = $&lmin"
  if hmin < 1
    let fail[0] = fail + 1
  end
  if lmin < 1
    let fail[0] = fail + 1
  end
  if nbad > 0
    let fail[0] = fail + 1
  end
  if nper < 6
    let fail[0] = fail + 1
  end
  let m[0] = m + 1
end

* ---- (5) self-start from set states -------------------------------------------------------
alterparam tsw1 = 1
alterparam tsw2 = 2
let j = 0
while j < 5
  let a0 = xs0[j]
  let a1 = xs1[j]
  let st = xi[j]
  let b2 = floor(st/4)
  let b1 = floor((st - 4*b2)/2)
  let b0 = st - 4*b2 - 2*b1
  let q = xq[j]
  let kk = xk[j]
  let nexp = 2*(5 + a0 + 2*a1)
  alterparam sa0 = $&a0
  alterparam sb0 = $&a0
  alterparam sa1 = $&a1
  alterparam sb1 = $&a1
  alterparam i0 = $&b0
  alterparam i1 = $&b1
  alterparam i2 = $&b2
  alterparam iq = $&q
  alterparam ke = $&kk
  reset
  * up to 8 ck2 cycles to the first load, then two whole periods
  let tstop = (16 + 3*nexp + 10)/4.8e9
  tran 1p $&tstop uic
  let r1 = -1
  let r2 = -1
  let r4 = -1
  meas tran r1 when v(fb)=$&vh rise=1 td=20p
  meas tran r2 when v(fb)=$&vh rise=2 td=20p
  meas tran r4 when v(fb)=$&vh rise=4 td=20p
  let ratio = (r4 - r2)*4.8e9/2
  let r1n = r1*1e9
  echo "start_sel_$&j = $&a1$&a0"
  echo "start_state_$&j = $&st"
  echo "start_ke_$&j = $&kk"
  echo "start_first_fb_ns_$&j = $&r1n"
  echo "start_ratio_$&j = $&ratio"
  echo "start_expected_$&j = $&nexp"
  if abs(ratio - nexp) > 0.01
    let fail[0] = fail + 1
  end
  if r2 < 0
    let fail[0] = fail + 1
  end
  let j = j + 1
end
echo "div_fail = $&fail"
.endc
.end
