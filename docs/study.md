# adc6 study

## 1. The cell

`domino_cell` is one dynamic delay cell of the domino delay line (schematic `design/domino_cell.spice`, layout
`layout/domino_cell.tcl`). Mn, gated by the previous cell's OUT, discharges Mp's gate G onto the held input VIN.
Mp then charges OUT, which starts the next cell. Reset pulls OUT low (Mrst, PHI), and the reset pfet Mpr with the
diode-connected Mdio presets G from below after PRE has discharged it (Mpre). The thermometer tap TB is OUT
inverted through a static latch, transparent while FREEZE is low and holding while it is high, so the chain ripples
on after the freeze while the taps keep the frozen count. The sizes below are those of `design/params/domino.tcl`.
Section 17 describes the present leaf, whose tap is a clocked inverter onto an inner node H on the global FREEZE
and FREEZEB, and an inverter from H to TB, so that TB is high once fired.

| device | W (µm) | L (µm) |
|---|---|---|
| Mn, Mp | 0.83 | 0.15 |
| Mrst, Mpr, Mdio, Mpre | 0.42 | 0.15 |
| tap: clocked inverter OUT to H (Mc1n, Mc2n on FREEZEB, Mc1p, Mc2p on FREEZE), inverter H to TB (Mtn, Mtp) | 0.42 | 0.15 |

The first leaf had a freeze pfet (Mfrz) in series with Mp's source and a plain inverter as the tap. Sections 2 to
6 were measured on that leaf and name it so. The code-formation study (section 10) showed that Mfrz closed the
common-mode window, and the latched leaf replaced it. Section 9 gives the latched leaf's figures, and sections 10 to
17 were measured on it. Section 17 gives the 12-device leaf's.

"Extracted" means the netlist that `signoff` extracts from the layout with `parasitics = "rc"` (devices with their
junction areas, wiring capacitance and resistance), or with `"c"` where a figure says so. "Schematic" means
`design/domino_cell.spice`, whose devices carry no junction areas. Corners are those of
`signoff/adc6.limits.toml`. Each figure names its run, and the last section lists the runs.

## 2. Delay against Vin

The bench `delay` measures cell 5 of an 8-cell chain, from OUT of cell 4 rising through VDD/2 to OUT of cell 5
rising through VDD/2, in the second conversion (the first is the warm-up). The input is held on a 2 pF MIM
capacitor, sampled through an ideal switch that opens 0.5 ns before evaluation. The provisional single-ended
range is 0.2 to 0.8 V. The table below gives the delays at every corner.

| figure | Vin | tt | ss | ff | ss_1v62_85c | unit | run |
|---|---|---|---|---|---|---|---|
| delay, extracted | 0.2 V | 224.8 | 277.3 | 183.0 | 344.3 | ps | S1 |
| delay, extracted | 0.5 V | 420.6 | 544.1 | 327.7 | 731.1 | ps | S1 |
| delay, extracted | 0.8 V | 1143.6 | 1706.4 | 787.1 | 3646.4 | ps | S1 |
| delay, schematic | 0.2 V | 117.8 | 145.4 | 96.1 | 181.7 | ps | D1–D4 |
| delay, schematic | 0.5 V | 214.5 | 276.7 | 168.0 | 378.8 | ps | D1–D4 |
| delay, schematic | 0.8 V | 588.9 | 877.5 | 406.8 | 1968.3 | ps | D1–D4 |

The extracted cell is about 1.9 times slower than the schematic. The next table splits that difference at tt.

| netlist | 0.2 V | 0.5 V | 0.8 V | unit | run |
|---|---|---|---|---|---|
| schematic | 117.8 | 214.5 | 588.9 | ps | D1 |
| schematic with the extracted junction areas | 134.4 | 250.1 | 692.2 | ps | J1 |
| extracted, wiring capacitance only | 203.3 | 382.4 | 1062.5 | ps | X2 |
| extracted, wiring capacitance and resistance | 224.8 | 420.6 | 1143.6 | ps | X1, S1 |

Wiring capacitance is the largest part. The extracted cell holds 0.95 fF on Mp's gate G and 1.09 fF on OUT, plus
0.36 fF of the next cell's IN (run S1).

The delay rises with Vin at every corner, so a higher input gives a smaller count. At ss_1v62_85c the 0.8 V point
still fires (3.6 ns a cell), so the provisional range sits below Mn's pass limit there. Inputs of 0.9 V and above
were not run. Speed (1/delay) is far from linear in Vin. At tt it is 4.45, 2.38 and 0.87 per ns at 0.2, 0.5 and
0.8 V, and a replica stopped at the fast end (VREF 0.2 V) would give counts of 63, 33.7 and 12.4. The replica at
the fast end needs 63 × 344.3 ps = 21.7 ns at ss_1v62_85c (extracted), inside 25 ns with 3.3 ns to spare, before
the chain's own wiring is added.

## 3. Predicted against simulated delay

The delay bench (`benches/delay.tcl`) simulates `benches/delay.spice` on the extracted cell and, in the same run,
sources `tool/boxrip/domino.tcl` to predict cell 5's delay at the committed sizes and the corner's device table
(`models/sky130/CORNER.tcl`). Row `delay_model` bounds the worst error at 30 %. The table below gives the figures
of run S2.

| corner | Vin | simulated (ps) | predicted (ps) | error (%) |
|---|---|---|---|---|
| tt | 0.2 / 0.5 / 0.8 V | 224.8 / 420.6 / 1143.6 | 186.2 / 353.9 / 978.9 | 17.2 / 15.8 / 14.4 |
| ss | 0.2 / 0.5 / 0.8 V | 277.3 / 544.1 / 1706.4 | 233.8 / 463.2 / 1477.7 | 15.7 / 14.9 / 13.4 |
| ff | 0.2 / 0.5 / 0.8 V | 183.0 / 327.7 / 787.1 | 147.6 / 269.8 / 659.8 | 19.3 / 17.7 / 16.2 |
| ss_1v62_85c | 0.2 / 0.5 / 0.8 V | 344.3 / 731.1 / 3646.4 | 286.9 / 618.0 / 3172.5 | 16.7 / 15.5 / 13.0 |

The worst error (`err_pct`) is 19.34 % at ff and 0.2 V, so the row is met at all four corners in run S2. The
swapped-capacitance fault was caught in the same run (`faults`: 1 of 1). Every prediction lies below the
simulation, by 13 to 19 %.

The model (`tool/boxrip/domino.tcl`) integrates the node equations of G, OUT and VIN of a 5-cell chain at 1 ps.
Mn's current comes from the table against Vgs, Vds and Vsb. Mp and the freeze device are in series, with Mp's
body effect and the kit's contact resistance (one licon is 185 Ω on n and 585 Ω on p diffusion, from Magic's
rules). The switching loads of G and OUT are charge against voltage, from ramp transients in `boxrip char`.
Junction capacitance comes from the layout generator's source and drain regions, and wiring capacitance from its
rectangles and the kit's area and fringe capacitance. The model also holds Mn's and Mp's gate-drain coupling, the
preset level from the diode charging G through the reset, and the charge pushed onto G when evaluation starts.

The next table shows how the error came down at tt, each line a change of the model against the same simulated
delays (runs S1 and S2). The intermediate figures come from runs of the model during its development, which were
not kept.

| model | 0.2 V | 0.5 V | 0.8 V | error |
|---|---|---|---|---|
| device capacitances at their op-point Cgg, no contact resistance | 123 ps | 231 ps | 660 ps | −45 to −42 % |
| switching loads measured as charge, Mp's body effect, the start-of-evaluation injection | 172 ps | 327 ps | 915 ps | −24 to −20 % |
| contact resistance on Mp's path | 186 ps | 354 ps | 979 ps | −17 to −14 % |

Three effects are not modelled and so are candidates for what is left. They are the coupling between nets that
the extraction holds (G to OUT and to PHIB), wiring resistance other than the contacts, and the wiring estimate
itself. That estimate lies 12 % under the extraction on G (test `wiring-1`, 0.836 fF against 0.95 fF) and 22 %
under it on OUT (the same comparison, not a test).

The sizer's datasheet (run Z1) gives Mn and Mp 0.83 / 0.15 µm, the other devices 0.42 / 0.15 µm and no load on
OUT. Mp's L is 0.15 µm, the shortest tabulated, whose replica (63 cells at VREF 0.2 V) finishes inside 90 % of
the 25 ns window at every corner. The next table gives its figures.

| figure | tt | ss | ff | ss_1v62_85c | unit |
|---|---|---|---|---|---|
| replica ripple, 63 cells at 0.2 V | 11.7 | 14.7 | 9.3 | 18.1 | ns |
| input range's upper bound (Mn's pass limit) | 0.992 | 0.949 | 1.037 | 0.826 | V |
| count with the replica at 0.2 V, Vin 0.2 / 0.5 / 0.8 V | 63 / 33.1 / 12.0 | 63 / 31.8 / 10.0 | 63 / 34.5 / 14.1 | 63 / 29.2 / 5.7 | cells |

The pass limit uses a constant-current threshold (0.1 µA × W/L at Vds 0.1 V). At ss_1v62_85c it gives 0.826 V,
while the bench still fires at 0.8 V in 3.6 ns a cell (run S1) and the review's probe fired two cells at 0.9 V.
The bound is therefore a conservative one, and the count study measures the real edge.

## 4. Freeze device placement

The freeze device must stop further firing once FREEZE rises. Three places were simulated at ss on the
schematic, and the table below gives the delays.

| placement | delay at 0.2 / 0.5 / 0.8 V (ps) | run |
|---|---|---|
| pfet in series with Mp's source, gate FREEZE (as drawn) | 142.8 / 272.2 / 858.7 | F1 |
| no freeze device | 61.5 / 131.7 / 556.3 | F2 |
| nfet in series with Mn's source, gate high while running | 83.5 / 179.3 / 1159.5 | F3 |

F3 is faster at the low end but weakens Mn, whose pass limit bounds the range (1.16 ns at 0.8 V against
0.86 ns), and it needs an active-low FREEZE. F1 keeps FREEZE active high and holds every fired OUT once frozen,
since nothing discharges it until PHI. Its speed cost is one the 20 MS/s window can carry, and the sizer has not
weighed it yet. A parallel pull-up of G was not simulated, because it would fight Mn in every fired cell after the
freeze.

## 5. Freeze check

Chain fz of the bench `delay` runs at Vin 0.5 V with its FREEZE also raised by its own cell 3's OUT, as STOP
would freeze a chain in mid-ripple. `frz_fired` counts cells 4–8 whose OUT is above VDD/2 at the end of the
measured evaluation. The table below gives row `freeze`.

| figure | tt | ss | ff | ss_1v62_85c | limit | run |
|---|---|---|---|---|---|---|
| frz_fired, extracted | 0 | 0 | 0 | 0 | max 1 | S1 |

With the freeze source held at the clock's FREEZE only (a copy of the tt schematic deck, FREEZE never rising in
evaluation), the same count is 5. The check therefore sees a freeze device that does not act.

## 6. Preset without history

The bench `preset` runs four 6-cell chains in one transient, at Vin 0.5 V and 0.8 V with PRE and the same two
points with PRE held low as the control. Each chain's first cell is triggered by its own TRIG. Conversions 1 and 2
fire, 3–5 do not, and 6 fires. G is Mp's gate of cell 5, 0.1 ns before PHI falls, at the end of the reset after a
firing conversion (opening conversion 2) and after three idle ones (opening conversion 6). The delay is cell 5's,
in conversions 2 and 6, and dt = |t(after three idle) − t(after firing)| / t(after firing). The table below gives
the figures and row `preset_history`.

| figure | Vin | tt | ss_1v62_85c | unit | run |
|---|---|---|---|---|---|
| G after firing, PRE | 0.5 / 0.8 V | 1.358 / 1.358 | 1.243 / 1.243 | V | S1 |
| G after three idle, PRE | 0.5 / 0.8 V | 1.358 / 1.358 | 1.243 / 1.243 | V | S1 |
| delay after firing, PRE | 0.5 / 0.8 V | 420.46 / 1142.69 | 730.89 / 3640.98 | ps | S1 |
| delay after three idle, PRE | 0.5 / 0.8 V | 420.47 / 1142.68 | 730.89 / 3640.94 | ps | S1 |
| **dt_pct**, PRE, worse Vin (row, max 2 %) | | 0.0011 | 0.0010 | % | S1 |
| G after firing, no PRE | 0.5 / 0.8 V | 1.370 / 1.369 | 1.255 / 1.255 | V | S1 |
| G after three idle, no PRE | 0.5 / 0.8 V | 1.556 / 1.555 | 1.448 / 1.447 | V | S1 |
| delay after firing, no PRE | 0.5 / 0.8 V | 420.81 / 1140.32 | 731.61 / 3623.01 | ps | S1 |
| delay after three idle, no PRE | 0.5 / 0.8 V | 435.69 / 1194.20 | 763.72 / 4030.53 | ps | S1 |
| dt, no PRE, worse Vin | | 4.73 | 11.25 | % | S1 |

With PRE the history effect is below what the bench resolves (0.01–0.04 ps on 420–3641 ps, with a 10 ps maximum
step), so the bound of 2 % is met at both corners. The control without PRE shows 4.7 % at tt and 11.2 % at
ss_1v62_85c, so the bench does see the effect where it is. On the schematic (P1, P2) dt_pct is 0.0036 % at tt and
0.0094 % at ss_1v62_85c with PRE, and 4.17 % and 8.37 % without. G ends reset there at 1.413 V (tt) and 1.306 V
(ss_1v62_85c), against 1.358 V and 1.243 V extracted.

A second method was run on the schematic, with an earlier version of the bench (8-cell chains, the same stimulus).
The run decks were copied, their control section replaced by `wrdata` of G and the OUT nodes, and the waveforms
read with numpy (G interpolated at 74.9 and 274.9 ns, VDD/2 crossings interpolated between samples). Every printed
G, delay and dt came out equal to the digits printed. For example, at tt, 0.5 V with PRE, G was 1.412534 V at both
instants and the delays 214.506 and 214.520 ps. The data also show that no cell fired in conversions 3–5.

The same waveforms (schematic) show three effects that no bench measures yet.
- G is still rising along the diode when reset ends (tt: 1.394 V 5 ns before the end, 1.413 V at the end), so the
  preset level follows the reset length and PRE's timing, not history.
- G steps up about 80 mV at the PHIB edge (the reset pfet's charge injection, as the lead paper describes in
  section II.B) and keeps rising through evaluation (tt: 1.564 V at the end of an idle evaluation). A cell late in
  the chain starts from a higher gate than an early one, the same in every conversion. The count study has to
  measure this position-dependent delay on chain63.
- An unfired cell's OUT rises by Mp's leakage during evaluation (up to 0.1 V at tt). It stays far below the next
  cell's trip point and is reset every conversion.

## 7. Rules carried forward

The second review's three cases set rules for the steps that own them. Each case stays in `signoff/pending` until
its bench shows it.
- **Common mode (case 1, `case:cm_tolerance`).** The study fixes one input common mode and one replica level for
  all corners and states a common-mode tolerance that a real driver can hold. The ramp and mc benches run at both
  ends of that tolerance, and the choice between schemes W and H is made on those runs. From run S1 (tt), Np + Nn
  moves 140–200 counts per volt of common mode with this cell, half a count in about 3 mV.
- **Ripple arrival (case 2, `case:ripple_arrival`).** The ripple bench holds CLK low past 25 ns in the measured
  conversion and prints the later of STOP and the arrival of the signal chain's full-scale cell as `t_fs_ns`. It
  fails the run when either never arrives.
- **Budget (case 3, `case:ci_budget`).** Benches on chains are re-summed with three chains, both fault re-runs,
  the sine run and the builds before they are written, and kept under 120 CPU-minutes (`docs/budget.md`).

## 8. The 63-cell chain and its arrival tables

