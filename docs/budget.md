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
| `.ci/run`, commit 1cc18fe, on 2 cores of a machine running five chain benches | 72.6 CPU-min | 39.5 min | `227 passed, 0 failed` | C5 |
| `.ci/run`, commit 00aedad, with the ripple bench and KLU in the leaf benches | 39.5 CPU-min | 20.5 min | `234 passed, 0 failed` | C6 |
| `.ci/run`, commit 9c27328, with the encoder and its bench | 39.8 CPU-min | 21.7 min | `277 passed, 0 failed` | C7 |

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

The chain benches' cost was measured on the drawn chains (design review D2). The transient step of 50 ps was held
against 10 ps at tt on two chains and the replica (runs FS50 and FS10). The table below gives the figures.

| figure | Vd | 50 ps | 10 ps | difference |
|---|---|---|---|---|
| STOP, from the start edge | 1.204 V (full scale) | 6.662 ns | 6.625 ns | +0.56 % |
| cell 63 of N, from the start edge | 1.204 V | 5.105 ns | 4.911 ns | +3.9 % |
| δ, STOP to FREEZE | 1.204 V | 388.8 ps | 386.0 ps | +0.7 % |
| frozen counts Np / Nn | 1.204 V | 0 / 63 | 0 / 63 | none |
| STOP, from the start edge | 0.4 V | 6.719 ns | 6.684 ns | +0.52 % |
| frozen counts Np / Nn | 0.4 V | 7 / 39 | 7 / 39 | none |
| CPU of the two runs | | 11.9 CPU-min | 19.8 CPU-min | |

The frozen counts and STOP hold at 50 ps. The full-scale cell, whose chain at 0.05 V fires a cell every 78 ps,
arrives 3.9 % (194 ps) late at 50 ps. The arrival tables were made at the same step, so the code model and the
benches share that error, and `t_fs_ns` is set by STOP at every corner (`docs/study.md` section 13.1). A bench that
times the fast end itself needs the finer step there.

The table below holds every line of the plan's CI budget against what was measured. CPU figures of chain runs
were taken with several runs at a time on the 8-core machine (section 5), so they may read up to twice a lone
run's. The leaf benches' lines are lone runs.

| line | target | measured or derived | from |
|---|---|---|---|
| builds, drc, lvs, pex, unit tests | 8 CPU-min | about 1.5 CPU-min: `make layout` 9 s, drc 9 s, lvs and pex 20 s wall for five cells, tests 10 s | run L3, U2 |
| leaf benches (delay at four corners, preset at two, the swapped-capacitance fault) | 26 CPU-min | 33.9 CPU-min without KLU (section 3); with KLU in both decks the whole CI run, ripple included, took 39.5 CPU-min (run C6), and its figures equal run C5's | M1, M2, C6 |
| ripple, one run at ss_1v62_85c | 2 CPU-min | 10.8 CPU-min (eight conversions, six of them firing) | RQ4 |
| ramp at tt, ss, ff (a warm-up and five inputs) and the diode fault's ramp again | 22 CPU-min | 36 conversions of three chains at 94 to 178 CPU-s each: 56 to 107 CPU-min | RP4, FS50 |
| mc, 30 samples, and the Mn fault's 30 again | 40 CPU-min (≤ 40 CPU-s a sample) | one trial sample (a warm-up and three inputs, three chains, tt_mm) took 472 CPU-s: 236 CPU-min for 30, 472 with the fault | MC1 |
| encoder at four corners, current at tt | 4 CPU-min | encoder 5.8 CPU-min (76, 101, 98 and 70 CPU-s, two at a time beside other runs); current not built | EX1–EX4 |
| sine at tt (stretch) | 7 CPU-min | 32 conversions at 94 to 178 CPU-s: 50 to 95 CPU-min | RP4, FS50 |
| slack | 11 CPU-min | none | |
| **total** | **120 CPU-min** | **about 630 to 720 CPU-min** | |

