Design review
=============

The plan was reviewed before design work by reading and hand calculation. Each finding below was
recomputed, and the architecture carries its fix. No limit was eased. The last column names the test
or run that covers the finding, or the part that will carry it where that part is not built yet.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Loop gain 2 pi too low: 100 uA, 2.8 kOhm, 60 pF, 3 pF and 500 MHz/V give 0.94 MHz and 41 degrees.
     - misses bandwidth and phase margin
     - fc = Icp R Kvco / (2 pi N); Icp 200 uA, R 8.8 kOhm, Cz 19 pF, Cp 0.95 pF.
     - ``tests/test_loopgain.py`` (old constants give 0.94 MHz and 41.4 degrees, new ones 4.18 MHz and
       62.2 degrees); rows bandwidth_low, bandwidth_high, phase_margin once the model bench lands
   * - R2
     - Binary band search keeps one bracketing band by a fixed rule and never counts code 0.
     - blocks the loop
     - A fourth window counts the other bracketing band and the band nearer 256 is kept; no bracketing
       pair sets search_failed.
     - not built yet: the sequencer RTL and its cocotb sweep of the tank offset; row cold_start
   * - R3
     - Lock declared from the count alone; a railed loop reads as locked.
     - blocks the loop
     - Lock detector on up/dn pulse width and a two-comparator vctrl window monitor.
     - lock_detector and vctrl_monitor benches at tt (``benches/lock_detector_pulse.sp``,
       ``benches/monitor_threshold.sp``); the cocotb cases wait for the RTL
   * - R4
     - fb stops and the fb-clocked counter freezes with it.
     - blocks the loop
     - fb activity detector, counter cleared from the clk domain, a timeout on every wait state.
     - not built yet: the RTL and its cocotb and Icarus reset cases
   * - R5
     - PMOS varactor wholly in depletion over the compliance range, Kvco 5:1.
     - misses bandwidth and phase margin
     - sg13_lv_nmos rfmode=1 varactors coupled through cap_cmim and biased through rppd, in staggered
       sections.
     - ``benches/varactor_cv.sp`` and ``benches/vco_tuning.sp`` (Kvco at both compliance ends per band)
   * - R6
     - A 2 mA tail gives 0.40 V differential peak, too little for div_iq at the span's ends.
     - margin risk
     - Tail 4 mA; div_iq sized for 70 % of the swing measured at slow.
     - ``benches/vco_tuning.sp`` prints the swing per band; ``benches/div_iq_range.sp`` divides over
       the VCO span with 70 % of that swing
   * - R7
     - The iq bench costs about 150 s a sample against 60 s planned.
     - margin risk (CI time)
     - I and Q trimmed at once, 10 decisions of 30 ns; step cost measured before any long run.
     - step cost measured on the first decks (README, run table); the iq bench itself is not built yet

Second review
-------------

A second reading of the plan and the specification gave four more cases. Each was checked against
the blocks as built, with the shortest run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A band whose reach fits the pump's compliance but not the monitor's window (1/3 to 2/3 vdd) can
       be kept by band search, lock at about 0.775 V and never be declared locked.
     - blocks the loop
     - Reach of 0.75 step is required inside the monitor's window at every corner. The band step is to
       be defined for vctrl outside the window during lock detection as well.
     - ``benches/vco_tuning.sp`` prints reach_pct inside the window: 92 % (tt), 77 % (slow), 105 %
       (fast). The sequencer rule waits for the RTL (pending ``case_band_window``).
   * - S2
     - A toggle on every fb edge is a 120 MHz square wave sampled by the 120 MHz clk from the same
       crystal, so fb_dead can be raised on a live clock in lock.
     - blocks the loop
     - Flip the toggle once every 8 fb edges and time out after 16 clk cycles; test at several fixed fb
       phases.
     - not built yet: the RTL (pending ``case_fb_dead_alias``)
   * - S3
     - The cold-start row can pass with an analog start-up too slow for the sequencer's first count.
     - misses cold start
     - Measure enable-to-valid-fb, clamp settling, lock-detector threshold and monitor thresholds on
       transistors at every corner, and use them in the cold-start model.
     - lock-detector threshold (275 / 392 / 207 ps) and monitor thresholds (0.336 and 0.669 of vdd)
       at tt, slow and fast; bias start-up 81 ns at tt. Enable-to-fb and the model wait (pending
       ``case_analog_startup``).
   * - S4
     - With pump codes of 100 to 400 uA only code 1 meets the loop rows, and a register reset to 0
       gives 100 uA.
     - misses bandwidth
     - Codes of 175, 200, 225 and 250 uA, the worst over all codes, and PUMP reset to code 1.
     - ``benches/pump_compliance.sp`` (177 / 202 / 225 / 249 uA up at tt);
       ``tests/test_loopgain.py`` takes every code over the spread (2.51 to 6.95 MHz, at least
       56.4 degrees); the register reset waits for the RTL (pending ``case_pump_reset_code``)

Open points of the first cut
----------------------------

These come from the block benches, not from a review, and stand until the blocks are reworked.

- The PFD's pulses at zero phase error are about 384 ps wide at tt (280 to 542 ps over corners), not
  150 ps, because the kit flip-flop takes about 290 ps from RESET_B to Q. With the pump's mismatch
  under pulses this gives a static phase error of about 42 ps at tt in the settling run. It bears on
  the reference spur and the pump noise, which are not estimated yet.
- The varactor sections' Q is 6 to 12, not over 30. It bears on the VCO's phase noise.
- Kvco spans 343 to 651 MHz/V over bands, compliance and corners, just outside the planned 350 to
  650 MHz/V, and the band step is about 105 MHz, not 130 MHz, so that reach holds at slow.
- One transistor time step costs 20 to 25 ms for the whole loop (about 430 MOSFETs), about ten times
  the review's estimate, so the whole-loop run takes far longer than 25 minutes (run table in the
  README).
