* selftest: step response of one RC, used only to prove the rbench driver (deck rendering, the
* corner's header, ngspice, raw-file reading). Not a bench of the IP. Run by `rbench selftest`,
* which measures tau from the raw file and checks it against {{r_ohm}} x {{c_farad}} x rfac x cfac.
.include $SIGNOFF_HEADER
.param rself={{r_ohm}} cself={{c_farad}}
vin in 0 pulse(0 {vdd} 100p 1p 1p 2n 4n)
r1 in out {rself*rfac}
c1 out 0 {cself*cfac}
* One kit FinFET on its own supply, apart from the RC: the deck fails unless .spiceinit loaded the
* BSIM-CMG OSDI and the header loaded the corner's models.
vdev dev 0 {vdd}
n1 dev dev 0 0 nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
.options method=trap
.tran 0.5p 1.2n 0 0.5p
.end