A conversion of the three latched chains costs 94 to 178 CPU-s, ten to twenty times the 9 CPU-s a chain that the
plan took from a first-leaf probe. The latched leaf has eighteen devices where the first had six, and its chains
ripple on through the whole evaluation after the freeze. No line of the chain benches meets its target, and mc
misses by a factor of twelve. The benches that would have to change, and how:
- mc: end each conversion's transient about 1 ns after FREEZE crosses, and drop the warm-up once the first
  conversion is shown equal to a later one. From the run above this leaves about three short conversions, an
  estimated 120 to 200 CPU-s a sample, still three to five times the line. A leaf that stops rippling at the freeze would cut it
  further, but the first leaf did so with a window of 5 mV (`docs/study.md` section 10.5).
- the Mn fault: caught by a row that needs no second set of 30 samples, if one catches it. As planned it doubles
  mc.
- ramp and sine: the same shortened conversions, and the ramp with five inputs per transient.
- ripple: its two conversions that neither fire nor are measured are cheap. The neg and mid conversions, which show
  design review D1, could move out of the CI bench into a run outside CI.

The case stays in `signoff/pending` (`case:ci_budget`), and no chain bench beyond ripple joins CI until its
measured cost is known.

## 5. Runs outside CI

The arrival tables, their mismatch runs, the attempts of the code-formation study and the second simulation are
not part of CI. Each ran N ngspice processes at a time (one thread each) on the 8-core machine, so its CPU is the
loaded figure, up to twice a lone run's (section 1). The table below gives them, and the runs are those of
`docs/study.md` section 15.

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
| ripple bench, drawn chains, M 20, at tt / ss / ff / ss_1v62_85c (8 conversions each) | 1 each | 5 runs together | 10.3 / 10.4 / 10.2 / 9.4 CPU-min | 10.9 / 10.9 / 10.7 / 9.5 min | RP1–RP4 |
| ripple bench, M 18, at tt / ss / ff / ss_1v62_85c | 1 each | 5 runs together | 10.8 / 10.8 / 10.7 / 10.8 CPU-min | 10.8 min each | RQ1–RQ4 |
| ripple bench at the four crossings | 1 each | 4 runs together | 10.7 / 10.2 / 10.5 / 10.1 CPU-min | 10.8 / 10.2 / 10.5 / 10.1 min | XC1–XC4 |
| two chains and the replica, two conversions, 50 ps, two inputs | 2 | 2 | 11.9 CPU-min | 6.3 min | FS50 |
| the same with a 10 ps step | 2 | 2 | 19.8 CPU-min | 9.9 min | FS10 |
| trial mismatch sample: a warm-up and three inputs in one transient, tt_mm | 1 | 1 | 7.9 CPU-min | 8.2 min | MC1 |
| encoder bench, extracted, at tt / ss / ff / ss_1v62_85c | 1 each | one at a time on 2 cores | 76 / 101 / 98 / 70 CPU-s | 1.3 / 1.7 / 1.6 / 1.2 min | EX1–EX4 |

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
| C5 | as C1, with `taskset -c 6,7` while ripple runs used the rest of the machine | 1cc18fe |
| C6 | as C1, with `taskset -c 0,1` while two-core runs used other cores | 00aedad |
| C7 | as C6 | 9c27328 |
| L3 | `taskset -c 0,1 signoff run signoff/adc6.toml --only drc,lvs,pex`, the wall times it prints | 2026-12-22 |
| U2 | `time tclsh tests/all.tcl` (226 tests) | 2026-12-22 |
| L1 | `/usr/bin/time make layout`, clean `build/` | 2026-12-21 |
| U1 | `/usr/bin/time tclsh tests/all.tcl` | 2026-12-21 |
| M1 | `taskset -c 2 signoff sim signoff/adc6.toml BENCH --corner C [--schematic]`, one after another, each including signoff's own work for the run such as extraction | 2026-12-21 |
| M2 | `taskset -c 4 signoff sim signoff/adc6.toml delay --corner C`, one after another | f6d3474 |
| M3 | `tclsh` on `::boxrip::delaybench::predict` at the four corners, in the tree and in a copy with `tests/faults/swap_charge_sharing_caps.patch` applied (74 s CPU for the four faulty predictions) | f6d3474 |
