# boxrip

A Tcl sizing tool for SKY130 1.8 V devices: `nfet_01v8`, `pfet_01v8`, `cap_mim_m3_1`.
It is being proved on one block, **adc6**: a 6-bit, 20 MS/s pseudo-differential domino-logic
delay-line ADC with a bootstrapped sampler, drawn in Magic Tcl and signed off after extraction
over corners and mismatch (specification: `signoff/adc6.limits.toml`).

This file claims no sign-off result. The verdict of the last run is the last line that
`signoff run` printed, and `build/signoff/adc6/report.json`.

## Commands

| command | what it does |
|---|---|
| `make` | the main job: the layouts (Magic Tcl generators, `build/gds/CELL.gds`), then the whole sign-off run, `signoff run signoff/adc6.toml` |
| `make test` | the tests: the tcltest suites (`tclsh tests/all.tcl`, also `make unit`), the guard-ring check of the sampler (`make check-guard`), then the sign-off run; needs the layouts, which it makes first |
| `bash .ci/run` | what CI runs: installs `tcl tcllib make rsync` with apt where missing, checks the tools below, runs `make -k test SIGNOFF_JOBS=N` into `build/ci/test.log`, with N from `.ci/jobs`, prints `signoff/pending`, ends with `N passed, N failed`; exit 0 only when none failed |

No step installs Magic, Netgen, ngspice, KLayout, `signoff` or the kit: they must be on the machine.

## Tools

| tool | used for | checked by `.ci/run` |
|---|---|---|
| tclsh 8.6 with tcllib (`cmdline`, `tcltest`) | boxrip, the tests | yes; `tcl`, `tcllib` installed if missing |
| Magic | layout generators, extraction | yes |
| Netgen | LVS in the sign-off run | yes |
| ngspice | benches, device tables | yes |
| KLayout | DRC decks in the sign-off run; the guard-ring check `tool/check/guard.py` (`klayout -b -r`) | yes |
| `signoff` | the sign-off command | yes |
| `PDK_ROOT` holding `sky130A` | the kit, named only through `$PDK_ROOT` | yes; unset is a failure |

## Sign-off verdict

The last line of `signoff run signoff/adc6.toml`:

| last line | meaning | CI counts it |
|---|---|---|
| `SIGNOFF PASS` | every check passed, or had nothing to judge; **only this is signed off** | passed |
| `SIGNOFF OPEN` | every failing item is listed in `signoff/pending` (a row each, with its reason), which CI prints | passed |
| `SIGNOFF PARTIAL` | `--only` or `--early` left checks out | failed |
| `SIGNOFF FAIL`, `SIGNOFF ERROR` | a check failed; the configuration can't be read | failed |
| no verdict line | the run did not start or did not finish | failed |

## boxrip

`bin/boxrip -h` lists the verbs. A verb not built yet prints `boxrip: VERB is not built yet` on stderr and
exits 2. Bad input (an unknown option, a missing value, a number that does not parse, `-kit nokit`, an unknown
or repeated corner, a value the arrival tables cannot serve, a data file that is missing, garbled or made for
another corner or leaf) is one line on stderr and exit 2, with nothing written. A run that cannot finish (an
ngspice run that stopped or was killed, naming its folder) is one line and exit 1.

