# domino_cell: measurements

Figures of `domino_cell` (schematic `design/domino_cell.spice`, layout `layout/domino_cell.tcl`), each with the run
that made it. "Extracted" means the netlist `signoff` extracts from the layout with `parasitics = "rc"` (devices
with their junction areas, wiring capacitance and resistance); "schematic" means `design/domino_cell.spice`, whose
devices carry no junction areas. Corners are those of `signoff/adc6.limits.toml`. Nothing here was simulated with
mismatch.

## Runs

| run | command, from the repository root | netlist | date |
|---|---|---|---|
| S1 | `taskset -c 0,1 signoff run signoff/adc6.toml` (commit 8497f17; verdict SIGNOFF OPEN) | extracted, rc | 2026-12-21 |
| D1–D4 | `signoff sim signoff/adc6.toml delay --schematic --corner C` for C = tt, ss, ff, ss_1v62_85c | schematic | 2026-12-21 |
| P1, P2 | `signoff sim signoff/adc6.toml preset --schematic --corner C` for C = tt, ss_1v62_85c | schematic | 2026-12-21 |
| X1, X2 | `signoff sim signoff/adc6.toml delay --corner tt` with `parasitics = "rc"` (X1), then `"c"` (X2) in `[[cell]] domino_cell`; the bench before chain fz was added | extracted | 2026-12-21 |
| J1 | run S1's tt delay deck with `cells.spice` replaced by the schematic carrying the extracted junction areas (ad, as, pd, ps of each device) and no wiring; plain `ngspice -b` | schematic + junctions | 2026-12-21 |
| S2 | `signoff run signoff/adc6.toml` inside C2 (below): the delay bench as a command (`benches/delay.tcl`) and the swapped-capacitance fault | extracted, rc | 2026-12-22 |
| C2 | `HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` in a clean clone of commit f6d3474 beside the lock: `140 passed, 0 failed`, SIGNOFF OPEN | extracted, rc | 2026-12-22 |
| Z1 | `bin/boxrip size domino -bits 6 -fs 20e6 -vdd 1.8 -corner ss` (prediction only, no ngspice) | model | 2026-12-22 |
| F1–F3 | the delay bench's ss deck (schematic), FREEZE held inactive, with the cell edited: F1 as drawn (Mfrz, a pfet in series with Mp's source); F2 without Mfrz (Mp's source on VDD); F3 with the freeze device as an nfet in series with Mn's source instead (gate held at VDD) | schematic | 2026-12-21 |

## Delay against Vin (bench `delay`)

Cell 5 of an 8-cell chain, OUT of cell 4 rising through VDD/2 to OUT of cell 5 rising through VDD/2, in the
second conversion (the first is the warm-up); input held on a 2 pF MIM capacitor, sampled through an ideal switch
that opens 0.5 ns before evaluation. Provisional single-ended range 0.2 … 0.8 V.

| figure | Vin | tt | ss | ff | ss_1v62_85c | unit | run |
|---|---|---|---|---|---|---|---|
| delay, extracted | 0.2 V | 224.8 | 277.3 | 183.0 | 344.3 | ps | S1 |
| delay, extracted | 0.5 V | 420.6 | 544.1 | 327.7 | 731.1 | ps | S1 |
| delay, extracted | 0.8 V | 1143.6 | 1706.4 | 787.1 | 3646.4 | ps | S1 |
| delay, schematic | 0.2 V | 117.8 | 145.4 | 96.1 | 181.7 | ps | D1–D4 |
| delay, schematic | 0.5 V | 214.5 | 276.7 | 168.0 | 378.8 | ps | D1–D4 |
| delay, schematic | 0.8 V | 588.9 | 877.5 | 406.8 | 1968.3 | ps | D1–D4 |

Where the extracted delay comes from, tt (ps at 0.2 / 0.5 / 0.8 V): schematic 117.8 / 214.5 / 588.9 (D1); with the extracted junction
areas only 134.4 / 250.1 / 692.2 (J1); extracted with wiring capacitance only 203.3 / 382.4 / 1062.5 (X2); with
wiring resistance too 224.8 / 420.6 / 1143.6 (X1, equal to S1 to 0.01 ps). The wiring capacitance is the largest
part: 0.95 fF on Mp's gate G and 1.09 fF on OUT, plus 0.36 fF of the next cell's IN (extracted cell, S1). The
sizer's wiring estimate (issue 3) has to hold this.

What the figures say about the design, read off the table and not yet simulated as a chain:
- The delay rises with Vin at every corner, so a higher input gives a smaller count (architecture §2, sign).
- At ss_1v62_85c the 0.8 V point still fires (3.6 ns a cell), so the provisional range sits below Mn's pass limit
  there (review A3); 0.9 V and above were not run.
- Speed (1/delay) is far from linear in Vin: at tt 4.45, 2.38 and 0.87 per ns at 0.2, 0.5 and 0.8 V. A replica
  stopped at the fast end (VREF 0.2 V) would give counts of 63, 33.7 and 12.4 at tt. The code-formation study
  (step 3) starts from this.
- The replica at the fast end needs 63 × 344.3 ps = 21.7 ns at ss_1v62_85c (extracted), inside 25 ns with 3.3 ns
  to spare, before the chain's own wiring is added.

## Predicted against simulated delay (row `delay_model`, issue 3)

The delay bench (`benches/delay.tcl`) simulates `benches/delay.spice` on the extracted cell and, in the same run,
sources `tool/boxrip/domino.tcl` to predict cell 5's delay at the committed sizes (`design/params/domino.tcl`)
and the corner's device table (`models/sky130/CORNER.tcl`). Run S2:

| corner | Vin | simulated (ps) | predicted (ps) | error (%) |
|---|---|---|---|---|
| tt | 0.2 / 0.5 / 0.8 V | 224.8 / 420.6 / 1143.6 | 186.2 / 353.9 / 978.9 | 17.2 / 15.8 / 14.4 |
| ss | 0.2 / 0.5 / 0.8 V | 277.3 / 544.1 / 1706.4 | 233.8 / 463.2 / 1477.7 | 15.7 / 14.9 / 13.4 |
| ff | 0.2 / 0.5 / 0.8 V | 183.0 / 327.7 / 787.1 | 147.6 / 269.8 / 659.8 | 19.3 / 17.7 / 16.2 |
| ss_1v62_85c | 0.2 / 0.5 / 0.8 V | 344.3 / 731.1 / 3646.4 | 286.9 / 618.0 / 3172.5 | 16.7 / 15.5 / 13.0 |

Worst error (`err_pct`) 19.34 % at ff, 0.2 V, against the bound of 30 %: row met at all four corners in run S2,
and the fault caught there (`faults`: 1 of 1). Every prediction lies below the simulation, by 13 to 19 %.

What the model holds (`tool/boxrip/domino.tcl`): the node equations of G, OUT and VIN of a 5-cell chain,
integrated at 1 ps, with Mn's current from the table against Vgs, Vds and Vsb; Mp and the freeze device in
series, with Mp's body effect and the kit's contact resistance (one licon: 185 ohm on n, 585 ohm on p diffusion,
from Magic's rules); the switching loads of G and OUT as charge against voltage, from ramp transients in
`boxrip char`; junction capacitance from the layout generator's source and drain regions; wiring capacitance
from its rectangles and the kit's area and fringe capacitance; Mn's and Mp's gate-drain coupling; the preset
level from the diode charging G through the reset, and the charge pushed onto G when evaluation starts.

How the error came down, tt, 0.2 / 0.5 / 0.8 V (each step a change of the model, against the simulated delays,
which are the same in runs S1 and S2):
device capacitances at their op-point Cgg, no contact resistance: 123 / 231 / 660 ps (−45 to −42 %); switching
loads measured as charge, Mp's body effect, the start-of-evaluation injection: 172 / 327 / 915 ps (−24 to
−20 %); contact resistance on Mp's path: 186 / 354 / 979 ps (−17 to −14 %). Not modelled, and
so candidates for what is left: the coupling between nets that the extraction holds (G to OUT and to PHIB),
wiring resistance other than the contacts, and the wiring estimate itself, which lies 12 % under the extraction
on G (test `wiring-1`: 0.836 fF against 0.95 fF) and 22 % under it on OUT (same comparison, not a test). The
intermediate figures above come from runs of the model during its development, not kept.

The sizer's datasheet (run Z1): Mn and Mp 0.83 / 0.15 um, the other devices 0.42 / 0.15 um, no load on OUT; Mp's
L is 0.15 um, the shortest tabulated, whose replica (63 cells at VREF 0.2 V) finishes in 11.7 / 14.7 / 9.3 /
18.1 ns at tt / ss / ff / ss_1v62_85c, inside 90 % of the 25 ns window. Upper bound of the input range (Mn's
pass limit): 0.992 / 0.949 / 1.037 / 0.826 V. Counts with the replica at 0.2 V, Vin 0.2 / 0.5 / 0.8 V:
tt 63 / 33.1 / 12.0, ss 63 / 31.8 / 10.0, ff 63 / 34.5 / 14.1, ss_1v62_85c 63 / 29.2 / 5.7. The pass limit
uses a constant-current threshold (0.1 uA x W/L at Vds 0.1 V); at ss_1v62_85c it puts 0.826 V, while the bench
still fires at 0.8 V in 3.6 ns a cell (run S1) and the review's probe fired two cells at 0.9 V: the bound is a
conservative one, and the count study (step 3) measures the real edge.

## Freeze device placement (runs F1–F3, ss, schematic)

The freeze device must stop further firing once FREEZE rises. Three places were simulated; delays at
0.2 / 0.5 / 0.8 V:

| placement | delay (ps) | run |
|---|---|---|
| pfet in series with Mp's source, gate FREEZE (as drawn) | 142.8 / 272.2 / 858.7 | F1 |
| no freeze device | 61.5 / 131.7 / 556.3 | F2 |
| nfet in series with Mn's source, gate high while running | 83.5 / 179.3 / 1159.5 | F3 |

F3 is faster at the low end but weakens Mn, whose pass limit bounds the range (1.16 ns at 0.8 V against 0.86 ns),
and needs an active-low FREEZE. F1 keeps FREEZE active high, costs speed the 20 MS/s window can give (above), and
holds every fired OUT once frozen (nothing discharges it until PHI). The speed lost to Mfrz is the sizer's to
weigh (issue 3). A parallel pull-up of G was not simulated: it would fight Mn in every fired cell after the freeze.

## Freeze check (bench `delay`, chain fz; row `freeze`)

Chain fz runs at Vin 0.5 V with its FREEZE also raised by its own cell 3's OUT, as STOP would freeze a chain in
mid-ripple. `frz_fired` counts cells 4–8 whose OUT is above VDD/2 at the end of the measured evaluation.

| figure | tt | ss | ff | ss_1v62_85c | limit | run |
|---|---|---|---|---|---|---|
| frz_fired, extracted | 0 | 0 | 0 | 0 | max 1 | S1 |

With the freeze source held at the clock's FREEZE only (a copy of the tt schematic deck, FREEZE never rising in
evaluation), the same count is 5: the check sees a freeze device that does not act.

