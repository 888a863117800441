* ----------------------------------------------------------------------------
* delay.spice  cell delay against the held input
* ----------------------------------------------------------------------------

* Vin points of chains lo, mid and hi
* The Vin points stay below Mn's pass limit at ss_1v62_85c.
.param vlo=0.2 vmid=0.5 vhi=0.8

* clocks: 20 MS/s, 50 % duty, reset with PHI high
* The first conversion warms the chains up, and the second is measured.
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

* ideal sampling switch
* Each chain samples Vin onto its own 2 pF MIM.
.model swsample sw vt={vdd/2} vh=0.05 ron=100 roff=1e12

* chain lo
Vslo  slo 0 {vlo}
Slo   inlo slo samp 0 swsample
XCslo inlo 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
Xl1 phib lo1 tl1 inlo phi phib pre frz frzb vdd 0 domino_cell
Xl2 lo1  lo2 tl2 inlo phi phib pre frz frzb vdd 0 domino_cell
Xl3 lo2  lo3 tl3 inlo phi phib pre frz frzb vdd 0 domino_cell
Xl4 lo3  lo4 tl4 inlo phi phib pre frz frzb vdd 0 domino_cell
Xl5 lo4  lo5 tl5 inlo phi phib pre frz frzb vdd 0 domino_cell
Xl6 lo5  lo6 tl6 inlo phi phib pre frz frzb vdd 0 domino_cell
Xl7 lo6  lo7 tl7 inlo phi phib pre frz frzb vdd 0 domino_cell
Xl8 lo7  lo8 tl8 inlo phi phib pre frz frzb vdd 0 domino_cell

* chain mid
Vsmid smid 0 {vmid}
Smid  inmid smid samp 0 swsample
XCsmid inmid 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
Xm1 phib mi1 tm1 inmid phi phib pre frz frzb vdd 0 domino_cell
Xm2 mi1  mi2 tm2 inmid phi phib pre frz frzb vdd 0 domino_cell
Xm3 mi2  mi3 tm3 inmid phi phib pre frz frzb vdd 0 domino_cell
Xm4 mi3  mi4 tm4 inmid phi phib pre frz frzb vdd 0 domino_cell
Xm5 mi4  mi5 tm5 inmid phi phib pre frz frzb vdd 0 domino_cell
Xm6 mi5  mi6 tm6 inmid phi phib pre frz frzb vdd 0 domino_cell
Xm7 mi6  mi7 tm7 inmid phi phib pre frz frzb vdd 0 domino_cell
Xm8 mi7  mi8 tm8 inmid phi phib pre frz frzb vdd 0 domino_cell

* chain hi
Vshi  shi 0 {vhi}
Shi   inhi shi samp 0 swsample
XCshi inhi 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
Xh1 phib hi1 th1 inhi phi phib pre frz frzb vdd 0 domino_cell
Xh2 hi1  hi2 th2 inhi phi phib pre frz frzb vdd 0 domino_cell
Xh3 hi2  hi3 th3 inhi phi phib pre frz frzb vdd 0 domino_cell
Xh4 hi3  hi4 th4 inhi phi phib pre frz frzb vdd 0 domino_cell
Xh5 hi4  hi5 th5 inhi phi phib pre frz frzb vdd 0 domino_cell
Xh6 hi5  hi6 th6 inhi phi phib pre frz frzb vdd 0 domino_cell
Xh7 hi6  hi7 th7 inhi phi phib pre frz frzb vdd 0 domino_cell
Xh8 hi7  hi8 th8 inhi phi phib pre frz frzb vdd 0 domino_cell

* chain fz: FREEZE also from cell 3
* FREEZE also rises, and FREEZEB falls, with cell 3's OUT, as STOP freezes a chain mid-ripple.
Vsfz  sfz 0 {vmid}
Sfz   infz sfz samp 0 swsample
XCsfz infz 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
Bfz   frzf  0 V = max(v(frz), v(fz3))
Bfzb  frzbf 0 V = v(vdd) - max(v(frz), v(fz3))
Xf1 phib fz1 tf1 infz phi phib pre frzf frzbf vdd 0 domino_cell
Xf2 fz1  fz2 tf2 infz phi phib pre frzf frzbf vdd 0 domino_cell
Xf3 fz2  fz3 tf3 infz phi phib pre frzf frzbf vdd 0 domino_cell
Xf4 fz3  fz4 tf4 infz phi phib pre frzf frzbf vdd 0 domino_cell
Xf5 fz4  fz5 tf5 infz phi phib pre frzf frzbf vdd 0 domino_cell
Xf6 fz5  fz6 tf6 infz phi phib pre frzf frzbf vdd 0 domino_cell
Xf7 fz6  fz7 tf7 infz phi phib pre frzf frzbf vdd 0 domino_cell
Xf8 fz7  fz8 tf8 infz phi phib pre frzf frzbf vdd 0 domino_cell

.control
tran 10p 100n
let vhalf = v(vdd)[0]/2

* delay_*_ps: cell 5, OUT of cell 4 to OUT of cell 5 rising through VDD/2
meas tran tlo  trig v(lo4) val=$&vhalf rise=1 td=75n targ v(lo5) val=$&vhalf rise=1 td=75n
meas tran tmid trig v(mi4) val=$&vhalf rise=1 td=75n targ v(mi5) val=$&vhalf rise=1 td=75n
meas tran thi  trig v(hi4) val=$&vhalf rise=1 td=75n targ v(hi5) val=$&vhalf rise=1 td=75n
let delay_lo_ps  = tlo*1e12
let delay_mid_ps = tmid*1e12
let delay_hi_ps  = thi*1e12
echo "delay_lo_ps = $&delay_lo_ps"
echo "delay_mid_ps = $&delay_mid_ps"
echo "delay_hi_ps = $&delay_hi_ps"

* frz_fired: taps of cells 4-8 of chain fz high (fired) at the end of the measured evaluation
* The chain ripples on after FREEZE, but the taps hold. Cell 4 is in flight when FREEZEB falls, so a working
* tap leaves 0 or 1.
meas tran vfz4 find v(tf4) at=99.8n
meas tran vfz5 find v(tf5) at=99.8n
meas tran vfz6 find v(tf6) at=99.8n
meas tran vfz7 find v(tf7) at=99.8n
meas tran vfz8 find v(tf8) at=99.8n
let frz_fired = (vfz4 gt vhalf) + (vfz5 gt vhalf) + (vfz6 gt vhalf) + (vfz7 gt vhalf) + (vfz8 gt vhalf)
echo "frz_fired = $&frz_fired"
.endc
.end
