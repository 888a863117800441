# adc6 CPU budget

## 1. Budget

`.ci/run` must finish within 60 minutes on 2 cores, that is at most 120 CPU-minutes with every row, corner,
sample and fault. CI's own hard limit is 120 minutes. CPU is user plus system time from `/usr/bin/time`.
Per-bench figures were measured one at a time on one core (`taskset -c 2 signoff sim ...`), because ngspice runs
that shared the 8-core machine with six others took up to 2.4 times the CPU time of the same run alone. Figures
taken under load are not used here.

## 2. Whole runs

The table below gives the CPU and wall time of whole sign-off and CI runs on 2 cores.

| what | CPU | wall | result | run |
|---|---|---|---|---|
| `signoff run signoff/adc6.toml` (lock, drc, lvs, pex of two cells, 6 bench runs) | 23.9 CPU-min | 12.1 min | SIGNOFF OPEN | S1 |
| `.ci/run`, clean clone beside the lock, empty HOME | 21.9 CPU-min | 11.2 min | `83 passed, 0 failed` | C1 |
| `.ci/run` with the delay bench as a command and its fault | 36.2 CPU-min | 18.4 min | `140 passed, 0 failed` | C2 |
| `.ci/run`, commit 70def30 | 34.1 CPU-min | 17.3 min | `144 passed, 0 failed` | C3 |
| `.ci/run`, commit bfe73af, on 2 cores of a loaded machine | 44.0 CPU-min | 22.8 min | `144 passed, 0 failed` | C4 |

In run C2 the sign-off run spent 704 s wall on spec and 394 s on faults. The fault re-runs the delay bench at the
four corners (about 12.6 CPU-min, the deck as in M2 and the never-tripping prediction).

## 3. Benches

The table below gives the measured CPU of each bench, one run at a time on one core.

| what | corner | netlist | CPU | run |
|---|---|---|---|---|
| `make layout` (domino_cell, domino_row3: Magic, DRC, GDS) | | | 2.4 s | L1 |
| `tclsh tests/all.tcl` (82 tests) | | | 0.4 s | U1 |
| bench `delay` as a command (`benches/delay.tcl`, the deck and the prediction) | tt / ss / ff / ss_1v62_85c | extracted, rc | 172.1 / 155.9 / 181.9 / 198.8 s | M2 |
| its prediction alone (`::boxrip::delaybench::predict`, three Vin points) | each corner | model | 5 to 8 s | M3 |
| the swapped-capacitance fault's prediction (never trips, integrates one window) | each corner | model | 18 to 19 s | M3 |
| bench `delay` as a deck, before chain fz and the command | tt / ss / ff / ss_1v62_85c | extracted, rc | 159.9 / 150.6 / 154.3 / 153.3 s | M1 |
| bench `delay` | tt / ss / ff / ss_1v62_85c | schematic | 27.8 / 25.1 / 30.8 / 28.1 s | M1 |
| bench `preset` (four 6-cell chains, 300 ns) | tt / ss_1v62_85c | extracted, rc | 275.9 / 293.1 s | M1 |
| bench `preset` | tt / ss_1v62_85c | schematic | 50.6 / 50.3 s | M1 |

The sum of the M1 extracted runs is 19.8 CPU-min. Run S1 adds lock, drc, lvs and pex and runs two simulations at
a time.

Extraction sets most of a bench's cost. The delay bench at tt, before chain fz was added, took 113.2 s with
`parasitics = "rc"` (run X1 of `docs/study.md`) and 26.1 s with `"c"` (run X2), a factor of 4.4. The delays
differ by 7–10 %. The schematic ran in about 22 s.

## 4. The plan re-summed

The chain benches do not exist yet, so the table below is an estimate, not a measurement. A conversion of three
67-cell chains is taken as 1.5 times the review's measured 12.5 s for two chains at tstep 50 ps (schematic), that
is 18.8 s. Extraction multiplies that by 1.15 with `"c"` (26.1 s against about 22 s, section 3), and by 4.4 more
with `"rc"`.

| bench or fault | runs | conversions a run | CPU-min, `c` | CPU-min, `rc` |
|---|---|---|---|---|
| ramp, tt ss ff | 3 | warm-up + 9 | 10.8 | 47.5 |
| diode fault: ramp again | 3 | warm-up + 9 | 10.8 | 47.5 |
| mc, 30 samples | 30 | warm-up + 5 | 64.8 | 285 |
| Mn fault: mc again | 30 | warm-up + 5 | 64.8 | 285 |
| sine, tt | 1 | 32 | 11.5 | 50.7 |
| ripple, ss_1v62_85c | 1 | 5 | 1.8 | 7.9 |
| current, tt | 1 | warm-up + 8 | 3.2 | 14.3 |
| delay and preset (leaf, measured in section 3: M2, M1) | 6 | | 21.3 | 21.3 |
| swapped-capacitance fault: delay again (measured, section 3) | 4 | | 12.6 | 12.6 |
| encoder, builds, extraction, drc, lvs (guess) | | | 6 | 6 |
| **total** | | | **208** | **778** |

