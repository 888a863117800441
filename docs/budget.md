# CPU budget

The budget is the plan's: `.ci/run` within 60 minutes on 2 cores, that is at most 120 CPU-minutes with every row,
corner, sample and fault (CI's hard limit is 120 minutes). CPU is user + system time from `/usr/bin/time`.
Per-bench figures were measured one at a time on one core (`taskset -c 2 signoff sim ...`): ngspice runs that
share this 8-core machine with six others took up to 2.4 times the CPU time of the same run alone, so figures
taken under load are not used here.

## Measured, this step (2026-12-21)

| what | corner | netlist | CPU | run |
|---|---|---|---|---|
| `make layout` (domino_cell, domino_row3: Magic, DRC, GDS) | | | 2.4 s | `/usr/bin/time make layout`, clean build/ |
| `tclsh tests/all.tcl` (82 tests) | | | 0.4 s | `/usr/bin/time tclsh tests/all.tcl` |
| bench `delay` as a command (`benches/delay.tcl`: the deck, then the prediction) | tt / ss / ff / ss_1v62_85c | extracted, rc | 172.1 / 155.9 / 181.9 / 198.8 s | M2 |
| its prediction alone (`::boxrip::delaybench::predict`, three Vin points) | each corner | model | 5 to 8 s | M3 |
| the swapped-capacitance fault's prediction (never trips, integrates one window) | each corner | model | 18 to 19 s | M3 |
| bench `delay` as a deck, before chain fz and the command (issue 2) | tt | extracted, rc | 159.9 s | M1 |
| bench `delay` | ss | extracted, rc | 150.6 s | M1 |
| bench `delay` | ff | extracted, rc | 154.3 s | M1 |
| bench `delay` | ss_1v62_85c | extracted, rc | 153.3 s | M1 |
| bench `delay` | tt / ss / ff / ss_1v62_85c | schematic | 27.8 / 25.1 / 30.8 / 28.1 s | M1 |
| bench `preset` (four 6-cell chains, 300 ns) | tt | extracted, rc | 275.9 s | M1 |
| bench `preset` | ss_1v62_85c | extracted, rc | 293.1 s | M1 |
| bench `preset` | tt / ss_1v62_85c | schematic | 50.6 / 50.3 s | M1 |
| **whole `signoff run signoff/adc6.toml`** (lock, drc, lvs, pex of two cells, 6 bench runs) | all | extracted, rc | **23.9 CPU-min, 12.1 min wall on 2 cores** | S1 |
| **whole `.ci/run`**, clean clone beside the lock, empty HOME | all | extracted, rc | **21.9 CPU-min, 11.2 min wall on 2 cores; `83 passed, 0 failed`** | C1 |
| **whole `.ci/run`** with the delay bench as a command and its fault (issue 3) | all | extracted, rc | **36.2 CPU-min, 18.4 min wall on 2 cores; `140 passed, 0 failed`** | C2 |

C2: the same for commit f6d3474: spec 704 s and faults 394 s wall of the sign-off run; the fault re-runs the
delay bench at the four corners (about 12.6 CPU-min: the deck as in M2, and the never-tripping prediction).
C1: `git clone` of commit ec9075c into a folder beside the lock, then `HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run`.
M2: `taskset -c 4 signoff sim signoff/adc6.toml delay --corner C`, one after another (commit f6d3474).
M3: `tclsh` on `::boxrip::delaybench::predict` at the four corners, in the tree and in a copy with
`tests/faults/swap_charge_sharing_caps.patch` applied (74 s CPU for the four faulty predictions).
M1: `taskset -c 2 signoff sim signoff/adc6.toml BENCH --corner C [--schematic]`, one after another (each
includes signoff's own work for the run, such as extraction). S1: `taskset -c 0,1 signoff run signoff/adc6.toml`
(commit 8497f17). Sum of the M1 extracted runs: 19.8 CPU-min; S1 adds lock, drc, lvs and pex and runs two
simulations at a time.

What the extraction costs (tt, bench `delay` before chain fz was added; `docs/study.md` runs X1, X2): with
`parasitics = "rc"` 113.2 s, with `"c"` 26.1 s, a factor of 4.4; the delays differ by 7–10 %. The schematic ran
in about 22 s.

## The plan re-summed (second review, case 3)

Estimated, not measured: the chain benches do not exist yet. A conversion of three 67-cell chains is taken as
1.5 times the review's measured 12.5 s for two chains at tstep 50 ps (schematic), that is 18.8 s, times the
factor that extraction adds: 1.15 with `"c"` (26.1 s against about 22 s, above), 4.4 more with `"rc"`.

| bench or fault | runs | conversions a run | CPU-min, `c` | CPU-min, `rc` |
|---|---|---|---|---|
| ramp, tt ss ff | 3 | warm-up + 9 | 10.8 | 47.5 |
| diode fault: ramp again | 3 | warm-up + 9 | 10.8 | 47.5 |
| mc, 30 samples | 30 | warm-up + 5 | 64.8 | 285 |
| Mn fault: mc again | 30 | warm-up + 5 | 64.8 | 285 |
| sine, tt | 1 | 32 | 11.5 | 50.7 |
| ripple, ss_1v62_85c | 1 | 5 | 1.8 | 7.9 |
| current, tt | 1 | warm-up + 8 | 3.2 | 14.3 |
| delay and preset (leaf, measured above: M2, M1) | 6 | | 21.3 | 21.3 |
| swapped-capacitance fault: delay again (measured above) | 4 | | 12.6 | 12.6 |
| encoder, builds, extraction, drc, lvs (guess) | | | 6 | 6 |
| **total** | | | **208** | **778** |

The plan does not fit: the case holds. What would bring it under 120 CPU-minutes, to be settled before the chain
benches are written (step 3 onward), each a choice of the benches, none a cut of samples, corners or rows:
- extract the chains with `"c"`; `"rc"` is out of reach at chain level;
- mc with a warm-up and three held inputs (as the case proposes): the two mc runs fall from 129.6 to 86.4;
- one mc run serves both mismatch rows (the plan's intent; whether signoff shares the runs is not yet seen);
- the Mn fault caught by a row that needs no 30-sample re-run, if one catches it (the plan names offset_mc; a
  change of the catching row is a change of the plan, to be recorded with its measured catch).
With the first three the sum is about 164; with all four, about 121, still over. The leaf benches on `rc`
(33.9 CPU-min with the fault) are the next place to look: the same benches on `c` would take about a quarter. The
case stays in `signoff/pending` (`case:ci_budget`) until a measured CI run with every bench stays under 120
CPU-minutes.