`design/chain63.spice` (generated from `design/params/domino.tcl`) holds 63 leaves with two dummy leaves at each
end. The first two dummies' chain starts from an input tied to VSS, and the second one's OUT is the start net,
which cell 1's IN shares by abutment. The last two dummies start from an input tied to VSS too, so cell 63's OUT
drives no next cell. STOP is the OUT of cell M, so the same netlist serves as the replica.

`boxrip arrival` simulates one chain63 on its own 2 pF MIM sampling capacitor, with the leaf extracted from the
layout with `c` parasitics, for every held input from 0.05 V in steps of 25 mV to 0.2 V past the sizer's pass
limit. Each run is a warm-up conversion and a measured one whose evaluation lasts 40 ns. The start edge comes
0.5 ns after reset ends, as the EVAL edge will. An arrival is the fall of tap T_k through VDD/2 after the start
edge, and a tap that has not fallen 0.2 ns before the conversion ends is counted as never. The tables are
`models/sky130/arrival/CORNER.tcl` (run AR1), with the command that made them in their header.

The transient step is 50 ps. Run T1 held it against 10 ps and 20 ps on the first leaf at tt and 0.45 V. The table
below gives the arrivals and the CPU of one run.

| step | cell 1 | cell 10 | cell 32 | cell 63 | CPU |
|---|---|---|---|---|---|
| 10 ps | 256.3 ps | 3350.7 ps | 11407 ps | 24077 ps | about 138 s |
| 20 ps | 255.6 ps | 3350.6 ps | 11407 ps | 24074 ps | 61 s |
| 50 ps | 250.8 ps | 3351.9 ps | 11434 ps | 24137 ps | 33 s |

At 50 ps every arrival from cell 10 on lies within 0.25 % of the 10 ps run, and cell 1 lies 5 ps early. An error
that is the same for every cell moves the replica's stop and the signal chains alike, so it largely cancels in the
counts. On the latched leaf the step matters more at the fast end: with two chains and the replica at tt, cell 63
of the chain at 0.05 V arrives 3.9 % late at 50 ps against 10 ps, while STOP and the frozen counts hold (runs FS50
and FS10, `docs/budget.md` section 4).

The next table summarises the tables of the first leaf (run AR0) and of the latched leaf (run AR1). "Full" is the
highest input at which cell 63 arrives inside the 40 ns window. "Cut-off" is the lowest input at which no cell
fires inside it.

| leaf | corner | cell delay at 0.05 V | cell delay at 0.5 V | cell 63 at 0.05 V | full | cut-off |
|---|---|---|---|---|---|---|
| first | tt | 152 ps | 389 ps | 11.05 ns | 0.625 V | 1.125 V |
| first | ss | 188 ps | 509 ps | 13.39 ns | 0.525 V | 1.075 V |
| first | ff | 118 ps | 300 ps | 9.05 ns | 0.700 V | 1.175 V |
| first | ss_1v62_85c | 236 ps | 692 ps | 16.35 ns | 0.425 V | 0.975 V |
| latched | tt | 73 ps | 193 ps | 5.05 ns | 0.725 V | 1.125 V |
| latched | ss | 84 ps | 251 ps | 5.95 ns | 0.675 V | 1.075 V |
| latched | ff | 53 ps | 152 ps | 4.32 ns | 0.800 V | 1.175 V |
| latched | ss_1v62_85c | 104 ps | 369 ps | 7.39 ns | 0.575 V | 0.975 V |

No chain stalls inside the window at any input below its cut-off. The cell delay is that of cell 6. The latched
leaf is about twice as fast as the first one, because Mp's source sits on VDD.

## 9. The latched leaf

Removing the freeze pfet from Mp's path (section 10) left the taps to be frozen. Each tap now passes through a
static latch: a clocked inverter copies OUT inverted onto TB while FREEZE is low, and a keeper with a clocked
feedback inverter holds TB while FREEZE is high. FREEZE stays high through reset and sampling, so the taps keep the
frozen count until the next evaluation opens the latches. The chain itself ripples on after the freeze. The leaf is
6.245 × 6.555 µm (the first one was 4.285 µm wide).

The table below gives the delay bench on the latched leaf at tt, extracted with `rc` (run LD1), against the first
leaf (run S2).

| figure | 0.2 V | 0.5 V | 0.8 V | unit |
|---|---|---|---|---|
| delay, latched leaf | 97.8 | 200.6 | 702.8 | ps |
| predicted | 82.6 | 172.5 | 612.6 | ps |
| error | 15.5 | 14.0 | 12.8 | % |
| delay, first leaf (S2) | 224.8 | 420.6 | 1143.6 | ps |

Row `delay_model` holds at tt in run LD1 (worst 15.5 %, bound 30 %). The delay model lost its freeze device and
the contact resistances of the node between it and Mp. On the schematic the latched leaf gives 47.5 / 97.1 /
351.7 ps (run LS1).

Row `freeze` now counts the taps of cells 4–8 of chain fz that are low at the end of the measured evaluation, with
FREEZE raised by cell 3's OUT. It is 0 at tt in runs LD1 (extracted) and LS1 (schematic). With FREEZE held at the
clock's level only (a copy of run LD1's deck, run LC1), the count is 5, so the check sees a latch that does not
close.

The leaf's sign-off rows on the latched leaf, extracted with `rc`, are given in the next table (CI runs C5 and C6
of `docs/budget.md`, identical to the digits printed).

| row | tt | ss | ff | ss_1v62_85c | bound |
|---|---|---|---|---|---|
| `delay_model` | 15.52 % | 14.42 % | 17.20 % | 14.30 % | 30 % |
| `preset_history` | 1.29 % | | | 1.02 % | 2 % |
| `freeze` | 0 | 0 | 0 | 0 | 1 |

`preset_history` rose from 0.001 % on the first leaf (section 6) to 1.29 % on the latched leaf, still inside its
bound. The cause was not isolated. The latch holds TB low through the reset that follows a firing conversion and
releases it when FREEZE falls, which the first leaf's plain inverter did not do.

The extracted wiring capacitance of G is 0.857 fF, against the sizer's estimate of 0.772 fF (−9.8 %, test
`wiring-1`). OUT carries 1.558 fF, against an estimate of 1.066 fF (−32 %, not a test), because OUT now crosses
the latch and couples to FB and FREEZE, which the estimate does not hold.

The delay model was held against the chain near each corner's cut-off (tests `cutoff-*`): at the highest input
at which cell 5 arrives within 20 ns, the predicted delay of cell 5 against the chain's (cell 5's tap minus cell
4's). The next table gives the figures on the latched leaf's tables.

| corner | Vin | predicted | chain | error |
|---|---|---|---|---|
| tt | 0.975 V | 3193 ps | 3969 ps | −19.6 % |
| ss | 0.925 V | 3346 ps | 4009 ps | −16.5 % |
| ff | 1.025 V | 2899 ps | 3918 ps | −26.0 % |
| ss_1v62_85c | 0.800 V | 2619 ps | 3114 ps | −15.9 % |

## 10. Code formation

Scheme H forms the codes from the arrival tables of the latched leaf (section 9), and `boxrip size domino` chose
the point given in the table below (run Z10). Sections 10 to 13 describe the tables made with the fixed 50 ps
step and the point chosen on them. Section 15 gives the tables made again with the present settings and the
point chosen on those, which `design/params/domino.tcl` records.

| figure | value | run |
|---|---|---|
| scheme | H, code ⌊(Nn − Np + 63)/2⌋ | Z10 |
| stop cell M | 18 | Z10 |
| common mode Vcm | 0.657 V, the centre of the model's window | Z10 |
| common-mode window | about 0.605 to 0.705 V on the drawn chains (section 10.2) | Z10, Z13, Z14, RQ1–RQ4 |
| common-mode tolerance | ±52 mV about Vcm in the model, narrower at the top edge on the drawn chains (section 10.2) | Z10 |
| STOP to FREEZE δ used by the search | 650 / 904 / 499 / 1280 ps at tt / ss / ff / ss_1v62_85c, measured on the drawn chains at M 20 | RP1–RP4 |

Every STOP, freeze and arrival time in sections 10 to 13 is timed from the start edge (the EVAL edge, START on the
drawn chains), which comes 0.5 ns after CLK falls. In a normal conversion CLK rises 24.5 ns after the start edge.
Only `t_fs_ns` of row `ripple_fs` is timed from CLK↓, as the specification defines it. Section 10.5 gives the
attempts and the earlier point at M 20 that led to this choice.

### 10.1 Codes at the chosen point

The table below gives scheme H at the chosen point at every corner (run Z10). STOP is the replica's, from the start
edge, as the code model takes it from the tables. Section 10.3 defines the columns.

| corner | STOP from the start edge | LSB | DNL | INL | top Np | bottom Nn | offset |
|---|---|---|---|---|---|---|---|
| tt | 6.20 ns | 28.0 mV | 0.41 | 1.43 | 0.28 | 0.28 | 0.26 LSB |
| ss | 8.62 ns | 24.0 mV | 0.43 | 1.14 | 0.57 | 0.57 | 0.25 LSB |
| ff | 4.60 ns | 32.8 mV | 0.45 | 1.84 | 0.04 | 0.04 | 0.20 LSB |
| ss_1v62_85c | 15.09 ns | 18.5 mV | 0.43 | 1.34 | 0.59 | 0.59 | 0.41 LSB |

Every code is present at every corner, and |DNL| is 0.41 to 0.45 LSB, the floor of H's integer edges. Three figures
are not met or are a concern. INL is 1.14 to 1.84 LSB, over the stretch row's 1 LSB at every corner, because the
count is not a parabola in Vin near the fast end. The offset is 0.20 to 0.41 LSB with identical chains, since H's
code 0 holds two levels of Nn − Np and code 63 one. The LSB follows the corner, from 18.5 to 32.8 mV, as H's range
follows each corner's cut-off.

### 10.2 The common-mode window

The common-mode window is the widest run of Vcm, in 5 mV steps, in which |DNL| ≤ 0.9 with no code missing and both
ends met at tt, ss and ff, and in which every corner's replica freezes the chains before CLK rises. Its width is
the common-mode tolerance. In the code model the window is 0.605 to 0.710 V at M 18 (runs Z10 and Z13), and the
drawn replica lowers its top edge (below). Section 7 requires the ramp and mc benches to run at both edges.

The next table gives scheme H in the code model at the edges and 5 mV outside each (run Z13), as DNL / STOP, with
STOP from the start edge.

| Vcm | tt | ss | ff | ss_1v62_85c | what fails |
|---|---|---|---|---|---|
| 0.600 V | 0.50 / 4.96 ns | 0.45 / 6.69 ns | code 63 missing / 3.78 ns | 0.39 / 10.78 ns | ff |
| 0.605 V | 0.54 / 5.06 ns | 0.46 / 6.83 ns | 0.51 / 3.84 ns | 0.38 / 11.07 ns | none |
| 0.710 V | 0.36 / 7.87 ns | 0.39 / 11.32 ns | 0.38 / 5.64 ns | 0.40 / 22.33 ns | none |
| 0.715 V | 0.37 / 8.07 ns | 0.37 / 11.64 ns | 0.36 / 5.75 ns | 0.43 / 23.29 ns | ss_1v62_85c freezes 24.57 ns after the start edge |

Below the window the fast chain at ff no longer reaches cell 63 before the freeze, because VINN cannot go below
0.05 V, so code 63 goes missing. Above it the replica at ss_1v62_85c freezes the chains after CLK rises. At 0.710 V
it freezes them 0.89 ns before CLK rises.

The drawn replica stops 8 to 11 % later than the tables, and 7.8 % later at ss_1v62_85c (section 13.1, runs RQ1 to
RQ4). With STOP that late, the chains at 0.710 V would freeze about 25.4 ns after the start edge, after CLK rises.
The top edge therefore moves to about 0.705 V, where STOP of the tables is 21.44 ns from the start edge at
ss_1v62_85c (run Z14). On the drawn chains the window is about 0.605 to 0.705 V.

### 10.3 The code model

`tool/boxrip/transfer.tcl` forms the codes from the arrival tables, which `tool/boxrip/table.tcl` reads and
checks against the specification's corner and the leaf's sizes. The replica at the common mode Vcm stops at cell M, and
the chains freeze a delay δ after STOP, or when CLK rises (24.5 ns after the start edge) if that comes first. A
cell counts where its arrival at its own held input lies before the freeze. Between two table inputs an arrival is
interpolated in speed (1/arrival). The inputs are VINP = Vcm + Vd/2 and VINN = Vcm − Vd/2, each kept inside 0.05 V
and the table's top. The model holds the three schemes of the table below.

| scheme | code | freeze |
|---|---|---|
| H | ⌊(Nn − Np + 63)/2⌋ | δ after the replica's STOP |
| W | Nn − Np + 32, inside 0…63 | δ after the replica's STOP |
| race | Nn | δ after the 63rd firing of both chains together |

The code set is 0…63, fixed. A code never reached counts as DNL −1 and is printed as missing. The widths of codes 0
and 63 are excluded, the LSB is the average width, and INL follows an end-point fit. For H the two ends are
reported apart. At the top, Np where Nn reaches 63 must be below 1 (top Np), and at the bottom, Nn where Np reaches
63 must be below 2 (bottom Nn). The offset is the centre of code 31 against an ideal transfer, in LSB.