## Preset without history (bench `preset`; row `preset_history`; review A2, B4)

Four 6-cell chains in one transient: Vin 0.5 V and 0.8 V with PRE, and the same two points with PRE held low
(the control). Each chain's first cell is triggered by its own TRIG: conversions 1 and 2 fire, 3–5 do not, 6
fires. G is Mp's gate of cell 5, 0.1 ns before PHI falls, at the end of the reset after a firing conversion
(opening conversion 2) and after three idle ones (opening conversion 6); the delay is cell 5's, in conversions 2
and 6. dt = |t(after three idle) − t(after firing)| / t(after firing).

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

With PRE the history effect is below what the bench resolves (0.01–0.04 ps on 420–3641 ps, with a 10 ps
maximum step): the bound of 2 % is met at both corners. The control without PRE shows 4.7 % at tt and 11.2 % at
ss_1v62_85c, so the bench does see the effect where it is. On the schematic (P1, P2) dt_pct is 0.0036 % at tt and
0.0094 % at ss_1v62_85c with PRE, 4.17 % and 8.37 % without; G ends reset at 1.413 V (tt) and 1.306 V
(ss_1v62_85c) there, against 1.358 V and 1.243 V extracted.

Second method (schematic, an earlier version of the bench with 8-cell chains, same stimulus): the run decks were
copied, their control section replaced by `wrdata` of
G and the OUT nodes, and the waveforms read with numpy (G interpolated at 74.9 and 274.9 ns, VDD/2 crossings
interpolated between samples). Every printed G, delay and dt came out equal to the digits printed (for example tt,
0.5 V, PRE: G 1.412534 V at both instants; delays 214.506 and 214.520 ps). The data also show that no cell fired
in conversions 3–5.

