* ----------------------------------------------------------------------------
* tap_hold.spice  held tap nodes while the chain fires on
* ----------------------------------------------------------------------------

* held input
* At 0.5 V the freeze comes 0.6 to 1.5 ns into the evaluation, so the hold to the evaluation's end is
* longer than the wait before REG after the earliest freeze of any corner, and the neighbours still fire
* inside it.
.param vhold=0.5

* clocks: 20 MS/s, 50 % duty, reset with PHI high
* The first conversion warms the chain up, and the second is measured.
* The sampling switch opens 0.5 ns before PHI falls, as the bootstrapped sampler will.
Vdd   vdd  0 {vdd}
Vphi  phi  0 pulse(0 {vdd} 0 100p 100p 24.9n 50n)
Vphib phib 0 pulse({vdd} 0 0 100p 100p 24.9n 50n)
Vpre  pre  0 pulse(0 {vdd} 1n 100p 100p 2.9n 50n)
Vsamp samp 0 pulse(0 {vdd} 0 100p 100p 24.4n 50n)
Vfrz  frz  0 pulse(0 {vdd} 0 100p 100p 24.9n 50n)

* ideal sampling switch onto a 2 pF MIM
.model swsample sw vt={vdd/2} vh=0.05 ron=100 roff=1e12
Vs    s   0 {vhold}
Ss    in  s samp 0 swsample
XCs   in  0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* freeze on cell 4's OUT
* FREEZE rises and FREEZEB falls with cell 4's OUT, one cell delay after cell 3 fired, so cell 3's H is held
* fired while its neighbour fires. Cells 5 to 8 fire during the hold, and cell 6's H is held unfired while it
* and both its neighbours fire. The trigger is an OUT, which reset clears, not a tap, which the hold keeps.
Bf    frzf  0 V = max(v(frz), v(o4))
Bfb   frzbf 0 V = v(vdd) - max(v(frz), v(o4))

* chain
X1 phib o1  t1 in phi phib pre frzf frzbf vdd 0 domino_cell
X2 o1   o2  t2 in phi phib pre frzf frzbf vdd 0 domino_cell
X3 o2   o3  t3 in phi phib pre frzf frzbf vdd 0 domino_cell
X4 o3   o4  t4 in phi phib pre frzf frzbf vdd 0 domino_cell
X5 o4   o5  t5 in phi phib pre frzf frzbf vdd 0 domino_cell
X6 o5   o6  t6 in phi phib pre frzf frzbf vdd 0 domino_cell
X7 o6   o7  t7 in phi phib pre frzf frzbf vdd 0 domino_cell
X8 o7   o8  t8 in phi phib pre frzf frzbf vdd 0 domino_cell

.control
tran 10p 100n
let vhalf = v(vdd)[0]/2

* hold: from FREEZEB's fall in the measured conversion to the end of its evaluation
meas tran t_freeze when v(frzbf)=$&vhalf fall=1 td=75n
let t_end = 99.8e-9
let hold_ns = (t_end - t_freeze)*1e9
echo "hold_ns = $&hold_ns"

* the held nodes at FREEZEB's fall and their extremes over the hold
meas tran m_fired_at    find v(x3.h) at=$&t_freeze
meas tran m_fired_max   max  v(x3.h) from=$&t_freeze to=$&t_end
meas tran m_fired_min   min  v(x3.h) from=$&t_freeze to=$&t_end
meas tran m_unfired_at  find v(x6.h) at=$&t_freeze
meas tran m_unfired_max max  v(x6.h) from=$&t_freeze to=$&t_end
meas tran m_unfired_min min  v(x6.h) from=$&t_freeze to=$&t_end
let h_fired_at    = m_fired_at
let h_fired_max   = m_fired_max
let h_fired_min   = m_fired_min
let h_unfired_at  = m_unfired_at
let h_unfired_max = m_unfired_max
let h_unfired_min = m_unfired_min
echo "h_fired_at = $&h_fired_at"
echo "h_fired_max = $&h_fired_max"
echo "h_fired_min = $&h_fired_min"
echo "h_unfired_at = $&h_unfired_at"
echo "h_unfired_max = $&h_unfired_max"
echo "h_unfired_min = $&h_unfired_min"

* the neighbours fire during the hold: the OUT of cells 5 and 7, and cell 6's own, after FREEZEB's fall
meas tran t_fire5 when v(o5)=$&vhalf rise=1 td=75n
meas tran t_fire6 when v(o6)=$&vhalf rise=1 td=75n
meas tran t_fire7 when v(o7)=$&vhalf rise=1 td=75n
let fire5_after_ns = (t_fire5 - t_freeze)*1e9
let fire6_after_ns = (t_fire6 - t_freeze)*1e9
let fire7_after_ns = (t_fire7 - t_freeze)*1e9
echo "fire5_after_ns = $&fire5_after_ns"
echo "fire6_after_ns = $&fire6_after_ns"
echo "fire7_after_ns = $&fire7_after_ns"

* taps at the end of the hold: cells 1 to 3 fired, 5 to 8 not; cell 4 was in flight
meas tran tb1 find v(t1) at=$&t_end
meas tran tb2 find v(t2) at=$&t_end
meas tran tb3 find v(t3) at=$&t_end
meas tran tb5 find v(t5) at=$&t_end
meas tran tb6 find v(t6) at=$&t_end
meas tran tb7 find v(t7) at=$&t_end
meas tran tb8 find v(t8) at=$&t_end
let taps_fired   = (tb1 gt vhalf) + (tb2 gt vhalf) + (tb3 gt vhalf)
let taps_unfired = (tb5 lt vhalf) + (tb6 lt vhalf) + (tb7 lt vhalf) + (tb8 lt vhalf)
echo "taps_fired = $&taps_fired"
echo "taps_unfired = $&taps_unfired"
.endc
.end
