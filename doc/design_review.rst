Design review
=============

The plan was reviewed before design work by reading and hand calculation. Each finding below was
recomputed, and the architecture carries its fix. No limit was eased. The last column names the test
or run that covers the finding.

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
     - ``tests/test_loopgain.py`` and ``tests/test_model.py`` (old constants give 0.94 MHz and 41.4
       degrees); rows bandwidth_low, bandwidth_high, phase_margin (``model``)
   * - R2
     - Binary band search keeps one bracketing band by a fixed rule and never counts code 0.
     - blocks the loop
     - A fourth window counts the other bracketing band and the band nearer 256 is kept; no bracketing
       pair sets search_failed.
     - the logic bench's sweep of the tank offset over +/-2.5 % in 0.1 % steps at every corner, the
       failing-search and code 0 and 7 cases (``logic``); row cold_start (5.82 us, ``model``)
   * - R3
     - Lock declared from the count alone; a railed loop reads as locked.
     - blocks the loop
     - Lock detector on up/dn pulse width and a two-comparator vctrl window monitor.
     - lock-detector and monitor thresholds at every corner inside ``model``; the logic bench's railed
       loop 5 to 25 MHz off and temperature ramp after lock (``logic``)
   * - R4
     - fb stops and the fb-clocked counter freezes with it.
     - blocks the loop
     - fb activity detector, counter cleared from the clk domain, a timeout on every wait state.
     - the logic bench's fb static from reset, during search and while locked (flagged in 167 to
       200 ns), and the reset test with fb static and running (``logic``, ``reset``)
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
     - ``benches/vco_tuning.sp`` prints the swing per band with the extracted div_iq on the tank;
       ``benches/div_iq_range.sp`` divides over the VCO span with 70 % of that swing at div_iq's port,
       on the extraction; the row ``iq_spacing_drawn`` runs the drawn block at 7.53 and 7.83 GHz
   * - R7
     - The iq bench costs about 150 s a sample against 60 s planned.
     - margin risk (CI time)
     - I and Q trimmed at once, 10 decisions of 30 ns; step cost measured before any long run.
     - ``iq``: a sample runs short transistor runs on the extracted div_iq (code 16, codes 8 and 24,
       both comparators' flip points) and computes the codes of the sequencer's search, 52 to 64 CPU
       seconds a sample; ``make iq-search`` runs the closed search once a corner and checks the
       computed codes against it (``doc/iq_search.rst``)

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
     - ``benches/vco_tuning.sp`` prints reach_pct inside the window: 92 % (tt), 84 % (slow, with the
       coil's temperature coefficients), 105 % (fast). The logic bench's S1 counts (253.1 and 257.4)
       and band step for vctrl outside the window (``logic``).
   * - S2
     - A toggle on every fb edge is a 120 MHz square wave sampled by the 120 MHz clk from the same
       crystal, so fb_dead can be raised on a live clock in lock.
     - blocks the loop
     - Flip the toggle once every 8 fb edges and time out after 16 clk cycles; test at several fixed fb
       phases.
     - the logic bench locks fb at eight fixed phases to clk with no fb_dead (``logic``); the planted
       fault with the toggle on every fb edge fails 188 of 193 cases
   * - S3
     - The cold-start row can pass with an analog start-up too slow for the sequencer's first count.
     - misses cold start
     - Measure enable-to-valid-fb, clamp settling, lock-detector threshold and monitor thresholds on
       transistors at every corner, and use them in the cold-start model.
     - ``model`` measures enable to valid fb (88 / 93 / 76 ns at tt / slow / fast) and hold-clamp
       settling (1.13 / 1.40 / 0.91 us) on transistors and feeds them to the cold start; the 800 ns
       bias wait covers the worst enable-to-fb 4.5 times (``logic``)
   * - S4
     - With pump codes of 100 to 400 uA only code 1 meets the loop rows, and a register reset to 0
       gives 100 uA.
     - misses bandwidth
     - Codes of 175, 200, 225 and 250 uA, the worst over all codes, and PUMP reset to code 1.
     - the codes are now 193.75 to 212.5 uA (R14); every band, code and compliance point meets the
       loop rows in ``model``; the logic bench reads the PUMP reset value (``logic``)

Review of the first loop
------------------------

The first loop locked on transistors at tt. Its netlists, benches and logs were read again and the
plan was worked through by hand a third time. Each finding below was recomputed, and no limit was
eased.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R8
     - The settling run and the pump bench fed the pump from an ideal 50 uA source, where the bias
       block gives 42 / 50 / 59 uA at slow / tt / fast.
     - loop gain off by up to 18 % at the corners
     - The transistor bias block feeds the pump in every run that feeds the model or a lock figure.
     - ``model`` and ``loop`` print Icp per code with the bias block (169 / 199 / 236 uA at code 1)
   * - R9
     - The coil's resistances had no temperature coefficient, so the tank kept its Q of 11 at 125 C.
     - swing and divider margin optimistic at slow
     - Aluminium coefficient on the series loss, hole mobility on the substrate resistance.
     - ``coil_q`` (Q 11.0 / 8.5 / 14.3), ``vco_tuning`` at slow (swing 0.51 to 0.77 V, overlap 97 %,
       reach 84 %), ``div_iq_range`` at slow (divides 6.5 to 9 GHz at 0.36 V), VCO start-up in
       ``model`` (5.2 ns to 0.70 V at slow)
   * - R10
     - CI time: the whole loop costs 27 ms a step, and with it inside ``loop`` and the iq rows ahead
       of it CI passes 120 minutes.
     - every landing fails CI
     - The whole loop is bench ``whole``, the locked rows list the longest runs first, every bench is
       costed at the measured rate, start-up is split into bias, VCO and divider runs.
     - the README's CPU table, with each bench's CPU at each corner and CI's wall time, measured on
       every clean-clone CI run
   * - R11
     - The settling run locked with +42 ps of static phase error against about -5 ps in the whole
       transistor loop.
     - model agreement unsound
     - fb from the real last TSPC stage, the reference through a kit buffer, transistor bias,
       lock detector and clocked monitor in the settling run (cause in the failure notes).
     - ``loop`` prints the static phase error at every corner (-3.6 ps at tt, against -5.25 ps in the
       whole loop's long settle)
   * - R12
     - A signed figure that meets a lone max only by being negative fails.
     - a met row reads as failed
     - Magnitudes for every max-only figure.
     - the figures of ``whole``, ``loop`` and ``model``
   * - R13
     - The whole-loop run settles for 48 cycles from a preset that any block change makes stale.
     - lock_typical fails after a block change
     - Preset from a 150-cycle settle of the same deck (``make whole-preset``, committed in
       ``benches/whole_preset.json``), made again after every block change; start 11 ps from the
       locked phase; 56 settling cycles from the slowest pole.
     - ``whole`` prints its start error; ``tests/test_whole.py`` checks the length against the pole
   * - R14
     - Codes, supply and Kvco spread the bandwidth over the whole window: code 0 gave 2.32 MHz at
       slow and 54.1 degrees at fast.
     - missed bandwidth_low and phase_margin
     - Closer pump codes, 193.75 / 200 / 206.25 / 212.5 uA, with code 1 unchanged.
     - rows bandwidth_low, bandwidth_high and phase_margin over every band, code and compliance point
       (``model``: 2.504 MHz at slow, 55.04 degrees at fast, both with little margin)
   * - R15
     - VCO cycles counted between reference edges flip between 31 and 33 on a correct loop.
     - a binding row fails on a correct circuit
     - Count VCO edges between successive fb edges; print the VCO-to-reference offset.
     - row lock_count at every corner (``loop``), ``tests/test_loop.py``
   * - R16
     - div_iq's schematic carries ideal wire loads, which LVS refuses.
     - blocks the layout
     - A drawn block loses its wire loads and takes its extraction.
     - ``signoff/div_iq.toml``: drc, lvs and pex of the drawn div_iq, whose schematic has no wire loads;
       every bench that holds div_iq simulates its extraction
   * - R17
     - The lock runs held the vctrl monitor's clock low, though the sequencer clocks it at 120 MHz in
       lock.
     - the runs leave out part of the locked state
     - The monitor is clocked at 120 MHz through a kit buffer in ``whole``, the settling run and the
       ten-cycle runs; the spur estimate covers 120 MHz.
     - ``benches/loop_whole.sp``; row reference_spur (120 MHz tone -74.5 dBc at worst, ``model``)

Review of the corners and crossings
-----------------------------------

The loop rows held at every corner but at their edges, and the crossings of the corners with the ends
of the supply and temperature ranges pushed one past its limit. The findings below cover the loop's
spread, the whole-loop run and the jitter budget, the spur bench's offset, the trim through a relock,
the cold-start budget and two documents. The CI time (R24) is taken up with the bench costs.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R18
     - The loop rows held at their edges (2.504 MHz at slow against 2.5, 55.04 degrees at fast against
       55), and at ss, 1.14 V and -40 C the least bandwidth was 1.90 MHz. The MOS varactors'
       transition moves with their threshold, so the loop spreads about 2.9:1 over corners and
       crossings, wider than the 2.45:1 of the design targets (2.75 to 6.75 MHz, at least 60 degrees).
     - misses bandwidth_low at a crossing
     - Centre first: Cz 22.8 pF (1.2 times), Icp 1.15 times. Two varactor biases that track the
       threshold still spread the loop 2.6:1 to 3.2:1 and are not built. The pump's base current
       follows the band (R31). The spread left follows temperature, so the filter's R takes a fifth
       of rhigh, whose -2300 ppm/K lowers the loop's gain hot and raises it cold against the pump's
       rppd reference, and the drawn Cp is 0.2 pF. The crossings stay as rows.
     - ``model`` prints the targets at every corner and at both crossings kept as rows, all met on
       d5c69b8: 2.92 to 6.50 MHz and at least 61.7 degrees, and 2.87 to 6.30 MHz and 62.7 degrees
       with the passive crossings (``scripts/crossings.py --bench model``)
   * - R21
     - The whole-loop run used damped trapezoidal steps (xmu 0.3), so its tank swung 62 % of the VCO
       bench's, and its preset predated div_iq's loads.
     - the proof of lock is not the circuit's
     - xmu 0.49 and trtol 100 keep the swing within 2 % of the VCO bench at about half the CPU of
       the default tolerance; the preset is made again at the run's options after the last circuit
       change.
     - ``whole`` prints its swing, start error and CPU
   * - R22
     - The pump's share of the jitter was 0.57 / 0.72 / 0.44 ps at tt / slow / fast, with the bias
       block's and mirrors' flicker at its gates unfiltered, and the VCO tail's filter passed its
       mirror's noise above the loop bandwidth. Hold pulled the pump's gates to the rails, so a gate
       filter would have held Icp low for microseconds after release, and it starved the dummy-node
       follower.
     - over the plan's budget; a naive filter breaks cold start
     - Hold keeps the PFD in reset, so both currents flow into the dummy node and the mirrors stay
       biased. The mirror gates take a 10.6 kHz RC filter that hold bypasses, and the tail filter's
       pole is near 1 MHz. The estimate folds the pump's noise through the on-time window, where it
       had weighted slow noise by the duty instead of its square.
     - ``model`` jitter by source, enable-to-valid times of pump and tail and the release kick
       (``hold_release`` inside ``model``); the settling run after release (``loop``)
   * - R19
     - The spur bench set fb's offset from the pump's DC up/down mismatch, but switching sets the net
       charge (dn rises 14 ps and falls 16 ps ahead of up), so about 7 fC left vctrl every cycle and
       its relaxation through R read as a 240 MHz tone 15 to 20 dB above the whole transistor loop's.
     - a row's figure from a bench that does not balance
     - fb is placed where the pump's own charge over a period is zero, found by a false-position
       search on short runs with an ammeter in the pump's output; the offset is printed as the static
       phase error, and the jitter estimate's PFD on-time is read at it.
     - ``model`` prints ``static_phase_error_ps``, the residual ramp and the spur from the balanced
       run; ``tests/test_spur.py`` (known answer, no sign change, no convergence)
   * - R20
     - Locked with the trim done, a second wide pulse during detection cleared ``trim_done``, and
       after the relock the trim stepped TRIM_I and TRIM_Q through 8 to 24 while ``locked`` was high.
     - the serializer's clocks move while locked
     - The trim runs once after the search, as the first part of the first lock wait, and every
       relock goes through the lock wait, never the trim; ``locked`` is high only in LOCKED.
     - ``logic``: a watch over every case that no trim code changes while ``locked`` is high; trim
       kept after a failed detection and after a band step
   * - R23
     - The datasheet gave 0.230 as lock_count's limit, and ``sorqclk.egg-info/`` was committed
       without its generator.
     - documents
     - The row gives exactly 32; the egg-info folder is ignored and no longer committed.
     - reading
   * - R25
     - The cold start took 842 clk cycles (7.02 us) when the search needed a fourth window and 8.02 us
       with a failed detection, and the 0.8 us bias wait was shorter than the clamp's settling.
     - misses cold_start with four windows and a retry
     - The clamp charges Cz through a switch across R and the pump's gate-filter bypasses conduct at
       every corner, so the slowest enable-to-valid time is 1.05 us (the clamp at ss, 1.14 V,
       -40 C); the bias wait is 1.2 times that, each search window settles for 4 cycles, and a
       retry after a wide pulse waits 60 cycles.
     - ``logic``: cold starts at every recorded corner and crossing with four windows (7.13 us) and
       with four windows and a retry (7.91 us); the budget in the datasheet's start-up section

Review of the loop over corners and crossings
---------------------------------------------

With the flow, the crossings and the centred loop in, CI's runs were costed on two 8-core machines.
The findings on the ten-cycle runs' start, the band search's ties, the model's static error and the
crossings' circuits were mended together, each with the run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R24
     - CI's rows and faults cost about 320 CPU minutes (whole 53, loop 91, model 54, iq 63, faults
       57, nearly all the model bench again at three corners), so a 2-core machine would take about
       160 minutes against CI's 120.
     - every landing on a small machine fails
     - Cut where the same answer comes cheaper, never by weakening a proof: the iq bench's settled start
       and shorter segments, the loop bench's fit and ten-cycle runs at the whole run's step options and
       a settling run that starts from the phase model's lock point, sized from the slow pole, and the
       model bench's tuning read, range search, start-up and spur search. Every row keeps its corners,
       samples and runs.
     - CPU of every bench and CI's wall time in the README; the cut's before and after figures in the
       model and I/Q notes
   * - R26
     - The ten-cycle runs started at the settling run's vctrl, where the phase model locks, about
       1000 to 1500 ppm of VCO from where the transistor loop does. The mean of the late and early
       errors drifted by up to -31.0 / -13.9 / -29.3 ps at tt / slow / fast, most of it within four
       cycles, and the corrections read +15.8 fC late and -118.9 fC early at tt (CI run of 6a91a8e),
       so the sign that lock_correction judges came from the drift.
     - the row's figure is not the pump's correction
     - Pre-runs of the whole deck at the ten-cycle runs' step options hold vctrl at the preset
       through a 1 kOhm switch, run the reference at the static phase error, read the tank over the
       two reference cycles before fb's sixth edge and move vctrl and vz together by Kvco, twice, then
       by the slope of the last two readings, until the VCO is within 20 ppm. Three corrections at
       most, or the bench fails. The ten-cycle runs hold vctrl for the same six cycles, which the
       tank's start and the VCO's settling need, run one cycle at the static phase error and step
       every later edge by 50 ps. Both TSPC stages start in a set state.
     - ``loop`` prints each pre-run's error, fb's lag, the held and lead cycles, each run's fb edge
       at the release against the pre-run's and the runs' common drift (``ten_common_drift_ps``,
       aimed under 3 ps); ``tests/test_loop.py`` (known correction, the slope of the last two
       readings, a biased first reading, pre-runs that never lock, the reading before the release, a
       divider that starts a period late, the ten cycles counted from the step). ``loop`` on e78ed77
       at tt and fast and b7c4210 at slow: pre-runs within 1.5 / 10.0 / 0.4 ppm, common drift +1.12 /
       +1.63 / -1.06 ps, corrections +65.1 and +62.3 / +50.2 and +52.1 / +75.4 and +76.7 fC at tt /
       slow / fast, every row met
   * - R27
     - Bands 3 and 4 count 253.8 and 257.25 rising fb edges at tt, so at some phases of the window to
       fb the search read 254 and 258, a tie that keeps the lower band. After a return to automatic
       mode ``mode_change`` then kept band 3 where the first search had kept band 4, in about one
       re-search in five.
     - fails the logic bench, so the fb-toggle fault catches nothing
     - A second counter takes fb's falling edges behind its own falling-edge synchronisers and reset
       release, and the search compares the sum of both counts with 512, so it resolves half an fb
       period (507 or 508 against 514 or 515 here). A further window would have broken the cold-start
       budget, and the window timing is unchanged.
     - ``logic`` at tt on 77edd8f (210 cases, none failed): ``mode_change``, and bands counting
       254.95 and 258.45 kept in the lower band at eight phases of the windows over one fb period.
       Under the fb-toggle fault the same bench fails 206 of 210 cases.
   * - R28
     - At 125 C with bcs passives and 0.36 V at its port, div_iq divided only from 7.68 GHz up at ff
       and 1.14 V, and only at 8.14 and 8.4 GHz at ss and 1.14 V, so its latches no longer ran free
       and the model bench's cold start could not run there.
     - the first divider fails at a crossing the specification allows
     - The fourth drawing of div_iq for iq_spacing (I/Q notes) resized the latch track and hold pairs
       and the buffers. It divides 6.5 to 11 GHz at ff and 7.0 to 10 GHz at ss there (make crossings
       on b609b57, schematics with the extracted div_iq), around the
       VCO's 7.40 to 8.41 GHz and 7.50 to 8.57 GHz (vco_tuning on 6d9a80a).
     - Rows ``divider_low_ff_hot_low`` and ``divider_high_ff_hot_low`` on ``div_iq_range`` at ff,
       1.14 V, 125 C. The ss case is a corner of its own (bcs passives on ss devices), which would
       run every row without a corner list, so it stays in ``make crossings`` (Crossing corners).
   * - R29
     - The loop bench's model had equal up and down currents and no PFD pulse, so it settled at zero
       phase error, where the transistor settling run settles at +3.7 / +8.5 / +5.7 ps.
       model_agreement read 10.0 / 15.1 / 12.5 % at tt / slow / fast (CI run of 6a91a8e).
     - model_agreement near its limit at slow
     - The loop bench runs the model bench's balance search on its own deck, with fb from the last
       TSPC stage, at the settling run's vctrl. The model takes the PFD's reset pulse and the lag
       found there (``pump_balance_s``), and sets the ratio of its up and down currents about their
       mean so that its own equilibrium lands on that lag.
     - ``loop`` prints ``pump_balance_ps`` and the model's final error beside the settling run's
       (model_agreement 6.4 % at tt on 412064c, 9.0 % at slow on e425021, 5.9 % at fast on
       4366b23); ``tests/test_model.py``
       (equilibrium at the balance of either sign)
   * - R30
     - The VCO's span misses at the crossings of passives against transistors: 7.816 GHz at the top
       with ff devices and wcs passives (1.26 V, -40 C), and 7.518 GHz at the bottom with ss devices
       and bcs passives (1.14 V, 125 C), 12 MHz inside 7.53 GHz. At ss, 1.14 V and -40 C the bands
       reach 65.5 % of a step up from mid-rail against the 75 % the band search plans for.
     - misses range_high at a crossing; range_low and the band search's reach without margin
     - A fourth varactor in the top section, 3 % more bank capacitance and a 0.21 pF fixed capacitor,
       so the tank holds less fixed MIM and every band spans more (failure notes, Failures of the
       tuning span).
     - ``vco_tuning`` at tt, slow, fast and the four crossings (rows range_low, range_high and
       band_overlap; reach_pct in Crossing corners)
   * - R31
     - With one pump current for every band, Kvco's rise over the bands (about f^3, 489 to 611 MHz/V
       at mid-rail at tt on 0b90f4a) spread the loop 1.25:1 on top of the corners, and at ss, 1.14 V
       and -40 C the least bandwidth was 2.14 MHz against 2.5 MHz (band 0, code 0, 0.80 V). The four
       pump codes span only 1.097:1, so no band-to-code table could mend it.
     - misses bandwidth_low at a crossing kept as a row
     - The band bits set the pump's base current. Branches of 1, 2 and 4 steps of 7.25 uA, switched by
       the inverted band bits on both mirrors, take it from 210.75 uA in band 0 to 160 uA in band 7,
       about 1/Kvco at mid-rail on the span of R30, and the codes trim around it as before. The level
       was chosen from a model study so that ss, 1.14 V, -40 C and ff, 1.14 V, 125 C stand about as far
       inside 2.5 and 7.5 MHz (failure notes, Failures of the pump's band current).
     - ``model`` at tt, slow, fast and the two crossings kept as rows (loop rows, mismatch over every
       band and code); ``pump_compliance`` at band 0 and code 3, the largest current, at the three
       corners and four crossings; ``tests/test_model.py`` (a band without a pump entry fails)
   * - R32
     - The same commit took 103 minutes of wall time on one 8-core machine and 43 on another, about
       440 CPU minutes on the slower.
     - the next landing on a slower machine fails
     - The cut of R24, with CPU compared on one machine and CI's wall time estimated for 4 and 2 cores.
     - README's CPU table and wall-time estimates

Review of the integration and the second rate
---------------------------------------------

The documents were read as a chip team would integrate from them, the loop filter's devices against
the specification's list, and the second rate's plan against today's coverage and CI time. R33 to
R39 and R46 were mended in that step, and R40 to R45 with the second rate in the next.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R33
     - The loop filter's R has a fifth of rhigh in series, but the specification builds the filter
       from rppd and cap_cmim and names sg13_lv MOS, rsil, rppd and cap_cmim as the kit's devices.
     - the design departs from its specification
     - The filter returns to rppd and cap_cmim. The temperature slope that rhigh gave moves into an
       rsil share of the pump's own V/R reference (+3100 ppm/K, so Icp falls hot), sized so that
       the design targets hold at the corners and crossings.
     - the netlists; ``gain`` at tt, slow, fast and both crossing rows (clean-clone CI run of
       467bc85: 3.25 to 6.37 MHz and at least 62.2 degrees at the corners, 2.86 to 6.62 MHz and at
       least 62.7 degrees at the crossing rows); ``make crossings`` on a4c1c7b (2.82 to 6.62 MHz and
       at least 62.1 degrees over every crossing and split)
   * - R34
     - A resistor share of another implant moves with rppd in the kit's corner libraries, but
       nothing ties the two. With rppd at wcs and the share at bcs at ff, 1.26 V, -40 C, R against
       the pump's rppd reference falls 8.9 % and the least bandwidth from 2.87 to about 2.61 MHz,
       under the 2.75 MHz design target.
     - margin only
     - The share is kept small enough that its own +/-25 % leaves the targets met, and that split
       runs once as a crossing case.
     - ``make crossings`` on a4c1c7b, two cases with rsil at the other corner to rppd: 2.85 to 6.16
       MHz and 62.1 degrees at ff, 1.14 V, 125 C with rsil wcs, and 3.49 to 6.15 MHz and 62.9
       degrees at slow with rsil bcs
   * - R35
     - The ten-cycle runs accept a divider that starts up to T/8 (521 ps) from the pre-run's first fb
       edge, so a start one VCO cycle (130 ps) off passes and swamps the +/-50 ps step whose
       correction is judged.
     - a proof can pass on a misplaced start
     - At most 40 ps is accepted.
     - pytest: a start 130 ps or 41 ps off fails, 39 ps passes; ``loop`` at every corner (every start
       within 0.12 ps in the clean-clone CI run of 467bc85)
   * - R36
     - A CTRL write carries start and mode with soft reset, and a clear start wins, so writing soft
       reset alone (0x4) stops the PLL (STATUS 0x02, then 0x00 with ``en`` low).
     - a register write that the documents describe stops the clock
     - Soft reset restarts the sequence and keeps start and mode as they are. The start and mode
       bits of that write are ignored.
     - two cocotb cases in ``logic``, soft reset alone while locked in manual and automatic mode,
       which relock (0 of 212 cases failed in the clean-clone CI runs of 467bc85 and 34c931b) and
       fail on the registers before; the datasheet's register table
   * - R37
     - The datasheet gave no ports of the integrated top, no bit positions or access types, no bound
       on the time to a final status, no power by rail or corner, and several figures disagreed
       with the README or were stale (the bands' reach, the cold start with a retry, the pump
       codes' currents, the least bandwidth at ss, -40 C in the model notes). Register side effects
       were not stated.
     - the chip team cannot integrate from the documents
     - One ports table for the integrated top and one register table with bits, access, reset and
       side effects, ahead of the performance; the worst time to each final status from the RTL;
       power by rail at every corner; one figure per quantity with its run, the history in the
       failure notes.
     - ``tests/test_status_times.py`` (Icarus, every final status on its worst path);
       ``tests/test_model_examples.py`` (the model notes' examples at tt, slow and fast). No
       testbench written from the datasheet alone was run in this step.
   * - R38
     - The monitor's clock gate was a latch written in RTL and an AND, glitch-free only while
       synthesis and clock-tree synthesis keep the two together. The latch had no reset, so
       ``mon_clk`` was unknown until ``clk`` first fell.
     - a glitch on the comparators' clock
     - The kit's integrated clock gate (sg13g2_lgcp_1) in a wrapper.
     - ``reset`` (0 unknown outputs) and ``flow`` (0.848 ns setup and 0.096 ns hold slack at
       worst, 0 violations, exactly one sg13g2_lgcp_1 in the routed netlist), both in the clean-clone
       CI run of 467bc85. Before clk's first fall the kit's cell holds its power-up state, as the old
       latch did, so the reset test reads from that fall on.
   * - R39
     - The model could not be installed without the chip tools, because the environment's recipe
       checks ngspice, OpenVAF, signoff, Icarus, KLayout and the kit first.
     - the chip team's model has no set-up of its own
     - ``make model`` installs the model with numpy, scipy and python-control alone into a venv of
       its own and runs the model's tests there. The README names it.
     - ``make model`` (pytest of the model, its examples included, in that venv): 103 passed in a
       clone with no chip tool on PATH and no kit, the three cases that need Icarus left out
   * - R40
     - A second rate at 7.50 GHz needs 7.354 to 7.646 GHz at every corner and crossing. One band set
       would need about 115 MHz more span, about 15 % more bank step, which cuts the bands' reach
       at ss and -40 C from 0.76 to about 0.66 of a step, and restoring reach by Kvco puts the
       greatest bandwidth near 7.42 MHz at ff, 1.14 V, 125 C.
     - the second rate would break the search's margin or the loop rows
     - A rate capacitor switched by RATE moves every band by the rates' ratio (2.34 %), so the second
       rate keeps the first rate's bands, reach, Kvco profile and coverage margins.
     - Built as a base part for band 7 and a part in series with each bank bit's switch, so the shift
       follows the tank in every band, with a 17.5 uA rate step in the pump's base for the 3.5 to
       6.4 % lower Kvco. ``gain`` at both rates in the clean-clone CI run of f6c4939: range
       7.182 to 7.912 GHz at worst at the second rate, overlap at least 97.0 %, 3.21 to 5.84 MHz and
       at least 62.3 degrees; ``scripts/crossings.py --bench gain --bench vco_tuning`` on the circuit
       of 11d8a1f: margins of 26 and 22 MHz at the passive crossings against 26 and 21 at the first
       rate, loop targets met at every crossing and split. The bands' reach at ss, 1.14 V, -40 C is
       67.2 % at the second rate, under the 75 % design rule (pending, with R41's tail as its cause)
   * - R41
     - The drawn VCO's swing row cannot pass at slow: band 0 at 0.35 V swings 0.504 V on today's
       schematic, and the second rate's band 0 about 0.47 V, under the locked 0.50 V.
     - the drawn block's row fails
     - The tail is raised (about 10 %, 0.5 mW) until the schematic shows at least 0.55 V at slow at
       both rates, before drawing.
     - 100 diode units where 80 were (25 %, 1.2 mW): band 0 swings at least 0.671 and 0.586 V at slow
       at the two rates (``gain`` in the clean-clone CI run of f6c4939). The larger cold swing cut
       the bands' reach at ss, 1.14 V, -40 C from 75.8 to 67.9 %. A tail degenerated by 30 Ohm of
       rppd with 300 units restores 79.7 and 76.5 % in a study but leaves the least bandwidth with
       wcs passives 0.2 % over its target, and is not taken yet (pending ``vco_reach_ss_cold``)
   * - R42
     - A reference switched before a one-write rate change runs under the locked loop, and at tt in
       band 4 the sequencer locks after about 3.3 us with band 2 stored as the first rate's code.
     - stored codes are corrupted by an ordinary sequence
     - Two writes, hold set before the reference moves and hold clear to relock; codes are stored
       only when a count window at lock reads the rate's target within two.
     - ``logic`` (290 cases, 0 failed in the clean-clone CI run of f6c4939): the reference moved
       without the hold step stores no codes at any corner, and the next relocks meet 2 us
   * - R43
     - A cold start at the second rate depends on when RATE is written, and a write after the bias
       wait reaches 1084 cycles (9.0 us).
     - a legal cold start misses 8 us
     - A RATE write with start low or during the bias wait only sets the target and the rate
       capacitor.
     - ``model`` in the clean-clone CI run of f6c4939: cold_start_rate2 6.00 us at every corner with
       RATE written in the bias wait; cocotb cases with the write in the bias wait and before start
   * - R44
     - A write of the current rate, as in a register restore, would start a relock and drop
       ``locked`` for 1.62 us.
     - the serializer's clock moves on a harmless write
     - A write that leaves rate and hold unchanged does nothing.
     - cocotb case: a rewrite of the present rate and hold keeps ``locked`` high for 500 cycles at
       every corner (``logic`` in the clean-clone CI run of f6c4939)
   * - R45
     - Detection's 34 clk cycles span 64 reference cycles at 240 MHz but only 62.5 at 234.375 MHz.
     - the lock criterion is weaker at the second rate
     - 35 cycles at the second rate.
     - cocotb timing cases at both rates (34 and 35 cycles, 64 reference cycles each); relock 1.675 us
       in ``model`` at every corner and 1.18 ppm in ``relock`` at tt, both in the clean-clone CI run
       of f6c4939
   * - R46
     - CI took 86 minutes on the submitting machine, 22 of them the faults' stage after the rows,
       nearly all the model bench run again at every corner under the band-bit fault. A second
       rate's rows and runs would push it past the 120-minute limit on a slower machine.
     - the next landings on a slower machine fail
     - Bench ``gain`` (tuning with and without the rate capacitor, pump, PFD pulse, divider delay,
       loop gain) carries the range, overlap and loop rows and the circuit fault, and ``model``
       keeps jitter, spur, cold start and relock and reads only the tuning points it needs. CI aims
       at 80 minutes on the submitting machine.
     - CPU of every bench and CI's wall time in the README: the clean-clone CI runs of 467bc85 and
       34c931b took 34 and 37.6 minutes, 4.4 and 4.6 of them the faults after the rows, and 155 and
       168 CPU minutes

Open points of the first cut
----------------------------

These come from the block benches, not from a review, and stand until the blocks are reworked.

- The PFD's pulses at zero phase error are about 384 ps wide at tt (280 to 542 ps over corners), not
  150 ps, because the kit flip-flop takes about 290 ps from RESET_B to Q. They gate the pump's noise
  into the loop, which makes the pump the largest jitter source (0.72 ps of 0.75 ps at slow).
- The varactor sections' Q is 6 to 12, not over 30. The VCO's share of the jitter is 0.07 to
  0.45 ps.
- Kvco spans 343 to 651 MHz/V over bands, compliance and corners, just outside the planned 350 to
  650 MHz/V, and the band step is about 105 MHz, not 130 MHz, so that reach holds at slow.
- One transistor time step costs 20 to 25 ms for the whole loop (about 430 MOSFETs), about ten times
  the review's estimate, so the whole-loop run takes far longer than 25 minutes (CPU table in the
  README).
- Under hold the pump's dummy-node follower lost its tail, so each pump pulse after hold kicked vctrl
  down for 30 to 40 ns. Hold now keeps the PFD in reset instead (R22).