Seen in the same waveforms (schematic), not yet measured by a bench:
- G is still rising along the diode when reset ends (tt: 1.394 V 5 ns before the end, 1.413 V at the end), so the
  preset level follows the reset length and PRE's timing, not history.
- G steps up about 80 mV at the PHIB edge (the reset pfet's charge injection, as the lead paper describes in
  section II.B) and keeps rising through evaluation (tt: 1.564 V at the end of an idle evaluation). A cell late in
  the chain starts from a higher gate than an early one, the same in every conversion: a delay that depends on
  the cell's position, which the count study (step 3) has to measure on chain63.
- An unfired cell's OUT rises by Mp's leakage during evaluation (up to 0.1 V at tt); it stays far below the next
  cell's trip point and is reset every conversion.

## Rules carried forward (second review, issue 5)

For the steps that own them; each case stays in `signoff/pending` until its bench shows it.
- **Common mode (case 1, `case:cm_tolerance`).** The study fixes one input common mode and one VREF for all
  corners and states a common-mode tolerance a real driver can hold; the ramp and mc benches run at both ends of
  that tolerance, and the choice between schemes W and H is made on those runs. From run S1 (tt), Np + Nn moves
  140–200 counts per volt of common mode with this cell, half a count in about 3 mV.
- **Ripple arrival (case 2, `case:ripple_arrival`).** The ripple bench holds CLK low past 25 ns in the measured
  conversion, prints the later of STOP and the arrival of the signal chain's full-scale cell as `t_fs_ns`, and
  fails the run when either never arrives.
- **Budget (case 3, `case:ci_budget`).** See `docs/budget.md`: benches on chains are re-summed with three chains,
  both fault re-runs, the sine run and the builds before they are written, and kept under 120 CPU-minutes.