| verb | does | state |
|---|---|---|
| `size domino -bits 6 -fs 20e6 -vdd 1.8 -corner ss` | picks the cell's widths and Mp's L, then scheme H's replica stop cell M and common mode from the arrival tables (the widest common-mode window), writes `design/params/domino.tcl`, prints a datasheet: sizes, predicted delay at three Vin, the input range's upper bound, the code formation at every corner (`make params`, about a minute). The STOP-to-FREEZE delays are those the params file records (measured by the ripple bench on the drawn chains); `-delta estimate` asks for the freeze driver's estimate, `-delta tt=S,...` gives them, and the datasheet names which was used. Only 6 bits at 20 MS/s are taken, as the arrival tables were made | built |
| `size boot -vin_pp 0.6 -fs 20e6` | sizes the bootstrapped switch `bootsw`: the switch width that settles the held value to a quarter of the smallest corner's LSB from a full-range step within the tracking time at `-corner` (default ss_1v62_85c), and the smallest C_b whose charge-sharing ratio VDD · C_b / (C_b + C_par) gives the Vgs that needs at every corner, C_par from the device tables; writes `design/params/boot.tcl`, prints a datasheet (C_par's parts, ratio, Vgs and R_on over the input range at each corner, settling) | built |
| `char [-corner tt,...]` | writes the device tables `models/sky130/CORNER.tcl` from ngspice runs at the sizes of `design/params/domino.tcl` (`make tables`) | built |
| `arrival [-corner tt,...] [-jobs N]` | writes the arrival tables `models/sky130/arrival/CORNER.tcl` from ngspice runs of chain63 on the extracted leaf, one run a held input; with `-seeds 1-12`, the mismatch runs `tt_mm.tcl` (`make arrival JOBS=N`, not part of CI) | built |
| `code [-scheme H,W,race] [-m M] [-vcm V]` | the code transfer of two chains and the replica from the arrival tables: DNL, INL, missing codes, both ends of H, offset; `-sweep` over the common mode, `-search` for H's window, `-mc 30` through the mismatch runs | built |
| `bench NAME -corner tt,ss,ff` | render and run a bench | not built yet |
| `mc -bench NAME -n 30 -seed 11` | run a bench over fixed-seed mismatch samples | not built yet |
| `signoff [-extracted]` | exec `signoff run signoff/adc6.toml`; without `-extracted`, `--only drc,lvs,pex` | not built yet |

Data flow: `models/sky130/*.tcl` (device tables) -> `boxrip size domino` -> `design/params/domino.tcl` ->
`make netlist` (`design/domino_cell.spice`, `design/chain63.spice`, `design/replica.spice`) and `make layout` (Magic) -> `signoff run`,
whose delay bench sources `tool/boxrip/domino.tcl` at run time and compares its prediction with ngspice (row
`delay_model`). The code formation closes a loop outside CI: `make layout` -> `make arrival` (arrival tables of
the extracted leaf) -> `boxrip size domino` (M and the common mode) -> `make netlist`.

## Folders

