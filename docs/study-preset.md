## 4.4 Preset and history (design review A2, B4; row `preset_history`)

Bench `benches/preset.spice`: four 8-cell chains of `domino_cell` in one transient, each on its own 2 pF MIM
sampling capacitor; Vin 0.5 V and 0.8 V with PRE, and the same two points with PRE held low (no pre-discharge).
The first cell of each chain is gated by TRIG, which follows PHIB in conversions 1, 2 and 6 and stays low in 3, 4
and 5. Figures are of cell 5: G = Mp's gate 0.1 ns before PHI falls, at the end of the reset after a firing
conversion (opening conversion 2) and after three idle ones (opening conversion 6); delay = OUT of cell 4 rising
through VDD/2 to OUT of cell 5 rising through VDD/2, in conversion 2 (after firing) and conversion 6 (after three
idle); dt = |t(after idle) − t(after fired)| / t(after fired). Row `preset_history`: dt_pct, the worse Vin point with
PRE, max 2 %, at tt and ss_1v62_85c. tstep 10 ps, one thread.

All figures below come from the **schematic netlist** (design/domino_cell.spice) — the layout and the extracted
cell do not exist yet. Nothing here was run on an extracted netlist.

| run | command (from the repository root) | netlist | CPU (user+sys) |
|---|---|---|---|
| R1 | `signoff sim signoff/adc6.toml preset --corner tt --schematic` | schematic | 84.5 s |
| R2 | `signoff sim signoff/adc6.toml preset --corner ss_1v62_85c --schematic` | schematic | 82.5 s |

CPU is that of the whole `signoff sim` command (ngspice-45, model load included), from `/usr/bin/time -v`.

### With PRE (the row)

| figure | tt, 0.5 V | tt, 0.8 V | ss_1v62_85c, 0.5 V | ss_1v62_85c, 0.8 V | unit | limit | run |
|---|---|---|---|---|---|---|---|
| G after firing (`g_fired_v05`, `_v08`) | 1.413 | 1.413 | 1.306 | 1.306 | V | | R1, R2 |
| G after 3 idle (`g_idle3_v05`, `_v08`) | 1.413 | 1.413 | 1.306 | 1.306 | V | | R1, R2 |
| delay after firing (`t_fired_v05_ps`, `_v08_ps`) | 214.5 | 588.8 | 378.8 | 1968.3 | ps | | R1, R2 |
| delay after 3 idle (`t_idle3_v05_ps`, `_v08_ps`) | 214.5 | 588.9 | 378.8 | 1968.2 | ps | | R1, R2 |
| dt (`dt_v05_pct`, `dt_v08_pct`) | 0.0064 | 0.0047 | 0.0095 | 0.0011 | % | | R1, R2 |
| **dt_pct** (worse Vin point) | 0.0064 | | 0.0095 | | % | max 2 | R1, R2 |

The 2 % bound is met at both corners on the schematic: 0.0064 % at tt, 0.0095 % at ss_1v62_85c. The delay
differences behind these (0.01–0.04 ps) are far below the 10 ps time step and the G levels agree to 1 µV, so the
bench resolves no history effect with PRE; the no-PRE chains of the same transient show that it does resolve one
where it exists (next table).

### Without PRE (study, not the row)

| figure | tt, 0.5 V | tt, 0.8 V | ss_1v62_85c, 0.5 V | ss_1v62_85c, 0.8 V | unit | run |
|---|---|---|---|---|---|---|
| G after firing (`g_fired_nopre_v05`, `_v08`) | 1.423 | 1.422 | 1.317 | 1.317 | V | R1, R2 |
| G after 3 idle (`g_idle3_nopre_v05`, `_v08`) | 1.670 | 1.669 | 1.558 | 1.558 | V | R1, R2 |
| delay after firing (`t_fired_nopre_v05_ps`, `_v08_ps`) | 214.2 | 586.8 | 378.0 | 1954.6 | ps | R1, R2 |
| delay after 3 idle (`t_idle3_nopre_v05_ps`, `_v08_ps`) | 221.3 | 611.3 | 392.2 | 2117.8 | ps | R1, R2 |
| dt (`dt_nopre_v05_pct`, `_v08_pct`) | 3.31 | 4.17 | 3.77 | 8.35 | % | R1, R2 |
| dt_nopre_pct (worse Vin point) | 4.17 | | 8.35 | | % | R1, R2 |

Without PRE the cell misses the 2 % bound at both corners (worst 8.35 %, ss_1v62_85c, 0.8 V). The G levels at tt
(1.42 V after firing, 1.67 V after three idle) are close to the review's probe (A2: 1.42 V and 1.66 V, tt, Vin
1.0 V, an earlier sizing); the review's B4 figure (+6.3 %) is over 10 cells at 0.5 V and is not the same measure
as the one-cell figure here.

### Second method

For each corner the run's deck (the folder `build/signoff/adc6.sim.preset/spec/preset/CORNER/`) was copied out of
the repository, its control section replaced by `wrdata` of G, OUT of cells 4, 5 and 8 of every chain, and the
waveforms read with numpy (linear interpolation of G at 74.9 ns and 274.9 ns; VDD/2 crossings interpolated between
samples). Every G level, every delay and every dt above came out equal to the printed figure to the digits shown
(for example tt, 0.5 V, PRE: G 1.412534 V at both instants, delays 214.506 ps and 214.520 ps). The same data show
that no cell of any chain fired in conversions 3–5 (OUT of cell 5 stays under 0.10 V, of cell 8 under 0.15 V).

### Seen in the waveforms (schematic, both corners)

- With PRE, G rises from the pre-discharge along the diode and is still rising when reset ends (tt: 1.394 V 5 ns
  before, 1.413 V at the end), so the preset level depends on the reset length and PRE's timing, not on history.
- After reset G does not hold: it steps up about 80 mV at the PHIB edge (tt: 1.413 V → 1.493 V within 0.3 ns;
  ss_1v62_85c: 1.306 V → 1.379 V) and keeps rising through evaluation (tt: 1.564 V at the end of an idle evaluation).
  A cell late in the chain therefore starts from a higher gate than an early one, the same every conversion: a
  position-dependent delay that the sizer's V_pre would have to include; this bench does not measure it.
- Unfired cells' OUT floats during evaluation and rises by Mp's leakage (tt, PRE: up to 68 mV at cell 5 and
  100 mV at cell 8 within one evaluation); it is reset every conversion.
- At ss_1v62_85c the initial operating point logs "Dynamic gmin stepping failed" before it converges; the
  transient and every measure completed.

Not run yet: the extracted cell; the corners ss and ff; the lead paper's cell without the diode (study 4.4's second
comparison).
