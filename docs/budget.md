# adc6 CPU budget

## 1. Budget

`.ci/run` must finish within 60 minutes on 2 cores, that is at most 120 CPU-minutes with every row, corner,
sample and fault. CI's own hard limit is 120 minutes. CPU is user plus system time from `/usr/bin/time`, and for
ngspice runs also ngspice's own account (`rusage all`), which splits setup from the transient. Per-bench figures
were measured one run to a core (`taskset -c N`). Figures from runs that shared the 8-core machine with others
say so. The same three-conversion run of the chains took 385 CPU-s of transient alone (run CO14), 422 beside three
other runs (run CO2) and 398 beside five (a repetition the same day), so a single figure carries about ±10 %. A run's time points,
rejected points and iterations are the same in every repetition, and they are given beside its CPU.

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
| `signoff run -j 3` with the step control and no largest step in the leaf decks, on 3 cores beside two runs | 18.1 CPU-min | 13.5 min | SIGNOFF OPEN | S5 |
| `.ci/run`, commit 958cf9a, the settings of `docs/study.md` section 15.1, on 2 cores beside four runs | 23.5 CPU-min | 14.3 min | `376 passed, 0 failed` | C8 |
| `.ci/run`, commit 1626a87, with the sampler, its bench and the guard-ring check, on 2 cores beside small runs | 19.8 CPU-min | 12.8 min | `492 passed, 0 failed` | C9 |
| `.ci/run`, commit 9a633a8, on 2 cores of a quiet machine | 19.0 CPU-min | 12.4 min | `492 passed, 0 failed` | C10 |
| `.ci/run`, commit 0af071d, the sampler bench at four corners and the guard-ring fault, on 2 cores beside a sign-off run of the faults on two other cores | 38.2 CPU-min | 23.6 min | `503 passed, 0 failed` | C11 |
| `.ci/run`, commit ac55397, on 2 cores of a quiet machine (spec 1000 s, faults 194 s of the sign-off run's wall time) | 37.5 CPU-min | 22.9 min | `503 passed, 0 failed` | C12 |
| `.ci/run`, commit 65e244c, one netlist reader for the oxide pairs, on 2 cores of a quiet machine (faults 243 s) | 43.0 CPU-min | 25.8 min | `505 passed, 0 failed` | C13 |
| `.ci/run`, commit d4800c8, the 12-device leaf, the replica of M + 4 leaves and bench tap_hold, on 2 cores of a quiet machine (spec 497 s, faults 128 s) | 20.9 CPU-min | 13.0 min | `554 passed, 0 failed` | C14 |
| `.ci/run`, commit 32f9a40, bootsw_r by its own generator (faults 140 s) | 22.6 CPU-min | 14.3 min | `554 passed, 0 failed` | C15 |
| `.ci/run`, commit ab1b7e6, with bench `ripple_cold` and row `ripple_fs_cold`, on 2 cores beside small runs (spec 581 s, faults 97 s) | 23.6 CPU-min | 13.8 min | `562 passed, 0 failed` | C16 |
| `.ci/run`, commit 3e7601c, the runner's log and standard error read through one path, on 2 cores of a quiet machine (spec 589 s, faults 81 s) | 23.3 CPU-min | 13.6 min | `563 passed, 0 failed` | C17 |

In run C12 each bench run's wall time, from its deck's creation to its log's last write, was 32 to 46 s for delay,
25 to 34 s for encoder, 243 and 251 s for preset, 786 s for ripple and 70 to 72 s for sampler at each of four
corners, 30.6 min in all at two runs a time. Against run C10 the sampler bench added 3.6 min (two more corners and
twice the CPU a run), and ripple took 786 s against 555 to 643 s in runs C8 and C9.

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
| delay deck, step control, no largest step (as the bench now runs it) | tt | extracted, rc | 32.7 s | SC4 |
| delay deck, step control, 20 ps / 10 ps largest step | tt | extracted, rc | 114.1 / 188.5 s | SC4 |
| preset deck, step control, 20 ps largest step (as the bench now runs it) | tt / ss_1v62_85c | extracted, rc | 230.6 / 218.2 s | SC4 |
| preset deck, step control, no largest step / 10 ps | ss_1v62_85c | extracted, rc | 45.6 / 369.1 s | SC4 |
| bench `encoder`, step control, four corners one after another | tt, ss, ff, ss_1v62_85c | extracted, c | 65.9 s in all | EC1 |
| `tclsh tests/all.tcl` (375 tests) | | | 51.1 s | U3 |
| bench `sampler` (a step, the pedestal, 64 held values of a sine), with `signoff`'s extraction | tt | extracted, c | 33.5 s | SM4 |
| `tclsh tests/all.tcl` (491 tests, with the guard-ring cases and the sampler's layout copies) | | | 92.5 s | U4 |
| bench `sampler` with the switch of Mslow and the buffer and the gate-oxide pairs, with `signoff`'s extraction | tt / ss_1v62_85c | extracted, c | 70.7 / 68.9 s | SM7 |
| bench `tap_hold` (an 8-cell chain, two conversions), with `signoff`'s extraction of the leaf | tt / ss_1v62_85c | extracted, rc | 8.0 / 9.0 s | TC1 |
| bench `ripple` on the 12-device chains, eight conversions (ngspice's transient alone) | tt / ss / ff / ss_1v62_85c | extracted, c | 321 / 328 / 311 / 308 s | RN5 |
| bench `ripple_cold`, the ripple bench with the start edge 4.0 ns after CLK falls (ngspice's transient alone; 8641 time points, 2345 rejected), beside up to eight other runs | ss at 1.62 V | extracted, c | 336 s (349 s with `signoff`'s extraction) | RC1 |

The sum of the M1 extracted runs is 19.8 CPU-min. Run S1 adds lock, drc, lvs and pex and runs two simulations at
a time. The SC4 and EC1 rows are plain `ngspice -b` runs (SC4) and `signoff sim` (EC1) on one core beside other
runs.

Extraction sets most of a bench's cost. The delay bench at tt, before chain fz was added, took 113.2 s with
`parasitics = "rc"` (run X1 of `docs/study.md`) and 26.1 s with `"c"` (run X2), a factor of 4.4. The delays
differ by 7–10 %. The schematic ran in about 22 s.

## 4. The cost of a conversion

The cost of a conversion of the three extracted chains was measured on the sign-off path, `signoff sim
signoff/adc6.toml ripple --corner C -D "ripple_args=-conversions N [-cut NS]"`, one run on core 7 (runs CO1 to
CO12, one after another, beside three to five other runs on the machine for CO1 to CO9 and one for CO10 to CO12).
Each run holds N conversions at mid-scale (both inputs at Vcm 0.652 V) in one transient. Each is a full period at
20 MS/s (25 ns of reset and sampling, 25 ns of evaluation), except that with `-cut` the last one's evaluation ends
NS after CLK falls, about 1 ns after FREEZE. The table below gives ngspice's own account of each run (setup and
transient, CPU-s), the run's whole CPU from `/usr/bin/time` (with `signoff`'s extraction of the cell), its time
points, and STOP, FREEZE (from CLK↓) and the counts of the last conversion.

| corner | conversions | setup | transient | whole run | time points | rejected | iterations | STOP / FREEZE | Np / Nn | run |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1, full | 14.6 | 123.4 | 151.2 | 1860 | 560 | 6757 | 7.235 / 7.867 ns | 21 / 21 | CO1 |
| tt | 3, full | 14.9 | 422.2 | 447.5 | 5677 | 1680 | 20621 | 7.208 / 7.840 ns | 21 / 21 | CO2 |
| tt | 3, last cut at 9 ns | 14.0 | 362.6 | 387.2 | 4731 | 1371 | 17068 | 7.208 / 7.840 ns | 21 / 21 | CO3 |
| ss | 1, full | 15.6 | 119.4 | 146.8 | 1598 | 469 | 5707 | 9.847 / 10.728 ns | 21 / 21 | CO4 |
| ss | 3, full | 14.7 | 370.1 | 396.0 | 4875 | 1420 | 17418 | 9.805 / 10.684 ns | 21 / 21 | CO5 |
| ss | 3, last cut at 12 ns | 14.6 | 300.5 | 328.9 | 4254 | 1218 | 15137 | 9.805 / 10.684 ns | 21 / 21 | CO6 |
| ff | 1, full | 16.3 | 120.1 | 148.0 | 1641 | 460 | 6067 | 5.484 / 5.970 ns | 21 / 21 | CO7 |
| ff | 3, full | 15.1 | 348.8 | 374.7 | 5080 | 1417 | 18689 | 5.465 / 5.950 ns | 21 / 21 | CO8 |
| ff | 3, last cut at 7 ns | 15.2 | 298.1 | 325.1 | 4254 | 1170 | 15584 | 5.465 / 5.950 ns | 21 / 21 | CO9 |
| ss_1v62_85c | 1, full | 14.7 | 62.3 | 87.5 | 929 | 246 | 3354 | 16.404 / 17.648 ns | 20 / 20 | CO10 |
| ss_1v62_85c | 3, full | 13.9 | 195.2 | 219.9 | 2908 | 770 | 10510 | 16.321 / 17.562 ns | 20 / 20 | CO11 |
| ss_1v62_85c | 3, last cut at 19 ns | 15.0 | 184.3 | 209.5 | 2788 | 737 | 10040 | 16.321 / 17.562 ns | 20 / 20 | CO12 |

Every run held about 3.0 GB (maximum resident set size 3.01 GB). The setup is 14 to 16 CPU-s a run, in the
compatibility mode (section 5). Time points are the same in every repetition, so the derived figures below split
each corner's runs by time points and price them at the mean transient CPU a time point of that corner's three
runs. A full period is half the difference of the three-conversion and one-conversion runs. A conversion ending
1 ns after FREEZE is a full period less the difference between the full and the cut three-conversion run. The first
conversion of a transient, which starts from the operating point, is the one-conversion run. The next table gives
them.

| corner | setup (CPU-s) | CPU a time point | full period | first conversion, full | conversion ending 1 ns after FREEZE | first conversion, ending 1 ns after FREEZE | saved by the cut |
|---|---|---|---|---|---|---|---|
| tt | 14.5 | 74.0 ms | 1908 tp, 141 CPU-s | 1860 tp, 138 CPU-s | 962 tp, 71 CPU-s | 914 tp, 68 CPU-s | 70 CPU-s |
| ss | 15.0 | 73.6 ms | 1638 tp, 121 CPU-s | 1598 tp, 118 CPU-s | 1018 tp, 75 CPU-s | 977 tp, 72 CPU-s | 46 CPU-s |
| ff | 15.6 | 69.9 ms | 1720 tp, 120 CPU-s | 1641 tp, 115 CPU-s | 894 tp, 62 CPU-s | 815 tp, 57 CPU-s | 58 CPU-s |
| ss_1v62_85c | 14.5 | 66.7 ms | 990 tp, 66 CPU-s | 929 tp, 62 CPU-s | 870 tp, 58 CPU-s | 809 tp, 54 CPU-s | 8 CPU-s |

A conversion ending 1 ns after FREEZE costs 58 to 75 CPU-s, and a full period 66 to 141 CPU-s. Stopping at capture
saves half of a full period at tt and ff, a third at ss, and little at ss_1v62_85c, where FREEZE comes 17.6 ns
into the 25 ns evaluation. The first conversion of a transient gives the same counts as the third and a STOP 19
to 83 ps later (0.35 to 0.5 %), so a run of one input needs no warm-up for its counts. Of the time points 26 to
30 % were rejected, and each took 3.6 to 3.7 iterations, as in the plan's measurement.

### 4.1 The 12-device leaf

The same runs were made at tt on the chains of the 12-device leaf and the replica of M + 4 leaves (runs CN1 to
CN3, on core 7 beside three to five other runs). The extracted `chains` cell holds 1890 devices against 3688,
0.51 of the former count. The settings are those of section 5 without `bypass`, as before, and the freeze driver
is its first drawing, whose final stages were re-sized afterwards (`docs/study.md` section 17.3). The table below gives
ngspice's own account of each run and the run's whole CPU from `/usr/bin/time`.

| corner | conversions | setup | transient | whole run | time points | rejected | iterations | STOP / freeze | Np / Nn | run |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1, full | 10.4 | 73.4 | 91.3 | 1641 | 492 | 5864 | 6.825 / 7.454 ns | 20 / 20 | CN1 |
| tt | 3, full | 7.9 | 194.1 | 208.7 | 5033 | 1510 | 18088 | 6.836 / 7.466 ns | 20 / 20 | CN2 |
| tt | 3, last cut at 9 ns | 6.2 | 155.8 | 167.8 | 4298 | 1251 | 15297 | 6.836 / 7.466 ns | 20 / 20 | CN3 |

Every run held 1.59 GB (maximum resident set size), against 3.01 GB. Split as in section 4, the transient costs
38.6 ms a time point against 74.0 ms, a full period 1696 time points and 65.5 CPU-s against 141, and a conversion
ending 1 ns after the freeze 961 time points and 37.1 CPU-s against 71. The number of time points a conversion
stayed, and the CPU a time point fell with the device count (0.52 for 0.51). The plan priced the cut conversion at
about 24 CPU-s with `bypass=1` and 28 without, from a probe's 55.7 CPU-s of a conversion cut 9 ns after CLK fell
(section 7 of the plan); measured on this path the same conversion costs 37.1 CPU-s without `bypass`, 31 % over
the plan's figure without it. The setup is 6 to 10 CPU-s against the plan's 8. `bypass` and the step control are
set in the next step, on these chains.

## 5. Levers

Each lever of the plan was measured or tried on the chains. The table below gives each one, the lines it can reach
and its measured effect.

| lever | lines it reaches | measured effect | runs | booked |
|---|---|---|---|---|
| compatibility mode (`set ngbehavior=hsa`), now in every run (`docs/study.md` section 15.1) | every run's setup | setup of a three-chain run 14 to 16 CPU-s, against about 250 without it | CO1–CO12, kit facts | every line |
| step control (`chgtol=3e-17`, no largest step) in place of the fixed 50 ps step | every chain transient | arrivals within 0.32 to 0.53 % of a 5 ps step; the ripple bench took 16.8 CPU-min at tt against 10.8 with the 50 ps step | SC0, RS1, RQ1 | every line; its cost is in the measured figures |
| no largest step in the delay deck; 20 ps in the preset deck | leaf benches | delay 32.7 CPU-s a corner against 188.5 at 10 ps; preset 218 to 231 CPU-s against 369 | SC4 | leaf line |
| `option bypass=1` | every chain transient | three conversions at tt: transient 291.3 against 385.1 CPU-s (−24 %), both alone on the machine, with 4 % fewer time points and iterations, counts equal and STOP and FREEZE within 2.3 ps; on the ripple bench at four corners δ, STOP and `t_fs_ns` stayed within the fine step's and the counts equal | CO13, CO14, BP1–BP4 | not booked: the tables and landed figures were made without it |
| `trtol=15` with `bypass=1` | every chain transient | 39 % fewer time points (7245 against 11976 on the ripple bench), counts equal, but δ moved by −21 % at ss_1v62_85c (981.6 against 1247 ps) | LV1–LV4 | rejected |
| the leaf's device count: 12 devices (keeper removed) | every chain line | transient 118.6 against 168.8 CPU-s at tt (−30 %); the window and the hold of a fired tap without the keeper were not measured | kit facts | not booked |
| the leaf's device count: 6 devices (the domino core only) | every chain line | transient 60.8 CPU-s (−64 %); the first leaf, which had about this core, kept a window of 5 mV (`docs/study.md` section 10.5) | kit facts, K0 | rejected |
| stop the transient about 1 ns after FREEZE | the last conversion of a run only | saves 70, 46, 58 and 8 CPU-s at tt, ss, ff and ss_1v62_85c | CO1–CO12 | ramp, mc, sine as one input a run |
| one input a run, no warm-up | ramp, mc, sine | a conversion then costs the setup and a first conversion ending 1 ns after FREEZE, 68 to 87 CPU-s, against a full period of 66 to 141 in one long transient | CO1–CO12 | ramp, mc, sine |
| the fewest conversions a mismatch sample needs | mc, the Mn fault | least DNL within 0.008 LSB of a dense run from 13 conversions; 3 conversions put it 0.24 LSB low; the offset from one conversion within about 0.1 LSB | DN1 | mc at 13, the Mn fault at 1 |
| the two mismatch rows on separate benches | the Mn fault | the fault, which fails `offset_mc`, would re-run 30 samples of one conversion in place of 30 of 13, saving about 493 CPU-min; the locked figure names `mc.dnl_min_ok` and `mc.offset_lsb` read one bench, so a new lock must rename one | DN1 | booked as such, needs a new lock |

The step control cost more than the fixed step it replaced on the ripple bench (16.8 against 10.8 CPU-min at tt,
13.1 against 10.8 at ss_1v62_85c), which the accuracy of section 15 of `docs/study.md` pays for. No lever
measured here cuts the chain transient itself by the factor the table needs (section 6).

## 6. The plan re-summed

The table below re-sums the plan's budget line by line on the figures of sections 3 to 5, against the per-line
targets of the plan (section 7 of the architecture, in conversions and CPU-s a conversion). Each chain line takes
the cheapest method that section 5 allows on it. A run of one input costs the setup and a first conversion ending
1 ns after FREEZE (82.2, 86.9, 72.5 and 68.5 CPU-s at tt, ss, ff and ss_1v62_85c).

| line | target | method | measured or derived | from |
|---|---|---|---|---|
| builds, drc, lvs, pex (eight cells), unit tests, the guard-ring check | 4 CPU-min | as CI runs them | about 4 CPU-min: tests 92.5 s, drc, lvs and pex 78 s wall on 2 cores, `make layout` and `make check-guard` | C9, U4 |
| leaf benches (delay at four corners, preset at two, the swapped-capacitance fault) | 18 CPU-min | delay without a largest step, preset at 20 ps | about 12 CPU-min: the decks alone, delay 4 × 33 s and preset 449 s, and the fault's four delay runs with their predictions | SC4, M3 |
| ripple, one run at ss_1v62_85c | 5 CPU-min (1 × 8 at 35 CPU-s) | the bench as it is | 11.0 CPU-min (setup 17.5 s, transient 643 s) | C8 |
| encoder at four corners | 4 CPU-min | the bench as it is | 1.1 CPU-min | EC1 |
| sampler at tt and ss_1v62_85c (row thd at tt, row sampler_settle at both) | 3 CPU-min | the bench as it is, both corners | 1.1 CPU-min (33.5 CPU-s a corner) | SM4 |
| ramp at tt, ss, ff | 12 CPU-min (3 × 14 at 16 CPU-s) | 13, 12 and 13 inputs, one a run | 50.9 CPU-min | CO1–CO9, Z17 |
| the diode fault's ramp at the same corners | 12 CPU-min | the same | 50.9 CPU-min | CO1–CO9 |
| mc, 30 samples at tt | 16 CPU-min (30 × ≤ 3 at 8 CPU-s) | 13 inputs a sample, one a run | 534.2 CPU-min; at 3 inputs a sample 123.3 CPU-min | CO1–CO3, DN1 |
| the Mn fault's 30 samples | 12 CPU-min | one conversion a sample on a bench of its own (new lock) | 41.1 CPU-min; 534.2 on the one mc bench | CO1–CO3, DN1 |
| current at tt, eight full periods of the whole block | 6 CPU-min (1 × 8 at 45 CPU-s) | one transient, chains only | 19.0 CPU-min before the sampler, clock and encoders | CO1–CO3 |
| sine at tt (stretch) | 8 CPU-min (1 × 32 at 14 CPU-s) | 32 inputs, one a run | 43.8 CPU-min | CO1–CO3 |
| slack | 20 CPU-min | | | |
| **total** | **120 CPU-min** | | **about 790 CPU-min with mc at 13 inputs; about 375 with mc at 3** | |

The table does not close, and no combination of the levers measured here closes it. The chain lines cost about
750 CPU-min where the plan gives them 71. The mc line binds, as the plan found. A sample needs 13 conversions for
a least DNL within 0.01 LSB of a dense run (`docs/study.md` section 15.6), so mc costs 534 CPU-min, and with the
plan's 3 conversions a sample, which put this sample's least DNL 0.24 LSB low, still 123. The ramp lines need 13
inputs at 68 to 87 CPU-s each where the plan booked 16. Closing the table would need a conversion with its setup of
about 8 CPU-s, a tenth of today's, or a method that forms a sample's transfer from fewer conversions and is shown
against a dense run. The best measured sum is about 375 CPU-min, with mc at 3 conversions a sample and the Mn
fault on its own bench, and about 305 with `bypass=1` taken as well, which cuts a one-input run by about a fifth
(runs CO13, CO14). `case:ci_budget` stays in `signoff/pending` with it.

## 7. Runs outside CI

The arrival tables, their mismatch runs, the attempts of the code-formation study and the second simulation are
not part of CI. Each ran N ngspice processes at a time (one thread each) on the 8-core machine, so its CPU is the
loaded figure, up to twice a lone run's (section 1). The table below gives them, and the runs are those of
`docs/study.md` section 18.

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
| ripple bench at the former point (M 18, Vcm 0.657 V) with the step control, tt / ss / ff / ss_1v62_85c | 1 each | 4 runs together beside two | 16.8 / 16.8 / 15.6 / 13.1 CPU-min | 16.9 / 16.8 / 15.6 / 13.1 min | RS1–RS4 |
| ripple bench at ff 0.575 V, ss_1v62_85c 0.700 V and 0.705 V | 1 each | 3 runs together beside two | 14.1 / 12.0 / 11.8 CPU-min | 14.1 / 12.0 / 11.8 min | EB1, ET1, ET2 |
| frozen counts on the extracted chains cell, five inputs at tt | 5 | 3 | 26.1 CPU-min | 10.5 min | FR4 |
| dense run of one mismatch sample, 25 inputs in five transients of six conversions | 5 | 2 | 72.5 CPU-min of ngspice (setup and transient) | 49 min | DN1 |
| leaf benches with 10 ps as the largest step, six runs | 6 | 3 | 24.9 CPU-min | 9.5 min | SC3 |
| cost runs of section 4, one after another | 12 | 1 | 53.7 CPU-min | 54 min | CO1–CO12 |

A latched chain63 run costs about 107 CPU-s against 39 CPU-s for the first leaf (AR1 against AR0): the tap latch
adds twelve devices a leaf, and the chain ripples on through the whole window after the freeze. The chain-level
cost of the ripple, ramp and mc benches is measured with the chain benches (design review D2).

## 8. Runs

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
| S5 | `taskset -c 2,3,4 signoff run -j 3 signoff/adc6.toml`, the leaf decks with no largest step | 2026-12-23 |
| C8 | as C6 | 958cf9a |
| C9 | as C6 | 1626a87 |
| C10 | as C1 | 9a633a8 |
| CO1–CO12 | `taskset -c 7 signoff sim -j 1 --out F --corner C -D "ripple_args=-conversions N [-cut NS]" signoff/adc6.toml ripple` for N = 1, 3, and 3 with NS = 9, 12, 7, 19 at tt, ss, ff, ss_1v62_85c, one after another | 2026-12-23 |
| CO13 | as CO2 in a copy of the tree whose `tool/boxrip/ngspice.tcl` adds `bypass=1` to the options, alone on the machine | 2026-12-23 |
| CO14 | as CO2, again, alone on the machine | 2026-12-23 |
| LV1–LV4 | `signoff sim signoff/adc6.toml ripple --corner C` at the four corners in a copy of the tree whose options add `trtol=15` and `bypass=1` | 2026-12-22 |
| BP1–BP4 | as LV1–LV4 with `bypass=1` alone | 2026-12-22 |
| SC4 | the decks of `docs/study.md` run SC4, `/usr/bin/time taskset -c N ngspice -b` | 2026-12-23 |
| EC1 | `taskset -c 6 signoff sim -j 1 signoff/adc6.toml encoder` | 2026-12-23 |
| U3 | `time tclsh tests/all.tcl` (375 tests) | 2026-12-23 |
| U4 | `time taskset -c 0,1 tclsh tests/all.tcl` (491 tests) | 2026-12-23 |
| SM4 | the run SM4 of `docs/study.md` | 2026-12-23 |
| C13 | as C1 | 65e244c |
| C14 | as C1 | d4800c8 |
| C15 | as C1 | 32f9a40 |
| C16 | as C1 | ab1b7e6 |
| C17 | as C1 | 3e7601c |
| RC1 | `/usr/bin/time signoff sim --corner ss --at vdd=1.62 signoff/adc6.toml ripple_cold` | ddebde4's tree with the bench's `-gap` |
| TC1 | `/usr/bin/time taskset -c 6 signoff sim -j 1 --corner C signoff/adc6.toml tap_hold` for C = tt, ss_1v62_85c | d4800c8 |
| RN5 | `signoff sim -j 4 --corner tt,ss,ff,ss_1v62_85c -D "ripple_args=-fractional 1" signoff/adc6.toml ripple`, four runs together | d4800c8 |
| CN1–CN3 | `taskset -c 7 /usr/bin/time signoff sim --out F --corner tt -D "ripple_args=-conversions N [-cut 9]" signoff/adc6.toml ripple` for N = 1, 3, and 3 cut at 9 ns, one after another | d4800c8's tree before commit |
| C12 | as C1 | ac55397 |
| C11 | as C1, while `taskset -c 4,5 signoff run signoff/adc6.toml --only faults -j 2` ran on two other cores | 0af071d |
| SM7 | `taskset -c N /usr/bin/time signoff sim -j 1 --out F --corner C signoff/adc6.toml sampler`, tt and ss_1v62_85c side by side on two cores | 0af071d |
