* dutydet_dev: design-time bench of dutydet alone (schematic).
* clk_out: a PWL source with 10 ps edges, through 50 ohm and an 8-fin inverter into 20 fF (the outbuf
* load); the programmed duty changes once per detector frame (6 clk cycles = 20 ns, boundaries at
* -1667 ps + k*20 ns, in the reset state of the counter's phase found in a first tt run):
* 50 (warm-up), 50, 51.5, 52.5, 54, 51.8, 52.2 %; the inverter takes about 2 % off at tt, giving
* about 48, 49.5, 50.5, 52, 49.8, 50.2 % at clk_out. The ss and ff runs used the same deck with the
* programmed lists 56, 54, 55.5, 56.5, 58 (ss) and 49, 48.8, 50.3, 51.3, 52.8 (ff) to land near the same
* clk_out duties (the inverter takes about 6 % off at ss, 0.8 % at ff). The actual duty at clk_out is measured from the waveform for each frame.
* clk: 300 MHz pulse through 50 ohm and an inverter; clk_out's period is exactly clk's / 16 (lock at N = 16).
* Two detectors share clk_out: X0 with chop = 0, X1 with chop = 1 (both chop phases at once).
* ibias: 70 kohm to ground per detector (about 5 uA, in place of the bias block's mirror output).
* Ports carry {cwx*cfac}. Run: tools/simdeck.sh benches/dutydet_dev.sp CORNER RUNDIR dutydet
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.options method=trap rshunt=1e9
* rshunt (1 Gohm on every node, < 1 nA): keeps the ff (-40 C) operating point from NaN

Vdd vdd 0 {vdd}
Vddd vddd 0 {vdd}
Vck ck0 0 PULSE(0 {vdd} 0 20p 20p 1646.667p 3333.333p)
Rck ck0 ck1 50
Nckp ck ck1 vdd vdd pmos_lvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07
Nckn ck ck1 0 0 nmos_lvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07
Cck ck 0 {cwx*cfac}
Vc0 chop0 0 0
Vc1 c1 0 {vdd}
Rc1 c1 chop1 1k
Vs s 0 PWL(0 0 0.000p 0 10.000p {vdd} 104.167p {vdd} 114.167p 0 208.333p 0 218.333p {vdd} 312.500p {vdd}
+ 322.500p 0 416.667p 0 426.667p {vdd} 520.833p {vdd} 530.833p 0 625.000p 0 635.000p {vdd} 729.167p {vdd}
+ 739.167p 0 833.333p 0 843.333p {vdd} 937.500p {vdd} 947.500p 0 1041.667p 0 1051.667p {vdd} 1145.833p
+ {vdd} 1155.833p 0 1250.000p 0 1260.000p {vdd} 1354.167p {vdd} 1364.167p 0 1458.333p 0 1468.333p {vdd}
+ 1562.500p {vdd} 1572.500p 0 1666.666p 0 1676.666p {vdd} 1770.833p {vdd} 1780.833p 0 1875.000p 0 1885.000p
+ {vdd} 1979.166p {vdd} 1989.166p 0 2083.333p 0 2093.333p {vdd} 2187.500p {vdd} 2197.500p 0 2291.666p
+ 0 2301.666p {vdd} 2395.833p {vdd} 2405.833p 0 2500.000p 0 2510.000p {vdd} 2604.166p {vdd} 2614.166p
+ 0 2708.333p 0 2718.333p {vdd} 2812.500p {vdd} 2822.500p 0 2916.666p 0 2926.666p {vdd} 3020.833p {vdd}
+ 3030.833p 0 3125.000p 0 3135.000p {vdd} 3229.166p {vdd} 3239.166p 0 3333.333p 0 3343.333p {vdd} 3437.500p
+ {vdd} 3447.500p 0 3541.666p 0 3551.666p {vdd} 3645.833p {vdd} 3655.833p 0 3750.000p 0 3760.000p {vdd}
+ 3854.166p {vdd} 3864.166p 0 3958.333p 0 3968.333p {vdd} 4062.500p {vdd} 4072.500p 0 4166.666p 0 4176.666p
+ {vdd} 4270.833p {vdd} 4280.833p 0 4375.000p 0 4385.000p {vdd} 4479.166p {vdd} 4489.166p 0 4583.333p
+ 0 4593.333p {vdd} 4687.500p {vdd} 4697.500p 0 4791.666p 0 4801.666p {vdd} 4895.833p {vdd} 4905.833p
+ 0 4999.999p 0 5009.999p {vdd} 5104.166p {vdd} 5114.166p 0 5208.333p 0 5218.333p {vdd} 5312.499p {vdd}
+ 5322.499p 0 5416.666p 0 5426.666p {vdd} 5520.833p {vdd} 5530.833p 0 5624.999p 0 5634.999p {vdd} 5729.166p
+ {vdd} 5739.166p 0 5833.333p 0 5843.333p {vdd} 5937.499p {vdd} 5947.499p 0 6041.666p 0 6051.666p {vdd}
+ 6145.833p {vdd} 6155.833p 0 6249.999p 0 6259.999p {vdd} 6354.166p {vdd} 6364.166p 0 6458.333p 0 6468.333p
+ {vdd} 6562.499p {vdd} 6572.499p 0 6666.666p 0 6676.666p {vdd} 6770.833p {vdd} 6780.833p 0 6874.999p
+ 0 6884.999p {vdd} 6979.166p {vdd} 6989.166p 0 7083.333p 0 7093.333p {vdd} 7187.499p {vdd} 7197.499p
+ 0 7291.666p 0 7301.666p {vdd} 7395.833p {vdd} 7405.833p 0 7499.999p 0 7509.999p {vdd} 7604.166p {vdd}
+ 7614.166p 0 7708.333p 0 7718.333p {vdd} 7812.499p {vdd} 7822.499p 0 7916.666p 0 7926.666p {vdd} 8020.833p
+ {vdd} 8030.833p 0 8124.999p 0 8134.999p {vdd} 8229.166p {vdd} 8239.166p 0 8333.332p 0 8343.332p {vdd}
+ 8437.499p {vdd} 8447.499p 0 8541.666p 0 8551.666p {vdd} 8645.832p {vdd} 8655.832p 0 8749.999p 0 8759.999p
+ {vdd} 8854.166p {vdd} 8864.166p 0 8958.332p 0 8968.332p {vdd} 9062.499p {vdd} 9072.499p 0 9166.666p
+ 0 9176.666p {vdd} 9270.832p {vdd} 9280.832p 0 9374.999p 0 9384.999p {vdd} 9479.166p {vdd} 9489.166p
+ 0 9583.332p 0 9593.332p {vdd} 9687.499p {vdd} 9697.499p 0 9791.666p 0 9801.666p {vdd} 9895.832p {vdd}
+ 9905.832p 0 9999.999p 0 10009.999p {vdd} 10104.166p {vdd} 10114.166p 0 10208.332p 0 10218.332p {vdd}
+ 10312.499p {vdd} 10322.499p 0 10416.666p 0 10426.666p {vdd} 10520.832p {vdd} 10530.832p 0 10624.999p
+ 0 10634.999p {vdd} 10729.166p {vdd} 10739.166p 0 10833.332p 0 10843.332p {vdd} 10937.499p {vdd} 10947.499p
+ 0 11041.666p 0 11051.666p {vdd} 11145.832p {vdd} 11155.832p 0 11249.999p 0 11259.999p {vdd} 11354.166p
+ {vdd} 11364.166p 0 11458.332p 0 11468.332p {vdd} 11562.499p {vdd} 11572.499p 0 11666.666p 0 11676.666p
+ {vdd} 11770.832p {vdd} 11780.832p 0 11874.999p 0 11884.999p {vdd} 11979.165p {vdd} 11989.165p 0 12083.332p
+ 0 12093.332p {vdd} 12187.499p {vdd} 12197.499p 0 12291.665p 0 12301.665p {vdd} 12395.832p {vdd} 12405.832p
+ 0 12499.999p 0 12509.999p {vdd} 12604.165p {vdd} 12614.165p 0 12708.332p 0 12718.332p {vdd} 12812.499p
+ {vdd} 12822.499p 0 12916.665p 0 12926.665p {vdd} 13020.832p {vdd} 13030.832p 0 13124.999p 0 13134.999p
+ {vdd} 13229.165p {vdd} 13239.165p 0 13333.332p 0 13343.332p {vdd} 13437.499p {vdd} 13447.499p 0 13541.665p
+ 0 13551.665p {vdd} 13645.832p {vdd} 13655.832p 0 13749.999p 0 13759.999p {vdd} 13854.165p {vdd} 13864.165p
+ 0 13958.332p 0 13968.332p {vdd} 14062.499p {vdd} 14072.499p 0 14166.665p 0 14176.665p {vdd} 14270.832p
+ {vdd} 14280.832p 0 14374.999p 0 14384.999p {vdd} 14479.165p {vdd} 14489.165p 0 14583.332p 0 14593.332p
+ {vdd} 14687.499p {vdd} 14697.499p 0 14791.665p 0 14801.665p {vdd} 14895.832p {vdd} 14905.832p 0 14999.999p
+ 0 15009.999p {vdd} 15104.165p {vdd} 15114.165p 0 15208.332p 0 15218.332p {vdd} 15312.498p {vdd} 15322.498p
+ 0 15416.665p 0 15426.665p {vdd} 15520.832p {vdd} 15530.832p 0 15624.998p 0 15634.998p {vdd} 15729.165p
+ {vdd} 15739.165p 0 15833.332p 0 15843.332p {vdd} 15937.498p {vdd} 15947.498p 0 16041.665p 0 16051.665p
+ {vdd} 16145.832p {vdd} 16155.832p 0 16249.998p 0 16259.998p {vdd} 16354.165p {vdd} 16364.165p 0 16458.332p
+ 0 16468.332p {vdd} 16562.498p {vdd} 16572.498p 0 16666.665p 0 16676.665p {vdd} 16770.832p {vdd} 16780.832p
+ 0 16874.998p 0 16884.998p {vdd} 16979.165p {vdd} 16989.165p 0 17083.332p 0 17093.332p {vdd} 17187.498p
+ {vdd} 17197.498p 0 17291.665p 0 17301.665p {vdd} 17395.832p {vdd} 17405.832p 0 17499.998p 0 17509.998p
+ {vdd} 17604.165p {vdd} 17614.165p 0 17708.332p 0 17718.332p {vdd} 17812.498p {vdd} 17822.498p 0 17916.665p
+ 0 17926.665p {vdd} 18020.832p {vdd} 18030.832p 0 18124.998p 0 18134.998p {vdd} 18229.165p {vdd} 18239.165p
+ 0 18333.332p 0 18343.332p {vdd} 18437.498p {vdd} 18447.498p 0 18541.665p 0 18551.665p {vdd} 18645.831p
+ {vdd} 18655.831p 0 18749.998p 0 18759.998p {vdd} 18854.165p {vdd} 18864.165p 0 18958.331p 0 18968.331p
+ {vdd} 19062.498p {vdd} 19072.498p 0 19166.665p 0 19176.665p {vdd} 19270.831p {vdd} 19280.831p 0 19374.998p
+ 0 19384.998p {vdd} 19479.165p {vdd} 19489.165p 0 19583.331p 0 19593.331p {vdd} 19687.498p {vdd} 19697.498p
+ 0 19791.665p 0 19801.665p {vdd} 19895.831p {vdd} 19905.831p 0 19999.998p 0 20009.998p {vdd} 20104.165p
+ {vdd} 20114.165p 0 20208.331p 0 20218.331p {vdd} 20312.498p {vdd} 20322.498p 0 20416.665p 0 20426.665p
+ {vdd} 20520.831p {vdd} 20530.831p 0 20624.998p 0 20634.998p {vdd} 20729.165p {vdd} 20739.165p 0 20833.331p
+ 0 20843.331p {vdd} 20937.498p {vdd} 20947.498p 0 21041.665p 0 21051.665p {vdd} 21145.831p {vdd} 21155.831p
+ 0 21249.998p 0 21259.998p {vdd} 21354.165p {vdd} 21364.165p 0 21458.331p 0 21468.331p {vdd} 21562.498p
+ {vdd} 21572.498p 0 21666.665p 0 21676.665p {vdd} 21770.831p {vdd} 21780.831p 0 21874.998p 0 21884.998p
+ {vdd} 21979.164p {vdd} 21989.164p 0 22083.331p 0 22093.331p {vdd} 22187.498p {vdd} 22197.498p 0 22291.664p
+ 0 22301.664p {vdd} 22395.831p {vdd} 22405.831p 0 22499.998p 0 22509.998p {vdd} 22604.164p {vdd} 22614.164p
+ 0 22708.331p 0 22718.331p {vdd} 22812.498p {vdd} 22822.498p 0 22916.664p 0 22926.664p {vdd} 23020.831p
+ {vdd} 23030.831p 0 23124.998p 0 23134.998p {vdd} 23229.164p {vdd} 23239.164p 0 23333.331p 0 23343.331p
+ {vdd} 23437.498p {vdd} 23447.498p 0 23541.664p 0 23551.664p {vdd} 23645.831p {vdd} 23655.831p 0 23749.998p
+ 0 23759.998p {vdd} 23854.164p {vdd} 23864.164p 0 23958.331p 0 23968.331p {vdd} 24062.498p {vdd} 24072.498p
+ 0 24166.664p 0 24176.664p {vdd} 24270.831p {vdd} 24280.831p 0 24374.998p 0 24384.998p {vdd} 24479.164p
+ {vdd} 24489.164p 0 24583.331p 0 24593.331p {vdd} 24687.498p {vdd} 24697.498p 0 24791.664p 0 24801.664p
+ {vdd} 24895.831p {vdd} 24905.831p 0 24999.997p 0 25009.997p {vdd} 25104.164p {vdd} 25114.164p 0 25208.331p
+ 0 25218.331p {vdd} 25312.497p {vdd} 25322.497p 0 25416.664p 0 25426.664p {vdd} 25520.831p {vdd} 25530.831p
+ 0 25624.997p 0 25634.997p {vdd} 25729.164p {vdd} 25739.164p 0 25833.331p 0 25843.331p {vdd} 25937.497p
+ {vdd} 25947.497p 0 26041.664p 0 26051.664p {vdd} 26145.831p {vdd} 26155.831p 0 26249.997p 0 26259.997p
+ {vdd} 26354.164p {vdd} 26364.164p 0 26458.331p 0 26468.331p {vdd} 26562.497p {vdd} 26572.497p 0 26666.664p
+ 0 26676.664p {vdd} 26770.831p {vdd} 26780.831p 0 26874.997p 0 26884.997p {vdd} 26979.164p {vdd} 26989.164p
+ 0 27083.331p 0 27093.331p {vdd} 27187.497p {vdd} 27197.497p 0 27291.664p 0 27301.664p {vdd} 27395.831p
+ {vdd} 27405.831p 0 27499.997p 0 27509.997p {vdd} 27604.164p {vdd} 27614.164p 0 27708.331p 0 27718.331p
+ {vdd} 27812.497p {vdd} 27822.497p 0 27916.664p 0 27926.664p {vdd} 28020.831p {vdd} 28030.831p 0 28124.997p
+ 0 28134.997p {vdd} 28229.164p {vdd} 28239.164p 0 28333.330p 0 28343.330p {vdd} 28437.497p {vdd} 28447.497p
+ 0 28541.664p 0 28551.664p {vdd} 28645.830p {vdd} 28655.830p 0 28749.997p 0 28759.997p {vdd} 28854.164p
+ {vdd} 28864.164p 0 28958.330p 0 28968.330p {vdd} 29062.497p {vdd} 29072.497p 0 29166.664p 0 29176.664p
+ {vdd} 29270.830p {vdd} 29280.830p 0 29374.997p 0 29384.997p {vdd} 29479.164p {vdd} 29489.164p 0 29583.330p
+ 0 29593.330p {vdd} 29687.497p {vdd} 29697.497p 0 29791.664p 0 29801.664p {vdd} 29895.830p {vdd} 29905.830p
+ 0 29999.997p 0 30009.997p {vdd} 30104.164p {vdd} 30114.164p 0 30208.330p 0 30218.330p {vdd} 30312.497p
+ {vdd} 30322.497p 0 30416.664p 0 30426.664p {vdd} 30520.830p {vdd} 30530.830p 0 30624.997p 0 30634.997p
+ {vdd} 30729.164p {vdd} 30739.164p 0 30833.330p 0 30843.330p {vdd} 30937.497p {vdd} 30947.497p 0 31041.664p
+ 0 31051.664p {vdd} 31145.830p {vdd} 31155.830p 0 31249.997p 0 31259.997p {vdd} 31354.164p {vdd} 31364.164p
+ 0 31458.330p 0 31468.330p {vdd} 31562.497p {vdd} 31572.497p 0 31666.663p 0 31676.663p {vdd} 31770.830p
+ {vdd} 31780.830p 0 31874.997p 0 31884.997p {vdd} 31979.163p {vdd} 31989.163p 0 32083.330p 0 32093.330p
+ {vdd} 32187.497p {vdd} 32197.497p 0 32291.663p 0 32301.663p {vdd} 32395.830p {vdd} 32405.830p 0 32499.997p
+ 0 32509.997p {vdd} 32604.163p {vdd} 32614.163p 0 32708.330p 0 32718.330p {vdd} 32812.497p {vdd} 32822.497p
+ 0 32916.663p 0 32926.663p {vdd} 33020.830p {vdd} 33030.830p 0 33124.997p 0 33134.997p {vdd} 33229.163p
+ {vdd} 33239.163p 0 33333.330p 0 33343.330p {vdd} 33437.497p {vdd} 33447.497p 0 33541.663p 0 33551.663p
+ {vdd} 33645.830p {vdd} 33655.830p 0 33749.997p 0 33759.997p {vdd} 33854.163p {vdd} 33864.163p 0 33958.330p
+ 0 33968.330p {vdd} 34062.497p {vdd} 34072.497p 0 34166.663p 0 34176.663p {vdd} 34270.830p {vdd} 34280.830p
+ 0 34374.997p 0 34384.997p {vdd} 34479.163p {vdd} 34489.163p 0 34583.330p 0 34593.330p {vdd} 34687.497p
+ {vdd} 34697.497p 0 34791.663p 0 34801.663p {vdd} 34895.830p {vdd} 34905.830p 0 34999.996p 0 35009.996p
+ {vdd} 35104.163p {vdd} 35114.163p 0 35208.330p 0 35218.330p {vdd} 35312.496p {vdd} 35322.496p 0 35416.663p
+ 0 35426.663p {vdd} 35520.830p {vdd} 35530.830p 0 35624.996p 0 35634.996p {vdd} 35729.163p {vdd} 35739.163p
+ 0 35833.330p 0 35843.330p {vdd} 35937.496p {vdd} 35947.496p 0 36041.663p 0 36051.663p {vdd} 36145.830p
+ {vdd} 36155.830p 0 36249.996p 0 36259.996p {vdd} 36354.163p {vdd} 36364.163p 0 36458.330p 0 36468.330p
+ {vdd} 36562.496p {vdd} 36572.496p 0 36666.663p 0 36676.663p {vdd} 36770.830p {vdd} 36780.830p 0 36874.996p
+ 0 36884.996p {vdd} 36979.163p {vdd} 36989.163p 0 37083.330p 0 37093.330p {vdd} 37187.496p {vdd} 37197.496p
+ 0 37291.663p 0 37301.663p {vdd} 37395.830p {vdd} 37405.830p 0 37499.996p 0 37509.996p {vdd} 37604.163p
+ {vdd} 37614.163p 0 37708.330p 0 37718.330p {vdd} 37812.496p {vdd} 37822.496p 0 37916.663p 0 37926.663p
+ {vdd} 38020.830p {vdd} 38030.830p 0 38124.996p 0 38134.996p {vdd} 38229.163p {vdd} 38239.163p 0 38333.329p
+ 0 38343.329p {vdd} 38434.371p {vdd} 38444.371p 0 38541.663p 0 38551.663p {vdd} 38642.704p {vdd} 38652.704p
+ 0 38749.996p 0 38759.996p {vdd} 38851.038p {vdd} 38861.038p 0 38958.329p 0 38968.329p {vdd} 39059.371p
+ {vdd} 39069.371p 0 39166.663p 0 39176.663p {vdd} 39267.704p {vdd} 39277.704p 0 39374.996p 0 39384.996p
+ {vdd} 39476.038p {vdd} 39486.038p 0 39583.329p 0 39593.329p {vdd} 39684.371p {vdd} 39694.371p 0 39791.663p
+ 0 39801.663p {vdd} 39892.704p {vdd} 39902.704p 0 39999.996p 0 40009.996p {vdd} 40101.038p {vdd} 40111.038p
+ 0 40208.329p 0 40218.329p {vdd} 40309.371p {vdd} 40319.371p 0 40416.663p 0 40426.663p {vdd} 40517.704p
+ {vdd} 40527.704p 0 40624.996p 0 40634.996p {vdd} 40726.038p {vdd} 40736.038p 0 40833.329p 0 40843.329p
+ {vdd} 40934.371p {vdd} 40944.371p 0 41041.663p 0 41051.663p {vdd} 41142.704p {vdd} 41152.704p 0 41249.996p
+ 0 41259.996p {vdd} 41351.038p {vdd} 41361.038p 0 41458.329p 0 41468.329p {vdd} 41559.371p {vdd} 41569.371p
+ 0 41666.662p 0 41676.662p {vdd} 41767.704p {vdd} 41777.704p 0 41874.996p 0 41884.996p {vdd} 41976.037p
+ {vdd} 41986.037p 0 42083.329p 0 42093.329p {vdd} 42184.371p {vdd} 42194.371p 0 42291.662p 0 42301.662p
+ {vdd} 42392.704p {vdd} 42402.704p 0 42499.996p 0 42509.996p {vdd} 42601.037p {vdd} 42611.037p 0 42708.329p
+ 0 42718.329p {vdd} 42809.371p {vdd} 42819.371p 0 42916.662p 0 42926.662p {vdd} 43017.704p {vdd} 43027.704p
+ 0 43124.996p 0 43134.996p {vdd} 43226.037p {vdd} 43236.037p 0 43333.329p 0 43343.329p {vdd} 43434.371p
+ {vdd} 43444.371p 0 43541.662p 0 43551.662p {vdd} 43642.704p {vdd} 43652.704p 0 43749.996p 0 43759.996p
+ {vdd} 43851.037p {vdd} 43861.037p 0 43958.329p 0 43968.329p {vdd} 44059.371p {vdd} 44069.371p 0 44166.662p
+ 0 44176.662p {vdd} 44267.704p {vdd} 44277.704p 0 44374.996p 0 44384.996p {vdd} 44476.037p {vdd} 44486.037p
+ 0 44583.329p 0 44593.329p {vdd} 44684.371p {vdd} 44694.371p 0 44791.662p 0 44801.662p {vdd} 44892.704p
+ {vdd} 44902.704p 0 44999.995p 0 45009.995p {vdd} 45101.037p {vdd} 45111.037p 0 45208.329p 0 45218.329p
+ {vdd} 45309.370p {vdd} 45319.370p 0 45416.662p 0 45426.662p {vdd} 45517.704p {vdd} 45527.704p 0 45624.995p
+ 0 45634.995p {vdd} 45726.037p {vdd} 45736.037p 0 45833.329p 0 45843.329p {vdd} 45934.370p {vdd} 45944.370p
+ 0 46041.662p 0 46051.662p {vdd} 46142.704p {vdd} 46152.704p 0 46249.995p 0 46259.995p {vdd} 46351.037p
+ {vdd} 46361.037p 0 46458.329p 0 46468.329p {vdd} 46559.370p {vdd} 46569.370p 0 46666.662p 0 46676.662p
+ {vdd} 46767.704p {vdd} 46777.704p 0 46874.995p 0 46884.995p {vdd} 46976.037p {vdd} 46986.037p 0 47083.329p
+ 0 47093.329p {vdd} 47184.370p {vdd} 47194.370p 0 47291.662p 0 47301.662p {vdd} 47392.704p {vdd} 47402.704p
+ 0 47499.995p 0 47509.995p {vdd} 47601.037p {vdd} 47611.037p 0 47708.329p 0 47718.329p {vdd} 47809.370p
+ {vdd} 47819.370p 0 47916.662p 0 47926.662p {vdd} 48017.704p {vdd} 48027.704p 0 48124.995p 0 48134.995p
+ {vdd} 48226.037p {vdd} 48236.037p 0 48333.328p 0 48343.328p {vdd} 48434.370p {vdd} 48444.370p 0 48541.662p
+ 0 48551.662p {vdd} 48642.703p {vdd} 48652.703p 0 48749.995p 0 48759.995p {vdd} 48851.037p {vdd} 48861.037p
+ 0 48958.328p 0 48968.328p {vdd} 49059.370p {vdd} 49069.370p 0 49166.662p 0 49176.662p {vdd} 49267.703p
+ {vdd} 49277.703p 0 49374.995p 0 49384.995p {vdd} 49476.037p {vdd} 49486.037p 0 49583.328p 0 49593.328p
+ {vdd} 49684.370p {vdd} 49694.370p 0 49791.662p 0 49801.662p {vdd} 49892.703p {vdd} 49902.703p 0 49999.995p
+ 0 50009.995p {vdd} 50101.037p {vdd} 50111.037p 0 50208.328p 0 50218.328p {vdd} 50309.370p {vdd} 50319.370p
+ 0 50416.662p 0 50426.662p {vdd} 50517.703p {vdd} 50527.703p 0 50624.995p 0 50634.995p {vdd} 50726.037p
+ {vdd} 50736.037p 0 50833.328p 0 50843.328p {vdd} 50934.370p {vdd} 50944.370p 0 51041.662p 0 51051.662p
+ {vdd} 51142.703p {vdd} 51152.703p 0 51249.995p 0 51259.995p {vdd} 51351.037p {vdd} 51361.037p 0 51458.328p
+ 0 51468.328p {vdd} 51559.370p {vdd} 51569.370p 0 51666.661p 0 51676.661p {vdd} 51767.703p {vdd} 51777.703p
+ 0 51874.995p 0 51884.995p {vdd} 51976.036p {vdd} 51986.036p 0 52083.328p 0 52093.328p {vdd} 52184.370p
+ {vdd} 52194.370p 0 52291.661p 0 52301.661p {vdd} 52392.703p {vdd} 52402.703p 0 52499.995p 0 52509.995p
+ {vdd} 52601.036p {vdd} 52611.036p 0 52708.328p 0 52718.328p {vdd} 52809.370p {vdd} 52819.370p 0 52916.661p
+ 0 52926.661p {vdd} 53017.703p {vdd} 53027.703p 0 53124.995p 0 53134.995p {vdd} 53226.036p {vdd} 53236.036p
+ 0 53333.328p 0 53343.328p {vdd} 53434.370p {vdd} 53444.370p 0 53541.661p 0 53551.661p {vdd} 53642.703p
+ {vdd} 53652.703p 0 53749.995p 0 53759.995p {vdd} 53851.036p {vdd} 53861.036p 0 53958.328p 0 53968.328p
+ {vdd} 54059.370p {vdd} 54069.370p 0 54166.661p 0 54176.661p {vdd} 54267.703p {vdd} 54277.703p 0 54374.995p
+ 0 54384.995p {vdd} 54476.036p {vdd} 54486.036p 0 54583.328p 0 54593.328p {vdd} 54684.370p {vdd} 54694.370p
+ 0 54791.661p 0 54801.661p {vdd} 54892.703p {vdd} 54902.703p 0 54999.994p 0 55009.994p {vdd} 55101.036p
+ {vdd} 55111.036p 0 55208.328p 0 55218.328p {vdd} 55309.369p {vdd} 55319.369p 0 55416.661p 0 55426.661p
+ {vdd} 55517.703p {vdd} 55527.703p 0 55624.994p 0 55634.994p {vdd} 55726.036p {vdd} 55736.036p 0 55833.328p
+ 0 55843.328p {vdd} 55934.369p {vdd} 55944.369p 0 56041.661p 0 56051.661p {vdd} 56142.703p {vdd} 56152.703p
+ 0 56249.994p 0 56259.994p {vdd} 56351.036p {vdd} 56361.036p 0 56458.328p 0 56468.328p {vdd} 56559.369p
+ {vdd} 56569.369p 0 56666.661p 0 56676.661p {vdd} 56767.703p {vdd} 56777.703p 0 56874.994p 0 56884.994p
+ {vdd} 56976.036p {vdd} 56986.036p 0 57083.328p 0 57093.328p {vdd} 57184.369p {vdd} 57194.369p 0 57291.661p
+ 0 57301.661p {vdd} 57392.703p {vdd} 57402.703p 0 57499.994p 0 57509.994p {vdd} 57601.036p {vdd} 57611.036p
+ 0 57708.328p 0 57718.328p {vdd} 57809.369p {vdd} 57819.369p 0 57916.661p 0 57926.661p {vdd} 58017.703p
+ {vdd} 58027.703p 0 58124.994p 0 58134.994p {vdd} 58226.036p {vdd} 58236.036p 0 58333.327p 0 58343.327p
+ {vdd} 58432.286p {vdd} 58442.286p 0 58541.661p 0 58551.661p {vdd} 58640.619p {vdd} 58650.619p 0 58749.994p
+ 0 58759.994p {vdd} 58848.952p {vdd} 58858.952p 0 58958.327p 0 58968.327p {vdd} 59057.286p {vdd} 59067.286p
+ 0 59166.661p 0 59176.661p {vdd} 59265.619p {vdd} 59275.619p 0 59374.994p 0 59384.994p {vdd} 59473.952p
+ {vdd} 59483.952p 0 59583.327p 0 59593.327p {vdd} 59682.286p {vdd} 59692.286p 0 59791.661p 0 59801.661p
+ {vdd} 59890.619p {vdd} 59900.619p 0 59999.994p 0 60009.994p {vdd} 60098.952p {vdd} 60108.952p 0 60208.327p
+ 0 60218.327p {vdd} 60307.286p {vdd} 60317.286p 0 60416.661p 0 60426.661p {vdd} 60515.619p {vdd} 60525.619p
+ 0 60624.994p 0 60634.994p {vdd} 60723.952p {vdd} 60733.952p 0 60833.327p 0 60843.327p {vdd} 60932.286p
+ {vdd} 60942.286p 0 61041.661p 0 61051.661p {vdd} 61140.619p {vdd} 61150.619p 0 61249.994p 0 61259.994p
+ {vdd} 61348.952p {vdd} 61358.952p 0 61458.327p 0 61468.327p {vdd} 61557.286p {vdd} 61567.286p 0 61666.660p
+ 0 61676.660p {vdd} 61765.619p {vdd} 61775.619p 0 61874.994p 0 61884.994p {vdd} 61973.952p {vdd} 61983.952p
+ 0 62083.327p 0 62093.327p {vdd} 62182.285p {vdd} 62192.285p 0 62291.660p 0 62301.660p {vdd} 62390.619p
+ {vdd} 62400.619p 0 62499.994p 0 62509.994p {vdd} 62598.952p {vdd} 62608.952p 0 62708.327p 0 62718.327p
+ {vdd} 62807.285p {vdd} 62817.285p 0 62916.660p 0 62926.660p {vdd} 63015.619p {vdd} 63025.619p 0 63124.994p
+ 0 63134.994p {vdd} 63223.952p {vdd} 63233.952p 0 63333.327p 0 63343.327p {vdd} 63432.285p {vdd} 63442.285p
+ 0 63541.660p 0 63551.660p {vdd} 63640.619p {vdd} 63650.619p 0 63749.994p 0 63759.994p {vdd} 63848.952p
+ {vdd} 63858.952p 0 63958.327p 0 63968.327p {vdd} 64057.285p {vdd} 64067.285p 0 64166.660p 0 64176.660p
+ {vdd} 64265.619p {vdd} 64275.619p 0 64374.994p 0 64384.994p {vdd} 64473.952p {vdd} 64483.952p 0 64583.327p
+ 0 64593.327p {vdd} 64682.285p {vdd} 64692.285p 0 64791.660p 0 64801.660p {vdd} 64890.619p {vdd} 64900.619p
+ 0 64999.993p 0 65009.993p {vdd} 65098.952p {vdd} 65108.952p 0 65208.327p 0 65218.327p {vdd} 65307.285p
+ {vdd} 65317.285p 0 65416.660p 0 65426.660p {vdd} 65515.618p {vdd} 65525.618p 0 65624.993p 0 65634.993p
+ {vdd} 65723.952p {vdd} 65733.952p 0 65833.327p 0 65843.327p {vdd} 65932.285p {vdd} 65942.285p 0 66041.660p
+ 0 66051.660p {vdd} 66140.618p {vdd} 66150.618p 0 66249.993p 0 66259.993p {vdd} 66348.952p {vdd} 66358.952p
+ 0 66458.327p 0 66468.327p {vdd} 66557.285p {vdd} 66567.285p 0 66666.660p 0 66676.660p {vdd} 66765.618p
+ {vdd} 66775.618p 0 66874.993p 0 66884.993p {vdd} 66973.952p {vdd} 66983.952p 0 67083.327p 0 67093.327p
+ {vdd} 67182.285p {vdd} 67192.285p 0 67291.660p 0 67301.660p {vdd} 67390.618p {vdd} 67400.618p 0 67499.993p
+ 0 67509.993p {vdd} 67598.952p {vdd} 67608.952p 0 67708.327p 0 67718.327p {vdd} 67807.285p {vdd} 67817.285p
+ 0 67916.660p 0 67926.660p {vdd} 68015.618p {vdd} 68025.618p 0 68124.993p 0 68134.993p {vdd} 68223.952p
+ {vdd} 68233.952p 0 68333.326p 0 68343.326p {vdd} 68432.285p {vdd} 68442.285p 0 68541.660p 0 68551.660p
+ {vdd} 68640.618p {vdd} 68650.618p 0 68749.993p 0 68759.993p {vdd} 68848.951p {vdd} 68858.951p 0 68958.326p
+ 0 68968.326p {vdd} 69057.285p {vdd} 69067.285p 0 69166.660p 0 69176.660p {vdd} 69265.618p {vdd} 69275.618p
+ 0 69374.993p 0 69384.993p {vdd} 69473.951p {vdd} 69483.951p 0 69583.326p 0 69593.326p {vdd} 69682.285p
+ {vdd} 69692.285p 0 69791.660p 0 69801.660p {vdd} 69890.618p {vdd} 69900.618p 0 69999.993p 0 70009.993p
+ {vdd} 70098.951p {vdd} 70108.951p 0 70208.326p 0 70218.326p {vdd} 70307.285p {vdd} 70317.285p 0 70416.660p
+ 0 70426.660p {vdd} 70515.618p {vdd} 70525.618p 0 70624.993p 0 70634.993p {vdd} 70723.951p {vdd} 70733.951p
+ 0 70833.326p 0 70843.326p {vdd} 70932.285p {vdd} 70942.285p 0 71041.660p 0 71051.660p {vdd} 71140.618p
+ {vdd} 71150.618p 0 71249.993p 0 71259.993p {vdd} 71348.951p {vdd} 71358.951p 0 71458.326p 0 71468.326p
+ {vdd} 71557.285p {vdd} 71567.285p 0 71666.659p 0 71676.659p {vdd} 71765.618p {vdd} 71775.618p 0 71874.993p
+ 0 71884.993p {vdd} 71973.951p {vdd} 71983.951p 0 72083.326p 0 72093.326p {vdd} 72182.284p {vdd} 72192.284p
+ 0 72291.659p 0 72301.659p {vdd} 72390.618p {vdd} 72400.618p 0 72499.993p 0 72509.993p {vdd} 72598.951p
+ {vdd} 72608.951p 0 72708.326p 0 72718.326p {vdd} 72807.284p {vdd} 72817.284p 0 72916.659p 0 72926.659p
+ {vdd} 73015.618p {vdd} 73025.618p 0 73124.993p 0 73134.993p {vdd} 73223.951p {vdd} 73233.951p 0 73333.326p
+ 0 73343.326p {vdd} 73432.284p {vdd} 73442.284p 0 73541.659p 0 73551.659p {vdd} 73640.618p {vdd} 73650.618p
+ 0 73749.993p 0 73759.993p {vdd} 73848.951p {vdd} 73858.951p 0 73958.326p 0 73968.326p {vdd} 74057.284p
+ {vdd} 74067.284p 0 74166.659p 0 74176.659p {vdd} 74265.618p {vdd} 74275.618p 0 74374.993p 0 74384.993p
+ {vdd} 74473.951p {vdd} 74483.951p 0 74583.326p 0 74593.326p {vdd} 74682.284p {vdd} 74692.284p 0 74791.659p
+ 0 74801.659p {vdd} 74890.618p {vdd} 74900.618p 0 74999.993p 0 75009.993p {vdd} 75098.951p {vdd} 75108.951p
+ 0 75208.326p 0 75218.326p {vdd} 75307.284p {vdd} 75317.284p 0 75416.659p 0 75426.659p {vdd} 75515.617p
+ {vdd} 75525.617p 0 75624.992p 0 75634.992p {vdd} 75723.951p {vdd} 75733.951p 0 75833.326p 0 75843.326p
+ {vdd} 75932.284p {vdd} 75942.284p 0 76041.659p 0 76051.659p {vdd} 76140.617p {vdd} 76150.617p 0 76249.992p
+ 0 76259.992p {vdd} 76348.951p {vdd} 76358.951p 0 76458.326p 0 76468.326p {vdd} 76557.284p {vdd} 76567.284p
+ 0 76666.659p 0 76676.659p {vdd} 76765.617p {vdd} 76775.617p 0 76874.992p 0 76884.992p {vdd} 76973.951p
+ {vdd} 76983.951p 0 77083.326p 0 77093.326p {vdd} 77182.284p {vdd} 77192.284p 0 77291.659p 0 77301.659p
+ {vdd} 77390.617p {vdd} 77400.617p 0 77499.992p 0 77509.992p {vdd} 77598.951p {vdd} 77608.951p 0 77708.326p
+ 0 77718.326p {vdd} 77807.284p {vdd} 77817.284p 0 77916.659p 0 77926.659p {vdd} 78015.617p {vdd} 78025.617p
+ 0 78124.992p 0 78134.992p {vdd} 78223.951p {vdd} 78233.951p 0 78333.326p 0 78343.326p {vdd} 78429.159p
+ {vdd} 78439.159p 0 78541.659p 0 78551.659p {vdd} 78637.492p {vdd} 78647.492p 0 78749.992p 0 78759.992p
+ {vdd} 78845.825p {vdd} 78855.825p 0 78958.325p 0 78968.325p {vdd} 79054.159p {vdd} 79064.159p 0 79166.659p
+ 0 79176.659p {vdd} 79262.492p {vdd} 79272.492p 0 79374.992p 0 79384.992p {vdd} 79470.825p {vdd} 79480.825p
+ 0 79583.325p 0 79593.325p {vdd} 79679.159p {vdd} 79689.159p 0 79791.659p 0 79801.659p {vdd} 79887.492p
+ {vdd} 79897.492p 0 79999.992p 0 80009.992p {vdd} 80095.825p {vdd} 80105.825p 0 80208.325p 0 80218.325p
+ {vdd} 80304.159p {vdd} 80314.159p 0 80416.659p 0 80426.659p {vdd} 80512.492p {vdd} 80522.492p 0 80624.992p
+ 0 80634.992p {vdd} 80720.825p {vdd} 80730.825p 0 80833.325p 0 80843.325p {vdd} 80929.159p {vdd} 80939.159p
+ 0 81041.659p 0 81051.659p {vdd} 81137.492p {vdd} 81147.492p 0 81249.992p 0 81259.992p {vdd} 81345.825p
+ {vdd} 81355.825p 0 81458.325p 0 81468.325p {vdd} 81554.159p {vdd} 81564.159p 0 81666.659p 0 81676.659p
+ {vdd} 81762.492p {vdd} 81772.492p 0 81874.992p 0 81884.992p {vdd} 81970.825p {vdd} 81980.825p 0 82083.325p
+ 0 82093.325p {vdd} 82179.158p {vdd} 82189.158p 0 82291.658p 0 82301.658p {vdd} 82387.492p {vdd} 82397.492p
+ 0 82499.992p 0 82509.992p {vdd} 82595.825p {vdd} 82605.825p 0 82708.325p 0 82718.325p {vdd} 82804.158p
+ {vdd} 82814.158p 0 82916.658p 0 82926.658p {vdd} 83012.492p {vdd} 83022.492p 0 83124.992p 0 83134.992p
+ {vdd} 83220.825p {vdd} 83230.825p 0 83333.325p 0 83343.325p {vdd} 83429.158p {vdd} 83439.158p 0 83541.658p
+ 0 83551.658p {vdd} 83637.492p {vdd} 83647.492p 0 83749.992p 0 83759.992p {vdd} 83845.825p {vdd} 83855.825p
+ 0 83958.325p 0 83968.325p {vdd} 84054.158p {vdd} 84064.158p 0 84166.658p 0 84176.658p {vdd} 84262.492p
+ {vdd} 84272.492p 0 84374.992p 0 84384.992p {vdd} 84470.825p {vdd} 84480.825p 0 84583.325p 0 84593.325p
+ {vdd} 84679.158p {vdd} 84689.158p 0 84791.658p 0 84801.658p {vdd} 84887.492p {vdd} 84897.492p 0 84999.992p
+ 0 85009.992p {vdd} 85095.825p {vdd} 85105.825p 0 85208.325p 0 85218.325p {vdd} 85304.158p {vdd} 85314.158p
+ 0 85416.658p 0 85426.658p {vdd} 85512.491p {vdd} 85522.491p 0 85624.991p 0 85634.991p {vdd} 85720.825p
+ {vdd} 85730.825p 0 85833.325p 0 85843.325p {vdd} 85929.158p {vdd} 85939.158p 0 86041.658p 0 86051.658p
+ {vdd} 86137.491p {vdd} 86147.491p 0 86249.991p 0 86259.991p {vdd} 86345.825p {vdd} 86355.825p 0 86458.325p
+ 0 86468.325p {vdd} 86554.158p {vdd} 86564.158p 0 86666.658p 0 86676.658p {vdd} 86762.491p {vdd} 86772.491p
+ 0 86874.991p 0 86884.991p {vdd} 86970.825p {vdd} 86980.825p 0 87083.325p 0 87093.325p {vdd} 87179.158p
+ {vdd} 87189.158p 0 87291.658p 0 87301.658p {vdd} 87387.491p {vdd} 87397.491p 0 87499.991p 0 87509.991p
+ {vdd} 87595.825p {vdd} 87605.825p 0 87708.325p 0 87718.325p {vdd} 87804.158p {vdd} 87814.158p 0 87916.658p
+ 0 87926.658p {vdd} 88012.491p {vdd} 88022.491p 0 88124.991p 0 88134.991p {vdd} 88220.825p {vdd} 88230.825p
+ 0 88333.325p 0 88343.325p {vdd} 88429.158p {vdd} 88439.158p 0 88541.658p 0 88551.658p {vdd} 88637.491p
+ {vdd} 88647.491p 0 88749.991p 0 88759.991p {vdd} 88845.824p {vdd} 88855.824p 0 88958.324p 0 88968.324p
+ {vdd} 89054.158p {vdd} 89064.158p 0 89166.658p 0 89176.658p {vdd} 89262.491p {vdd} 89272.491p 0 89374.991p
+ 0 89384.991p {vdd} 89470.824p {vdd} 89480.824p 0 89583.324p 0 89593.324p {vdd} 89679.158p {vdd} 89689.158p
+ 0 89791.658p 0 89801.658p {vdd} 89887.491p {vdd} 89897.491p 0 89999.991p 0 90009.991p {vdd} 90095.824p
+ {vdd} 90105.824p 0 90208.324p 0 90218.324p {vdd} 90304.158p {vdd} 90314.158p 0 90416.658p 0 90426.658p
+ {vdd} 90512.491p {vdd} 90522.491p 0 90624.991p 0 90634.991p {vdd} 90720.824p {vdd} 90730.824p 0 90833.324p
+ 0 90843.324p {vdd} 90929.158p {vdd} 90939.158p 0 91041.658p 0 91051.658p {vdd} 91137.491p {vdd} 91147.491p
+ 0 91249.991p 0 91259.991p {vdd} 91345.824p {vdd} 91355.824p 0 91458.324p 0 91468.324p {vdd} 91554.158p
+ {vdd} 91564.158p 0 91666.658p 0 91676.658p {vdd} 91762.491p {vdd} 91772.491p 0 91874.991p 0 91884.991p
+ {vdd} 91970.824p {vdd} 91980.824p 0 92083.324p 0 92093.324p {vdd} 92179.157p {vdd} 92189.157p 0 92291.657p
+ 0 92301.657p {vdd} 92387.491p {vdd} 92397.491p 0 92499.991p 0 92509.991p {vdd} 92595.824p {vdd} 92605.824p
+ 0 92708.324p 0 92718.324p {vdd} 92804.157p {vdd} 92814.157p 0 92916.657p 0 92926.657p {vdd} 93012.491p
+ {vdd} 93022.491p 0 93124.991p 0 93134.991p {vdd} 93220.824p {vdd} 93230.824p 0 93333.324p 0 93343.324p
+ {vdd} 93429.157p {vdd} 93439.157p 0 93541.657p 0 93551.657p {vdd} 93637.491p {vdd} 93647.491p 0 93749.991p
+ 0 93759.991p {vdd} 93845.824p {vdd} 93855.824p 0 93958.324p 0 93968.324p {vdd} 94054.157p {vdd} 94064.157p
+ 0 94166.657p 0 94176.657p {vdd} 94262.491p {vdd} 94272.491p 0 94374.991p 0 94384.991p {vdd} 94470.824p
+ {vdd} 94480.824p 0 94583.324p 0 94593.324p {vdd} 94679.157p {vdd} 94689.157p 0 94791.657p 0 94801.657p
+ {vdd} 94887.491p {vdd} 94897.491p 0 94999.991p 0 95009.991p {vdd} 95095.824p {vdd} 95105.824p 0 95208.324p
+ 0 95218.324p {vdd} 95304.157p {vdd} 95314.157p 0 95416.657p 0 95426.657p {vdd} 95512.490p {vdd} 95522.490p
+ 0 95624.990p 0 95634.990p {vdd} 95720.824p {vdd} 95730.824p 0 95833.324p 0 95843.324p {vdd} 95929.157p
+ {vdd} 95939.157p 0 96041.657p 0 96051.657p {vdd} 96137.490p {vdd} 96147.490p 0 96249.990p 0 96259.990p
+ {vdd} 96345.824p {vdd} 96355.824p 0 96458.324p 0 96468.324p {vdd} 96554.157p {vdd} 96564.157p 0 96666.657p
+ 0 96676.657p {vdd} 96762.490p {vdd} 96772.490p 0 96874.990p 0 96884.990p {vdd} 96970.824p {vdd} 96980.824p
+ 0 97083.324p 0 97093.324p {vdd} 97179.157p {vdd} 97189.157p 0 97291.657p 0 97301.657p {vdd} 97387.490p
+ {vdd} 97397.490p 0 97499.990p 0 97509.990p {vdd} 97595.824p {vdd} 97605.824p 0 97708.324p 0 97718.324p
+ {vdd} 97804.157p {vdd} 97814.157p 0 97916.657p 0 97926.657p {vdd} 98012.490p {vdd} 98022.490p 0 98124.990p
+ 0 98134.990p {vdd} 98220.824p {vdd} 98230.824p 0 98333.324p 0 98343.324p {vdd} 98433.740p {vdd} 98443.740p
+ 0 98541.657p 0 98551.657p {vdd} 98642.073p {vdd} 98652.073p 0 98749.990p 0 98759.990p {vdd} 98850.407p
+ {vdd} 98860.407p 0 98958.323p 0 98968.323p {vdd} 99058.740p {vdd} 99068.740p 0 99166.657p 0 99176.657p
+ {vdd} 99267.073p {vdd} 99277.073p 0 99374.990p 0 99384.990p {vdd} 99475.407p {vdd} 99485.407p 0 99583.323p
+ 0 99593.323p {vdd} 99683.740p {vdd} 99693.740p 0 99791.657p 0 99801.657p {vdd} 99892.073p {vdd} 99902.073p
+ 0 99999.990p 0 100009.990p {vdd} 100100.407p {vdd} 100110.407p 0 100208.323p 0 100218.323p {vdd} 100308.740p
+ {vdd} 100318.740p 0 100416.657p 0 100426.657p {vdd} 100517.073p {vdd} 100527.073p 0 100624.990p 0 100634.990p
+ {vdd} 100725.407p {vdd} 100735.407p 0 100833.323p 0 100843.323p {vdd} 100933.740p {vdd} 100943.740p
+ 0 101041.657p 0 101051.657p {vdd} 101142.073p {vdd} 101152.073p 0 101249.990p 0 101259.990p {vdd} 101350.407p
+ {vdd} 101360.407p 0 101458.323p 0 101468.323p {vdd} 101558.740p {vdd} 101568.740p 0 101666.657p 0 101676.657p
+ {vdd} 101767.073p {vdd} 101777.073p 0 101874.990p 0 101884.990p {vdd} 101975.406p {vdd} 101985.406p
+ 0 102083.323p 0 102093.323p {vdd} 102183.740p {vdd} 102193.740p 0 102291.656p 0 102301.656p {vdd} 102392.073p
+ {vdd} 102402.073p 0 102499.990p 0 102509.990p {vdd} 102600.406p {vdd} 102610.406p 0 102708.323p 0 102718.323p
+ {vdd} 102808.740p {vdd} 102818.740p 0 102916.656p 0 102926.656p {vdd} 103017.073p {vdd} 103027.073p
+ 0 103124.990p 0 103134.990p {vdd} 103225.406p {vdd} 103235.406p 0 103333.323p 0 103343.323p {vdd} 103433.740p
+ {vdd} 103443.740p 0 103541.656p 0 103551.656p {vdd} 103642.073p {vdd} 103652.073p 0 103749.990p 0 103759.990p
+ {vdd} 103850.406p {vdd} 103860.406p 0 103958.323p 0 103968.323p {vdd} 104058.740p {vdd} 104068.740p
+ 0 104166.656p 0 104176.656p {vdd} 104267.073p {vdd} 104277.073p 0 104374.990p 0 104384.990p {vdd} 104475.406p
+ {vdd} 104485.406p 0 104583.323p 0 104593.323p {vdd} 104683.740p {vdd} 104693.740p 0 104791.656p 0 104801.656p
+ {vdd} 104892.073p {vdd} 104902.073p 0 104999.990p 0 105009.990p {vdd} 105100.406p {vdd} 105110.406p
+ 0 105208.323p 0 105218.323p {vdd} 105308.739p {vdd} 105318.739p 0 105416.656p 0 105426.656p {vdd} 105517.073p
+ {vdd} 105527.073p 0 105624.989p 0 105634.989p {vdd} 105725.406p {vdd} 105735.406p 0 105833.323p 0 105843.323p
+ {vdd} 105933.739p {vdd} 105943.739p 0 106041.656p 0 106051.656p {vdd} 106142.073p {vdd} 106152.073p
+ 0 106249.989p 0 106259.989p {vdd} 106350.406p {vdd} 106360.406p 0 106458.323p 0 106468.323p {vdd} 106558.739p
+ {vdd} 106568.739p 0 106666.656p 0 106676.656p {vdd} 106767.073p {vdd} 106777.073p 0 106874.989p 0 106884.989p
+ {vdd} 106975.406p {vdd} 106985.406p 0 107083.323p 0 107093.323p {vdd} 107183.739p {vdd} 107193.739p
+ 0 107291.656p 0 107301.656p {vdd} 107392.073p {vdd} 107402.073p 0 107499.989p 0 107509.989p {vdd} 107600.406p
+ {vdd} 107610.406p 0 107708.323p 0 107718.323p {vdd} 107808.739p {vdd} 107818.739p 0 107916.656p 0 107926.656p
+ {vdd} 108017.073p {vdd} 108027.073p 0 108124.989p 0 108134.989p {vdd} 108225.406p {vdd} 108235.406p
+ 0 108333.323p 0 108343.323p {vdd} 108433.739p {vdd} 108443.739p 0 108541.656p 0 108551.656p {vdd} 108642.072p
+ {vdd} 108652.072p 0 108749.989p 0 108759.989p {vdd} 108850.406p {vdd} 108860.406p 0 108958.322p 0 108968.322p
+ {vdd} 109058.739p {vdd} 109068.739p 0 109166.656p 0 109176.656p {vdd} 109267.072p {vdd} 109277.072p
+ 0 109374.989p 0 109384.989p {vdd} 109475.406p {vdd} 109485.406p 0 109583.322p 0 109593.322p {vdd} 109683.739p
+ {vdd} 109693.739p 0 109791.656p 0 109801.656p {vdd} 109892.072p {vdd} 109902.072p 0 109999.989p 0 110009.989p
+ {vdd} 110100.406p {vdd} 110110.406p 0 110208.322p 0 110218.322p {vdd} 110308.739p {vdd} 110318.739p
+ 0 110416.656p 0 110426.656p {vdd} 110517.072p {vdd} 110527.072p 0 110624.989p 0 110634.989p {vdd} 110725.406p
+ {vdd} 110735.406p 0 110833.322p 0 110843.322p {vdd} 110933.739p {vdd} 110943.739p 0 111041.656p 0 111051.656p
+ {vdd} 111142.072p {vdd} 111152.072p 0 111249.989p 0 111259.989p {vdd} 111350.406p {vdd} 111360.406p
+ 0 111458.322p 0 111468.322p {vdd} 111558.739p {vdd} 111568.739p 0 111666.656p 0 111676.656p {vdd} 111767.072p
+ {vdd} 111777.072p 0 111874.989p 0 111884.989p {vdd} 111975.405p {vdd} 111985.405p 0 112083.322p 0 112093.322p
+ {vdd} 112183.739p {vdd} 112193.739p 0 112291.655p 0 112301.655p {vdd} 112392.072p {vdd} 112402.072p
+ 0 112499.989p 0 112509.989p {vdd} 112600.405p {vdd} 112610.405p 0 112708.322p 0 112718.322p {vdd} 112808.739p
+ {vdd} 112818.739p 0 112916.655p 0 112926.655p {vdd} 113017.072p {vdd} 113027.072p 0 113124.989p 0 113134.989p
+ {vdd} 113225.405p {vdd} 113235.405p 0 113333.322p 0 113343.322p {vdd} 113433.739p {vdd} 113443.739p
+ 0 113541.655p 0 113551.655p {vdd} 113642.072p {vdd} 113652.072p 0 113749.989p 0 113759.989p {vdd} 113850.405p
+ {vdd} 113860.405p 0 113958.322p 0 113968.322p {vdd} 114058.739p {vdd} 114068.739p 0 114166.655p 0 114176.655p
+ {vdd} 114267.072p {vdd} 114277.072p 0 114374.989p 0 114384.989p {vdd} 114475.405p {vdd} 114485.405p
+ 0 114583.322p 0 114593.322p {vdd} 114683.739p {vdd} 114693.739p 0 114791.655p 0 114801.655p {vdd} 114892.072p
+ {vdd} 114902.072p 0 114999.989p 0 115009.989p {vdd} 115100.405p {vdd} 115110.405p 0 115208.322p 0 115218.322p
+ {vdd} 115308.738p {vdd} 115318.738p 0 115416.655p 0 115426.655p {vdd} 115517.072p {vdd} 115527.072p
+ 0 115624.988p 0 115634.988p {vdd} 115725.405p {vdd} 115735.405p 0 115833.322p 0 115843.322p {vdd} 115933.738p
+ {vdd} 115943.738p 0 116041.655p 0 116051.655p {vdd} 116142.072p {vdd} 116152.072p 0 116249.988p 0 116259.988p
+ {vdd} 116350.405p {vdd} 116360.405p 0 116458.322p 0 116468.322p {vdd} 116558.738p {vdd} 116568.738p
+ 0 116666.655p 0 116676.655p {vdd} 116767.072p {vdd} 116777.072p 0 116874.988p 0 116884.988p {vdd} 116975.405p
+ {vdd} 116985.405p 0 117083.322p 0 117093.322p {vdd} 117183.738p {vdd} 117193.738p 0 117291.655p 0 117301.655p
+ {vdd} 117392.072p {vdd} 117402.072p 0 117499.988p 0 117509.988p {vdd} 117600.405p {vdd} 117610.405p
+ 0 117708.322p 0 117718.322p {vdd} 117808.738p {vdd} 117818.738p 0 117916.655p 0 117926.655p {vdd} 118017.072p
+ {vdd} 118027.072p 0 118124.988p 0 118134.988p {vdd} 118225.405p {vdd} 118235.405p 0 118333.322p 0 118343.322p
+ {vdd} 118432.905p {vdd} 118442.905p 0 118541.655p 0 118551.655p {vdd} 118641.238p {vdd} 118651.238p
+ 0 118749.988p 0 118759.988p {vdd} 118849.571p {vdd} 118859.571p 0 118958.321p 0 118968.321p {vdd} 119057.905p
+ {vdd} 119067.905p 0 119166.655p 0 119176.655p {vdd} 119266.238p {vdd} 119276.238p 0 119374.988p 0 119384.988p
+ {vdd} 119474.571p {vdd} 119484.571p 0 119583.321p 0 119593.321p {vdd} 119682.905p {vdd} 119692.905p
+ 0 119791.655p 0 119801.655p {vdd} 119891.238p {vdd} 119901.238p 0 119999.988p 0 120009.988p {vdd} 120099.571p
+ {vdd} 120109.571p 0 120208.321p 0 120218.321p {vdd} 120307.905p {vdd} 120317.905p 0 120416.655p 0 120426.655p
+ {vdd} 120516.238p {vdd} 120526.238p 0 120624.988p 0 120634.988p {vdd} 120724.571p {vdd} 120734.571p
+ 0 120833.321p 0 120843.321p {vdd} 120932.905p {vdd} 120942.905p 0 121041.655p 0 121051.655p {vdd} 121141.238p
+ {vdd} 121151.238p 0 121249.988p 0 121259.988p {vdd} 121349.571p {vdd} 121359.571p 0 121458.321p 0 121468.321p
+ {vdd} 121557.905p {vdd} 121567.905p 0 121666.655p 0 121676.655p {vdd} 121766.238p {vdd} 121776.238p
+ 0 121874.988p 0 121884.988p {vdd} 121974.571p {vdd} 121984.571p 0 122083.321p 0 122093.321p {vdd} 122182.904p
+ {vdd} 122192.904p 0 122291.654p 0 122301.654p {vdd} 122391.238p {vdd} 122401.238p 0 122499.988p 0 122509.988p
+ {vdd} 122599.571p {vdd} 122609.571p 0 122708.321p 0 122718.321p {vdd} 122807.904p {vdd} 122817.904p
+ 0 122916.654p 0 122926.654p {vdd} 123016.238p {vdd} 123026.238p 0 123124.988p 0 123134.988p {vdd} 123224.571p
+ {vdd} 123234.571p 0 123333.321p 0 123343.321p {vdd} 123432.904p {vdd} 123442.904p 0 123541.654p 0 123551.654p
+ {vdd} 123641.238p {vdd} 123651.238p 0 123749.988p 0 123759.988p {vdd} 123849.571p {vdd} 123859.571p
+ 0 123958.321p 0 123968.321p {vdd} 124057.904p {vdd} 124067.904p 0 124166.654p 0 124176.654p {vdd} 124266.238p
+ {vdd} 124276.238p 0 124374.988p 0 124384.988p {vdd} 124474.571p {vdd} 124484.571p 0 124583.321p 0 124593.321p
+ {vdd} 124682.904p {vdd} 124692.904p 0 124791.654p 0 124801.654p {vdd} 124891.238p {vdd} 124901.238p
+ 0 124999.988p 0 125009.988p {vdd} 125099.571p {vdd} 125109.571p 0 125208.321p 0 125218.321p {vdd} 125307.904p
+ {vdd} 125317.904p 0 125416.654p 0 125426.654p {vdd} 125516.237p {vdd} 125526.237p 0 125624.987p 0 125634.987p
+ {vdd} 125724.571p {vdd} 125734.571p 0 125833.321p 0 125843.321p {vdd} 125932.904p {vdd} 125942.904p
+ 0 126041.654p 0 126051.654p {vdd} 126141.237p {vdd} 126151.237p 0 126249.987p 0 126259.987p {vdd} 126349.571p
+ {vdd} 126359.571p 0 126458.321p 0 126468.321p {vdd} 126557.904p {vdd} 126567.904p 0 126666.654p 0 126676.654p
+ {vdd} 126766.237p {vdd} 126776.237p 0 126874.987p 0 126884.987p {vdd} 126974.571p {vdd} 126984.571p
+ 0 127083.321p 0 127093.321p {vdd} 127182.904p {vdd} 127192.904p 0 127291.654p 0 127301.654p {vdd} 127391.237p
+ {vdd} 127401.237p 0 127499.987p 0 127509.987p {vdd} 127599.571p {vdd} 127609.571p 0 127708.321p 0 127718.321p
+ {vdd} 127807.904p {vdd} 127817.904p 0 127916.654p 0 127926.654p {vdd} 128016.237p {vdd} 128026.237p
+ 0 128124.987p 0 128134.987p {vdd} 128224.571p {vdd} 128234.571p 0 128333.321p 0 128343.321p {vdd} 128432.904p
+ {vdd} 128442.904p 0 128541.654p 0 128551.654p {vdd} 128641.237p {vdd} 128651.237p 0 128749.987p 0 128759.987p
+ {vdd} 128849.570p {vdd} 128859.570p 0 128958.320p 0 128968.320p {vdd} 129057.904p {vdd} 129067.904p
+ 0 129166.654p 0 129176.654p {vdd} 129266.237p {vdd} 129276.237p 0 129374.987p 0 129384.987p {vdd} 129474.570p
+ {vdd} 129484.570p 0 129583.320p 0 129593.320p {vdd} 129682.904p {vdd} 129692.904p 0 129791.654p 0 129801.654p
+ {vdd} 129891.237p {vdd} 129901.237p 0 129999.987p 0 130009.987p {vdd} 130099.570p {vdd} 130109.570p
+ 0 130208.320p 0 130218.320p {vdd} 130307.904p {vdd} 130317.904p 0 130416.654p 0 130426.654p {vdd} 130516.237p
+ {vdd} 130526.237p 0 130624.987p 0 130634.987p {vdd} 130724.570p {vdd} 130734.570p 0 130833.320p 0 130843.320p
+ {vdd} 130932.904p {vdd} 130942.904p 0 131041.654p 0 131051.654p {vdd} 131141.237p {vdd} 131151.237p
+ 0 131249.987p 0 131259.987p {vdd} 131349.570p {vdd} 131359.570p 0 131458.320p 0 131468.320p {vdd} 131557.904p
+ {vdd} 131567.904p 0 131666.654p 0 131676.654p {vdd} 131766.237p {vdd} 131776.237p 0 131874.987p 0 131884.987p
+ {vdd} 131974.570p {vdd} 131984.570p 0 132083.320p 0 132093.320p {vdd} 132182.903p {vdd} 132192.903p
+ 0 132291.653p 0 132301.653p {vdd} 132391.237p {vdd} 132401.237p 0 132499.987p 0 132509.987p {vdd} 132599.570p
+ {vdd} 132609.570p 0 132708.320p 0 132718.320p {vdd} 132807.903p {vdd} 132817.903p 0 132916.653p 0 132926.653p
+ {vdd} 133016.237p {vdd} 133026.237p 0 133124.987p 0 133134.987p {vdd} 133224.570p {vdd} 133234.570p
+ 0 133333.320p 0 133343.320p {vdd} 133432.903p {vdd} 133442.903p 0 133541.653p 0 133551.653p {vdd} 133641.237p
+ {vdd} 133651.237p 0 133749.987p 0 133759.987p {vdd} 133849.570p {vdd} 133859.570p 0 133958.320p 0 133968.320p
+ {vdd} 134057.903p {vdd} 134067.903p 0 134166.653p 0 134176.653p {vdd} 134266.237p {vdd} 134276.237p
+ 0 134374.987p 0 134384.987p {vdd} 134474.570p {vdd} 134484.570p 0 134583.320p 0 134593.320p {vdd} 134682.903p
+ {vdd} 134692.903p 0 134791.653p 0 134801.653p {vdd} 134891.237p {vdd} 134901.237p 0 134999.987p 0 135009.987p
+ {vdd} 135099.570p {vdd} 135109.570p 0 135208.320p 0 135218.320p {vdd} 135307.903p {vdd} 135317.903p
+ 0 135416.653p 0 135426.653p {vdd} 135516.236p {vdd} 135526.236p 0 135624.986p 0 135634.986p {vdd} 135724.570p
+ {vdd} 135734.570p 0 135833.320p 0 135843.320p {vdd} 135932.903p {vdd} 135942.903p 0 136041.653p 0 136051.653p
+ {vdd} 136141.236p {vdd} 136151.236p 0 136249.986p 0 136259.986p {vdd} 136349.570p {vdd} 136359.570p
+ 0 136458.320p 0 136468.320p {vdd} 136557.903p {vdd} 136567.903p 0 136666.653p 0 136676.653p {vdd} 136766.236p
+ {vdd} 136776.236p 0 136874.986p 0 136884.986p {vdd} 136974.570p {vdd} 136984.570p 0 137083.320p 0 137093.320p
+ {vdd} 137182.903p {vdd} 137192.903p 0 137291.653p 0 137301.653p {vdd} 137391.236p {vdd} 137401.236p
+ 0 137499.986p 0 137509.986p {vdd} 137599.570p {vdd} 137609.570p 0 137708.320p 0 137718.320p {vdd} 137807.903p
+ {vdd} 137817.903p 0 137916.653p 0 137926.653p {vdd} 138016.236p {vdd} 138026.236p 0 138124.986p 0 138134.986p
+ {vdd} 138224.570p {vdd} 138234.570p 0)
Rs s si 50
Nsp co si vdd vdd pmos_lvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=2.7e-07 pdej=2.7e-07
Nsn co si 0 0 nmos_lvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=2.7e-07 pdej=2.7e-07
Cl co 0 {20f*cfac}
Cx co 0 {cwx*cfac}
Rb0 ib0 0 70k
Rb1 ib1 0 70k
Cb0 ib0 0 {cwx*cfac}
Cb1 ib1 0 {cwx*cfac}
Cd0 dec0 0 {cwx*cfac}
Cd1 dec1 0 {cwx*cfac}
Cch chop1 0 {cwx*cfac}
X0 co chop0 ck ib0 dec0 vddd 0 dutydet
X1 co chop1 ck ib1 dec1 vddd 0 dutydet
.tran 2p 138.333n 0 2p
.control
run
wrdata $SIGNOFF_DIR/dutydet_dev.dat v(ck) v(dec0) v(dec1) v(co) v(x0.n2) v(x0.r2) v(x0.lat) v(x1.n2) v(x1.r2) v(x0.intg) v(x0.n1)
meas tran iddd avg i(vddd) from=20n to=138.333n
.endc
.end
