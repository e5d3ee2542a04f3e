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
