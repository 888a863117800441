# adc6 review table

## 1. Scope

This table holds every finding of the design review of the plan (A1–A6, B1–B5, C1–C5, the second round D1–D5
the third round E1–E5 and the fourth round F1–F7), the three cases of the second review (cases 1–3) and the slow crossing found after them (crossing 1), each with the test or run that shows it in this
repository or the step that owns it. Runs are named as in `docs/study.md` section 18 and `docs/budget.md`
section 6. A row says "not yet" until its test or run exists here. Nothing below was shown by reading alone
unless it says so.

## 2. Findings and cases

The table below lists each finding with the test or run that shows it and its state.

| id | finding, short | shown by | state |
|---|---|---|---|
| A1 | register captured D while the ripple still ran | the freeze of the chains: the replica's STOP, through the drawn freeze driver in `chains` (drc, lvs, pex clean, run L3), raises FREEZE, which closes every cell's tap latch; the latch holds TB while the chain ripples on. Row `freeze` (chain fz of `benches/delay.spice`, taps of cells 4–8 after FREEZE rises with cell 3: 0 at tt on the latched leaf, run LD1; 5 with FREEZE held at the clock's level, run LC1). The ripple bench reads the taps at FREEZE's crossing on the drawn chains: 0 / 63 at full scale at every corner (runs RQ1–RQ4). `ramp.code_errors` and the project row `capture` are step 6b | partly |
| A2 | preset depends on history | row `preset_history` (`benches/preset.spice`, tt and ss_1v62_85c, with PRE; run S1) and its no-PRE control in the same transient | shown at cell level |
| A3 | above Mn's pass limit no cell fires at ss_1v62_85c | the arrival tables (`models/sky130/arrival/CORNER.tcl`, runs AR1) cover 0.05 V to past the cut-off at all four corners: at ss_1v62_85c no cell fires at or above the cut-off given in `docs/study.md` section 8. The code model keeps every input inside the tables, and test `edge-1` holds that a cell beyond its last arrival is `below`, never a number. The delay model near each corner's cut-off: tests `cutoff-*` (`tests/code.test`, within 30 % of the chain) | shown |
| A4 | swapped-capacitance patch not caught (bench read committed params) | the delay bench is a command (`benches/delay.tcl`) that sources `tool/boxrip/domino.tcl` at run time; `[[fault]]` `tests/faults/swap_charge_sharing_caps.patch` with no build step fails `spec:delay_model` in run S2; the same swap is test `delay-2` in `tests/domino.test` (the cell never trips, no crash), and `never-1` holds that such a prediction prints a delay past the window | shown |
| A5 | CI budget of the mismatch rows | not yet: the `mc` bench (step 6c). Measured CPU of what exists, and the re-summed plan, in `docs/budget.md` | open |
| A6 | sign of the code | the cell's delay rises with Vin at all four corners (run S1, `delay_lo_ps` < `delay_mid_ps` < `delay_hi_ps`). The code's sign itself is `combine` (step 6a) | partly |
| B1 | shorting the diode is too small a fault | not yet: the diode fault (device removed, path open) with `ramp` (step 6b) | open |
| B2 | every conversion ends with a cell in mid-transition | not yet: freeze and Gray encoding (steps 3, 4). Chain fz (run S1) shows the freeze leaves at most the cell in flight | open |
| B3 | probes of inner nets fail under layout faults | chain63 labels T1–T63, START and STOP on metal, and `chains` labels TP1–TP63, TN1–TN63, STOP and FREEZE at the far end of each signal chain as ports (LVS pins pass, run L3); the ripple bench reads only those ports | shown for the chains |
| B4 | preset history at ss_1v62_85c | row `preset_history` at ss_1v62_85c (run S1). The ripple bench measures full scale after two idle and after two full conversions on the drawn chains: at ss_1v62_85c STOP differs by 250 ps (1.5 %) between the two, and `t_fs_ns` takes the worse (run RQ4, `docs/study.md` section 13.1) | shown at chain level |
| B5 | budget | as A5 | open |
| C1 | run time and the time step | the 50 ps step against 10 ps on two chains and the replica (runs FS50, FS10), then the step control that replaced it in every run, held against finer steps (`docs/study.md` sections 15.1 and 15.2, runs SC0–SC4); measured CPU of each bench and of a three-chain conversion at four corners (`docs/budget.md` sections 3 and 4) | shown |
| C2 | a fixed window cannot serve all corners | the replica at the sampled common mode stops the chains at cell M, so each count is a ratio of delays. `boxrip size domino` picks M and the common mode from the arrival tables of all four corners, with every corner's replica freezing the chains before CLK rises (`docs/study.md` section 10, run Z10 with δ measured on the drawn chains: M 18, Vcm 0.657 V, window 0.605–0.710 V). On the drawn chains every corner's replica freezes them by 18.2 ns after CLK↓ and `ripple_fs` is met, 16.60 ns at ss_1v62_85c (runs RQ1–RQ4) | shown |
| C3 | wiring adds delay | the sizer adds wiring capacitance from `layout/domino_cell.tcl`'s rectangles and the kit's area and fringe capacitance; test `wiring-1` (`tests/wiring.test`) holds the estimate for net G within 25 % of the extracted cell; contact resistance from the kit's rules is in Mp's path. Extracted against schematic delay: `docs/study.md` (runs S1, D1–D4) | shown |
| C4 | steps too large for a session | the order of work is split into issues of one scope each; the time of each sign-off scope is in `docs/budget.md` | shown for steps 1 and 2 |
| C5 | no model under W 0.42 µm | not yet: the Mn fault at 0.42 µm (step 6c). The cell's least width is 0.42 µm (reset, diode, pre-discharge, freeze, inverter) and LVS passes at it (run S1) | partly |
| D1 | the replica ran on one half of Cs_r before the short settled | the benches short the halves 0.1 ns after both sampling switches open and start the chains 0.9 ns later, on one edge. A second cause was found: the replica chain's own VIN capacitance (about 100 fF) sits on half A and samples VINP, so STOP still moved by ±7 % at Vd ±0.8 V (runs FR1, FR2, R1). Half B lengthened by that capacitance cancels it (runs R2, R3); with it STOP moves by ±0.6 % over Vd −0.8 to +0.8 V at tt (run FR3, `docs/study.md` section 12). On the drawn chains the ripple bench prints STOP at full scale, the other end and mid-scale: a spread of 68, 250, 24 and 520 ps at tt, ss, ff and ss_1v62_85c, which mixes the input with the conversions' history (250 ps of it at ss_1v62_85c between after idle and after full at the same input); the replica's input moves by 1.8–6.2 mV between the ends (runs RQ1–RQ4, section 13.1) | shown; the 520 ps at ss_1v62_85c is a concern for the ramp's end codes |
| D2 | budget lines booked below measured cost | `docs/budget.md` sections 4 to 6: the cost of a conversion of the three extracted chains on the sign-off path at four corners (58 to 75 CPU-s ending 1 ns after FREEZE, 66 to 141 CPU-s a full period, runs CO1–CO12) and every line of the plan's CI budget against it | shown; `case:ci_budget` open |
| D3 | a missing end code hides behind the excluded end widths | the code model's code set is 0…63, fixed: a code never reached counts as DNL −1 and is printed as missing (tests `dnl-3`, `dnl-4`, `dnl-5` in `tests/code.test`). `ramp` and `mc` are steps 6b and 6c | shown in the model |
| D4 | a top-end sum near 64 widens code 62 | the code model reports scheme H's two ends separately at every corner, Np where Nn reaches 63 and Nn where Np reaches 63 (`boxrip code`, `boxrip size domino`; tests `scheme-2`, `scheme-3`), and the delay model is held against the chain near each cut-off (tests `cutoff-*`) | shown in the model; fails on the drawn sampler and chains at ss (`signoff/pending`, dnl) |
| D5 | FREEZE reaches the chains a delay after STOP | the code model freezes the chains δ after STOP (test `count-1`: δ adds δ/t to a count). δ's estimate from the freeze driver's load (tests `freeze-1` to `freeze-3`) was 159 ps at tt; the second simulation gave 389–391 ps (run FR3) and the drawn chains 641, 887–892, 493–495 and 1250–1258 ps at tt, ss, ff and ss_1v62_85c (runs RQ1–RQ4), read between STOP and FREEZE's port. `boxrip size domino -delta` put the drawn figures in place of the estimate, which moved M from 20 to 18 (run Z10; tests `delta-1` to `delta-3`, `size-delta-*`). The ripple bench takes the counts at FREEZE's crossing | shown |
| E1 | one target of 20 CPU-s a conversion does not close the table | `docs/budget.md` section 6 holds every line against its own target in conversions and CPU-s a conversion, with the measured cost of a conversion of the three extracted chains at four corners, a full period and one ending 1 ns after FREEZE (section 4, runs CO1–CO12); mc's line binds at 534 CPU-min with the 13 conversions a sample needs (run DN1) | shown; `case:ci_budget` open |
| E2 | stopping the ripple after capture only helps full-period conversions | `docs/budget.md` section 5 books each lever only on the lines it can reach, with its measured effect: the cut saves 70, 46, 58 and 8 CPU-s of a run's last conversion (runs CO1–CO12), the leaf without its keeper 30 % of the transient with its window not measured, the 6-device core 64 % with the first leaf's 5 mV window, `bypass=1` (runs BP1–BP4, CO13) and `trtol=15`, rejected for moving δ by −21 % (runs LV1–LV4); section 6 states the factor the chain lines need, about a tenth | shown |
| E3 | mc and the Mn fault at 67.5 CPU-min each | a dense run of one sample (run DN1, `docs/study.md` section 15.6): 13 conversions keep the least DNL within 0.008 LSB and 3 put it 0.24 LSB low; one conversion's fractional counts give the offset within about 0.1 LSB. With the two mismatch rows on separate benches, which needs a new lock, the Mn fault re-runs 30 conversions in place of 390 (`docs/budget.md` sections 5 and 6) | shown; the benches are step 6c |
| E4 | current booked as cut conversions | the current line is priced as eight full periods in one transient, 19.0 CPU-min for the chains alone before the sampler, clock and encoders (`docs/budget.md` section 6, runs CO1–CO3) | shown for the chains |
| E5 | no slack, and runs at a time bounded by cores only | `docs/budget.md` section 6 holds each line against the plan's per-line targets, which sum to 100 CPU-min with 20 of slack; the measured lines sum to about 375 CPU-min at best, so the table does not close. `.ci/jobs` bounds the sign-off run's simulations at a time by cores and by memory at 3.8 GB a three-chain run, and `.ci/run` passes it on (`make test SIGNOFF_JOBS=N`); tests `jobs-*` in `tests/ci_jobs.test` | shown; `case:ci_budget` open |
| F1 | a falling tap is held by FREEZEB's turn-off of the clocked nfet pair, not by FREEZE's rise | the leaf's tap is a clocked inverter onto H whose nfet pair is gated by FREEZEB (`design/domino_cell.spice`, test `netlist-5` in `tests/char.test`). The ripple bench takes the freeze instant, δ and the frozen counts at FREEZEB's fall and prints the FREEZE-to-FREEZEB skew, `skew_TAG_ps` and the largest as `skew_ps` (tests `deck-3`, `skew-1` to `skew-3` in `tests/ripple.test`); the driver makes both from matched final stages with a cross-coupled pair (`design/freeze.spice`, sized by `tool/boxrip/freeze.tcl`). The skew on the drawn chains at four corners is in `docs/study.md` section 17.3 (run RN5; runs RN3 and RN4 before the last sizing) | shown; the margin to REG is step 6a |
| F2 | TB's load outside the chains differs between bench and block | the leaf buffers its tap: the clocked inverter drives the inner node H and an inverter drives TB, so no bench figure reads a node whose load differs in the block (test `netlist-5`; the drawn leaf, `docs/study.md` section 17.1). `capture` is step 6b (`build:bench:capture`) | shown for the leaf; capture open |
| F3 | REG has no time after a late STOP at ss_1v62_85c | REG self-timed from FREEZEB and the margin printed by ripple belong to treg and clkgen (`build:cell:treg`, `build:cell:clkgen` in `signoff/pending`) | step 6a, not yet |
| F4 | mc's three inputs cannot place the code edges of cells toward cut-off | the per-cell fit t_k(V) = (1 + e_k)·t_base(V + s_k) on dense mismatch runs | step 4c-2, not yet |
| F5 | the budget priced whole-block and full-period runs as cut chain conversions | the cost of a conversion of the new chains at tt on the sign-off path (runs CN1–CN3, `docs/budget.md` section 4.1); the re-sum of section 7's table is step 4c-2 | partly; `case:ci_budget` open |
| F6 | tap_hold held a tap with its neighbours idle | project row `tap_hold` (`benches/tap_hold.spice`): a fired and an unfired H held from FREEZEB's fall to the end of the evaluation, at least 21 ns, while cells 4 to 7 fire beside them; 3.9 to 4.9 % of VDD at the four corners on the extracted leaf (run TH2) against 10 %; tests `move-*`, `report-*`, `deck-1` in `tests/tap_hold.test`. The clocked pair is drawn next to H (`layout/domino_cell.tcl`) | shown; row met |
| F7 | a replica switch the size of a signal switch injects twice the step onto its half of Cs_r | the replica's switches are `bootsw_r`, Msw 2.12 µm against 4.22 µm, scaled by the capacitance ratio 0.503 (tests `replica-1` to `replica-4` in `tests/boot.test`, `netlist-1` in `tests/sampler.test`); the replica's input against Vcm at four corners on the chains bench and on the transistor sampler is in `docs/study.md` section 17.4 | shown; `miss:sampler_short_lift` and `miss:sampler_turn_off` open |
| case 1 | Np + Nn moves with the input common mode, so an ideal source tuned to the best common mode can pass `dnl` and `dnl_mc` while a real driver a few millivolts off gets missing codes | held, and worse than the case's estimate for this cell. Run S1 (extracted cell, tt): with the replica at the fast end (VREF 0.2 V), N(Vin) = 63 t(0.2 V) / t(Vin) gives 98 counts/V between 0.2 and 0.5 V and 71 counts/V between 0.5 and 0.8 V per chain, so Np + Nn moves 140 to 200 counts per volt of common mode, half a count for 2.5 to 3.6 mV. No chain exists yet, so no DNL was simulated | open, `case:cm_tolerance` in `signoff/pending`; rule in `docs/study.md` section 7 |
| case 2 | `ripple_fs` as planned times CLK↓ to the freeze, so it passes when the replica stops early while the signal chain stalls short of full scale, and reads about 25 ns when CLK↑ forces the freeze | the ripple bench (`benches/ripple.tcl`) holds CLK low for 40 ns in the measured conversions and prints `t_fs_ns`, the later of STOP and the signal chain's cell 63, from CLK↓, the worse of after idle and after full; a missing arrival fails the run (tests `report-1` to `report-4` in `tests/ripple.test`). 16.60 ns at ss_1v62_85c (run RQ4) | shown; row `ripple_fs` met |
| case 3 | the bench budgets of the plan add up to more than the 120 CPU-minutes CI allows, and the mc figure is for two chains where three run | held. Re-summed in `docs/budget.md` section 6 on conversions of the three extracted chains measured on the sign-off path (runs CO1–CO12): about 790 CPU-min with mc at the 13 conversions a sample needs, about 375 at best; the CI run with the benches built so far took 19.8 CPU-min (run C9). A bench on the extracted cell with `rc` parasitics ran 4.4 times longer than with `c` (run X1 against X2) | open, `case:ci_budget`, until the benches exist and a measured CI run stays under 120 CPU-minutes |
| crossing 1 | ripple at ss, 1.62 V, 27 °C with the start edge after the switches open | row `ripple_fs_cold`: 29.81 ns against 25 ns (run RC1); faster leaves met it but raised INL (`docs/study.md` section 13.2) | open, listed |
