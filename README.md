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
| `make test` | the tests: the tcltest suites (`tclsh tests/all.tcl`, also `make unit`), then the sign-off run; needs the layouts, which it makes first |
| `bash .ci/run` | what CI runs: installs `tcl tcllib make rsync` with apt where missing, checks the tools below, runs `make -k test` into `build/ci/test.log`, prints `signoff/pending`, ends with `N passed, N failed`; exit 0 only when none failed |

No step installs Magic, Netgen, ngspice, KLayout, `signoff` or the kit: they must be on the machine.

## Tools

| tool | used for | checked by `.ci/run` |
|---|---|---|
| tclsh 8.6 with tcllib (`cmdline`, `tcltest`) | boxrip, the tests | yes; `tcl`, `tcllib` installed if missing |
| Magic | layout generators, extraction | yes |
| Netgen | LVS in the sign-off run | yes |
| ngspice | benches, device tables | yes |
| KLayout | DRC decks in the sign-off run | yes |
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

`bin/boxrip -h` lists the verbs. None is built yet: each prints `boxrip: VERB is not built yet`
on stderr and exits 2, and writes nothing.

| verb | will do | state |
|---|---|---|
| `size domino\|boot` | pick device sizes from a specification by hand equations; write `design/params/NAME.tcl` | not built yet |
| `char` | write per-corner device tables `models/sky130/CORNER.tcl` from ngspice runs | not built yet |
| `bench NAME -corner tt,ss,ff` | render and run a bench | not built yet |
| `mc -bench NAME -n 30 -seed 11` | run a bench over fixed-seed mismatch samples | not built yet |
| `signoff [-extracted]` | exec `signoff run signoff/adc6.toml`; without `-extracted`, `--only drc,lvs,pex` | not built yet |

## Folders

| folder | holds |
|---|---|
| `bin/` | `boxrip`, the launcher |
| `tool/boxrip/` | boxrip's Tcl, one file per concern (`cli.tcl`: verbs, usage, dispatch) |
| `design/` | schematics as SPICE subcircuits (`domino_cell.spice`, `domino_row3.spice`); `design/params/` will hold boxrip's sizes |
| `layout/` | Magic Tcl generators: parametric procs on named rule constants (`rules.tcl`), drawing primitives (`draw.tcl`, `strip.tcl`), one generator per cell (`domino_cell.tcl`, `domino_row3.tcl`), run by `build.tcl` from `make layout` |
| `benches/` | ngspice benches that `signoff` runs (`delay.spice`, `preset.spice`) |
| `signoff/` | `adc6.toml` (the project's part), `adc6.limits.toml` (the locked specification), `pending` (open items) |
| `tests/` | `all.tcl` (tcltest driver), `cli.test` (the launcher), `ci_count.test` (the CI count) |
| `tests/cases`, `tests/fixtures`, `tests/faults` | empty so far |
| `docs/` | `study.md` (measurements and the runs that made them), `review.md` (the review table), `budget.md` (measured CPU time) |
| `doc/` | `design_review.rst`: the second review's cases that held |
| `.ci/` | `run` (CI), `count` (reads the `make -k test` log, prints `N passed, N failed`) |
| `build/` | everything made: GDS, sign-off runs, CI log; not committed |