`boxrip size domino` and `boxrip code` take δ as `design/params/domino.tcl` records it. Where no δ is recorded, or
with `-delta estimate`, they estimate it from the freeze driver: a NOR of STOP and CLK and three
inverters tapered by one fanout into the FREEZE gates of the three chains (four least-size gates a leaf, 201
leaves, counted from the leaf's netlist) and their met2 track. The estimate is 159 / 200 / 130 / 238 ps at
tt / ss / ff / ss_1v62_85c (run Z7). Section 12 holds it against the second simulation. The chosen point uses the
figures measured on the drawn chains instead (runs RP1 to RP4), which the params file records.

The counts that the delay equations give, M·t(Vcm)/t(Vin) + δ/t(Vin) with t the model's cell delay, were held
against the tables at Vcm and 0.2 V either side (run Z10). The next table gives the figures.

| corner | 0.457 V (equations / tables) | 0.657 V | 0.857 V |
|---|---|---|---|
| tt | 39.65 / 37.50 | 20.17 / 19.75 | 6.64 / 6.88 |
| ss | 43.04 / 40.69 | 20.16 / 19.76 | 5.41 / 5.70 |
| ff | 36.90 / 34.88 | 20.27 / 19.83 | 7.98 / 8.14 |
| ss_1v62_85c | 51.44 / 47.66 | 19.77 / 19.41 | never / 2.59 |

The equations count 2.0 to 3.8 cells high 0.2 V below Vcm and 0.2 to 0.3 low 0.2 V above. At ss_1v62_85c and
0.857 V they predict no firing, where the chain still counts 2.6, because the model's pass limit there (0.826 V) is
conservative.

### 10.4 The three schemes

The three schemes were formed on the same tables. The table below gives them on the latched leaf's tables at M 20
and Vcm 0.652 V with δ's estimate, the point of run Z7 (section 10.5). At the chosen point, M 18 and 0.657 V with
the measured δ (run Z10), W gives 0.94 to 0.98 LSB and the race 3.1 to 4.1 LSB.

| scheme | tt DNL / INL | ss DNL / INL | ff DNL / INL | ss_1v62_85c DNL / INL |
|---|---|---|---|---|
| H | 0.44 / 1.30 | 0.38 / 0.96 | 0.46 / 1.73 | 0.41 / 1.21 |
| W | 0.98 / 1.01 | 0.87 / 0.80 | 0.97 / 0.85 | 0.89 / 1.09 |
| race | 2.97 / 6.81 | 3.21 / 7.47 | 2.85 / 6.26 | 3.43 / 7.07 |

W was swept over M 16, 20, 24, 28, 32 and 40 and Vcm 0.40 to 0.70 V in 50 mV steps at tt, ss and ff (run Z9). At 41
of the 42 points the worst |DNL| of the three corners lies between 0.90 and 1.07 LSB, and at M 16 and 0.40 V codes
go missing. The one point inside 0.9 is M 40 at 0.55 V, with 0.898 LSB, which is no window. W's code edges are
single edges of either chain, and their phase wanders against each other. The race compresses its codes toward the
ends, 2.9 to 3.4 LSB. Only H meets the bound, and H is used.

### 10.5 History

Each attempt re-measured the arrival tables at all four corners with one knob changed, in 50 mV steps, and searched
M from 10 to 34 and Vcm from 0.30 to 0.90 V in 5 mV steps (runs K0 to K7). The table below gives each window and
what closes it.

| attempt | change | best M | window | what closes it |
|---|---|---|---|---|
| K0 | first leaf as drawn (freeze pfet in Mp's path), Cs 2 pF | 23 | 0.605–0.610 V (5 mV) | the fast chain at ff misses cell 63 below, and the replica at ss_1v62_85c is late above |
| K1 | no freeze device, Mp's source on VDD | 20 | 0.615–0.710 V (95 mV) | the same two ends |
| K2 | Cs 4 pF | 22 | 0.600–0.630 V (30 mV) | the same two ends |
| K3 | Mn's L 0.25 µm | none | none | Mn's pass limit falls, and the chains lose range at every corner |
| K4 | latched leaf, the tap latch's input stage (Mc1n, Mc2n, Mc1p, Mc2p) at W 0.84 µm | 19 | 0.610–0.695 V (85 mV) | the same two ends |
| K5 | latched leaf, a load on OUT (an nfet gate of 0.42 × 0.5 µm) | 19 | 0.605–0.685 V (80 mV) | the same two ends |
| K6 | latched leaf, Mp's L 0.25 µm | 18 | 0.540–0.575 V (35 mV) | the same two ends, both lower, because the slower chain stalls the replica at ss_1v62_85c sooner |
| K7 | latched leaf, drawn and extracted (Cs 2 pF, 25 mV steps) | 20 | 0.600–0.705 V (105 mV) | the fast chain at ff misses cell 63 below, and the replica at ss_1v62_85c is late above |

K1 and K3 edited the first leaf's extracted netlist (device removed, length changed). K2 and K7 use the drawn leaf.
K4 to K6 edit the latched leaf's extracted netlist (the leaf of run AR1). K0 to K3 ran before the start edge was
moved 0.5 ns after the end of reset, K4 to K7 with it. The first leaf's runs of the last three knobs (freeze pfet W
0.84 µm, the same OUT load, Mp's L 0.25 µm drawn) finished, but their tables were lost with a scratch folder before
they were searched, so those knobs were run again on the latched leaf, where the freeze devices are the tap
latch's. K7's window is the 5 mV search of run Z7 over its 25 mV tables. The same search over every other row of
those tables (50 mV, as the attempts, run K7s) gives the same window, M 20 and 0.600–0.705 V.

The freeze device's place is the knob that matters. Without it in Mp's path the window grows from 5 to about
100 mV. Cs of 4 pF widens the first leaf's window a little. On the latched leaf every knob tried narrows the
window. Each slows the chain, so the replica at ss_1v62_85c runs late at a lower common mode, while the bottom
edge, set by VINN's floor of 0.05 V at ff, stays near 0.60 V. The latched leaf as drawn (K7) is kept.

The first choice on the latched leaf used δ's estimate (159 to 238 ps) and gave M 20 and Vcm 0.652 V, window 0.600
to 0.705 V (run Z7), with DNL 0.38 to 0.46 LSB and INL 0.96 to 1.73 LSB. The drawn chains at M 20 then measured δ
at 650, 904, 499 and 1280 ps at tt, ss, ff and ss_1v62_85c (runs RP1 to RP4, section 13), and the search with those
figures (`-delta`) chose M 18 (run Z10). With the measured δ, M 20 no longer has a window, and M 17 and 19 have
95 mV (run Z11). The window of runs Z7 and K7 no longer applies, and section 10.2 gives the window.

## 11. Mismatch through the model

Thirty model samples of scheme H at the chosen point (M 18, Vcm 0.657 V, the measured δ, section 10) give the
figures in the table below (run Z12). Each sample draws its cells from the mismatch runs of section 11.1.

| figure | value |
|---|---|
| samples with DNL ≥ −0.9 LSB and no code missing | 30 of 30 |
| samples that reach both end codes | 30 of 30 |
| least DNL over the samples | −0.50 LSB |
| largest |DNL| over the samples | 0.58 LSB |
| largest INL over the samples | 2.01 LSB |
| offset, mean and sigma | 0.33 LSB, 0.23 LSB |
| largest |offset| | 0.76 LSB |

This is an estimate that steers the design. The rows `dnl_mc` and `offset_mc` stay with the mc bench. The largest
offset leaves 0.24 LSB to the bound of 1 LSB, and about 0.26 LSB of the tt offset is H's own systematic offset
(section 10.1). With a sigma of 0.23 LSB about a mean of 0.33 LSB, a sample beyond 1 LSB is about 2.9 sigma out,
about one in 500.

### 11.1 The per-cell spread

Runs AR2 simulated one latched chain63 at tt with the kit's mismatch (`tt_mm`, seeds 1 to 12) and one without
(seed 0), each through eleven held inputs from 0.05 V to 1.05 V in one transient. Each cell's relative delay error
against seed 0 was taken at every input. The table below gives its spread over the 756 cells.

| input | 0.05 V | 0.25 V | 0.45 V | 0.65 V | 0.85 V | 0.95 V | 1.05 V |
|---|---|---|---|---|---|---|---|
| mean | +0.4 % | +0.1 % | +0.1 % | +0.4 % | +2.9 % | +6.4 % | +7.0 % |
| sigma | 12.5 % | 9.0 % | 7.6 % | 7.5 % | 12.4 % | 24.2 % | 60.7 % |

The samples (seed 11) drew the cells of chains P, N and the replica independently from those 756 measured cells,
each cell keeping its errors at every input. The per-cell spread is two to three times the 3–4 % the kit facts give
for the probe cell, which had a slower leaf.

### 11.2 History

At M 20 and 0.652 V with the estimated δ (run Z8, the point of run Z7 in section 10.5) the same draw gave 30 of 30
on both counts, an offset of 0.37 ± 0.29 LSB and a largest |offset| of 0.85 LSB.

## 12. Second simulation

The second simulation freezes chains P and N and the replica together at tt (section 12.1). At the simulated freeze
every frozen count equals the code model's count rounded down. The table below gives the counts at five
differential inputs, M 20 and Vcm 0.652 V (run FR3, tt, half B of Cs_r 24.5 µm long), with STOP from the start
edge.

| Vd | STOP from the start edge | δ | Np sim | Np model at sim freeze | Np model | Nn sim | Nn model at sim freeze | Nn model |
|---|---|---|---|---|---|---|---|---|
| −0.8 V | 6.766 ns | 389.0 ps | 61 | 61.45 | 59.99 | 0 | 0.76 | 0.74 |
| −0.4 V | 6.757 ns | 390.5 ps | 39 | 39.48 | 38.54 | 7 | 7.41 | 7.23 |
| 0 V | 6.742 ns | 390.2 ps | 20 | 20.91 | 20.44 | 20 | 20.91 | 20.44 |
| +0.4 V | 6.719 ns | 389.2 ps | 7 | 7.37 | 7.23 | 39 | 39.28 | 38.54 |
| +0.8 V | 6.687 ns | 390.8 ps | 0 | 0.76 | 0.74 | 60 | 60.88 | 59.99 |

The arrival tables of one chain therefore predict the counts of three chains on their own capacitors. With the
model's own freeze time the counts differ by up to 1.0 cell at the ends (59.99 against 61), because δ's estimate is
159 ps against the 389 to 391 ps simulated. The replica's STOP lies within 0.12 ns of the tables' 6.803 ns. The run
is at the point of run Z7 (section 10.5), not at the chosen point of section 10.

### 12.1 The bench

`benches/frozen.tcl` simulates, at tt, chains P and N and the replica (chain63 of the extracted leaf). The
replica's halves of Cs_r are shorted 0.1 ns after both sampling switches open and 0.9 ns before the start edge.
FREEZE comes from STOP through the freeze driver of `design/freeze.spice`, with a lumped 40 fF for its track. The
counts are the taps low at FREEZE's crossing. The code model's counts are given twice: with its own freeze time
(STOP of the tables plus δ's estimate) and at the simulated freeze time, which tests the arrival tables alone.

### 12.2 The freeze delay and the replica's input

δ's estimate misses by a factor of 2.4. It charges each stage's next gates only, while the simulated driver also
charges its own drains and sees STOP's slow edge from a domino OUT. The ripple bench measures δ on the drawn chains
(section 13.1), and `boxrip size domino -delta` puts those figures in place of the estimate.

The replica chain's own VIN capacitance (its wiring, 55.5 fF extracted on chain63, and Mn's source junctions) sits
on half A of Cs_r and samples VINP. After the short it pulls the node toward VINP by C_vin / (C_r + C_vin) ·
Vd / 2, about 5 % of Vd / 2 with C_r of 2 pF. Half B is therefore lengthened to 24.5 × 22.3 µm, against
22.3 × 22.3 µm for half A, so that it carries the same capacitance. With it the node's Vd term is gone (0.2 mV
between the ends of Vd, run R3), and STOP still differs by 79 ps (1.2 %) between the two ends, a part that the
input at the start edge does not show. An offset of about +8 mV common to every Vd stays. It moves the replica like
a common-mode shift of 8 mV, inside the common-mode window (section 10.2). The benches hold this asymmetry, and the
sampler draws Cs_r with it.

### 12.3 History

Three runs led to run FR3. Run FR1 (Vcm 0.655 V, the freeze driver sized for an earlier count of FREEZE's gates,
halves of Cs_r equal) gave counts within one of the model's at the simulated freeze, and δ of 457 to 469 ps against
an estimate of 117 ps. The estimate had counted one FREEZE gate a leaf in two chains, where the latched leaf has
four and FREEZE drives three chains. With the count corrected the driver grew about 2.5 times (run Z7), and run FR2
measured δ of 387 to 390 ps against the new estimate of 159 ps. Run FR2 lost its two positive inputs to the
machine's memory (each run of three chains holds about 3 GB).

FR1 and FR2 also showed STOP moving with the differential input, odd in Vd. From the start edge it came at 6.30,
6.53 and 6.77 ns at Vd −0.8, −0.4 and 0 V (FR2), and at 6.38 to 7.37 ns from −0.8 to +0.8 V (FR1). The replica's
input at the start edge moved with it, by 23.6 mV per volt of Vd (FR2: −9.8, −0.2 and +9.1 mV from Vcm).
Section 12.2 gives the cause. Replica-only runs at tt (runs R1 to R3, the FR2 deck without chains P and N)
lengthened half B to carry the same capacitance. The next table gives the replica's input at the start edge and its
STOP from the start edge at Vd = ±0.8 V.

| half B (µm) | Vd −0.8 V: input − Vcm | STOP | Vd +0.8 V: input − Vcm | STOP | run |
|---|---|---|---|---|---|
| 22.3 × 22.3 (equal halves) | −10.1 mV | 6.302 ns | +27.0 mV | 7.275 ns | R1 |
| 23.4 × 22.3 | −0.7 mV | 6.531 ns | +17.3 mV | 6.962 ns | R2 |
| 24.5 × 22.3 | +8.2 mV | 6.765 ns | +8.0 mV | 6.686 ns | R3 |

## 13. The drawn chains

The drawn chains meet row `ripple_fs` at every corner at M 18 and Vcm 0.657 V. The table below gives the ripple
bench on the extracted `chains` cell (runs RQ1 to RQ4) with the code model's figures from the tables beside it.
`t_fs_ns` is timed from CLK↓, as row `ripple_fs` defines it, and every other time from the start edge.

| figure | tt | ss | ff | ss_1v62_85c |
|---|---|---|---|---|
| `t_fs_ns` from CLK↓, worse of after idle and after full | 7.42 ns | 10.00 ns | 5.67 ns | 16.60 ns |
| STOP at mid-scale, from the start edge | 6.87 ns | 9.53 ns | 5.08 ns | 16.27 ns |
| STOP, tables (code model), from the start edge | 6.20 ns | 8.62 ns | 4.60 ns | 15.09 ns |
| cell 63 of N at full scale, from the start edge | 5.12–5.20 ns | 6.00–6.08 ns | 4.37–4.44 ns | 7.44–7.52 ns |
| cell 63 at 0.05 V, tables, from the start edge | 5.05 ns | 5.95 ns | 4.32 ns | 7.39 ns |
| δ, STOP to FREEZE | 641 ps | 887–892 ps | 493–495 ps | 1250–1258 ps |
| STOP spread over full scale, the other end and mid | 68 ps | 250 ps | 24 ps | 520 ps |
| counts at mid-scale, Np / Nn | 21 / 21 | 21 / 21 | 21 / 21 | 20 / 20 |
| counts at mid-scale, model with the measured δ | 19.75 | 19.76 | 19.83 | 19.41 |
| counts at full scale and the other end | 0 / 63, 63 / 0 | 0 / 63, 63 / 0 | 0 / 63, 63 / 0 | 0 / 63, 63 / 0 |

Row `ripple_fs` is met with 16.60 ns at ss_1v62_85c against 25 ns (run RQ4).

### 13.1 The ripple bench

`benches/ripple.tcl` runs the extracted `chains` cell (parasitics `c`, section 13.3) with the sampler held as MIM
devices (section 12) through eight conversions in one transient: two in which no cell fires, a measured one at full
scale, two in which every cell fires (both inputs at 0.05 V), a measured one at full scale, one at the other end of
the range and one at mid-scale. Full scale holds VINN at 0.05 V and VINP at 2 Vcm − 0.05 V, where P does not fire,
so N's cell 63 is the full-scale cell. CLK is held low for 40 ns in the measured conversions. The bench prints
`t_fs_ns`, the later of STOP and cell 63's tap from CLK↓, the worse of the two full-scale conversions, and fails
when either never comes. It also prints STOP and FREEZE in every measured conversion, δ between them, the replica's
input at the start edge and the counts at FREEZE's crossing.

The full-scale cell arrives 0.05 to 0.15 ns after the tables' figure, and STOP is the later of the two at every
corner. The drawn replica stops 8 to 11 % later than the tables say, while the signal chains' cell 63 lies within
3 % of them. Two differences from the tables' runs may account for it, neither measured apart. The replica's STOP
cell drives the freeze driver's NOR through a wire along the row, a load that chain63's own taps do not carry, and
the replica's input sits 2 to 12 mV above Vcm at the start edge (section 12). The counts at mid-scale are one cell
above the model's, as a replica lagging the signal chains makes them. They are common to both chains and cancel in
H's code at mid-scale, but the replica's lag lowers the common-mode window's top edge at ss_1v62_85c
(section 10.2).

STOP's spread mixes two effects, because the three conversions have different histories (after two firing
conversions, after full scale, after the other end). At ss_1v62_85c the same full-scale input stopped 250 ps later
after two idle conversions than after two full ones, while the replica's input at the start edge differed by
0.01 mV. The differential input moves the replica's input by 1.8 to 6.2 mV between the two ends (vrep), where equal
halves would move it by about 57 mV over this span of 2.4 V (24 mV per volt at tt, section 12.3).

δ on the drawn chains at tt is 1.65 times the second simulation's 389 ps (section 12), whose lumped 40 fF stood for
FREEZE's track. The drawn FREEZE net runs along three rows and up the driver's column.

### 13.2 The crossings

The ripple bench ran once more at four corners outside the specification's, added to a copy's configuration only:
fast and hot at low supply (ff, 1.62 V, 85 °C, res and cap low), slow and cold (ss, 1.8 V, −40 °C, res and cap
high), slow with fast passives (ss, res and cap low) and fast with slow passives (ff, res and cap high). The next
table gives them at M 18 and Vcm 0.657 V (runs XC1 to XC4). The start edge comes 0.5 ns after CLK falls, so STOP in
the table is the bench's printed figure, which is timed from CLK↓, less 0.5 ns.

