* kokanee-quad IF offset from a DC step on the gate of M3 alone, LO running, no RF
.include ../build/km_quad_step.spice
.include ../build/km_mixer_step.spice
.include trim_codes.inc

.param step=0 cextra=0

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref 20u
rref vdd iref 1Meg

* RF source idle, 50 ohm a side
rsp rfp 0 50
rsn rfn 0 50

* LO, 400 mV differential peak through 50 ohm a side
vlop slp 0 dc 0 sin(0 0.2 2.44G)
vlon sln 0 dc 0 sin(0 -0.2 2.44G)
rlp slp lop 50
rln sln lon 50

xdut vdd 0 iref rfp rfn lop lon ifp ifn
+ trim_load0 trim_load1 trim_load2 trim_load3 trim_load4 trim_load5 trim_load6
+ trim_phase0 trim_phase1 trim_phase2 trim_phase3 trim_phase4 trim_phase5 trim_phase6 km_mixer_step

* IF load
rif ifp ifn 10k
cifp ifp 0 2p
cifn ifn 0 2p

.option method=gear reltol=1e-4

* The mean current of one load is half the four switch currents, because the IF resistor's
* current leaves one side and enters the other. The post takes the load resistance from it.
* The switch currents are saved here and not in .control, because reset drops a save
* command, and let then reads a single operating-point value in place of the waveform.
.save all @n.xdut.xquad.xm3.nsg13_lv_nmos[ids] @n.xdut.xquad.xm4.nsg13_lv_nmos[ids]
+ @n.xdut.xquad.xm5.nsg13_lv_nmos[ids] @n.xdut.xquad.xm6.nsg13_lv_nmos[ids]

* The two runs with extra source capacitance show how much of the shift the cp/cn
* capacitance adds to the hard-switching answer.
.control
set wr_singlescale
set wr_vecnames

* baseline
alterparam step = 0
alterparam cextra = 0
reset
op
tran 10p 130n 0 10p
let vif = v(ifp,ifn)
let vlo = v(xdut.gp,xdut.gn)
let drop = v(vdd) - (v(ifp) + v(ifn)) / 2
let iload = (@n.xdut.xquad.xm3.nsg13_lv_nmos[ids] + @n.xdut.xquad.xm4.nsg13_lv_nmos[ids]
+ + @n.xdut.xquad.xm5.nsg13_lv_nmos[ids] + @n.xdut.xquad.xm6.nsg13_lv_nmos[ids]) / 2
wrdata offset_step_0.txt vif vlo drop iload
destroy all

* 10 mV on the gate of M3
alterparam step = 10m
alterparam cextra = 0
reset
op
tran 10p 130n 0 10p
let vif = v(ifp,ifn)
let vlo = v(xdut.gp,xdut.gn)
let drop = v(vdd) - (v(ifp) + v(ifn)) / 2
let iload = (@n.xdut.xquad.xm3.nsg13_lv_nmos[ids] + @n.xdut.xquad.xm4.nsg13_lv_nmos[ids]
+ + @n.xdut.xquad.xm5.nsg13_lv_nmos[ids] + @n.xdut.xquad.xm6.nsg13_lv_nmos[ids]) / 2
wrdata offset_step_1.txt vif vlo drop iload
destroy all

* baseline, 300 fF more on cp and cn
alterparam step = 0
alterparam cextra = 300f
reset
op
tran 10p 130n 0 10p
let vif = v(ifp,ifn)
let vlo = v(xdut.gp,xdut.gn)
let drop = v(vdd) - (v(ifp) + v(ifn)) / 2
let iload = (@n.xdut.xquad.xm3.nsg13_lv_nmos[ids] + @n.xdut.xquad.xm4.nsg13_lv_nmos[ids]
+ + @n.xdut.xquad.xm5.nsg13_lv_nmos[ids] + @n.xdut.xquad.xm6.nsg13_lv_nmos[ids]) / 2
wrdata offset_step_2.txt vif vlo drop iload
destroy all

* 10 mV on M3, 300 fF more on cp and cn
alterparam step = 10m
alterparam cextra = 300f
reset
op
tran 10p 130n 0 10p
let vif = v(ifp,ifn)
let vlo = v(xdut.gp,xdut.gn)
let drop = v(vdd) - (v(ifp) + v(ifn)) / 2
let iload = (@n.xdut.xquad.xm3.nsg13_lv_nmos[ids] + @n.xdut.xquad.xm4.nsg13_lv_nmos[ids]
+ + @n.xdut.xquad.xm5.nsg13_lv_nmos[ids] + @n.xdut.xquad.xm6.nsg13_lv_nmos[ids]) / 2
wrdata offset_step_3.txt vif vlo drop iload
.endc
.end