The plan does not fit, so case 3 holds. Four choices of the benches would bring it down, none a cut of samples,
corners or rows. They are to be settled before the chain benches are written.
- Extract the chains with `"c"`, since `"rc"` is out of reach at chain level.
- Run mc with a warm-up and three held inputs. The two mc runs then fall from 129.6 to 86.4 CPU-min.
- Let one mc run serve both mismatch rows. The kit facts record that `signoff` shares the 30 runs between two
  rows that read one bench.
- Catch the Mn fault with a row that needs no 30-sample re-run, if one catches it. The plan names offset_mc, so
  this would be a change of the plan, to be recorded with its measured catch.

With the first three the sum is about 164 CPU-min, and with all four about 121, still over. The leaf benches on
`rc` (33.9 CPU-min with the fault) are the next place to look, since the same benches on `c` would take about a
quarter. The case stays in `signoff/pending` (`case:ci_budget`) until a measured CI run with every bench stays
under 120 CPU-minutes.

## 5. Runs outside CI

The arrival tables, their mismatch runs, the attempts of the code-formation study and the second simulation are
not part of CI. Each ran N ngspice processes at a time (one thread each) on the 8-core machine, so its CPU is the
loaded figure, up to twice a lone run's (section 1). The table below gives them; the runs are those of
`docs/study.md` section 13.

| what | runs of ngspice | jobs | CPU | wall | run |
|---|---|---|---|---|---|
| arrival tables, first leaf, four corners, 25 mV | 178 | 7 | 117.0 CPU-min | 17.3 min | AR0 |
| arrival tables, latched leaf, four corners, 25 mV | 178 | 7 | 316.7 CPU-min | 46.6 min | AR1 |
| mismatch chains, latched leaf, tt_mm seeds 1 to 12 and seed 0, eleven inputs each | 13 | 7 | 114.3 CPU-min | 19.6 min | AR2 |
| attempt K1, first leaf without the freeze device, 50 mV | 89 | not recorded | 49.5 CPU-min | | K1 |
| attempt K2, first leaf on 4 pF, 50 mV | 89 | not recorded | 62.4 CPU-min | | K2 |
| attempt K3, first leaf with Mn's L 0.25 µm, 50 mV | 89 | not recorded | 65.2 CPU-min | | K3 |
| attempts K4, K5, K6, latched leaf edited, 50 mV | 89 each | 3, 3, 2 | 74.7, 79.5, 69.3 CPU-min | 31.4, 32.8, 40.4 min, run together | K4–K6 |
| second simulation, two chains and the replica, five inputs, undersized driver | 5 | 3 | 47.2 CPU-min | 22 min | FR1 |
| second simulation, as FR1 with the driver sized for its load; two runs killed for memory | 5 | 5 | 26.7 CPU-min | 6.8 min | FR2 |
| second simulation, as FR2 with half B of Cs_r 24.5 µm | 5 | 2 | 30.4 CPU-min | 21.2 min | FR3 |

A latched chain63 run costs about 107 CPU-s against 39 CPU-s for the first leaf (AR1 against AR0): the tap latch
adds twelve devices a leaf, and the chain ripples on through the whole window after the freeze. The chain-level
cost of the ripple, ramp and mc benches is measured with the chain benches (design review D2).

## 6. Runs

The runs named above are listed in the table below.

| run | command, from the repository root | commit or date |
|---|---|---|
| S1 | `taskset -c 0,1 signoff run signoff/adc6.toml` | 8497f17 |
| C1 | `git clone` into a folder beside the lock, then `HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` | ec9075c |
| C2 | as C1 | f6d3474 |
| C3 | as C1 | 70def30 |
| C4 | as C1, with `taskset -c 2,3` while other runs used the rest of the machine | bfe73af |
| L1 | `/usr/bin/time make layout`, clean `build/` | 2026-12-21 |
| U1 | `/usr/bin/time tclsh tests/all.tcl` | 2026-12-21 |
| M1 | `taskset -c 2 signoff sim signoff/adc6.toml BENCH --corner C [--schematic]`, one after another, each including signoff's own work for the run such as extraction | 2026-12-21 |
| M2 | `taskset -c 4 signoff sim signoff/adc6.toml delay --corner C`, one after another | f6d3474 |
| M3 | `tclsh` on `::boxrip::delaybench::predict` at the four corners, in the tree and in a copy with `tests/faults/swap_charge_sharing_caps.patch` applied (74 s CPU for the four faulty predictions) | f6d3474 |