| figure | ff_1v62_85c | ss_m40c | ss_rclow | ff_rchigh |
|---|---|---|---|---|
| `t_fs_ns` from CLK↓ | 8.67 ns | 15.92 ns | 10.55 ns | 5.45 ns |
| STOP at mid-scale, from the start edge | 8.04 ns | 15.60 ns | 9.79 ns | 4.97 ns |
| δ, STOP to FREEZE | 645–649 ps | 1120–1130 ps | 893–910 ps | 488–492 ps |
| STOP spread over full scale, the other end and mid | 104 ps | 582 ps | 362 ps | 196 ps |
| replica's input, full scale against the other end | +6.6 mV | −2.8 mV | +11.1 mV | −6.4 mV |
| counts at mid-scale, Np / Nn | 20 / 20 | 21 / 20 | 21 / 21 | 21 / 21 |
| counts at full scale and the other end | 0 / 63, 63 / 0 | 0 / 63, 63 / 0 | 0 / 63, 63 / 0 | 0 / 63, 63 / 0 |

The chains work and `ripple_fs` holds at these four crossings (runs XC1 to XC4). The bench was run at one more
crossing, ss at 1.62 V and 27 °C (res and cap high), and there it fails. At the low supply the leaf is slower cold
than hot, so this is the slowest crossing that the specification's ranges allow. The project's row `ripple_fs_cold`
runs the bench there with the start edge 4.0 ns after CLK falls, because EVAL must wait for the sampling switches
to open (`miss:sampler_turn_off`). On the drawn chains at M 18 and Vcm 0.652 V it reads 29.81 ns against 25 ns (run
RC1). STOP comes 24.2 ns after the start edge and FREEZEB 1.6 ns after STOP, so even a start edge at CLK's fall
would leave the freeze at 25.8 ns. Leaves with a wider Mp meet the row, but each one tried raised the code model's
INL at tt by 30 to 69 %, and the row stays listed in `signoff/pending` with its three attempts.

Two figures are concerns for the ramp and mc benches. The replica's input follows the differential input with the sign of the
capacitor corner. Half B's extra MIM stands in for the replica chain's junction and wiring capacitance, so it is
short when MIM runs low (ss_rclow, +11.1 mV, STOP 3.5 % apart between the ends) and long when MIM runs high
(ff_rchigh, −6.4 mV). A compensation built of the same kind of capacitance as the chain's VIN load would track it.
At ss_m40c the two signal chains count 21 and 20 at mid-scale, one cell apart with identical inputs, a systematic
offset of half an LSB in H's code. No mismatch is simulated there, and the two chains differ only in their place in
the layout.

### 13.3 The layout

`layout/chain63.tcl` tiles 67 leaves in one orientation: two dummies, cells 1 to 63, a gap of one met1 width and
spacing, and two more dummies, with VIN, PHI, PHIB, PRE, FREEZE and the supplies running through the leaves. T1 to
T63, START and STOP are labelled on metal, and STOP is the OUT of cell M of `design/params/domino.tcl` (18, and 20
in runs RP1 to RP4). `layout/freeze.tcl` draws the freeze driver of `design/freeze.spice` with its inverters split
into fingers. `layout/chains.tcl` stacks chains P, R (the replica) and N in rows at the least pitch the rails
allow, with the driver at the end where the chains start and FREEZE, the clocks and the supplies joined by met2
columns beside it. FREEZE is labelled at the far end of P and N as well. The next table gives the cells as `signoff
run --only drc,lvs,pex` measured them (run L3).

| cell | size | area | devices |
|---|---|---|---|
| chain63 | 418.8 × 6.6 µm | 2758 µm² | 1206 |
| freeze | 17.7 × 6.6 µm | 116.4 µm² | 10 (70 fingers) |
| chains | 439.9 × 19.8 µm | 8713 µm² | 3628 (3688 fingers) |

Each is clean in drc, lvs (pins and device sizes) and pex, extracted with `parasitics = "c"`.

## 14. The encoder

