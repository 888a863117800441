* ----------------------------------------------------------------------------
* preset.spice  cell delay after idle and after firing conversions
* ----------------------------------------------------------------------------

* Vin points, each with and without PRE
.param vlo=0.5 vhi=0.8

* clocks: 20 MS/s, 50 % duty, reset with PHI high
* The sampling switch opens 0.5 ns before PHI falls, as the bootstrapped sampler will.
* FREEZE is high through reset and low through evaluation, as the freeze driver makes it; FREEZEB is its
* complement.
Vdd   vdd 0 {vdd}
Vphi  phi  0 pulse(0 {vdd} 0 100p 100p 24.9n 50n)
Vphib phib 0 pulse({vdd} 0 0 100p 100p 24.9n 50n)
Vpre  pre  0 pulse(0 {vdd} 1n 100p 100p 2.9n 50n)
Vsamp samp 0 pulse(0 {vdd} 0 100p 100p 24.4n 50n)
Vfrz  frz  0 pulse(0 {vdd} 0 100p 100p 24.9n 50n)
Vfrzb frzb 0 pulse({vdd} 0 0 100p 100p 24.9n 50n)

* TRIG: conversions 1, 2 and 6 fire, 3, 4 and 5 stay idle
* TRIG drives each chain's first cell in place of PHIB and follows PHIB only in the conversions that fire.
Vtrig trig 0 pwl(0 0 25n 0 25.1n {vdd} 50n {vdd} 50.1n 0 75n 0 75.1n {vdd} 100n {vdd} 100.1n 0
+ 275n 0 275.1n {vdd} 300n {vdd} 300.1n 0)

* PRE held low for chains c and d
Vnopre nopre 0 0

* ideal sampling switch
* Each chain samples Vin onto its own 2 pF MIM.
.model swsample sw vt={vdd/2} vh=0.05 ron=100 roff=1e12

* chain a: Vin 0.5 V, PRE
Vsa   sa 0 {vlo}
Sa    ina sa samp 0 swsample
XCsa  ina 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
Xa1 trig a1  ta1 ina phi phib pre frz frzb vdd 0 domino_cell
Xa2 a1   a2  ta2 ina phi phib pre frz frzb vdd 0 domino_cell
Xa3 a2   a3  ta3 ina phi phib pre frz frzb vdd 0 domino_cell
Xa4 a3   a4  ta4 ina phi phib pre frz frzb vdd 0 domino_cell
Xa5 a4   a5  ta5 ina phi phib pre frz frzb vdd 0 domino_cell
Xa6 a5   a6  ta6 ina phi phib pre frz frzb vdd 0 domino_cell

* chain b: Vin 0.8 V, PRE
Vsb   sb 0 {vhi}
Sb    inb sb samp 0 swsample
XCsb  inb 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
Xb1 trig b1  tb1 inb phi phib pre frz frzb vdd 0 domino_cell
Xb2 b1   b2  tb2 inb phi phib pre frz frzb vdd 0 domino_cell
Xb3 b2   b3  tb3 inb phi phib pre frz frzb vdd 0 domino_cell
Xb4 b3   b4  tb4 inb phi phib pre frz frzb vdd 0 domino_cell
Xb5 b4   b5  tb5 inb phi phib pre frz frzb vdd 0 domino_cell
Xb6 b5   b6  tb6 inb phi phib pre frz frzb vdd 0 domino_cell

* chain c: Vin 0.5 V, no PRE
Vsc   sc 0 {vlo}
Sc    inc sc samp 0 swsample
XCsc  inc 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
Xc1 trig c1  tc1 inc phi phib nopre frz frzb vdd 0 domino_cell
Xc2 c1   c2  tc2 inc phi phib nopre frz frzb vdd 0 domino_cell
Xc3 c2   c3  tc3 inc phi phib nopre frz frzb vdd 0 domino_cell
Xc4 c3   c4  tc4 inc phi phib nopre frz frzb vdd 0 domino_cell
Xc5 c4   c5  tc5 inc phi phib nopre frz frzb vdd 0 domino_cell
Xc6 c5   c6  tc6 inc phi phib nopre frz frzb vdd 0 domino_cell

* chain d: Vin 0.8 V, no PRE
Vsd   sd 0 {vhi}
Sd    ind sd samp 0 swsample
XCsd  ind 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
Xd1 trig d1  td1 ind phi phib nopre frz frzb vdd 0 domino_cell
Xd2 d1   d2  td2 ind phi phib nopre frz frzb vdd 0 domino_cell
Xd3 d2   d3  td3 ind phi phib nopre frz frzb vdd 0 domino_cell
Xd4 d3   d4  td4 ind phi phib nopre frz frzb vdd 0 domino_cell
Xd5 d4   d5  td5 ind phi phib nopre frz frzb vdd 0 domino_cell
Xd6 d5   d6  td6 ind phi phib nopre frz frzb vdd 0 domino_cell

