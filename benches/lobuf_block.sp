* kokanee-quad LO buffer alone, LO amplitude at the quad gates

vdd vdd 0 {vdd}

* Bias: km_bias's branches for nb_lo, v_licm and v_locm, each fed from an
* ideal current in place of its PMOS copy, with 1 pF in place of each
* decoupling cap. nb_lo comes from the wide-swing diode, as in the bias block.
ibu vdd tu 280u
xrcu tu nb_lo 0 rppd w=2u l=3.4u m=1 b=0
xmcu nb_lo tu xu 0 sg13_lv_nmos w=75u l=0.3u ng=15
xmbu xu nb_lo 0 0 sg13_lv_nmos w=75u l=0.3u ng=15
cdu nb_lo 0 1p
ibi vdd v_licm 80u
xcr v_licm v_licm si 0 sg13_lv_nmos w=2u l=0.13u ng=1
xrsi si 0 0 rppd w=0.5u l=3u m=1 b=0
cdi v_licm 0 1p
ibl vdd v_locm 40u
xsr v_locm v_locm sl 0 sg13_lv_nmos w=6u l=0.18u ng=1
xrsl sl 0 0 rppd w=0.5u l=13u m=1 b=0
cdl v_locm 0 1p

* LO, 400 mV differential peak through 50 ohm a side
vlop slp 0 dc 0 sin(0 0.2 2.44G)
vlon sln 0 dc 0 sin(0 -0.2 2.44G)
rlp slp lop 50
rln sln lon 50

xdut vdd 0 lop lon v_licm nb_lo v_locm gp gn km_lobuf

* The quad's gate load: 121 fF a side at tt, measured once on the extracted
* km_quad in the quad_block circuit as the fundamental gate current over the
* gate voltage with 0.3 V of LO a gate (120.5 to 123.1 fF over the corners).
* It holds the switches, the quad's gp and gn wiring and their coupling.
cgp gp 0 121f
cgn gn 0 121f

.option method=gear reltol=1e-4

.control
tran 10p 5.3n 0 10p
let vlo = v(gp,gn)
let vcml = v(xdut.op,xdut.on)
set wr_singlescale
set wr_vecnames
wrdata lobuf_block.txt vlo vcml
.endc
.end