`therm2bin` turns one chain's 63 taps into the binary count of the fired taps, through the Gray code of the
encoder paper ("Design of Low Power Encoder through Domino Logic for 4 Bit Flash Analog to Digital Converter in
90nm Technology using Cadence Tool", section 4), generalised to 2^n − 1 inputs in `tool/boxrip/encoder.tcl`. Gray
bit i ORs the terms T_a · T_b′ with a = (4m + 1) · 2^i and b = (4m + 3) · 2^i, and the top bit is T_32. The paper
prints each term as T_a ⊕ T_b′. Read literally that is XNOR and fails the paper's own table, so the complement
is read as AND NOT. The binary bits follow as B5 = G5 and B_i = G_i ⊕ B_(i+1). The next table gives the terms of
six bits.

| bit | terms |
|---|---|
| G5 | T32 |
| G4 | T16 · T48′ |
| G3 | T8 · T24′, T40 · T56′ |
| G2 | T4 · T12′, T20 · T28′, T36 · T44′, T52 · T60′ |
| G1 | eight terms, T2 · T6′ to T58 · T62′ |
| G0 | sixteen terms, T1 · T3′ to T61 · T63′ |

Every one of the 16 and 64 thermometer codes of four and six bits gives its count (test `code-1`). The paper's
Table 1, cut into `tests/fixtures/encoder_table1.txt` by the command beside it, was checked row by row (tests
`table-row-*`). Rows 3, 4, 14 and 15 are consistent and match. Rows 0 to 2 carry 14 taps, rows 5 to 12 one fired
tap too many for their Gray code, and row 13 repeats row 14's thermometer. These twelve rows are refused as
garbled and listed in `signoff/pending`.

A single bubble next to the edge (the tap just below the top fired tap cleared) gives a code two away from the
count of ones at every one of the 62 edges where it can occur, in the equations (test `bubble-1`) and at
transistor level (below). The Gray encoder does not hold such a bubble to one code, so the case is a listed miss.

The netlist `design/therm2bin.spice` is static CMOS of least devices (nfets 0.42 µm, pfets 0.84 µm, L 0.15 µm),
314 in all. A term is a NOR of TB_a and the inverted TB_b, since the taps are low once fired. A Gray bit ORs its
terms through NORs of up to four and a NAND, and each binary bit is a NOR and an AOI21. The bench `encoder`
(`benches/encoder.tcl`) steps the 63 taps through the 64 codes, 10 ns each, then the bubble at 33 fired taps,
then codes 31 and 32, where every output bit changes. It prints `wrong_codes` (outputs read 0.2 ns before each
step ends, against the count), the bubble's code and `settle_ns`, from TB32's fall to the last output crossing.
The next table gives it on the schematic (runs EN1 to EN4).

| figure | tt | ss | ff | ss_1v62_85c |
|---|---|---|---|---|
| `wrong_codes` | 0 | 0 | 0 | 0 |
| bubble code against its 32 fired taps | 30 | 30 | 30 | 30 |
| `settle_ns`, 31 to 32 | 0.449 | 0.558 | 0.371 | 0.673 |

The encoder settles in 0.67 ns at ss_1v62_85c on the schematic, far inside the 25 ns sample phase in which the
frozen taps are read.

`layout/therm2bin.tcl` draws the netlist it reads from `design/therm2bin.spice`, so the layout follows the
generator. It sorts the 314 devices into 85 gates (34 inverters, 44 NORs, 2 NANDs, 5 AOI21s) by how they connect,
checks that its strips draw exactly the netlist's devices, and places the gates in netlist order in one row
between a VDD rail above and a VSS rail below. Every gate's inputs and output drop on met2 into a channel of 22
met1 tracks under the VSS rail, and TB1 to TB63 and B5 to B0 leave on met2 at the bottom edge. The cell is
134.5 × 13.0 µm, 1742.8 µm², with 506 fF of wiring in its `c` extraction, and it is clean in drc, lvs (314
devices and 71 ports) and pex (run L4). The next table gives the bench on the extracted cell (runs EX1 to EX4),
which row `encoder` reads.

| figure | tt | ss | ff | ss_1v62_85c |
|---|---|---|---|---|
| `wrong_codes` (row `encoder`, max 0) | 0 | 0 | 0 | 0 |
| bubble code against its 32 fired taps | 30 | 30 | 30 | 30 |
| `settle_ns`, 31 to 32 | 1.779 | 2.267 | 1.447 | 2.720 |

Row `encoder` is met at every corner. The wiring slows the encoder about four times against the schematic, and it
still settles in 2.72 ns at ss_1v62_85c, inside the 25 ns sample phase. Two encoders, one a chain, take 3486 µm².

## 15. Simulation settings and the regenerated tables

Every ngspice run that the project starts itself now runs in the sign-off command's compatibility mode and with a
step set by truncation error in place of the fixed 50 ps step (section 15.1). The arrival tables were made again
with these settings (runs AR3 and AR4), and `boxrip size domino` chose the point that the table below gives (run
Z15), beside the former choice of section 10 (run Z10). Sections 10 to 13 describe the former tables and point.
Where they and this section differ, this section holds.

| figure | chosen point (run Z15) | former point (run Z10) |
|---|---|---|
| scheme | H | H |
| stop cell M | 18 | 18 |
| common mode Vcm | 0.652 V | 0.657 V |
| window in the code model | 0.595 to 0.710 V (115 mV) | 0.605 to 0.710 V (105 mV) |
| window on the drawn chains | bottom below 0.575 V, top between 0.700 and 0.705 V (section 15.4) | about 0.605 to 0.705 V |
| STOP to FREEZE δ recorded, tt / ss / ff / ss_1v62_85c | 633 / 881 / 485 / 1244 ps (runs RS1–RS4) | 650 / 904 / 499 / 1280 ps (runs RP1–RP4) |
| largest \|DNL\| in the model | 0.378 to 0.425 LSB | 0.41 to 0.45 LSB |
| INL in the model | 0.95 to 1.39 LSB | 1.14 to 1.84 LSB |

### 15.1 Settings

`tool/boxrip/ngspice.tcl` holds the settings of every run in one place. It writes a `.spiceinit` into each run
folder (`set num_threads=1`, `set ngbehavior=hsa`), and every transient opens its control block with the options
`klu` and `chgtol=3e-17` and runs `tran STEP STOP 0 STOP`, with no largest step of its own. The chain benches
(`ripple`, `encoder`, `frozen.tcl`, `dense.tcl`) and `boxrip arrival` build their control blocks from it. The
leaf decks (`benches/delay.spice`, `benches/preset.spice`) open theirs with one `tran` line, which the benches
replace with the same control lines. Only the preset deck gives a largest step of its own, 20 ps (section 15.2).
Tests `spiceinit-1`, `one-place-1`, `one-place-2` and `stepped-1` to `stepped-3` in `tests/ngspice.test` hold
this.

The table below gives the arrival tables' tt deck at two inputs with the settings, and with the former fixed 50 ps
step, each against a run at a 5 ps largest step (run SC0). The figure is the largest difference over the cells
that fired.

| input | settings of 15.1 | fixed 50 ps step |
|---|---|---|
| 0.05 V | 0.32 % | 4.6 % |
| 0.6 V | 0.53 % | 0.77 % |

The compatibility mode changes no figure. It cut the expansion of the three chains from about 250 CPU-s to about
9 CPU-s (kit facts), which is what made the tables cheap to make again.

### 15.2 The landed figures

The table below gives each landed figure of the leaf benches as landed with the fixed 10 ps step (run S4, the
sign-off run of commit d767604), with the step control and no largest step (run S5), with the step control and a
largest step of 20 ps (run SC4) or 10 ps (run SC3), and with a finer fixed step (run SC1). The columns in bold
type are the settings the benches now use.

| figure | corner | landed, 10 ps | no largest step | 20 ps largest | 10 ps largest | finer step |
|---|---|---|---|---|---|---|
| delay `err_pct` | tt | 15.52 | **15.49** | | 15.66 | 15.43 |
| delay `err_pct` | ss | 14.42 | **14.14** | | 14.33 | 14.28 |
| delay `err_pct` | ff | 17.20 | **16.97** | | 16.80 | 16.80 |
| delay `err_pct` | ss_1v62_85c | 14.30 | **14.25** | | 14.30 | 14.25 |
| delay `delay_hi_ps` | ss_1v62_85c | 2898.9 | **2918.0** | | 2898.8 | 2899.0 |
| delay `frz_fired` | every corner | 0 | **0** | | 0 | 0 |
| preset `dt_pct` | tt | 1.290 | 1.274 | **1.228** | 1.270 | 1.256 |
| preset `dt_pct` | ss_1v62_85c | 1.022 | 1.147 | **1.025** | 1.015 | 1.018 |

The next table gives the CPU of one deck of each kind, plain `ngspice -b` on one core beside other runs (run
SC4).

| deck | no largest step | 20 ps largest | 10 ps largest |
|---|---|---|---|
| delay, tt | 32.7 CPU-s | 114.1 CPU-s | 188.5 CPU-s |
| preset, tt | | 230.6 CPU-s | |
| preset, ss_1v62_85c | 45.6 CPU-s | 218.2 CPU-s | 369.1 CPU-s |

Without a largest step the delay bench's figures lie within 0.23 % of the finer step on the delay error and
within 0.66 % on the slowest delay, at a sixth of the 10 ps step's CPU, so the delay deck has none. The preset
bench's history figure is a difference of two delays of about 1 %, so a few picoseconds in either show. Without a
largest step it moved by 0.13 % of a delay at ss_1v62_85c against the finer step, and a tighter charge tolerance
(`chgtol=1e-17`) left it at 1.124 %. A largest step of 20 ps holds it within 0.03 % of a delay at both corners at
about 60 % of the 10 ps step's CPU, so the preset deck gives 20 ps. Every row of the leaf benches is met as
before.

The encoder bench, whose transient takes the step control with no largest step, gave `wrong_codes` 0 and the
bubble's code 30 at every corner as before, and `settle_ns` of 1.786, 2.273, 1.451 and 2.728 ns at tt, ss, ff and
ss_1v62_85c (run S5), 0.26 to 0.39 % above the landed figures of section 14.

The ripple bench was held against a fixed 10 ps step on the same decks at the four corners (run SC2). Every
frozen count was equal, STOP moved by at most 0.35 %, the full-scale cell by at most 0.2 % and δ by at most 0.9 %.
The table below gives the bench with the settings at the former point (M 18, Vcm 0.657 V, runs RS1–RS4) beside
the former bench at the same point (runs RQ1–RQ4).

| figure | tt | ss | ff | ss_1v62_85c |
|---|---|---|---|---|
| STOP at mid-scale, from the start edge, former / settings | 6.87 / 6.85 ns | 9.53 / 9.53 ns | 5.08 / 5.06 ns | 16.27 / 16.34 ns |
| cell 63 of N at full scale, from the start edge, former / settings | 5.12–5.20 / 4.95–5.01 ns | 6.00–6.08 / 5.88–5.96 ns | 4.37–4.44 / 4.23–4.28 ns | 7.44–7.52 / 7.31–7.38 ns |
| δ, STOP to FREEZE, former / settings | 641 / 632–635 ps | 887–892 / 878–886 ps | 493–495 / 484–486 ps | 1250–1258 / 1236–1254 ps |
| STOP spread over full scale, the other end and mid, former / settings | 68 / 56 ps | 250 / 245 ps | 24 / 32 ps | 520 / 516 ps |
| counts at mid-scale, Np / Nn, former / settings | 21 / 21, 21 / 21 | 21 / 21, 21 / 21 | 21 / 21, 21 / 21 | 20 / 20, 20 / 20 |
| counts at full scale and the other end | 0 / 63, 63 / 0 both | 0 / 63, 63 / 0 both | 0 / 63, 63 / 0 both | 0 / 63, 63 / 0 both |
| `t_fs_ns` from CLK↓, settings, FREEZE or cell 63 | 8.04 ns | 10.91 ns | 6.11 ns | 17.97 ns |

STOP moved by at most 0.5 % and δ by at most 2 %, and every count stayed. The full-scale cell now comes 2 to 4 % earlier, as the
fixed step had made the fastest chain late (section 15.1). The mean of each corner's four δ is what
`design/params/domino.tcl` records (633, 881, 485 and 1244 ps). `t_fs_ns` is now the later of FREEZE's crossing
and cell 63 (section 15.4), so it reads δ later than the former STOP-based figure. At the chosen point, Vcm
0.652 V, row `ripple_fs` reads 17.46 ns at ss_1v62_85c against 25 ns (run S5).

### 15.3 The regenerated tables and the chosen point

`boxrip arrival` made the tables of the four corners at 25 mV steps (run AR3) and the mismatch runs of tt_mm
(run AR4) with the settings of section 15.1. Each table records its options. The device tables of `boxrip char`
were not made again: a run of the tt table with the settings (run CH1) differed from the committed one by at most
0.28 %.

`boxrip size domino` on the new tables, with the δ recorded in `design/params/domino.tcl`, kept scheme H and M 18
and moved Vcm from 0.657 to 0.652 V (run Z15). The search gave windows of 90, 105, 115 and 45 mV at M 16, 17,
18 and 19. The next table gives scheme H at the chosen point in the code model (run Z15), with STOP from the start
edge. Section 10.3 defines the columns.

| corner | STOP | LSB | DNL | INL | top Np | bottom Nn | offset |
|---|---|---|---|---|---|---|---|
| tt | 6.06 ns | 27.7 mV | 0.385 | 1.162 | 0.36 | 0.36 | 0.26 LSB |
| ss | 8.43 ns | 24.0 mV | 0.425 | 0.947 | 0.61 | 0.61 | 0.25 LSB |
| ff | 4.48 ns | 32.0 mV | 0.378 | 1.388 | 0.19 | 0.19 | 0.20 LSB |
| ss_1v62_85c | 14.70 ns | 18.7 mV | 0.395 | 1.288 | 0.57 | 0.57 | 0.42 LSB |

Every code is present at every corner. At the former point (0.657 V) the new tables put STOP at 6.19, 8.63, 4.56
and 15.17 ns, within 0.9 % of the former tables, where the fast end moved most (section 15.1). INL stays over the stretch row's 1 LSB at tt, ff and ss_1v62_85c. The model's
mismatch samples on the new tt_mm runs (run Z16) gave 30 of 30 samples without a missing code, a least DNL of
−0.47 LSB, an offset of 0.21 ± 0.22 LSB with the largest 0.62 LSB, and a per-cell spread of 10.3 % at 0.05 V
(12.5 % in the former runs, section 11.1).

### 15.4 The window's edges on the drawn chains

Both edges of the window were measured on the extracted `chains` cell with the ripple bench at another common mode
(`-D "ripple_args=-vcm V"`). At the bottom edge the question is whether chain N reaches cell 63 at ff before the
freeze, with VINN at 0.05 V. At the top edge it is whether FREEZE, not STOP, crosses at the far end of the chains
before CLK rises at ss_1v62_85c. The table below gives the runs, with times from CLK↓, where CLK rises 25 ns
after it.

| corner | Vcm | figure | after idle | after full | other end | mid-scale | run |
|---|---|---|---|---|---|---|---|
| ff | 0.575 V | cell 63 of the full-scale chain | 4.780 ns | 4.727 ns | | | EB1 |
| ff | 0.575 V | FREEZE's crossing | 4.878 ns | 4.814 ns | 4.802 ns | 4.813 ns | EB1 |
| ff | 0.575 V | counts Np / Nn | 0 / 63 | 0 / 63 | 63 / 0 | 22 / 21 | EB1 |
| ss_1v62_85c | 0.700 V | FREEZE's crossing | 23.729 ns | 23.404 ns | 24.343 ns | 24.039 ns | ET1 |
| ss_1v62_85c | 0.700 V | counts Np / Nn | 0 / 63 | 0 / 63 | 63 / 0 | 20 / 20 | ET1 |
| ss_1v62_85c | 0.705 V | FREEZE's crossing | 24.623 ns | 24.270 ns | 25.271 ns | 24.958 ns | ET2 |
| ss_1v62_85c | 0.705 V | counts Np / Nn | 0 / 63 | 0 / 63 | 63 / 0 | 20 / 19 | ET2 |

At ff and 0.575 V code 63 is still reached at both ends, so the drawn window's bottom edge lies below 0.575 V and
was not found. Cell 63 comes only 87 to 98 ps before FREEZE there, so the edge is near. At ss_1v62_85c FREEZE
crosses 0.66 ns before CLK rises at 0.700 V, and 0.27 ns after it in the other end's conversion at 0.705 V. The top
edge therefore lies between 0.700 and 0.705 V, which leaves 48 to 53 mV above the chosen Vcm, short of ±50 mV by up
to 2 mV. The model puts the top at 0.710 V, because the drawn replica stops later than the tables (section 15.5).
Near both edges the two signal chains at mid-scale counted one cell apart with identical inputs (22 and 21 at ff
and 0.575 V, 20 and 19 at ss_1v62_85c and 0.705 V). `case:cm_tolerance` in `signoff/pending`
carries these edges.

Row `ripple_fs` and its bench now time the conversion to the later of FREEZE's crossing and cell 63, because the
taps are captured at FREEZE (tests `report-*` in `tests/ripple.test`).

### 15.5 The frozen counts on the extracted chains

`benches/frozen.tcl` now runs the extracted `chains` cell, so FREEZE's drawn track and driver are in it in place of
a lumped 40 fF. The next table gives it at tt, M 18 and Vcm 0.652 V (run FR4), with STOP from the start edge.

| Vd | STOP | δ | replica's input − Vcm | Np sim | Np model at sim freeze | Np model | Nn sim | Nn model at sim freeze | Nn model |
|---|---|---|---|---|---|---|---|---|---|
| −0.8 V | 6.714 ns | 631.2 ps | +8.53 mV | 63 | 63.00 | 59.01 | 0 | 0.78 | 0.71 |
| −0.4 V | 6.713 ns | 631.4 ps | +9.06 mV | 40 | 40.85 | 37.57 | 7 | 7.57 | 6.95 |
| 0 V | 6.709 ns | 631.7 ps | +9.36 mV | 21 | 21.52 | 19.75 | 21 | 21.52 | 19.75 |
| +0.4 V | 6.692 ns | 631.9 ps | +9.48 mV | 7 | 7.55 | 6.95 | 40 | 40.75 | 37.57 |
| +0.8 V | 6.674 ns | 631.5 ps | +9.46 mV | 0 | 0.77 | 0.71 | 63 | 63.00 | 59.01 |

Every frozen count equals the code model's count at the simulated freeze time, rounded down. The replica's STOP
comes at 6.674 to 6.714 ns against 6.061 ns in the tables, 10.1 to 10.8 % late, and δ is 631 to 632 ps, within
0.3 % of the recorded 633 ps. The replica's input sits 8.5 to 9.5 mV above Vcm at the start edge. In the tt
table, 9 mV more on the input makes cell 18 arrive 3.8 % later (6.061 against 6.294 ns), so the input accounts
for about a third of the lag. The rest was not measured apart. Section 13.1 names the other difference from the
tables' runs, the load of the freeze driver's NOR on the replica's STOP cell.

### 15.6 Methods of the ramp and the mismatch bench

A conversion of the three chains gives every tap's fall and every OUT's rise. Each one therefore gives a frozen
count per chain, a fractional count (N plus the part of cell N + 1's interval that FREEZE reached) and an arrival
row per chain. The ramp and the mismatch bench are sized on this.

The ramp needs so many held inputs per corner that the transfer formed from their rows matches the dense tables.
The table below gives scheme H at the chosen point from every Nth input of the tables only (and the highest), as
a ramp with that many held inputs would see the chains (`boxrip code -every N`, run Z17), as the change of the
largest |DNL| against the dense tables.

| inputs kept | tt | ss | ff | ss_1v62_85c |
|---|---|---|---|---|
| every 2nd (50 mV) | +0.001 | +0.018 | −0.015 | −0.012 |
| every 3rd (75 mV) | −0.001 | −0.024 | −0.016 | −0.024 |
| every 4th (100 mV) | +0.011 | +0.031 | −0.017 | +0.029 |
| every 6th (150 mV) | +0.047 | 1.249 (+0.824) | +0.011 | +0.188 |
| every 8th (200 mV) | +0.003 | −0.047 | +0.047 | 3.189 (+2.794) |

Every 4th input keeps the largest |DNL| within 0.031 LSB of the dense tables at every corner. Every 6th fails at
ss and every 8th at ss_1v62_85c. The ramp therefore needs 100 mV between held inputs, which is 13, 12, 13 and 11
inputs over the tables' ranges at tt, ss, ff and ss_1v62_85c, each read as one conversion.

The mismatch bench needs a least DNL and an offset for each of 30 samples. A dense run of one sample (run DN1,
tt_mm seed 1) simulated 25 conversions, Vd from −1.2 to +1.2 V in 0.1 V steps, five to a transient after a
warm-up, and formed scheme H from the rows of all of them and of every 2nd, 3rd, 4th, 6th, 8th and 12th (with the
last). Each chain's table then holds one row a conversion, at its own held input. The table below gives it.

| conversions | least DNL | largest \|DNL\| | INL | offset |
|---|---|---|---|---|
| 25 (every 0.1 V of Vd) | −0.348 | 1.447 | 1.824 | 0.515 LSB |
| 13 (0.2 V) | −0.356 | 1.268 | 1.916 | 0.493 LSB |
| 9 (0.3 V) | −0.453 | 3.409 | 4.067 | 0.474 LSB |
| 7 (0.4 V) | −0.377 | 1.048 | 1.893 | 0.449 LSB |
| 5 (0.6 V) | −0.533 | 10.150 | 10.150 | 0.446 LSB |
| 4 (0.8 V) | −0.570 | 4.853 | 9.632 | 0.247 LSB |
| 3 (1.2 V) | −0.592 | 1.863 | 8.682 | 0.362 LSB |

Thirteen conversions keep the least DNL within 0.008 LSB and the offset within 0.022 LSB of the dense run. Fewer
do not hold it. Nine were 0.105 LSB off on the least DNL where seven were 0.029 off, so the error does not fall
steadily with the number of conversions, and three put it 0.24 LSB low. The largest |DNL| of 1.45 LSB
is one wide code of this sample; the rows of `dnl_mc` and `offset_mc` read the least DNL and the offset only.

The offset can come from one conversion. At Vd = 0 the conversion gives the fractional counts 22.883 (P) and
22.603 (N) at FREEZE's crossing, and its neighbours at ±0.1 V give the slopes, −43.2 and +42.9 counts per volt.
Chain N's count steps up to 23 at Vd = +9.3 mV and down to 21 at −14.1 mV, which bounds code 31 and puts its centre at
−2.4 mV, an offset of 0.41 LSB with the tables' LSB of 27.7 mV. All 25 conversions give 0.515 LSB. One conversion
with slopes from the tables therefore places the offset within about 0.1 LSB, a tenth of the row's ±1 LSB. A
conversion that starts a transient needs no warm-up for this: the first and third of three equal conversions at
tt stopped 27 ps apart (0.4 %) with equal counts (runs CO1 and CO2).

A mismatch sample therefore needs about 13 conversions for its least DNL and one for its offset. Section 5 of
`docs/budget.md` books this.

## 16. The sampler

The sampler holds each conversion's inputs for the chains. Four bootstrapped switches `bootsw` sample VINP onto
Cs_p and half A of Cs_r, and VINN onto Cs_n and half B, and an nfet joins the halves of Cs_r after sampling. All
eight MIM capacitors (the four sampling capacitors and the four switches' C_b) lie in one p-tap guard ring on VSS.
The first conversion after the supply comes up is not valid, because C_b is charged only in hold.
The table below gives the sampler on its extracted layout at the four corners (run SM6, bench `sampler`) with the
switch that `boxrip size boot -vin_pp 0.6 -fs 20e6` chose (run B2). The former figures, of the switch before
Mslow and the buffer (runs SM1 and SM2), follow each value in parentheses.

| figure | tt | ss | ff | ss_1v62_85c |
|---|---|---|---|---|
| THD of INP, 0.6 Vpp at 9.6875 MHz (row thd at tt, at most −50 dB) | −56.05 (−56.47) dB | −49.97 (−53.88) dB | −60.60 (−59.05) dB | −41.79 (−49.05) dB |
| HD2 / HD3 of INP | −56.55 / −65.84 dBc | −50.50 / −59.59 dBc | −61.07 / −70.61 dBc | −42.45 / −50.58 dBc |
| THD of INP − INN | −65.82 (−83.69) dB | −59.57 (−79.88) dB | −70.59 (−87.01) dB | −50.55 (−75.13) dB |
| settling error after a full-range step (row sampler_settle, at most 0.25 LSB) | 0.0000 LSB | 0.0000 LSB | 0.0000 LSB | 0.0000 LSB |
| pedestal, worst of 0.05 V, Vcm and 1.254 V | 2.278 (2.405) mV | 1.990 (2.141) mV | 2.599 (2.712) mV | 1.664 (1.951) mV |
| largest gate-oxide voltage (row sampler_oxide, at most 1.98 V) | 1.972 V | 1.999 V | 1.948 V | 1.825 V |

Row thd is met at tt with 6.1 dB to spare, and row sampler_settle at every corner. Row sampler_oxide is met at tt,
ff and ss_1v62_85c and missed at ss by 19 mV (section 16.1). The old switch gave 2.077 V at tt (run SM5), across
Mtop's gate and drain as CK rose. THD at the slow corners is worse than before, because the bottom plate now falls
slowly as CK falls and the switch opens later at a high input than at a low one. At ss_1v62_85c it is −41.79 dB
against −49.05 dB, a corner the row does not name. The third harmonic now stands beside the second and no longer
cancels between the two sides. The settling error prints as zero to the bench's resolution of about 1 µV, and the
pedestal changes by less than 1.8 mV over the input range.

### 16.1 The bootstrapped switch

`design/bootsw.spice` is generated from `design/params/boot.tcl` by `tool/boxrip/netlist.tcl`. In hold (CK low)
Mbot holds C_b's bottom plate B at VSS, Mtop charges its top plate T to VDD, and Moff through the cascode Mcas
holds the switch's gate G at B. While tracking, Min puts B on VIN and Mon, whose gate X Mxn and then Mxg pull to
B, puts T on G through Mslow, so G rides about VDD · C_b / (C_b + C_par) above VIN. Mtop, Mslow and Mon sit in an
n-well tied to T, because T rises above VDD. Moff returns to B rather than VSS, so G never falls below B. Mbot and
Moff take CKB through a buffer of two inverters (Mb1p, Mb1n, Mb2p, Mb2n). The table below gives the sizes (run
B2).

| device | W × L or side | rule |
|---|---|---|
| Msw, the sampling switch | 4.22 × 0.15 µm (drawn 4 × 1.05 µm) | the width that needs the smallest C_b at ss_1v62_85c |
| Mbot | 0.42 × 0.15 µm | least width, so that B falls no faster than G follows it as CK falls |
| Mslow | 0.42 × 1.0 µm | long, so that G rises slowly enough for the held side to follow a full-range step |
| Min, Mtop, Mon, Mxp, Mxn, Mxg, Mcas, Moff, Mb1p, Mb1n | 0.42 × 0.15 µm | least size |
| Mb2p, Mb2n | 0.84 × 0.15 µm | two least widths, to drive Mbot and Moff |
| C_b (cap_mim_m3_1) | 5.6 × 5.6 µm | the smallest square that holds the needed Vgs plus 0.1 V at every corner, with C_par raised by 50 % |

The held value must settle to 4.67 mV, a quarter of the smallest corner's LSB (18.7 mV at ss_1v62_85c), after a
full-range step of 1.204 V within 19.4 ns, the 24.4 ns of tracking less 5 ns for G's rise. C_par takes the drawn
wiring of G (3.4 fF) and T (1.8 fF) from the sampler's extraction, and Mslow's gate, which lies between T and B,
is counted with C_b. The device tables give the body effect up to a source-to-bulk voltage of 1.0 V, and the
model extrapolates it linearly above.

The prediction was held against a simulation of the schematic on Cs at VIN 1.254 V (test `bench-1` of
`tests/boot.test`, tt). It gives 1.588 V against 1.587 V simulated (−0.09 %), and G reaches 90 % of its boosted
level 2.3 ns after CK rises, inside the 5 ns the sizer allows. At ss_1v62_85c the rise takes up to 3.8 ns (run OX2).

**Gate oxide.** Every gate oxide must stay within VDD + 10 % (1.98 V) at every corner. The bench prints the
largest voltage of any MOSFET of the extracted sampler over the whole run (`oxide_v`) from gate to source, gate to
drain, and gate to bulk in accumulation, where an nfet's gate lies below its bulk or a pfet's above it. There no
channel forms and the surface sits at the bulk. In depletion and inversion the depletion layer or the channel takes
the bulk's side, so the oxide sees the gate-to-source or gate-to-drain voltage, which the other pairs hold. A first
form of the check counted gate to bulk wherever the gate lay less than the zero-bias threshold above the lower
diffusion (run SM5). It flagged Msw at 2.02 to 2.08 V as CK fell, with G 0.76 V above a source at 1.254 V, where the
surface is depleted to about the source's potential. Test `hand-1` of `tests/oxide.test` holds every pair against
a hand figure on driven nodes, with gate to bulk counted only in accumulation.

The old switch put up to 2.34 V across gate oxides in the schematic bench (run OX1). There were three causes. Msw's
gate rose to its boosted level in 0.45 ns while the held side still lay up to 1.2 V below the input. Mbot pulled B
down faster than G followed through the cascode as CK fell (G to B 2.15 V at tt). And B dipped below VSS as CK
rose, while T shared its charge with G and neither Mbot nor Min held B (VDD to X 2.09 V). Three changes were tried,
and the table below gives each one's worst figure over tt, ss and ff at VIN 0.05 and 1.254 V on the schematic
(runs OX1 to OX3) and THD at ss_1v62_85c on the schematic sampler (run SB1).

| attempt | largest gate oxide | THD at ss_1v62_85c | what it showed |
|---|---|---|---|
| the old switch | 2.34 V (Msw gate to drain) | −54.07 dB | |
| 1. widths only: Mcas and Moff 4 and 8 least widths, Mbot half as wide, Mon 0.6 µm long | 1.98 to 2.23 V | not run | each change moved the stress to another pair |
| 2. Mslow in series with Mon, Mbot and Moff on the buffered CKB, Mbot of least width (as built) | 1.936 V | −39.50 dB | every pair within the limit on the schematic, the extracted sampler 1.999 V at ss |
| 3. as 2 with Mcas's gate on T and Moff's gate on CKB, X, or a node Y like X | 1.92 to 2.30 V | −43.1 to −56.3 dB | a fast turn-off and a low stress did not come together |

Attempt 3 shows the limit of this topology. While B is at a high VIN, no nfet whose gate is at most VDD conducts
from G towards B, because its source sits at VIN and its threshold rises with the body effect. Mcas with its gate
at VDD and Moff both meet this, so G can only follow B once B has fallen below about 0.6 V. A fast bottom plate
then leaves G up to 0.6 V further above B than while tracking (2.16 to 2.30 V with THD −53 to −56 dB), and a slow
one opens the switch at a time that depends on the input (THD −39 to −44 dB). With Mcas's gate on T the cascode
conducts, but Moff then meets the same bound, and with Moff's gate on X the hold state latched with G high (X low
keeps Moff off, G high keeps Mxg on). The switch as built is attempt 2. On the extracted sampler it misses the row
at ss by 19 mV, across Mon's gate X and drain G as SAMP rises with the input's full-range fall. X is kicked 0.16 V
above VDD by the clock's edge through Mxp and Mxn, and G 0.04 V below VSS through Msw's overlap with the falling
input. `adc6:spec:sampler_oxide` stays in `signoff/pending` with this figure.

Mcas's drain sits on the boosted gate, so its junction to the substrate sees 2.90 V (test `bench-1`). That is a
reverse bias of a junction, not an oxide stress, and the kit's documentation on this machine gives no limit for it.
With only nfet_01v8 in the p-substrate and no deep n-well, some nfet drain must sit on G to pull it to VSS. It stays
listed in `signoff/pending` (`miss:bootsw_stress`).

### 16.2 The layout

`layout/bootsw.tcl` draws the switch from `design/params/boot.tcl`, with Msw and Mb2n and Mb2p split into fingers,
Mtop, Mslow and Mon on one strip in an n-well of their own tied to T, the buffer at the far side from G and T, and
C_b over the devices, its bottom plate (met3) on B and its top plate on T. `layout/sampler.tcl` places the four
capacitors in one row on a shared met3 bottom plate tied to the ring, a bootsw under each, and one closed p-tap
ring around all of them, contacted through licon and mcon every 0.51 µm. Half B of Cs_r is the size of half A (22.3
µm), and INRB carries a load of the same kind as the replica chain's own VIN load: 67 dummy nfets held off, whose
sources extract as chain63's 67 Mn sources do, and met2 wiring that extracts 55.45 fF more on INRB than on INRA,
against 55.5 fF on chain63's VIN. That wiring couples to VSS, where chain63's VIN couples mostly to PRE and PHIB.
The short switch is an nfet of 20 µm, drawn symmetric so that INRA and INRB carry the same junctions. It settled
two 22.3 µm MIMs from 1.25 and 0.05 V to within 0.6 mV 0.9 ns after the short at ss_1v62_85c, but its gate lifts
the shorted node by about +9 mV there and +13 mV at tt, a common-mode shift of the replica that is not compensated
(`miss:sampler_short_lift`). The benches of the chains still sample on ideal switches with half B at 24.5 µm; the
sampler joins them with the whole block.

This paragraph describes the sampler of the 67-leaf replica. Section 17.4 gives the present one, with the scaled replica switches, 22 dummies and a comb matched to the replica's own VIN wiring. `bootsw` is 10.41 × 6.04 µm (62.9 µm²) and `sampler` 117.04 × 66.10 µm (7736 µm²). Both cells are clean in drc, lvs
(pins and device sizes) and pex with `parasitics = "c"` under `signoff run` (run C11). `make check-guard` runs
`tool/check/guard.py` on the sampler, which passes with 8 capacitors in one closed ring, and
`tests/sampler_layout.test` applies `tests/faults/guard_ring_removed.patch` to a copy, whose sampler the check
fails naming the guard ring.

### 16.3 The crossings

The bench ran once at four corners outside the specification's, added to a configuration in `build/` only
(runs SX1 to SX4 with the old switch, run SX6 with the switch as built). The table below gives run SX6, with run
SX1 to SX4's THD in parentheses.

| figure | ff_1v62_85c | ss_m40c | ss_rclow | ff_rchigh |
|---|---|---|---|---|
| THD of INP | −55.81 (−54.22) dB | −50.68 (−55.55) dB | −52.34 (−53.51) dB | −58.57 (−59.39) dB |
| settling error | 0.0000 LSB | 0.0000 LSB | 0.0000 LSB | 0.0000 LSB |
| pedestal | 2.340 mV | 1.954 mV | 2.384 mV | 2.160 mV |
| largest gate-oxide voltage | 1.772 V | 2.010 V | 1.999 V | 1.948 V |

THD stays under −50 dB at these four crossings, and the held value settles at all. The gate oxide exceeds 1.98 V
at the slow process corners at 1.8 V (ss_m40c and ss_rclow), by the same edge as at ss (section 16.1). At ss, 1.62
V and 27 °C (run LC1) THD is −42.42 dB, close to ss_1v62_85c's −41.79 dB, with HD2 at −43.14 dBc. There the held
value settles to 0.0000 LSB, the pedestal is 1.624 mV and the largest gate oxide 1.837 V.

### 16.4 The bench

`benches/sampler.tcl` drives the extracted sampler at 20 MS/s and 50 % duty. A full-range step on VINP arrives
with SAMP's rise, up and back, and INP is read 0.2 ns before SAMP falls (`settle_mv`, `settle_lsb`). The pedestal
is INP 1 ns after SAMP falls less INP 0.2 ns before, after a whole period at 0.05 V, Vcm and 1.254 V. Then VINP
and VINN carry Vcm ± 0.3 sin(2π fin t) with fin = 31/64 · 20 MHz, near Nyquist where the switch distorts most,
and after four warm-up periods 64 held values of INP and INN are read 0.2 ns before SAMP rises.
`tool/boxrip/spectrum.tcl` forms THD from harmonics 2 to 5, folded by aliasing, and fails a record whose largest
other bin is above −70 dBc (not coherent), or one with a missing or garbled value (tests in
`tests/spectrum.test` and `tests/sampler.test`). The bench takes `option sparse`, `reltol=1e-4` and a largest step
of 100 ps after the project's control lines. With KLU the switch needed about 40 Newton iterations a time point
while tracking a high input, 141 CPU-s for the run against 1.5 CPU-s with the sparse solver and pedestals equal
within 1 µV, and at the default reltol the spare bins rose to −71 dBc. Against a run at 20 ps and `chgtol=1e-17` on
the schematic THD agreed within 0.01 dB. A run at one corner took 33.5 CPU-s with `signoff`'s extraction with the
old switch (run SM4). The bench also reads every MOSFET of the netlist it is given and prints the largest
gate-oxide voltage over the run (`oxide_v`) and the pair that holds it, as section 16.1 defines. It runs at the
four corners, for row sampler_oxide.

## 17. The 12-device leaf

### 17.1 The leaf

The leaf keeps the delay path of section 9 device for device (Mn, Mp, Mrst, Mpr, Mdio, Mpre) and replaces the
tap latch by a clocked inverter and a buffer. The clocked inverter drives the inner node H from OUT while FREEZE is
low, its pfet pair gated by FREEZE and its nfet pair by FREEZEB, the clocked devices next to H. The inverter Mtn,
Mtp drives the port TB from H, so that no load outside the chains reaches the node that holds the tap. OUT drives
the gates of Mc1n and Mc1p, as it drove the latch's input pair before. The leaf has no FREEZE inverter and no
keeper, so it has 12 devices against 18.

A fired cell's H falls through the nfet pair, whose gate is FREEZEB. The freeze instant of a falling tap is
therefore FREEZEB's fall, and the benches take it there. TB is high once fired, the inverse of the latched
leaf's tap. `therm2bin` keeps its inputs low once fired, so the tap register `treg` of step 6a inverts
(`build:cell:treg` in `signoff/pending`). During reset FREEZE is high, so H keeps the frozen tap until CLK falls,
and H is restored from OUT before the start edge.

The leaf is drawn 4.965 × 6.555 µm (32.55 µm², 32.70 µm² as `signoff` measures it), against 6.245 × 6.555 µm
(40.94 µm²), with the rows and height of the latched leaf. FREEZEB runs on its own met2 track in the gap between
the n and p rows, as high as the rules allow. A first track 0.76 µm lower coupled 578 aF to VIN, and the track as
drawn couples 213 aF to VIN, 90 aF to H and 36 aF to G. The leaf, `domino_row3`, `chain63`, `replica` and
`chains` are clean in drc, lvs and pex (run LY1).

The table below gives the delay bench on the extracted leaf (run LB1) beside the latched leaf's figures with the
same settings (run S5, section 15.2).

| figure | tt | ss | ff | ss_1v62_85c | bound |
|---|---|---|---|---|---|
| `delay_model` err_pct, 12-device leaf | 15.52 % | 14.20 % | 17.39 % | 14.02 % | 30 % |
| `delay_model` err_pct, latched leaf | 15.49 % | 14.14 % | 16.97 % | 14.25 % | 30 % |
| delay at 0.2 / 0.5 / 0.8 V, 12-device leaf | 95.9 / 198.5 / 695.1 ps | 115.6 / 255.3 / 1082.6 ps | 81.6 / 158.2 / 465.4 ps | 146.9 / 370.2 / 2937.8 ps | |
| `freeze` frz_fired | 0 | 0 | 0 | 0 | 1 |

The delay path moved by less than 1 % (695.1 against 702.8 ps at 0.8 V and tt, run LD1 of section 9), and every
row holds. Row `freeze` now counts the taps of cells 4 to 8 of chain fz that are high at the end, with FREEZE
raised and FREEZEB lowered by cell 3's OUT.

### 17.2 The replica and the chains

`replica` holds the M = 18 signal cells with two dummies at each end, the same leaf in the same orientation, and
STOP is the OUT of its last signal cell. `chain63` and `replica` share one tiling proc (`chain::tile` in
`layout/chain63.tcl`). `chains` stacks P, then the replica with the freeze driver at its start end, then N
mirrored, so that both signal chains turn their VDD side to the middle row across the same rail gap and see the
same neighbours. In the extracted netlist TPk and TNk carry identical capacitance for every k, and the largest
difference between any two matching internal nets of XP and XN is 1.1 aF. FREEZE and FREEZEB leave the driver on
short jogs and meet their columns on the P/N axis, so each runs as far to P as to N. The replica's runs are
shorter, and its track is 223 µm shorter than P's. The table below gives the cells (run LY1).

| cell | drawn size | area | devices | former |
|---|---|---|---|---|
| domino_cell | 4.965 × 6.555 µm | 32.70 µm² | 12 | 6.245 × 6.555 µm, 18 devices |
| chain63 | 333.075 × 6.555 µm | 2193 µm² | 804 | 418.8 × 6.6 µm, 2758 µm², 1206 |
| replica | 109.650 × 6.555 µm | 722 µm² | 264 | a chain63 |
| freeze | 19.715 × 6.555 µm | 129.8 µm² | 18 | 17.7 × 6.6 µm, 10 devices |
| chains | 354.84 × 19.69 µm | 7008 µm² | 1890 | 439.9 × 19.8 µm, 8713 µm², 3688 |

The next table gives the ripple bench on the extracted chains at the chosen point (M 18, Vcm 0.652 V, run RN5)
beside the latched leaf's chains (run S5 and section 15.2). Times are from CLK's fall. The freeze is FREEZEB's
fall, and δ runs from STOP to it. The fractional count is the number of cells whose OUT rose by the freeze plus
the part of the next cell's delay gone by.

| figure | tt | ss | ff | ss_1v62_85c |
|---|---|---|---|---|
| `t_fs_ns` (ns; row `ripple_fs` at ss_1v62_85c, at most 25 ns) | 7.49 | 10.15 | 5.71 | 16.74 (latched: 17.46) |
| STOP at mid-scale (ns) | 6.86 | 9.31 | 5.23 | 15.66 |
| δ, STOP to the freeze, new / recorded | 636–637 / 633 ps | 871–876 / 881 ps | 486–488 / 485 ps | 1214–1223 / 1244 ps |
| FREEZE's rise against FREEZEB's fall, `skew_ps` (at most 10 ps) | 3.7 to 6.6 ps | 3.2 to 6.9 ps | 5.9 to 8.6 ps | 0.8 to 4.7 ps |
| counts at mid-scale Np / Nn, new / latched leaf | 20 / 20, 21 / 21 | 20 / 20, 21 / 21 | 20 / 20, 21 / 21 | 19 / 19, 20 / 20 |
| fractional counts at mid-scale, P / N | 20.90 / 20.88 | 20.91 / 20.88 | 20.97 / 20.98 | 19.97 / 20.12 |
| replica's input at the start edge − Vcm | +1.9 to +3.2 mV | +1.1 to +1.5 mV | +3.3 to +6.2 mV | +0.3 to +0.7 mV |
| counts at full scale and the other end | 0 / 63, 63 / 0 | 0 / 63, 63 / 0 | 0 / 63, 63 / 0 | 0 / 63, 63 / 0 |

Row `ripple_fs` reads 16.74 ns against 17.46 ns. The replica now stops 3 to 6 % after the tables' STOP at the
chosen point, against 10 % on the latched chains, and its input sits within 6.2 mV of Vcm at the start edge,
against +8 to +9 mV. The mid-scale counts are one lower than on the latched chains, as a replica that lags less
makes them. At identical inputs P and N count alike at every corner, and their fractional counts differ by at
most 0.16 of a count at the chosen point (ss_1v62_85c).

The table below gives the mid-scale counts at the window's edges of section 15.4 (runs WE1 at 0.575 V and WE2 at
0.705 V, with the driver's FREEZEB stage at 0.8 and 1.0 of its share, section 17.3).

| Vcm | figure | tt | ss | ff | ss_1v62_85c |
|---|---|---|---|---|---|
| 0.575 V | Np / Nn | 21 / 21 | 21 / 21 | 21 / 21 | 20 / 20 |
| 0.575 V | fractional P / N | 21.63 / 21.56 | 21.65 / 21.56 | 21.68 / 21.65 | 20.87 / 20.92 |
| 0.705 V | Np / Nn | 20 / 20 | 20 / 20 | 20 / 20 | 19 / 19 |
| 0.705 V | fractional P / N | 20.44 / 20.47 | 20.41 / 20.44 | 20.53 / 20.58 | 19.26 / 19.49 |

The largest difference of the fractional counts is 0.24 of a count (ss_1v62_85c, 0.705 V), against one whole
cell near both edges on the latched chains. The edges themselves moved. At ff and 0.575 V the full-scale chain's
taps read 61 at the freeze in run WE1, and its fractional count reads 63.00, because the taps were then read at
FREEZEB's fall, before two cells' H had reached TB through the buffer, so the bench failed on the missing
full-scale tap. The bench now reads the taps 1 ns after the freeze (`t_settle` in `benches/ripple.tcl`). At
ss_1v62_85c and 0.705 V the freeze comes 23.5 to 24.3 ns after CLK's fall, before CLK rises, where the latched
chains froze after it. Both edges are measured again in the next step (`case:cm_tolerance`).

### 17.3 The freeze driver

The driver makes FREEZE and FREEZEB from STOP or CLK, whichever rises first: a NOR, a first inverter onto F1,
then FREEZE's branch of an inverter and a final stage whose pfet is the widest device, and FREEZEB's branch of an
open transmission gate and a final stage whose nfet is the widest. A cross-coupled pair of inverters on FREEZE and
FREEZEB pulls the later edge toward the earlier one. `tool/boxrip/freeze.tcl` sizes it for the new load, 156
leaves (2 × 67 + M + 4) with one least-size gate a leaf on each net, 146 fF on FREEZE and 134 fF on FREEZEB at tt
against 479 fF on the former single net. The stage shares were set on the drawn driver with schematic chains
(runs g1 to g5 and x_v1 to x_v7 of the driver), then the FREEZEB stage's nfet on the extracted chains. The table
below gives the skew on the extracted chains for that share.

| inv4's nfet share | tt | ss | ff | ss_1v62_85c | run |
|---|---|---|---|---|---|
| 0.8 | −6.0 to −3.2 ps | −10.1 to −4.3 ps | −2.7 to −0.2 ps | −14.0 to −9.6 ps | RN3 |
| 1.0 | +5.5 to +8.3 ps | +3.6 to +8.2 ps | +7.8 to +10.2 ps | −5.3 to +6.0 ps | RN4 |
| 0.95 (as built) | +3.7 to +6.6 ps | +3.2 to +6.9 ps | +5.9 to +8.6 ps | +0.8 to +4.7 ps | RN5 |

The skew depends on how many cells have fired, because the clocked pair's gate capacitance follows the state of
OUT. On schematic chains with every cell fired it reached +17.0 ps and with none −14.2 ps at ss_1v62_85c (run
x_v7), states that the ripple bench's conversions do not hold. With the skew within 10 ps the ripple bench's
freeze instant, FREEZEB's fall, and FREEZE's rise lie within 8.6 ps. The driver's run race_tt showed that a freeze
on CLK's rise comes about 400 ps after reset, with PHI equal to CLK, has pulled OUT low, so every fired H rises
again. Reset must follow the freeze (clkgen, step 6a, `build:cell:clkgen`).

### 17.4 The replica's switches and its input

The replica's halves of Cs_r (22.3 µm squares) now sample through `bootsw_r`, a switch scaled to its half: Msw
2.12 µm against 4.22 µm, by the capacitance ratio 0.503 of the halves to Cs_p (31.5 µm), so that each replica
switch injects its charge onto its half as a signal switch does onto Cs_p. C_b does not scale with Msw, because
only about 2 of the 10 fF on G scale with Msw and the rest are least-size devices and wiring. `boxrip size boot`
sets it at 4.95 µm, the smallest side at which G is boosted at least as high as in `bootsw` at every corner and
input (ratio 0.503 would give 3.95 µm, which boosts G 28 to 34 mV less at ss_1v62_85c). The other devices keep
their sizes. `bootsw_r` is 60.19 µm² and the sampler 117.04 × 61.91 µm (7246 µm²), clean in drc, lvs and pex, and
`make check-guard` passes (runs C3 and B4 of the sampler).

The table below gives the boosted gate's overdrive G − VIN at ss_1v62_85c at three inputs.

| case | bootsw | bootsw_r | run |
|---|---|---|---|
| schematic, C_b 4.95 µm | 1.512 / 1.480 / 1.454 V | 1.524 / 1.499 / 1.480 V | V1 |
| schematic, C_b 3.95 µm | 1.512 / 1.480 / 1.454 V | 1.484 / 1.449 / 1.420 V | V3 |
| extracted sampler, XSp against XSra | 1.475 / 1.417 / 1.360 V | 1.482 / 1.428 / 1.378 V | V2 |

The inputs are 0.05, 0.652 and 1.254 V. INRB's stand-in for the replica chain's own VIN load is now 22 dummy nfets
of Mn's width (M + 4) and a met2 comb that extracts 16.78 fF more on INRB than on INRA, against the replica's VIN
wiring of 16.77 fF (extracted). The chain benches' sampler lengthens half B from 22.3 to 23.0 µm, against 24.5 µm
for a replica of 67 leaves (`tool/boxrip/arrival.tcl`), the extra length scaled by the leaves.

The sampler bench holds every figure of run SM6 (run SM8). The table below gives them.

| figure | tt | ss | ff | ss_1v62_85c |
|---|---|---|---|---|
| `thd_db`, SM8 / SM6 | −56.05 / −56.05 | −49.98 / −49.97 | −60.59 / −60.60 | −41.79 / −41.79 |
| `settle_lsb` | 0.0000 / 0.0000 | 0.0000 / 0.0000 | 0.0000 / 0.0000 | 0.0000 / 0.0000 |
| `oxide_v` (V) | 1.9719 / 1.972 | 1.9990 / 1.999 | 1.9484 / 1.948 | 1.8256 / 1.825 |
| `pedestal_mv` | 2.278 / 2.278 | 1.990 / 1.990 | 2.598 / 2.599 | 1.663 / 1.664 |

The replica's input at the start edge against Vcm, as the ripple bench prints it on the chain benches' sampler of
ideal switches (`vrep_TAG_mv`), is given with the chains in section 17.2. On the transistor sampler two effects
add to it. With the short 5 ns after SAMP falls, when every switch has opened, the shorted node sits +10.99,
+9.39, +12.99 and +7.71 mV above the input's common mode at Vd 0 at tt, ss, ff and ss_1v62_85c on the schematic
(run L2; +9.20, +7.84, +10.94 and +6.34 mV with replica switches the size of the signal switches), and +10.30 mV
at tt on the extracted sampler (run L4). The short switch's gate sets most of it (`miss:sampler_short_lift`). The
scaled switch now injects as a signal switch does, and since its injection is negative, the net offset against
the chains' held common mode grows by 1.5 to 2 mV.

The runs also found the switches slow to open at a high input. After CK falls, G reaches VIN + 0.1 V at VIN
1.254 V after 1.24, 2.42, 0.75 and 5.97 ns at tt, ss, ff and ss_1v62_85c (`bootsw_r` 0.91 to 5.13 ns, run V1),
while the chain benches short the halves 0.1 ns and start the chains 1.0 ns after SAMP falls. With that timing the
transistor sampler's shorted node lifts by up to +54 mV at tt and +156 mV at ss_1v62_85c at Vd ±0.8 V (run L1).
This is the price of the slow bottom plate of section 16.1. EVAL must wait for the switches (clkgen, step 6a),
and at ss_1v62_85c the wait of about 6 ns then counts against `ripple_fs` (16.67 ns of 25 ns, section 17.2). The
item is listed as `miss:sampler_turn_off`.

### 17.5 The held tap

A fired tap is held on H, low, and an unfired one high, each on its own capacitance from FREEZEB's fall until the
tap register closes. `benches/tap_hold.spice` runs an 8-cell chain on a held 0.5 V input whose FREEZE and FREEZEB
follow cell 4's OUT. Cell 3's H is held fired while its neighbour fires. Cells 5 to 8 fire during the hold, and
cell 6's H is held unfired while it and both its neighbours fire. The hold runs from FREEZEB's fall to the end of
the evaluation half, 23.4 to 24.2 ns. It must be at least 21 ns, the evaluation half less 4 ns, below the
earliest freeze of any corner (4.7 ns from CLK's fall at ff, section 17.2), or the bench fails. Project row
`tap_hold` bounds the larger move of either node from its value at FREEZEB's fall at 10 % of VDD. The next table
gives the bench on the extracted leaf (run TH2) and at the crossings of section 13.2 (run LX1).

| corner | fired H, move | unfired H, move | `dv_pct` | hold |
|---|---|---|---|---|
| tt | 3.607 % | 4.394 % | 4.394 % | 24.02 ns |
| ss | 3.514 % | 3.948 % | 3.948 % | 23.83 ns |
| ff | 3.703 % | 4.887 % | 4.887 % | 24.16 ns |
| ss_1v62_85c | 3.409 % | 4.312 % | 4.312 % | 23.43 ns |
| ff_1v62_85c | 3.575 % | | 4.928 % | 23.95 ns |
| ss_m40c, ss_rclow, ff_rchigh | | | 3.362 to 4.9 % | 23.6 to 24.2 ns |
| ss at 1.62 V and 27 °C (run LC1) | 3.342 % | 3.604 % | 3.604 % | 23.08 ns |

The fired node reaches its extreme within 0.9 ns of FREEZEB's fall, as its neighbour fires. The unfired node dips
while its neighbours fire and then drifts up, to its largest value 15 to 24 ns into the hold. The causes were not
separated. A first form of the bench held 21 ns from FREEZEB's fall on a 0.8 V input,
so that at ss_1v62_85c the window ran 8 ns into the next reset. It read 9.615 % there (run LB1), set by PRE's
rise at 101 ns, after the tap register would have closed. The bench was changed to the form above after that run.

### 17.6 Preset without history on the 12-device leaf

Row `preset_history` holds on the extracted leaf at 1.873 % at tt and 1.575 % at ss_1v62_85c (run LB1), against
1.228 and 1.025 % on the latched leaf (run S5). On the schematic it is 1.220 and 0.858 % (run PS1), so the rise
comes from the drawn leaf's coupling, most likely from G to the tap nodes, whose states differ after a firing and
after an idle conversion. It was not isolated. At the crossings the figure is 1.144 % at ff_1v62_85c, 1.997 % at
ss_m40c, 1.940 % at ff_rchigh and 2.051 % at ss_rclow (run LX1), over the row's 2 % at the last, listed as
`miss:preset_history_rclow`. At ss, 1.62 V and 27 °C the bench forms no figure (run LC1). Its chain
at Vin 0.8 V gives no delay of cell 5 there, most likely because 0.8 V lies past Mn's pass limit at that
temperature. The crossing is listed as `miss:preset_crossing_cold`.

### 17.7 The landed rows on the new cells

The table below gives every landed row on the new cells beside its former figure (runs C14, LB1, RN5, SM8 and
TH2 against runs S5, C13 and SM6). Run C14 gave the same figures as the separate runs for every row they share.

| row | corners | new | former | bound |
|---|---|---|---|---|
| `delay_model` | four | 14.02 to 17.39 % | 14.14 to 16.97 % | 30 % |
| `preset_history` | tt, ss_1v62_85c | 1.873 / 1.575 % | 1.228 / 1.025 % | 2 % |
| `freeze` | four | 0 | 0 | 1 |
| `tap_hold` | four | 3.948 to 4.887 % | not built | 10 % |
| `ripple_fs` | ss_1v62_85c | 16.74 ns | 17.46 ns | 25 ns |
| `encoder` | four | 0 | 0 | 0 |
| `sampler_settle` | tt, ss_1v62_85c | 0.0000 LSB | 0.0000 LSB | 0.25 LSB |
| the swapped-capacitance fault | four | caught, 33939 to 61209 % | caught | caught by `delay_model` |

### 17.8 The cost of a conversion

A conversion of the new chains cut 1 ns after the freeze costs 37.1 CPU-s of transient at tt against 71 CPU-s,
and a full period 65.5 against 141 CPU-s, with the same number of time points (`docs/budget.md` section 4.1, runs
CN1 to CN3). The chains netlist holds 1890 devices against 3688, and a run holds 1.6 GB against 3.0 GB. The ripple
bench's eight conversions took 308 to 328 CPU-s of transient at the four corners (run RN5) against 786 s of wall
time in CI before.

## 18. Runs

The runs named above are listed in the table below, each with its command from the repository root.

| run | command | netlist | date |
|---|---|---|---|
| S1 | `taskset -c 0,1 signoff run signoff/adc6.toml` (commit 8497f17, verdict SIGNOFF OPEN) | extracted, rc | 2026-12-21 |
| D1–D4 | `signoff sim signoff/adc6.toml delay --schematic --corner C` for C = tt, ss, ff, ss_1v62_85c | schematic | 2026-12-21 |
| P1, P2 | `signoff sim signoff/adc6.toml preset --schematic --corner C` for C = tt, ss_1v62_85c | schematic | 2026-12-21 |
| X1, X2 | `signoff sim signoff/adc6.toml delay --corner tt` with `parasitics = "rc"` (X1), then `"c"` (X2) in `[[cell]] domino_cell`, the bench before chain fz was added | extracted | 2026-12-21 |
| J1 | run S1's tt delay deck with `cells.spice` replaced by the schematic carrying the extracted junction areas (ad, as, pd, ps of each device) and no wiring, plain `ngspice -b` | schematic with junctions | 2026-12-21 |
| S2 | `signoff run signoff/adc6.toml` inside C2: the delay bench as a command (`benches/delay.tcl`) and the swapped-capacitance fault | extracted, rc | 2026-12-22 |
| C2 | `HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` in a clean clone of commit f6d3474 beside the lock (`140 passed, 0 failed`, SIGNOFF OPEN) | extracted, rc | 2026-12-22 |
| Z1 | `bin/boxrip size domino -bits 6 -fs 20e6 -vdd 1.8 -corner ss` (prediction only, no ngspice) | model | 2026-12-22 |
| F1–F3 | the delay bench's ss deck (schematic), FREEZE held inactive, with the cell edited: F1 as drawn (Mfrz, a pfet in series with Mp's source), F2 without Mfrz (Mp's source on VDD), F3 with the freeze device as an nfet in series with Mn's source (gate held at VDD) | schematic | 2026-12-21 |
| T1 | the tt deck of `boxrip arrival` at 0.45 V on the first leaf, run with tstep 10, 20 and 50 ps | extracted leaf, c | 2026-12-22 |
| AR0 | `bin/boxrip arrival -jobs 7` on the first leaf (freeze pfet in Mp's path) | extracted leaf, c | 2026-12-22 |
| AR1 | `bin/boxrip arrival -jobs 7` on the latched leaf: the tables `models/sky130/arrival/CORNER.tcl` | extracted leaf, c | 2026-12-22 |
| AR2 | `bin/boxrip arrival -seeds 1-12 -jobs 7`: `models/sky130/arrival/tt_mm.tcl` | extracted leaf, c | 2026-12-22 |
| K0 | `bin/boxrip code -tables T -search 10:34 -sweep 0.3:0.9:0.005` on run AR0's tables | model on tables | 2026-12-22 |
| K1–K3 | `bin/boxrip arrival -leaf L -step 0.05 -out T` with L the first leaf's extracted netlist edited (K1, K3) or the drawn leaf on 4 pF (K2, `-cs` set for 4 pF), then the search of K0 on T | extracted leaf, c | 2026-12-22 |
| K4–K6 | as K1 on the latched leaf's extracted netlist edited (K4: Mc1n, Mc2n, Mc1p, Mc2p W 0.84; K5: an nfet 0.42 × 0.5 µm from OUT to VSS; K6: Mp's L 0.25), in copies of the tree | extracted leaf, c, edited | 2026-12-22 |
| K7s | run AR1's tables with every other input row kept (0.05 V upward in 50 mV steps, a scratch copy), searched as K0 | model on tables | 2026-12-22 |
| Z5 | `bin/boxrip code -m 20 -vcm V` for V = 0.595, 0.600, 0.705, 0.710 | model on tables | 2026-12-22 |
| Z7 | `bin/boxrip size domino -bits 6 -fs 20e6 -vdd 1.8 -corner ss`, the freeze driver's gates counted from the latched leaf: `design/params/domino.tcl` | model on tables | 2026-12-22 |
| Z8 | `bin/boxrip code -mc 30 -seed 11` | model on tables | 2026-12-22 |
| Z9 | `bin/boxrip code -scheme W -m M -sweep 0.40:0.70:0.05 -corner tt,ss,ff` for M = 16, 20, 24, 28, 32, 40 | model on tables | 2026-12-22 |
| LD1 | `signoff sim signoff/adc6.toml delay --corner tt` on the latched leaf | extracted, rc | 2026-12-22 |
| LS1 | `signoff sim signoff/adc6.toml delay --corner tt --schematic` on the latched leaf | schematic | 2026-12-22 |
| LC1 | run LD1's deck with FREEZE's source held at the clock's level, plain `ngspice -b` | extracted, rc | 2026-12-22 |
| FR1 | `tclsh benches/frozen.tcl tt 20 0.655 -0.8,-0.4,0.0,0.4,0.8 -jobs 3`, halves of Cs_r equal, the driver of an earlier gate count | extracted leaf, c | 2026-12-22 |
| FR2 | `tclsh benches/frozen.tcl tt 20 0.652 -0.8,-0.4,0.0,0.4,0.8 -jobs 5` after run Z7, halves equal; Vd 0.4 and 0.8 lost to memory | extracted leaf, c | 2026-12-22 |
| R1–R3 | run FR2's deck at Vd ±0.8 V without chains P and N, half B of Cs_r 22.3, 23.4 and 24.5 µm long, plain `ngspice -b` | extracted leaf, c | 2026-12-22 |
| FR3 | `tclsh benches/frozen.tcl tt 20 0.652 -0.8,-0.4,0.0,0.4,0.8 -jobs 2`, half B 24.5 µm | extracted leaf, c | 2026-12-22 |
| L2, L3 | `taskset -c 0,1 signoff run signoff/adc6.toml --only drc,lvs,pex` after `make netlist` and `make layout`, at M 20 (L2) and M 18 (L3) | extracted, c | 2026-12-22 |
| RP1–RP4 | `signoff sim signoff/adc6.toml ripple --corner C` for C = tt, ss, ff, ss_1v62_85c, at M 20 and Vcm 0.652 V, each in its own copy of the tree | extracted chains, c | 2026-12-22 |
| Z10 | `bin/boxrip size domino -bits 6 -fs 20e6 -vdd 1.8 -corner ss -delta tt=6.50e-10,ss=9.04e-10,ff=4.99e-10,ss_1v62_85c=1.280e-9`: `design/params/domino.tcl` | model on tables | 2026-12-22 |
| Z11 | `bin/boxrip code -search 10:34 -sweep 0.3:0.9:0.005` after Z10 | model on tables | 2026-12-22 |
| Z12 | `bin/boxrip code -mc 30 -seed 11` after Z10 | model on tables | 2026-12-22 |
| Z13 | `bin/boxrip code -vcm V` for V = 0.600, 0.605, 0.710, 0.715 after Z10 | model on tables | 2026-12-22 |
| Z14 | `bin/boxrip code -vcm V -corner ss_1v62_85c` for V = 0.690, 0.695, 0.700, 0.705 after Z10 | model on tables | 2026-12-22 |
| RQ1–RQ4 | as RP1–RP4 at M 18 and Vcm 0.657 V | extracted chains, c | 2026-12-22 |
| XC1–XC4 | as RQ1–RQ4 at the crossings ff_1v62_85c, ss_m40c, ss_rclow and ff_rchigh, corners added to a copy's `signoff/adc6.toml` only | extracted chains, c | 2026-12-22 |
| FS50, FS10 | `tclsh benches/frozen.tcl tt 20 0.652 1.204,0.4 -jobs 2 -tag T -leaf L` with the 50 ps step (FS50) and `-tstep 10e-12` (FS10), L run AR1's extracted leaf | extracted leaf, c | 2026-12-22 |
| MC1 | `tclsh benches/frozen.tcl tt 20 0.652 -1.204,0.0,1.204 -serial -seed 1 -tag mc1 -leaf L`: one transient, a warm-up and three inputs, tt_mm seed 1 | extracted leaf, c | 2026-12-22 |
| EN1–EN4 | `::encbench::deck` of `benches/encoder.tcl` on `design/therm2bin.spice` with the models of `::boxrip::char::header` at tt, ss, ff, ss_1v62_85c, run by `::boxrip::ngspice::run` from a scratch script | schematic | 2026-12-22 |
| L4 | `signoff run build/t2b/t2b.toml --only drc,lvs,pex`, a configuration of therm2bin alone with `parasitics = "c"` | extracted, c | 2026-12-22 |
| EX1–EX4 | `taskset -c 4,5 signoff sim signoff/adc6.toml encoder --corner C` for C = tt, ss, ff, ss_1v62_85c | extracted, c | 2026-12-22 |
| S4 | `signoff run signoff/adc6.toml` in a clean clone of commit d767604 (verdict SIGNOFF OPEN) | extracted | 2026-12-22 |
| SC0 | the tt deck of `boxrip arrival` at 0.05 and 0.6 V with the settings of section 15.1, with a fixed 50 ps step, and with a largest step of 5 ps | extracted leaf, c | 2026-12-22 |
| SC1 | the delay and preset decks of `signoff sim signoff/adc6.toml delay preset` at a finer fixed step than 10 ps, plain `ngspice -b` | extracted, rc | 2026-12-22 |
| SC2 | `signoff sim signoff/adc6.toml ripple --corner C` for the four corners, with the settings of section 15.1 and, in a copy of the tree, with a fixed largest step of 10 ps | extracted chains, c | 2026-12-22 |
| AR3 | `bin/boxrip arrival -jobs 5` with the settings of section 15.1: `models/sky130/arrival/CORNER.tcl` | extracted leaf, c | 2026-12-22 |
| AR4 | `bin/boxrip arrival -seeds 1-12 -jobs 5` with the same settings: `models/sky130/arrival/tt_mm.tcl` | extracted leaf, c | 2026-12-22 |
| CH1 | `boxrip char`'s tt table made again with the settings of section 15.1 in a scratch copy, against `models/sky130/tt.tcl` | schematic devices | 2026-12-22 |
| Z15 | `bin/boxrip size domino -bits 6 -fs 20e6 -vdd 1.8 -corner ss` on the tables of run AR3, δ as recorded: `design/params/domino.tcl` | model on tables | 2026-12-22 |
| Z16 | `bin/boxrip code -mc 30 -seed 11` after Z15 | model on tables | 2026-12-22 |
| S5 | `taskset -c 2,3,4 signoff run -j 3 signoff/adc6.toml` with the settings of section 15.1 and no largest step in the leaf decks (verdict SIGNOFF OPEN) | extracted | 2026-12-23 |
| SC3 | `taskset -c 2,3,4 signoff sim -j 3 signoff/adc6.toml delay preset`, the leaf decks with 10 ps as the largest step | extracted, rc | 2026-12-23 |
| SC4 | the tt delay deck and the tt and ss_1v62_85c preset decks of run SC3, plain `ngspice -b` on one core each, with no largest step, 20 ps, 10 ps, and `chgtol=1e-17` with no largest step | extracted, rc | 2026-12-23 |
| Z17 | `bin/boxrip code -every N` for N = 2, 3, 4, 6, 8 after Z15 | model on tables | 2026-12-23 |
| RS1–RS4 | `signoff sim signoff/adc6.toml ripple --corner C -D "ripple_args=-vcm 0.657"` for C = tt, ss, ff, ss_1v62_85c, at M 18 with the settings of section 15.1 | extracted chains, c | 2026-12-23 |
| EB1 | `signoff sim signoff/adc6.toml ripple --corner ff -D "ripple_args=-vcm 0.575"` | extracted chains, c | 2026-12-23 |
| ET1, ET2 | `signoff sim signoff/adc6.toml ripple --corner ss_1v62_85c -D "ripple_args=-vcm V"` for V = 0.700 (ET1) and 0.705 (ET2) | extracted chains, c | 2026-12-23 |
| FR4 | `tclsh benches/frozen.tcl tt 0.652 -0.8,-0.4,0.0,0.4,0.8 -jobs 3 -tag fr4`, M 18 from `design/params/domino.tcl` | extracted chains, c | 2026-12-23 |
| DN1 | `tclsh benches/dense.tcl tt 0.652 -1.2,-1.1,...,1.2 -seed 1 -per 5 -jobs 2 -tag d1` (25 inputs in 0.1 V steps): tt_mm seed 1 | extracted chains, c | 2026-12-23 |
| B1 | `bin/boxrip size boot -vin_pp 0.6 -fs 20e6`: `design/params/boot.tcl` | model on tables | 2026-12-23 |
| SM0 | `signoff sim --out F signoff/adc6.toml sampler` at tt and ss_1v62_85c, with the first sizing (Msw 2.77 µm, C_b 4.0 µm) | extracted, c | 2026-12-23 |
| SM1 | as SM0 with the sizes of run B1 | extracted, c | 2026-12-23 |
| SM2 | as SM1 with `--corner ss,ff` | extracted, c | 2026-12-23 |
| SM4 | `/usr/bin/time taskset -c 6 signoff sim -j 1 --corner tt signoff/adc6.toml sampler` | extracted, c | 2026-12-23 |
| B2 | `bin/boxrip size boot -vin_pp 0.6 -fs 20e6 -vdd 1.62 -corner ss_1v62_85c -lsb auto`, with Mslow, the buffer and the drawn wiring of G 3.4 fF and T 1.8 fF | model on tables | 2026-12-23 |
| OX1 | the deck of test `bench-1` at tt, ss and ff and VIN 0.05 and 1.254 V with the old switch and with the width changes of attempt 1, plain `ngspice -b` | schematic | 2026-12-23 |
| OX2 | as OX1 with the switch as built, at the four corners and VIN 0.05, 0.352, 0.652, 0.952 and 1.254 V | schematic | 2026-12-23 |
| OX3 | as OX1 with the variants of attempt 3 | schematic | 2026-12-23 |
| SB1 | the sampler bench's deck on `design/sampler.spice` with each variant of `design/bootsw.spice`, at tt and ss_1v62_85c | schematic | 2026-12-23 |
| SM5 | `signoff sim --out F -j 1 --corner tt signoff/adc6.toml sampler` on the old switch (the oxide figure), then with `-j 4 --corner tt,ss,ff,ss_1v62_85c` on the switch as built, gate to bulk counted below the zero-bias threshold | extracted, c | 2026-12-23 |
| SM6 | as SM5 at the four corners, gate to bulk counted in accumulation | extracted, c | 2026-12-23 |
| SX6 | as SX1–SX4 with the switch as built | extracted, c | 2026-12-23 |
| SX1–SX4 | `signoff sim --corner ff_1v62_85c,ss_m40c,ss_rclow,ff_rchigh build/crossings/x.toml sampler`, a configuration that includes `signoff/adc6.toml` and adds the four corners | extracted, c | 2026-12-23 |
| C9 | `HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` in a clean clone of commit 1626a87 | extracted | 2026-12-23 |
| LY1 | `signoff run -j 2 --only drc,lvs,pex --out F signoff/adc6.toml`: the 12-device leaf, `domino_row3`, `chain63`, `replica`, `chains` (runs A to F of the layout, F the last) and, after the driver's last sizing, `freeze` and `chains` again (runs ly3, ly4) | extracted | 2026-12-23 |
| LB1 | `signoff sim -j 3 --out F signoff/adc6.toml B` for B = delay, tap_hold (its first form), preset, at the specification's corners | extracted, rc | 2026-12-23 |
| TH2 | `signoff sim -j 4 --out F signoff/adc6.toml tap_hold`, the bench as built | extracted, rc | 2026-12-23 |
| LX1 | `signoff sim -j 4 --corner ff_1v62_85c,ss_m40c,ss_rclow,ff_rchigh build/crossings/x.toml B` for B = tap_hold, preset; the delay bench stops there for want of device tables of those corners | extracted, rc | 2026-12-23 |
| PS1 | `signoff sim --schematic -j 2 signoff/adc6.toml preset` | schematic | 2026-12-23 |
| RN3–RN5 | `signoff sim -j 4 --corner tt,ss,ff,ss_1v62_85c -D "ripple_args=-fractional 1" signoff/adc6.toml ripple` with the FREEZEB stage's nfet at 0.8 (RN3), 1.0 (RN4) and 0.95 (RN5) of its share | extracted chains, c | 2026-12-23 |
| WE1, WE2 | as RN3 with `-vcm 0.575` (WE1, share 0.8) and `-vcm 0.705` (WE2, share 1.0) | extracted chains, c | 2026-12-23 |
| CN1–CN3 | `taskset -c 7 signoff sim --corner tt -D "ripple_args=-conversions N [-cut 9]" signoff/adc6.toml ripple` for N = 1, 3, and 3 cut at 9 ns | extracted chains, c | 2026-12-23 |
| g1–g5, x_v1–x_v7, race_tt | the freeze driver's own decks in a scratch folder: the driver, schematic or drawn and extracted, on schematic chains with an RC ladder a leaf for each track, at the four corners after STOP and after CLK, with none, some and all cells fired | schematic chains | 2026-12-23 |
| V1–V3, L1–L4, B3, B4, SM8 | the sampler's decks in a scratch folder: G − VIN of both switches (V), the shorted node against the input's common mode with the benches' timing (L1, L3) and with the short 5 ns later (L2, L4), `boxrip size boot` (B3, B4), and `signoff sim -j 2 signoff/adc6.toml sampler` (SM8) | schematic, extracted | 2026-12-23 |
| C14 | `HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` in a clean clone of commit d4800c8 | extracted | 2026-12-23 |
| RC1 | `signoff sim --corner ss --at vdd=1.62 signoff/adc6.toml ripple_cold` (the ripple bench with `-gap 4.0`) | extracted chains, c | 2026-12-24 |
| RC2–RC5 | as RC1 in copies with the leaf's Mn / Mp at 0.83 / 1.68 µm (RC2), 0.83 / 1.26 µm (RC3), 1.26 / 1.68 µm (RC4) and 1.68 / 1.68 µm (RC5), M 18 and Vcm 0.652 V | extracted chains, c | 2026-12-24 |
| AR5–AR8 | `boxrip char` and `boxrip arrival -jobs 7` at the four corners with Mn / Mp 0.83 / 1.68 µm (AR5, then `boxrip size domino`), and `boxrip char -corner tt` with `boxrip arrival -corner tt -jobs 3` in the copies of RC4 and RC5 and in one of the leaf as built (AR6 to AR8), each read by `boxrip code -corner tt -m 18 -vcm 0.652` | extracted leaf, c | 2026-12-24 |
| LC1 | `signoff sim -j 3 --corner ss_1v62_27c build/crossings/x.toml B` for B = preset, tap_hold, sampler, with ss at 1.62 V and 27 °C (res and cap high) added to the crossings' configuration in `build/` | extracted | 2026-12-24 |