* largest step 20 ps: dt_pct is a difference of two delays of about 1 %
.control
tran 10p 300n 0 20p
let vhalf = v(vdd)[0]/2

* g_*: Mp's gate 0.1 ns before PHI falls, after firing (74.9 ns) and after three idle (274.9 ns)
meas tran g_fired_v05 find v(xa5.g) at=74.9n
meas tran g_idle3_v05 find v(xa5.g) at=274.9n
meas tran g_fired_v08 find v(xb5.g) at=74.9n
meas tran g_idle3_v08 find v(xb5.g) at=274.9n
meas tran g_fired_nopre_v05 find v(xc5.g) at=74.9n
meas tran g_idle3_nopre_v05 find v(xc5.g) at=274.9n
meas tran g_fired_nopre_v08 find v(xd5.g) at=74.9n
meas tran g_idle3_nopre_v08 find v(xd5.g) at=274.9n

* t_*: cell 5, OUT of cell 4 to OUT of cell 5 rising through VDD/2
* Conversion 2 follows a firing conversion, and conversion 6 follows three idle ones.
meas tran ta_f trig v(a4) val=$&vhalf rise=1 td=75n  targ v(a5) val=$&vhalf rise=1 td=75n
meas tran ta_i trig v(a4) val=$&vhalf rise=1 td=275n targ v(a5) val=$&vhalf rise=1 td=275n
meas tran tb_f trig v(b4) val=$&vhalf rise=1 td=75n  targ v(b5) val=$&vhalf rise=1 td=75n
meas tran tb_i trig v(b4) val=$&vhalf rise=1 td=275n targ v(b5) val=$&vhalf rise=1 td=275n
meas tran tc_f trig v(c4) val=$&vhalf rise=1 td=75n  targ v(c5) val=$&vhalf rise=1 td=75n
meas tran tc_i trig v(c4) val=$&vhalf rise=1 td=275n targ v(c5) val=$&vhalf rise=1 td=275n
meas tran td_f trig v(d4) val=$&vhalf rise=1 td=75n  targ v(d5) val=$&vhalf rise=1 td=75n
meas tran td_i trig v(d4) val=$&vhalf rise=1 td=275n targ v(d5) val=$&vhalf rise=1 td=275n
let t_fired_v05_ps = ta_f*1e12
let t_idle3_v05_ps = ta_i*1e12
let t_fired_v08_ps = tb_f*1e12
let t_idle3_v08_ps = tb_i*1e12
let t_fired_nopre_v05_ps = tc_f*1e12
let t_idle3_nopre_v05_ps = tc_i*1e12
let t_fired_nopre_v08_ps = td_f*1e12
let t_idle3_nopre_v08_ps = td_i*1e12
* dt_*: |t(after idle) - t(after fired)| / t(after fired), in %
* dt_pct, the row's figure, is the worse of the two Vin points with PRE.
let dt_v05_pct = abs(ta_i - ta_f)/ta_f*100
let dt_v08_pct = abs(tb_i - tb_f)/tb_f*100
let dt_nopre_v05_pct = abs(tc_i - tc_f)/tc_f*100
let dt_nopre_v08_pct = abs(td_i - td_f)/td_f*100
let dt_pct = (dt_v05_pct ge dt_v08_pct)*dt_v05_pct + (dt_v05_pct lt dt_v08_pct)*dt_v08_pct
let dt_nopre_pct = (dt_nopre_v05_pct ge dt_nopre_v08_pct)*dt_nopre_v05_pct + (dt_nopre_v05_pct lt dt_nopre_v08_pct)*dt_nopre_v08_pct
echo "t_fired_v05_ps = $&t_fired_v05_ps"
echo "t_idle3_v05_ps = $&t_idle3_v05_ps"
echo "t_fired_v08_ps = $&t_fired_v08_ps"
echo "t_idle3_v08_ps = $&t_idle3_v08_ps"
echo "dt_v05_pct = $&dt_v05_pct"
echo "dt_v08_pct = $&dt_v08_pct"
echo "dt_pct = $&dt_pct"
echo "t_fired_nopre_v05_ps = $&t_fired_nopre_v05_ps"
echo "t_idle3_nopre_v05_ps = $&t_idle3_nopre_v05_ps"
echo "t_fired_nopre_v08_ps = $&t_fired_nopre_v08_ps"
echo "t_idle3_nopre_v08_ps = $&t_idle3_nopre_v08_ps"
echo "dt_nopre_v05_pct = $&dt_nopre_v05_pct"
echo "dt_nopre_v08_pct = $&dt_nopre_v08_pct"
echo "dt_nopre_pct = $&dt_nopre_pct"
.endc
.end