| folder | holds |
|---|---|
| `bin/` | `boxrip`, the launcher |
| `tool/boxrip/` | boxrip's Tcl, one file per concern, all sourced by `load.tcl`: `cli.tcl` (verbs, dispatch), `options.tcl` (the one option parser: usage, kinds of value), `errors.tcl` (refusal, failure, the one data-file reader), `conversion.tcl` (bits, cells, the clock: every 63 and 25 ns comes from here), `size.tcl`, `char.tcl`, `domino.tcl` (delay equations), `devices.tcl` (device tables: checks and look-ups), `delaybench.tcl` (the delay bench's comparison), `netlist.tcl`, `ngspice.tcl` (batch runs, a bounded number at a time), `arrival.tcl` (`boxrip arrival`: the runs that write the arrival tables), `table.tcl` (arrival tables: reading, checks against the specification's corners and the leaf, interpolation), `transfer.tcl` (the code transfer of schemes H, W and the race, the common-mode search), `linearity.tcl` (missing codes, DNL, INL, offset), `freeze.tcl` (the freeze driver's sizes and STOP-to-FREEZE estimate), `mismatch.tcl` (mismatch through the code model), `code.tcl` (`boxrip code`), `encoder.tcl` (thermometer to Gray to binary: equations and the encoder's netlist), `boot.tcl` (`size boot`: the bootstrap's charge sharing, R_on, settling), `spectrum.tcl` (THD of a coherent sampled sine), `params.tcl`, `kit.tcl`, `corners.tcl`, `geometry.tcl` |
| `tool/check/` | `guard.py`, the project's own guard-ring rule (KLayout Python): every MIM capacitor of a cell inside one closed p-tap ring, contacted to met1 with no gap over 1 µm, on VSS (`make check-guard` on the sampler) |
| `models/sky130/` | device tables per corner, generated by `boxrip char`; `arrival/`, the chain's arrival tables per corner and its mismatch runs, generated by `boxrip arrival` (all committed) |
| `design/` | schematics as SPICE subcircuits (`domino_cell.spice`, `chain63.spice`, `replica.spice` (the M stop cells with two dummies at each end), `freeze.spice` (the freeze driver, FREEZE and FREEZEB) and `chains.spice` (chains P and N, the replica and the driver), generated from `design/params/domino.tcl`; `therm2bin.spice` (the encoder), generated from `tool/boxrip/encoder.tcl`; `bootsw.spice` (the bootstrapped switch), generated from `design/params/boot.tcl`; `sampler.spice` (four bootsw, the sampling capacitors, the replica's short and half B's load); `domino_row3.spice`); `design/params/domino.tcl`, the sizes and the code set (generated by `boxrip size domino`); `design/params/boot.tcl` (generated by `boxrip size boot`) |
| `layout/` | Magic Tcl generators: parametric procs on named rule constants (`rules.tcl`), drawing primitives (`draw.tcl`, `strip.tcl`), one generator per cell (`domino_cell.tcl`, `domino_row3.tcl`, `chain63.tcl`, `replica.tcl`, `freeze.tcl`, `chains.tcl`, `therm2bin.tcl`, which draws the encoder from its netlist, `bootsw.tcl`, `bootsw_r.tcl` (the replica's switch at its own sizes), `sampler.tcl`, the capacitors and switches in one p-tap guard ring), run by `build.tcl` from `make layout` |
| `benches/` | benches that `signoff` runs, each transient with the step control of `tool/boxrip/ngspice.tcl`: `delay.tcl` (a command: runs `delay.spice`, predicts, compares), `preset.tcl` (a command: runs `preset.spice`), `tap_hold.tcl` (a command: runs `tap_hold.spice`, a fired and an unfired tap node held from FREEZEB's fall to the end of the evaluation while the neighbours fire, `dv_pct`), `ripple.tcl` (a command: the extracted chains at full scale, `t_fs_ns` as the later of the freeze (FREEZEB's fall) and the full-scale cell, STOP, the freeze and FREEZE's skew from FREEZEB at both ends and mid-scale, the frozen counts; study runs outside CI pass options through `-D "ripple_args=..."`: `-vcm V`, and `-conversions N -cut NS` for the cost of a conversion), `encoder.tcl` (a command: every thermometer code through the extracted encoder, `wrong_codes`, a bubble, the settle time); study benches run by hand: `frozen.tcl` (the extracted chains cell at chosen differential inputs, its frozen counts against the code model) and `dense.tcl` (every cell's arrival in the three chains of one sample over many conversions, and scheme H formed from all of them or from fewer); `-h` gives the options of each |
| `signoff/` | `adc6.toml` (the project's part), `adc6.limits.toml` (the locked specification), `pending` (open items) |
| `tests/` | `all.tcl` (tcltest driver) and one `.test` file per concern |
| `tests/fixtures` | files copied from elsewhere by a command, each with a `.source` file that gives the command and the source's title |
| `tests/faults` | deliberate-bug patches: those that `signoff` plants (`[[fault]]` in `signoff/adc6.toml`), and `guard_ring_removed.patch`, which `tests/sampler_layout.test` applies to a copy of the sampler's generator for the guard-ring check to flag |
| `tests/cases` | own test inputs: `guard/make_cases.py` writes the guard-ring check's test layouts into `build/` |
| `docs/` | `study.md` (measurements and the runs that made them), `review.md` (the review table: both reviews' findings and cases), `budget.md` (measured CPU time) |
| `.ci/` | `run` (CI), `count` (reads the `make -k test` log, prints `N passed, N failed`), `jobs` (the sign-off run's simulations at a time: the cores, but no more than memory holds at 3.8 GB a three-chain run) |
| `build/` | everything made: GDS, sign-off runs, CI log; not committed |
