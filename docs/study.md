# adc6 study

## 1. The cell

`domino_cell` is one dynamic delay cell of the domino delay line (schematic `design/domino_cell.spice`, layout
`layout/domino_cell.tcl`). Mn, gated by the previous cell's OUT, discharges Mp's gate G onto the held input VIN.
Mp, in series with the freeze device Mfrz, then charges OUT, which starts the next cell. Reset pulls OUT low
(Mrst, PHI), and the reset pfet Mpr with the diode-connected Mdio presets G from below after PRE has discharged it
(Mpre). An inverter gives the thermometer tap TB. The sizes below are those of `design/params/domino.tcl`.

| device | W (µm) | L (µm) |
|---|---|---|
| Mn, Mp | 0.83 | 0.15 |
| Mfrz, Mrst, Mpr, Mdio, Mpre, Minvn, Minvp | 0.42 | 0.15 |

"Extracted" means the netlist that `signoff` extracts from the layout with `parasitics = "rc"` (devices with their
junction areas, wiring capacitance and resistance). "Schematic" means `design/domino_cell.spice`, whose devices
carry no junction areas. Corners are those of `signoff/adc6.limits.toml`. Nothing in this document was simulated
with mismatch. Each figure names its run, and section 8 lists the runs.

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

## 8. Runs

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
