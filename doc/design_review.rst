Second review of the plan: cases that held
==========================================

Cases from the second review of the plan (issue 5), each checked against the plan and, where a block exists,
against the shortest simulation that shows it. The first review's findings and their tests are in
``docs/review.md``; runs are named as in ``docs/study.md``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 36 30

   * - case
     - what fails
     - what was run or read
     - state
   * - 1
     - With scheme W the two chains' transitions must interleave, but Np + Nn moves with the input common mode at
       about twice a chain's count slope. The plan fixes no common mode or VREF for all corners and quotes DNL at
       the best common mode, so an ideal source tuned to that point can pass ``dnl`` and ``dnl_mc`` while a real
       driver a few millivolts off gets missing codes.
     - Held, and worse than the case's estimate for this cell. Run S1 (extracted cell, tt): with the replica at
       the fast end (VREF 0.2 V), N(Vin) = 63 t(0.2 V) / t(Vin) gives 98 counts/V between 0.2 and 0.5 V and
       71 counts/V between 0.5 and 0.8 V per chain, so Np + Nn moves 140 to 200 counts per volt of common mode:
       half a count for 2.5 to 3.6 mV. No chain exists yet, so no DNL was simulated.
     - Still open, listed: ``case:cm_tolerance`` in ``signoff/pending``. The rule for the study and the ramp
       and mc benches (step 3, 6b, 6c) is in ``docs/study.md`` (rules carried forward).
   * - 2
     - ``ripple_fs`` as planned times CLK↓ to the freeze, which comes from the replica's STOP or from CLK↑. It
       passes when the replica stops early while the signal chain stalls short of full scale, and it reads about
       25 ns when CLK↑ forces the freeze before a slow replica finishes.
     - Held, by reading the plan (§5 ripple). The ripple bench and chain63 are not built, so nothing was run.
     - Not built yet, listed: ``case:ripple_arrival``. Rule for the ripple bench (step 3), in ``docs/study.md``:
       the measured conversion holds CLK low past 25 ns; the bench prints the later of STOP and the arrival of
       the signal chain's full-scale cell; a missing arrival fails the run.
   * - 3
     - The bench budgets of the plan add up to more than the 120 CPU-minutes CI allows, and the mc figure is
       for two chains where three run.
     - Held. Re-summed in ``docs/budget.md`` with measured figures (208 CPU-minutes with ``c`` extraction): a bench on the extracted cell
       with ``rc`` parasitics ran 4.4 times longer than with ``c`` (run X1 against X2), so the plan's
       per-conversion times, taken on schematics, are low too.
     - Still open, listed: ``case:ci_budget``, until the benches exist and a measured CI run stays under
       120 CPU-minutes.
