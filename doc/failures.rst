Design failures
===============

Each failure met while designing the first cut, with its cause and the fix that went in. Figures name
the bench and corner that showed them.

Bias
----

- The first V/R reference (a PMOS-input OTA with an NMOS follower at vdd/4) squeezed its input pair to
  0.13 V and had a 25 mV offset. It was rebuilt as an NMOS-input OTA that drives the PMOS gate line
  and holds vdd/2 across the rppd.
- The V/R OTA's inputs were swapped, which made positive feedback; the outputs railed at slow and fast
  (``bias_start``). The inputs were exchanged.
- ``bias_start`` read a false 920 ns start-up from trapezoidal ringing in the ammeter currents. The
  bench now reads the diodes' channel current.

Charge pump
-----------

- Steering switches of 4/8 um dropped 90 to 120 mV at slow, so the compliance ended at 0.82 V
  (``pump_compliance``, slow). They were doubled to 8/16 um and the compliance now reaches 0.87 V.
- The icp drain switches dropped 20 to 30 mV, so the 25 uA branches gave about 23 uA. They were made
  four times wider (5 to 11 mV drop).
- A 20 uA dummy-node follower could not hold the dummy node against the current imbalance during
  pulses. The follower runs at 40 uA and the dummy node has 2 pF.

vctrl monitor
-------------

- Comparator kickback put 2.3 mV peak-to-peak on vctrl at 120 MHz (about -53 dBc of spur, estimated).
  Smaller input devices and a 200 kOhm / 0.25 pF isolation filter cut it to 0.25 mV.
- ``monitor_threshold`` stopped with "timestep too small" at a clock edge. The clock period is now
  written as 8.333 ns.

Duty detector
-------------

- The two-pole filter first settled in 42 ns because the second section loaded the first. The larger
  capacitor now comes first and it settles in 21 ns (``duty_detector_settle``, tt).
- 4/0.26 um comparator inputs gave 40 mV of common-mode kickback. They were cut to 1/0.13 um.
- The latch state loaded one comparator side more, so -1.95 mV was decided as positive. Inverters now
  sit between the comparator and a NOR latch.
- Ripple was 0.96 mV at fast. The filter's RC product was doubled (0.49 mV).
- Under mismatch the 1/0.13 um comparator flipped up to 65 mV off balance (``iq``, 20 samples a
  corner), so a straight or swapped trim search ended at a rail in 10 of 60 samples and duty missed
  at slow (48.00 %). Alone (``comparator_offset``, tt, 40 samples) it flipped 18.6 mV sigma off
  balance, up to 62 mV, and every device counted: the latch pairs, the precharge switches and the tail
  as much as the input pair. The kit gives every MOSFET a 2 nm length spread whatever its area, so
  minimum length is costly. Inputs of 8/0.5 um, latch pairs of 4/0.5 um, precharge switches of 1/0.4 um
  and a 0.5 um tail give 2.9, 3.0 and 2.9 mV sigma at tt, slow and fast (same bench and samples). The
  slower comparator decides in about 1.1 ns at slow with 4 mV, so the bench and the iq bench read their
  held-node decisions at 2.4 ns in place of 0.9 ns. Its larger inputs pull the averaging nodes' common
  mode down by 90 to 137 mV at a decision, but their difference moves by 2.1 to 3.0 mV and is back
  within 0.2 mV 5.5 to 7.7 ns later, long before the next decision; the swap settles in 49 to 50 ns
  and the ripple is 0.34 to 0.72 mV (``duty_detector_settle`` at tt, slow and fast).

PFD and lock detector
---------------------

- With a sg13g2_dlygate4sd1_1 in the reset path the PFD gave 484 ps pulses at zero phase error, and
  384 ps without it, because the kit flip-flop takes about 290 ps from RESET_B to Q (``pfd_pulse``,
  tt). The delay cell was dropped, since the flip-flop's own reset time already keeps the pump out of
  any dead zone.
- A lock detector built from OR(up, dn) and a 300 ps delay would flag every cycle in lock, because the
  PFD's own pulses are 280 to 540 ps wide. It now times XOR(up, dn), which is the phase error itself.

Feedback divider
----------------

- The CML-to-CMOS duty was 51.6 to 52.6 %, because the output falls through two mirrors and rises
  through one. The first inverter's threshold was raised (PMOS 1.3 um) after the mirrors were widened.
- 2 um PMOS diodes in the converter reached 0.86 V of Vsg at slow and squeezed the tail. The diodes are
  4 um with two fingers, the tail 8 um.
- The bare nine-transistor TSPC stage lost its state at 1 MHz at ff, 1.14 V, 125 C (leakage about
  13 nA/um). Keepers were added.
- A keeper on node a gated by clk, then by b, stalled the divider at ss, 1.14 V, -40 C, because it
  pulled a down at the rising edge before b had discharged. Node a is now held through its own
  inverter.

VCO and coil
------------

- A 0.2 V ``.ic`` kick on the tank set 134 mA in the coil at t = 0 and stopped the run with "timestep
  too small". The kick is 30 mV, which starts the tank near full amplitude anyway.
- The RF model puts about 40 Ohm of gate resistance on every varactor instance, whatever its fingers,
  so one large instance per section gave only 0.60 V of swing at tt. The sections are split into
  13 um instances (16 in all).
- The varactors' charge nodes rang under plain trapezoidal steps and stopped runs at large swing. The
  VCO benches use damped trapezoidal steps (xmu 0.49).
- A second transient in one ngspice session starts from the state the first left, which read up to
  30 MHz off. Every point of ``vco_tuning`` runs ``alterparam`` and ``reset`` first.
- Reach up at slow was 64 to 72 % of a step with steps of about 130 MHz, because Kvco falls above
  0.7 V at 1.14 V. The top section moved to L = 0.3 um, the sections are weighted 2/3/3, and the step
  was cut to about 105 MHz (reach 77 % at slow).
- The bank's bit weights came out 1 : 2.11 : 4.32. The MIM areas were trimmed to 1 : 2.06 : 4.1.
- The growing div_iq load pulled the band centres down by about 50 MHz. The fixed tank capacitor was
  re-trimmed to 13.26 um.
- div_iq hit a singular matrix at its dummy nodes in the operating point at fast. ``vco_tuning`` sets
  ``.nodeset`` on them.

First divider and CML dividers
------------------------------

- The first cml_div2 (500 Ohm loads, 6 um cross pair) decayed to the balanced state, because the latch
  loop gain was below one with tail-less clocks. Loads went to 1 kOhm, the cross pair to 10 um, and the
  clock mirror to a lower density.
- Perfectly symmetric dividers stayed at the metastable point in simulation. The benches start from a
  0.1 V imbalance set by ``.ic``.
- div_iq's latch swing was only 0.17 V with 250 Ohm loads. The loads are 445 Ohm and the clock devices
  mirror the bias diode 26:1.
- DC-coupled buffer tails sat in triode at slow (0.11 V, 1.66 mA instead of 3 mA). The buffer inputs
  are coupled through cap_cmim and held at vdd, with a tail ratio of 72.
- At slow the least input that divided at 8.14 GHz was 390 mV, too close to the 490 mV drive
  (``div_iq_range``). A wider track pair, more clock current and larger loads brought it to 184 mV.
- The first dummy load on Q gave +0.59 ps of latch-level I/Q error. It was retuned to 25.65 um.
- The trim DAC's 16-unit PMOS switch saturated (0.68 V drop), so its current was 15 to 45 % low. It is
  an NMOS switch driven by a local inverter.
- The rppd model gave a singular matrix on the first Newton step at nodes reached only through rppd
  and cap_cmim. The benches and the loop deck set ``rshunt=1e12``.

Phase model and settling run
----------------------------

- OpenVAF's ``analysis("static")`` is false during a transient's initial operating point, so the
  integrator node ran away to 5e11 V. The hold at zero is now gated on ``$abstime > 0``.
- The fb edge is an explicit function of time that the step control does not see, which gave up to
  22 ppm of error at an 80 ps step. The model bounds the step through every fb edge.
- ``.meas`` keeps seven digits, so absolute edge times near 1.6 us were quantised to 1 ps and the
  settling test failed falsely. Every figure is now a trig/targ time difference.
- Plain trapezoidal steps rang on the stiff clock nodes and kicked vz by about 1 fC. The settling run
  uses a damped trapezoidal method (xmu 0.45).

Whole loop
----------

- The first whole-loop runs stopped with "timestep too small" on vctrl at about 75 ps, after a 0.3 V
  differential kick on the tank, under plain trapezoidal steps. The kick is now 40 mV and the loop deck
  uses damped trapezoidal steps (xmu 0.3).
- A pre-run with the pump held was meant to time the free-running VCO, but the hold clamp pulled vctrl
  to mid-rail within a few ns (its 4 kOhm divider against Cp). The pre-runs now leave the pump free and
  time the tank before the first fb edge, which is the first event that can start the pump.
- After the operating point one PFD flip-flop could come up set, and dn then pulled vctrl from 0.6 V
  to 0.29 V before the first reference edge. The loop deck presets both flip-flops' output latches low.
- The first complete run (band 4, vctrl preset 0.5687 V from the pre-runs' tuning slope, ref 50 ps
  ahead at the source, 40 cycles to settle) read 47 ppm over the last 64 reference cycles, against
  10 ppm. The pre-runs' slope (647 MHz/V, timed over 2 ns of a VCO still settling) set vctrl 8 mV
  low, and the loop's slow tail (about 31 reference cycles, from the zero) was still drifting by
  15 ps across the window. It took 3088 CPU seconds for 438 ns. The bench now starts near lock: vctrl
  and vz at the 0.5766 V that run settled to, and fb 2 ps late at the first PFD edge against about
  5 ps early in lock, with 48 cycles to settle.
- From that start the loop bench read 6.2 ppm over the window (signoff run in CI on a clean clone,
  471 ns simulated, 4505 CPU seconds). The phase error still swings to -19 ps in the first 25 ns,
  because the divider chain and the pump settle from the operating point, before it settles to about
  -4.7 ps.

Failures of the second step
---------------------------

These came with the logic, the model and the corner runs. Figures name their bench and corner.

Coil and VCO
~~~~~~~~~~~~

- The coil's resistances had no temperature coefficient, so the tank kept its 27 C Q of 11 at 125 C.
  The series loss now carries the kit's aluminium coefficient and the substrate resistance the hole
  mobility's, and Q reads 11.0 / 8.5 / 14.3 at tt / slow / fast (``coil_q``). At slow the swing fell
  to 0.53 to 0.73 V (``vco_tuning``), so ``div_iq_range`` now drives with 0.37 V, 70 % of the least
  slow swing. It still divides from 7.0 to 8.4 GHz, with at least 133 mV needed over the VCO span.
- The VCO gain at 0.80 V came from a one-sided cubic through the tuning points. ``vco_tuning`` now
  also measures 0.30 and 0.85 V, which lowered the least bandwidth at tt from 2.585 to 2.540 MHz.

Charge pump
~~~~~~~~~~~

- With codes of 175 to 250 uA, code 0 in band 0 gave 2.32 MHz at slow (0.80 V) and 2.38 MHz with
  54.1 degrees at fast (0.35 V), below the specification's 2.5 MHz and 55 degrees (``model``). The
  bands, corners and compliance points already spread the loop over most of its window, so the
  codes are now 193.75, 200, 206.25 and 212.5 uA. Code 1 still runs on the base and bit 0 alone.
- Under hold the dummy-node follower loses its tail, and the 2 pF dummy node falls to 60 to 100 mV.
  After hold the follower needs 30 to 40 ns to bring it back to vctrl, and until then every pump
  pulse kicks vctrl down by up to 0.11 V. The settling run releases hold 39 ns before the first
  reference edge. The pump itself is not mended yet (pending ``pump_hold_release``).

Settling run and ten-cycle runs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- The settling run locked with +41.7 ps of static phase error at tt against about -5 ps in the whole
  transistor loop. The phase model drove fb with 50 ps edges, where the whole loop's fb comes from a
  TSPC stage with 180 ps edges into 15 fF and the PFD flop, which fires earlier on a sharp edge. That
  accounted for 36 ps, the reference path for 3 ps and the bias block, monitor, lock detector and
  vctrl load for the rest. The phase model now stops at 480 MHz and drives the last TSPC stage, the
  reference goes through 200 Ohm into a kit buffer, and the bias block, lock detector and clocked
  monitor are transistors (-3.5 ps at tt, ``loop``).
- Fitted with ``vco_tuning``'s 2.4 ps steps, the VCO ran 0.5 % faster than in the loop, which steps
  at up to 4.3 ps. The fit now uses the whole loop's step options.
- At slow the first fb edge of the whole loop comes at about 6.7 ns, so the ten-cycle pre-run is
  9 ns long, and the TSPC start state needs every internal node set by ``.ic``.

Model
~~~~~

- The model integrated the VCO over a pump pulse on vctrl with u at its asymptote (about 1.6 V), so
  the tuning curve was read far outside its span and clipped, the proportional path lost most of its
  effect and the model rang. ``model_error_pct`` read 122 / 97 / 184 % at tt / slow / fast
  (``loop``). The model now integrates f(vctrl(t)) directly.
- The model held vctrl at the ends of the tuning span by moving charge onto Cz, which stalled lock
  acquisition from a large phase error in the logic bench. The pump's current past the span is now
  zero instead.
- The model bench wrote the duty-trim step as a magnitude, so the logic bench's trim searches ran to
  a rail. It is signed (negative, about -0.22 % a code at tt).
- A tank seeded by ``.ic`` started at full swing, so the VCO start-up run read no start-up at all.
  It is seeded by a 0.1 fC charge kick.
- Removing drift from the spur run by a straight-line fit alone leaked the 240 MHz tone into the
  120 MHz one. The harmonics and the drift are fitted together.
- Each ``signoff sim`` call empties its run folder, so separate calls per corner wiped each other.
  The corners run in one call or get their own ``--out``.

Jitter estimate
~~~~~~~~~~~~~~~

- ngspice reads a PULSE width of 0 as the whole run, so the first ISF kicks were short dips in a
  steady current. The kicks are 1 fs wide.
- The first kick at 2 ns came before the tank settled. The kicks start at 3 ns, and the estimate
  fails if they scatter by more than 10 % about their fit.
- The CML latches' noise at their balanced DC point sits near regeneration and meant nothing. Only
  noise from half the edge rate upward is counted, which leaves the rings' resonance in, so these
  terms are pessimistic.
- The CML-to-CMOS stage's gain of about 1500 turned its flicker noise into 15 ps of edge jitter. Its
  noise is taken at its input, up to the frequency where its gain falls to one.
- Treating every VCO device as one coherent flicker source gave 0.88 ps. The tail's noise changes
  sign over the cycle, so the VCO's flicker term is the measured pushing gain times the tail's
  low-frequency noise.
- ``.noise`` did not converge with the supply as its input. A separate input source and itl1=500
  mend it.

Logic
~~~~~

- The fb counter counted about 1.5 times too many edges in Icarus, because a default assignment of
  ``count_clear`` followed by an override in the same clocked block made a zero-width pulse on its
  asynchronous clear. Each of ``count_clear``, ``count_enable`` and ``det_clk`` now has one
  assignment a cycle in a block of its own.
- A 600 ns bias wait let the unsettled hold clamp move the first search count by 0.29 at slow. The
  wait is 800 ns (0.15 counts).

Failures of the drawn divider
-----------------------------

These came with the layout of div_iq and its extraction. Figures name their bench and corner, and
come from the extracted layout unless said.

Layout
~~~~~~

- Shapes from dividing device slots fell off the 10 nm grid. Every coordinate is snapped.
- Via1 on the taps broke the 0.21 um via spacing, and Via1 at the outer source strips missed its
  Metal1 end cap. Tap vias sit 0.5 um apart and the source bar runs further.
- Single-finger gates failed the Metal1 minimum area. Their gate Metal1 is longer.
- The NWell was first drawn around the wrong devices, and then 0.30 um from an NMOS (NW.d). It is
  now found from each PMOS with a 0.45 um margin.
- Parts of the latch pairs, the outer tail halves, the buffer tails and the dummy's gate devices
  stood up to 23.1 um from a substrate tie on 0924eac, over LU.b's 20 um. The kit's deck passed
  them, because it drops every active area that comes within 20 um of a tie anywhere. Ties sit beside
  the bias diode, between each latch's pairs and tails, between its tail halves, between each
  buffer's pair and tail and beside the dummy's gate devices, and the layout script refuses a GDS
  with any part of N+ Activ beyond 20 um. The farthest part is 16.52 um from a tie (``make layout``
  on 31444b1).
- Via4 on the 1 um supply tracks lacked its Metal4 end cap (V4.c1). The track ends run further.
- A clean-clone CI run failed div_iq's layout fault because its build stopped in the kit's PCell
  library: it writes preprocessed modules to fixed names in the temp folder and deletes them after
  import, and the two faults' builds run side by side (``via_stack_code_pre.py`` not found in the
  temp folder). Each PCell export now runs with a temp folder of its own; three sets of three exports
  at once all drew.
- The first placement, with the tails at the centre, put 63 fF on div and q and coupled clk_p to q_p
  ten times more than clk_n. Latch pairs at the axis, tails outside them and a shielded clock pair
  brought it to 35 to 46 fF, with equal couplings.

Divider at slow
~~~~~~~~~~~~~~~

- With its wiring extracted, div_iq stopped dividing at slow. The latch outputs carry 35 to 46 fF of
  wiring against the 5 fF estimated, and with the next divider's input on div the latches settled to
  a 10 mV standstill at 7.68 GHz (``div_iq_range``, slow). The same netlist with its capacitors
  removed divided with 0.37 V, and halving only the div and q capacitance brought most of it back, so
  the wiring on the latch outputs was the cause. Lower load resistance alone, weaker cross pairs or
  a narrower bias diode did not help. The latch tails were widened from 26 to 60 times the diode and
  the loads brought from 445 to 314 Ohm, so the latches carry more current into the same wiring.
- The block bench drove the tank port from a sine source behind about 150 Ohm. div_iq's input is
  capacitive, so its port saw only 0.11 to 0.15 V of the 0.185 V a side that the source gave, while
  the VCO's swing is measured with div_iq on the tank, where the tank tunes that load out. The
  source is now about 15 Ohm, so the port carries the swing that the VCO bench measures.
- Magic writes every finger as a MOSFET of its own. The extracted div_iq then had 2483 equations
  against 817 for the schematic, cost about seven times as much a time step, and read the clock swing
  about 10 % low against the kit's multi-finger model (0.20 against 0.23 V at slow). Its vco_tuning
  run alone took over 20 CPU minutes a corner. ``scripts/merge_fingers.py`` merges the fingers of each
  device back with their summed widths, junction areas and perimeters and keeps every capacitor, and
  the configurations simulate that netlist.
- The wider latch tails load the tank through the clock couplers. Every band fell by about 3.2 % and
  Kvco by about 8 %, so range_high missed at slow (7.73 GHz), the least bandwidth fell to 2.35 MHz and
  the least phase margin to 54.2 degrees (``model``). The tank's fixed capacitor was cut from 0.27 to
  0.23 pF, which put the bands and Kvco back (8.04 GHz, 2.51 MHz, 55.06 degrees).

Loop runs with the drawn divider
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- The whole loop's pre-run looked for the first fb edge within 3.5 ns. With the drawn divider the
  chain starts later (first valid fb 4.7 ns at tt in ``model``), so the pre-run now lasts 6.5 ns.
- The loop bench's VCO runs at slow gave no fb edge. The damped trapezoidal steps (xmu 0.3) held
  the slow tank at 0.21 to 0.29 V differential peak, where plain steps give 0.68 to 0.78 V, and
  div_iq does not divide there. The loop bench's transistor runs now use 0.45. The whole-loop run at
  tt keeps 0.3, which its preset was made with. A preset at 0.45 (``make whole-preset``, 150 cycles
  from the preset at 0.3) moved vctrl from 0.578 to 0.527 V and still ended 41 ppm off, with the
  locked phase at -10.4 ps, in 4476 CPU seconds: the damping shifts the simulated tank's frequency,
  and a settled preset at 0.45 needs a longer run than was at hand.
- ``loop_parts`` stopped at fast on a singular matrix at an unloaded bias output. It has rshunt
  like the other decks.
- The iq bench's divider fell into free-running near 5.7 GHz at fast when its latches started
  balanced to save settling time. The start is the 1.0 / 0.9 V imbalance of ``div_iq_range`` again,
  and every measurement window is checked to run at half the input frequency within 0.5 %.
- The iq bench took code 16 over the three periods before 6 ns from the start and codes 8 and 24
  after 1.2 ns each. At slow the outputs' mean was then still 4 mV (about one code) and the duty 0.5 %
  from where they settle (slow sample 1, runs of 6 to 100 ns), and the closed search kept codes one
  to two below the computed ones. The segments are now 12 ns and 3 ns each, and the kept duty is read
  at 12 ns; a sample costs 52 to 64 CPU seconds, and the kept codes agree with the closed search's
  within one code in all six samples of ``make iq-search``.
- With the 370 Ohm latch loads the VCO's least swing at slow fell from 0.53 to 0.51 V (band 0 at
  0.35 V, ``vco_tuning`` in ``model``), so the benches that drive div_iq from the tank model now give
  0.36 V, 70 % of it, in place of 0.37 V.
- The 60:1 tails and 314 Ohm loads were chosen on Magic's finger-by-finger netlist. On the merged
  netlist the latches run faster, and at slow div_iq divided only from 7.68 to 9.5 GHz with 0.37 V at
  its port (``div_iq_range`` inside ``model``), short of the VCO's lower bands at slow. The latch loads
  went from 314 to 370 Ohm (l 2.9 um): it now divides 6.5 to 9 GHz at slow, 6 to 11 GHz at tt and 5
  to 12 GHz at fast with 0.36 V (same bench), against 7.00 to 8.04 GHz of VCO at slow.
- Wider latch track pairs cut the I/Q spacing error under mismatch (30 um: 2.44 against 3.07 ps at slow
  sample 17, ``scripts/iq_variants.py``), but drawn with 30 um the latch divided at slow only from
  7.68 GHz again, with 370, 400 or 430 Ohm loads. The track pairs stay at 20 um; the attempts are in
  the I/Q notes, and the spacing row stays pending.

Failures at the crossings
-------------------------

These came from ``make crossings``, which runs each block's shortest bench and the model bench at the
crossings of the corners (results in Crossing corners, Results). Figures name their bench and crossing:
``ss_cold`` is ss, 1.14 V, -40 C with wcs passives, ``ff_hot_low`` ff, 1.14 V, 125 C with bcs,
``ss_bcs`` ss, 1.14 V, 125 C with bcs and ``ff_wcs`` ff, 1.26 V, -40 C with wcs.

vctrl monitor
~~~~~~~~~~~~~

- At ``ss_cold`` the low comparator never flagged low. Its inputs sit near vdd/3, below the NMOS
  threshold at ss and -40 C, and the 1/0.5 um pair did not resolve within the half clock period, so
  the flag fell once after the operating point and stayed down. ``monitor_threshold`` read its
  threshold as 0.342 V, which is only the start of its ramp (0.30 of vdd), and the model bench took
  that window. The inputs are now 2/1 um. The longer channel has the lower threshold (0.79 against
  0.57 uA per um of width at 0.38 V, ss, -40 C), so the pair decides. The thresholds read 0.364 /
  0.762 V at ``ss_cold`` and 0.403 / 0.800, 0.383 / 0.761 and 0.422 / 0.838 V at tt, slow and fast
  (0.404 / 0.803, 0.384 / 0.763 and 0.424 / 0.843 V before). The larger inputs kick ``sense``
  harder, which moved the high threshold down by 2 to 5 mV and raised the 120 MHz monitor spur at tt
  from -78.9 to -72.4 dBc, still 20 dB under the reference spur (-52.6 dBc, ``model``). The other
  rows of the model bench at tt are unchanged.
- ``monitor_threshold`` stopped with a time step too small on clk at a decision in the high ramp at
  ``ff_wcs``, in the block bench and inside the model bench, which then gave no loop figures. Gear
  steps, 100 ps steps, damped trapezoidal steps (xmu 0.45), rshunt and a 5 fF load on clk each moved
  the stop to another corner (tt, fast or ``ff_hot_low``). With reltol 1e-4 the bench runs at tt, slow,
  fast and all four crossings, at 111 to 126 CPU seconds a run against 93 to 98 before (123 s inside
  the model bench at tt, against 59 s in Block benches at tt).

Feedback divider
~~~~~~~~~~~~~~~~

- ``fb_chain`` drove 875 to 1050 MHz, which is 7.0 to 8.4 GHz at the VCO, narrower than the VCO at
  ``ff_wcs`` (from 6.91 GHz) and ``ss_bcs`` (to 8.52 GHz). It now drives 850 and 1075 MHz and divides
  by 4 with 48.3 to 51.7 % duty at tt, slow, fast and every crossing.

div_iq at 125 C with bcs passives
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- div_iq stopped dividing at 125 C with bcs passives. With 0.36 V at its port it divided only from
  7.68 GHz at ``ff_hot_low`` (VCO from 7.42 GHz) and only at 8.14 and 8.4 GHz at ``ss_bcs`` (VCO from
  7.52 GHz), and its latches no longer ran free there, so their loop gain was below one; at ``ss_bcs``
  the model bench got no duty at code 16 and its cold start could not run. The fourth spacing
  attempt's drawing (track pairs of 30 um, hold pairs of 14 um, larger buffer devices) divides there:
  ``div_iq_range`` from 7.0 GHz at ``ss_bcs`` and from 6.5 GHz at ``ff_hot_low``, and the model
  bench's cold start runs at ``ss_bcs`` (7.13 us, four search windows; ``make crossings`` on b609b57).

Pump mismatch at ff_hot_low
~~~~~~~~~~~~~~~~~~~~~~~~~~~

- With its bias block the pump's up/down mismatch reached 5.53 % at ``ff_hot_low`` (code 2, 0.35 V),
  where the down current fell at the bottom of the range (``model``; 3.85 % with the ideal 50 uA
  reference in ``pump_compliance``). Since the loop's centring it reads 3.4 % there (model bench,
  ``make crossings`` on b6d1c10, and 3.42 % on b609b57), under the 5 % of the pump's sizing basis.

Not mended
~~~~~~~~~~

- The loop and range rows missed at the crossings are listed with their figures in Crossing corners,
  Results, and are left to the loop's next sizing.

Failures of the logic flow
--------------------------

These came with the stock OpenROAD flow on the logic (``flow/run.sh``, bench ``flow``).

- The first floorplan (a 140 um square core) stopped in global placement at 116 % utilization. The
  logic maps to about 1350 cells and 19500 um² before buffering, far more than a count of its flops
  suggests, because every flop of the kit (sg13g2_dfrbpq_1) is 49 um². The core is now 220 um square,
  about 45 % cells.
- With the APB inputs' minimum delay counted from the clock's source, the flow saw every input
  arrive about 0.58 ns ahead of the clock at the registers and put delay cells on them for hold.
  These sat on the read path from ``paddr`` to ``prdata`` and left 0.24 ns of setup slack at slow.
  The port budgets now count from the mean clock arrival at the block's registers, and the flow
  reads the constraints again once the tree is built, so no delay cell is needed there and the
  setup slack at slow is 0.61 ns (``flow``).
- The asynchronous inputs had a maximum delay but no input delay, so the timer listed their first
  synchroniser flops as unconstrained. They now carry an input delay of zero on ``clk`` under their
  2 ns bound.
- The detailed router starts from about 500 violations, shorts and spacing on Metal2 where it
  reaches the cells' Metal1 pins, and clears them in four iterations. It takes 434 of the flow's 623
  CPU seconds on one core (``flow``), so the bench stays under its 15 minutes.

Failures of the loop's centring
-------------------------------

These came with the centred loop, the quieter pump and the whole-loop run at the tank's real swing.
Figures name their bench and corner.

Pump and PFD
~~~~~~~~~~~~

- Under hold the pump's mirror gate lines were pulled to the rails, so the dummy-node follower lost
  its tail, the dummy node fell to 60 to 100 mV, and after release each pump pulse kicked vctrl down
  by up to 0.11 V for 30 to 40 ns. Hold now keeps the PFD in reset (its reset gate is an a21oi), so
  both currents flow into the dummy node and the mirrors stay biased. ``hold_release`` shows the
  dummy node within 1.1 mV of vctrl under hold and no kick after release at tt (the largest
  departure of vctrl in the first 100 ns is 12.7 mV, the normal ripple of a cycle included).
- The first pump at 1.15 times the current drew 196.6 uA up against 240.8 uA down at tt. Its PMOS
  mirrors had 18.4 um fingers, and the kit's model gives a wider finger less current per um (5 % less
  at 17 um). Every PMOS mirror finger is now 16 um or less, as in the reference.
- A 4 MOhm gate filter was quieter (0.316 against 0.388 ps of pump jitter in the same comparison),
  but at ff and 125 C the mirror gates' leakage through it left the filtered line 2.3 mV off the
  reference, about 2.8 % of Icp. The filter is 1 MOhm and 15 pF (10.6 kHz), about 0.6 mV off.
- ``hold_release`` first cost 391 CPU seconds, because the reference ran through the whole 1 us hold
  at 50 ps steps. The clocks now start five cycles before release with 500 ps steps until then
  (about 60 s). Its first release figures read a 31 % jump of Icp, which was the clamp switches'
  gate edges coupling into the fixed vctrl sources; the window now starts 5 ns after release. At
  slow its fixed sources sat at 0.6 V where mid-rail is 0.57 V, so the clamp added 7.5 uA under
  hold; they now sit at vdd/2.

Jitter estimate
~~~~~~~~~~~~~~~

- The estimate weighted the pump's noise spectrum by the PFD's duty (about 0.09 to 0.14). Noise that
  is slow against the reference reaches vctrl as its average over the on-time, so its power scales
  with the square of the duty, and only white noise scales with the duty itself. The slow part of
  the pump's noise was overstated seven to eleven times in power. The pump's noise is now folded through the harmonics of
  the on-time window. With the same centred pump at ss, 1.14 V and -40 C, the old weighting gives
  0.435 ps and the folded spectrum 0.248 ps (``model``; 0.665 ps with the pump before centring).

Whole-loop run
~~~~~~~~~~~~~~

- With damped trapezoidal steps (xmu 0.3) the tank swung 0.576 V differential peak where the VCO
  bench gives 0.922 V at the same band and vctrl, so the divider saw 62 % of the real drive. At xmu
  0.49 the swing is 0.918 V, but truncation-error control then cut the step to about 2.2 ps and the
  run would have cost about 129 CPU minutes. With trtol 100 nearly every step is the 4.3 ps maximum
  step and the swing is 0.905 V, 1.9 % under the bench, at about half the CPU per nanosecond.
- ``refon=0`` does not open the loop. The first fb edge sets dn with no reference edge to reset it,
  and the pump drained vctrl from 0.58 to 0.17 V in 3.5 ns. The preset's lock point was found with
  the pump held and vz chosen so that the clamp sets vctrl (7.6744, 7.6844 and 7.6964 GHz at 0.549,
  0.568 and 0.588 V, so 0.5596 V), not with vctrl pinned by a source, which removed the 40 mV ripple
  that the tank puts on vctrl and read 10 mV low.

Varactor bias from the threshold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Two varactor biases that track the NMOS threshold were designed and run at every corner and
crossing, and neither is in the VCO yet. Both put each section's gate at a vdd-ratio ladder tap
plus the Vgs of a diode-connected NMOS of the section's own length, fed by a copy of the tail
reference. The transitions then stay put (``varactor_cv``: the low section's at 0.119 / 0.129 /
0.119 of vdd at tt / slow / fast, where it moved about 0.17 V before).

- Two sections (low at L 0.18 um, high at L 0.3 um) gave Kvco times vdd/1.2 V from 265 to 855 MHz/V
  over every band, compliance point, corner and crossing (3.22:1, against about 2.6:1 with the
  ladder alone). The placement assumed each section's gain spread over about 0.4 V by the tank's
  swing, which holds at the cold corners (0.97 to 1.13 V differential) but not at the hot ones
  (0.51 to 0.62 V), where the curve peaks at mid-rail. The high section would need a gate above vdd
  at ss and -40 C, and the taps' noise rose from 12.4 to 28 nV per root Hz at 3.2 MHz.
- Three sections at L 0.3 um (low and mid) and 0.5 um (high, whose lower threshold lets its gate
  stay under vdd) gave 278 to 720 MHz/V (2.59:1), 1.7:1 to 2.2:1 within a corner. On the model with
  today's pump and filter the loop then spans 2.69 MHz (ss, -40 C) to 7.40 MHz (ff, 1.14 V, 125 C)
  with 58.4 degrees at worst, which meets bandwidth_low at ss and -40 C but leaves 1.3 % to the
  bandwidth_high limit at ff and 125 C, and the spread (2.75:1) is still wider than the targets'
  2.45:1. Most of what remains is the tank frequency's own share, Kvco growing with f cubed from
  6.9 GHz (band 0 with wcs passives) to 8.5 GHz (band 7 with bcs), and the swing, which changes
  the gain's spread over the window by a factor of two between corners. Band reach at slow fell to
  71.5 %.
- The next attempt takes the frequency's share out in the pump instead: the sequencer sets Icp from
  the band, in inverse proportion to the band's Kvco at mid-rail. On the parameters recorded from
  b6d1c10, with 1.12 times the present current at the middle band, the model gives 2.63 to 6.90 MHz
  and at least 60.0 degrees at tt, slow, fast and both crossings kept as rows (a study on the model,
  not built), which meets the specification's rows there but not yet the design targets.

Hold bypasses at ss and -40 C
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- The pump's gate filters are bypassed under hold so that the mirrors follow the bias block at
  start-up. The PMOS line's bypass was a 2 um PMOS switch with its gate at ground and its well at
  vdd. At ss, 1.14 V and -40 C gate_p sits at 0.58 V, so that switch was near threshold and
  filter_p followed mostly through the 1 MOhm resistor. 1 us after bias enable the up current was
  89 uA against 193 uA down, and after release vctrl fell 315 mV in 100 ns (``hold_release`` inside
  ``model``, ss at -40 C). The PMOS switch is now 8 um with its well on gate_p, so it has no body
  effect, and a 4 um NMOS switch on hold sits beside it. The NMOS line's switch went from 1 to 4 um,
  since it too left filter_n 1.3 mV behind gate_n 1 us after enable at that crossing.
- ``hold_release`` judged each current against its value 1 ns before a release at 1.02 us, so a line
  still moving then read as valid too early (994 ns for the pump at ss and -40 C). Release is now at
  2.02 us. With the NMOS switch alone added beside the old PMOS one, the up current there still took
  1.86 us to come within 1 %. With both fixes the pump is valid
  0.82 us after enable at ss and -40 C (0.48 us at tt) and the release moves vctrl by 30 mV there
  (``hold_release`` at the crossing).
- The hold clamp charged Cz through the filter's resistor as well as its own 4 kOhm, and needed
  1.68 us at slow to bring vctrl and Cz within 1 % of the hold voltage from 0.80 V (``model_clamp``,
  slow). A switch on hold now shorts the resistor. At 4 um it was still weak with vctrl near 0.65 V
  (0.95 us); at 8 um the clamp settles in 0.77 us at slow and 1.05 us at ss, 1.14 V and -40 C, where
  the switch's gate drive is least.

Failures of the repairs
-----------------------

These came with the balanced spur bench, the trim kept through a relock and the cold-start budget.
Figures name their bench and corner.

Spur bench
~~~~~~~~~~

- The first search for the balancing offset read the charge on vctrl over periods 2 to 5 of a short
  run. Its answer left 5.1 uV a period at tt and 6.6 uV at slow in the long run. The vctrl
  monitor's isolation (200 kOhm and 0.25 pF) settles to its own kickback for about 60 ns after the
  operating point and draws a smooth current that hides the pump's charge a period. A 0 V source in
  the pump's output now counts the pump's own charge, and the search reads that.
- Letting the monitor's clock run 300 ns before the reference starts would also have settled it, but
  cost 363 CPU seconds a corner, so it was not used.
- The first search run's read window ended a few femtoseconds past its data, because the stop time
  was printed with too few digits. The window is now taken from the run's last time point.

Sequencer
~~~~~~~~~

- In ``counts_253_257_band_step`` band 4 is too flat and drags vctrl to 0.23 V, so the sequencer
  steps to band 3. Band 3's acquisition towards its lock point at 0.791 V overshot to 0.82 V and was
  still above the monitor's 0.800 V threshold after the 1 us lock wait, so the sequencer stepped
  back to band 4, and the two steps repeated until ``lock_failed``. The loop model was right and the
  sequencer's decision wrong. A band step now never returns to the band just left before lock is
  declared, and a flag against the last step is retried in the same band. With that rule taken out
  the case fails again.
- The trim's codes were first meant to be checked against ``locked`` with the trim after
  detection, as before, but a trim after detection with ``locked`` low does not fit the 8 us cold
  start with four windows and a retry. The trim now runs as the first part of the first lock wait.
- Trim decisions of 12 cycles broke the known answer of the iq bench's tests, which read
  ``TRIM_SETTLE_CYCLES``. The decisions keep 6 cycles, and a 20-cycle lock wait follows the trim.
- 152 bias cycles gave only 151 with ``en`` high, a margin of 1.197 on the clamp at ss, 1.14 V and
  -40 C, so the bias wait is 153 cycles.
- The budget case first counted the step from detection to LOCKED as a failed detection. It now
  counts only entries to LOCK_WAIT or FAILED. A wide pulse injected at detection cycle 31 arrived
  after lock, so it is injected at cycle 30, the last one.

Failures of the CI cut and the fourth spacing attempt
-----------------------------------------------------

These came while the benches were made cheaper and div_iq was resized for its spacing. CPU figures
were taken on the 8-core development machine beside other jobs, so they move by up to a third with
its load. Each cut was judged on the figures the rows and the model use, run before and after.

VCO tuning and the model bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- A ``let`` with ``<`` in ``vco_tuning``'s control block was read as a redirection, so the test that
  copies a repeated vctrl point never held and tt ran 72 transients instead of 64.
- The tuning runs read a frequency that still drifts while the varactor gates settle, so every point
  needs its 1 ns from the kick. Reading 4 periods moved Kvco by up to 1 %, reading from 0.7 or 0.8 ns
  by up to 0.9 %, and leaving out any one vctrl point by 1.2 to 5.6 %. The runs read 8 periods from
  1 ns, which moves Kvco by at most 0.5 % against 12.
- The KLU solver ran the tuning deck about 14 % faster, but its roundoff alone moved a 4-period
  reading by 0.34 MHz (Kvco 1.6 % in band 6), it met singular matrices at fast, ss -40 C and ff with
  wcs passives and in the chain and pump decks, and it cannot run ``.noise``. It is not used.
- Chain runs of 15 to 19 ns moved the divider delay by up to 45 ps: the stage delays are medians over
  rising and falling edges that differ by 60 to 75 ps in the TSPC stages, and the count of each
  changes with the run's length. The run stays 22 ns.
- A coarse monitor ramp followed by a slow one near each threshold matched at six of seven conditions,
  but at ss, 1.14 V and -40 C the low flag pulses with the clock below the threshold and its last
  change depends on the ramp's history (0.388 V from a ramp started at 0.35 V, 0.364 V from the whole
  ramp). ``monitor_threshold`` keeps the one slow ramp.
- Spur runs at 20 or 40 ps maximum steps moved the charge a period by 10 to 15 uV and the 240 MHz
  ripple by 13 to 30 %, so they keep 10 ps. Two settling periods in the search's short runs moved the
  balanced offset by 0.11 ps at tt, 1.14 V and -40 C, twice the tolerance, so they keep four. Running
  the first false-position step as the long run missed the tolerance at slow and fast and lost the
  run, so only a step within 2.5 ps of an earlier run is run long.
- ``hold_release`` with 20 ns steps under hold moved the valid times by 2 to 3 ns. It takes 5 ns, which
  moves them by at most 0.4 ns.

Loop bench
~~~~~~~~~~

- With the VCO fit at the old step options (xmu 0.45, default trtol) and the ten-cycle runs at the
  whole run's (xmu 0.49, trtol 100), the tank ran 0.24 % slower in the runs than in the fit (7.6611
  against 7.6795 GHz at 0.5224 V at tt), about 10 ps of drift a cycle. The fit now takes the runs'
  options, and its lock point moved 30 mV up, near the whole run's 0.548 V.
- Sized so that the slow pole's tail leaves half of lock_settling's limit across the window, the
  settling run from a phase step read 4.64 ppm at tt, about 1 ppm over the linear tail. It is now
  sized for a quarter of the limit, which gave 2.55 ppm at slow against 4.20 ppm.
- The phase model's edge step of 8 ps instead of 4 ps saved 16 % of the settling run's points but
  moved the phase error by up to 0.6 ps. A 200 ps maximum step saved nothing, trtol 14 or 30 moved the
  tail from -4.2 ps to -1.1 or -0.3 ps, and Gear steps took more points. The settling run keeps its
  steps.
- VCO fit runs of 2.5 ns moved the lock point by up to 1.9 mV at fast and Kvco by 0.7 %, which would
  start the ten-cycle runs further from lock, so they stay 3.5 ns.
- The first fb edge of the whole deck at slow comes at 6.39 ns, against 4.83 ns in the VCO bench,
  so the pre-run stays 9 ns.

Whole loop
~~~~~~~~~~

- The whole run read 17.2 ppm at tt against 10 ppm in the CI run of b609b57. Its preset had been
  made on 74c96dc, before div_iq's fourth-attempt drawing, and with the new drawing on the tank the
  lock point had moved from 0.548 to 0.556 V. The run started 7.6 mV of vctrl
  off lock, and its 75 settle cycles are sized for a phase error, not a frequency error. The preset
  was made again with ``make whole-preset`` on b609b57 (0.072 ppm after 180 cycles), and the run
  reads 0.86 ppm (CI run of 6a91a8e). A drawn change of a block in the loop needs a new preset, as
  a schematic change does.

iq bench
~~~~~~~~

- The 12 ns first segment had not settled. From a resolved latch the coupling capacitors on the
  latch outputs started off their running charge, and the bias node's 8 to 10 ns pole kept the
  outputs' mean about 1 mV off at 12 ns, not within 0.2 mV as the notes said. Slow sample 17's spacing
  read 0.10 ps low, sample 1's 0.16 ps and sample 7's 0.17 ps, and sample 7's duty 0.09 % high. The
  bench now starts both latches balanced with a kick and clamps the bias nodes at DC (I/Q notes, Start
  and settling).
- Detector decisions read at 2.4 ns were wrong near the flip point: at slow the comparator needs up
  to 3 ns for 0.2 mV, and an undecided one read low, so flip points came out 0.6 to 1.2 mV high. The
  decision is read after 3.1 ns of evaluation, and a decision at neither rail fails the bench.
- A fully balanced start without a kick idled 3.5 ns at slow sample 17. A DC differential kick of 20
  to 50 mV at the operating point left a 2 to 7 mV offset on Q for about 1.5 ns. 2 kOhm conductances
  on the coupled gates stopped the division, and on the clock gates alone moved the spacing by
  0.15 ps. 1 nF on the bias node shifted the levels by 0.4 mV. None was kept.
- 25 points a tank period read the duty 0.013 % off with linear crossings, and 0.011 ps of spacing
  even with spline crossings, so runs take 30.

div_iq
~~~~~~

- The earlier bench's figures underrated the first sizing's worst sample (3.07 against 3.17 ps), so
  the sizing study was made again on the settled bench over every slow sample before drawing.
- Track pairs of 30 um with the first 12 um hold pairs divided at slow only from 7.68 GHz (third
  attempt, I/Q notes). With hold pairs of 14 um, and the buffer pairs of 24 um on the latch outputs,
  the drawn block divides 6.0 to 9.5 GHz at slow with 0.36 V (``div_iq_range`` alone on 16b1a08).

Failures of the band search's count
-----------------------------------

These came from the logic bench at tt on the model parameters recorded from b6d1c10.

- ``mode_change`` kept band 3 after a return to automatic mode where the first search had kept
  band 4, in about one re-search in five. Bands 3 and 4 count 253.8 and 257.25 rising fb edges, and
  at some phases of the window to fb the counter read 254 and 258, a tie that keeps the lower band.
  A falling-edge counter behind the rising edge's synchroniser would only count the same edges
  again. The falling-edge counter now has its own synchronisers and reset release on the falling
  edge, and the search compares the sum of both counts with 512 (Logic, Band search).
- The bench's case with bands counting 254.95 and 258.45 first read the band register in the cycle
  in which the search ended, when it still held the last trial. The last trial there is band 3, so
  the case would have passed whatever band was chosen. It now reads the band three cycles later, and
  on bands counting 253 and 257.5, where band 4 is chosen, it fails (a probe on a scratch copy of
  the RTL of 77edd8f, not part of the bench).

Failures of the tuning span
---------------------------

These came from ``make crossings`` on b609b57 and were mended in the VCO alone. The figures after
the fix come from ``vco_tuning`` run alone with ``signoff sim`` on 6d9a80a, on the schematics with the
extracted div_iq, at tt, slow, fast and the four crossings. The sizes were chosen from short runs of
the same transient at a few bands and vctrl points.

- With wcs passives the bands reached only 7.816 GHz at ``ff_wcs``, against 7.83 GHz, and with bcs
  passives the lowest band started at 7.518 GHz at ``ss_bcs``, 12 MHz inside 7.53 GHz. The MIM
  corners (+/-10 %) move the fixed capacitor, the bank and the varactor couplers together, which
  shifted the band set by about 8.5 % between the two crossings (6.91 to 7.82 and 7.52 to 8.52 GHz).
- At ``ss_cold`` the bands reached only 65.5 % of a step up from mid-rail (bands 4 to 6), because
  every section turns over early there and Kvco fell to 283 MHz/V at 0.80 V.
- The top section has a fourth instance (0.48 pF couplers, 6 kOhm bias resistors, so its gate node
  keeps Q 170 and 3.5 ns), the bank's MIM areas and switch widths are 3 % larger and the fixed
  capacitor is cut from 12.34 to 11.93 um. Less of the tank is fixed MIM, so the band set moves less
  with the passives, and each band spans more. The bands now reach 7.862 GHz at ``ff_wcs`` and
  start at 7.501 GHz at ``ss_bcs``. At ``ss_cold`` they reach 75.8 % of a step with 95.8 % overlap,
  and Kvco at 0.80 V in band 0 is 353 MHz/V there.
- Kvco at mid-rail rises by about 16 % in the middle bands at tt (622 and 644 MHz/V in bands 3 and 4,
  537 and 553 on 0b90f4a), and by about 23 % at 0.80 V, where the top section turns over. The pump's
  current per band has to follow.
- In the short runs, scaling all three sections by 1.13 instead kept Kvco's shape over the window
  but gave about 20 MHz less span across the two crossings for about the same rise at mid-rail. Two middle instances and
  five top ones reached 79 % at ``ss_cold`` but raised Kvco at 0.80 V by 33 % at tt and at
  ``ff_hot_low``. Neither was kept.

The runs after the fix, at every condition:

.. list-table:: ``vco_tuning`` on 6d9a80a (Kvco at 0.575 V from bands 0 to 7, least swing over 0.35 to 0.80 V)
   :header-rows: 1

   * - Condition
     - range_low, GHz
     - range_high, GHz
     - band_overlap, %
     - reach, %
     - Kvco at mid-rail, MHz/V
     - least swing, V
   * - tt
     - 7.204
     - 8.223
     - 132.5
     - 103.3
     - 561 to 718
     - 0.801
   * - slow
     - 6.999
     - 8.105
     - 121.1
     - 89.8
     - 566 to 757
     - 0.504
   * - fast
     - 7.361
     - 8.285
     - 137.6
     - 110.7
     - 513 to 651
     - 1.040
   * - ss_cold
     - 7.048
     - 8.066
     - 95.8
     - 75.8
     - 485 to 585
     - 0.933
   * - ff_hot_low
     - 7.397
     - 8.411
     - 171.2
     - 98.0
     - 578 to 746
     - 0.611
   * - ss_bcs
     - 7.501
     - 8.574
     - 167.1
     - 109.6
     - 649 to 818
     - 0.602
   * - ff_wcs
     - 6.904
     - 7.862
     - 98.0
     - 91.6
     - 456 to 597
     - 0.961

Failures of the pump's band current
-----------------------------------

These came while the pump's base current was made to follow the band. Figures name their bench,
corner and the commit or worktree state they ran on, all on the schematic.

- The first step branches were drawn in proportion to their share (NMOS 1.9, 3.8 and 7.6 um for 9.5,
  19 and 38 uA) and gave 7.0, 16.1 and 32.3 uA at tt, so down ran 3.9 % under up in band 0, and at
  band 0 and code 3 the compliance ended at 0.53 V because the mismatch passed 5 %
  (``pump_compliance``, tt). Wider drain switches changed nothing. Fingers narrower than the 5 um
  unit give less current per um, and the tail's cascode carries more current than its reference copy
  (a cascode 1.25 times wider raised the down current by 2 to 3 % at ff, 1.14 V, 125 C). Every NMOS
  branch but the 30 uA one is now fitted to the up current at tt over the 32 band and code settings,
  within 0.1 uA at mid-rail.
- The icp1 branch (2.875 um) had the same shortfall, so codes 2 and 3 ran 2.4 % low in bands 6 and 7,
  and the model bench's mismatch over every band and code reached 4.43 % at tt, 1.14 V, 125 C
  (``model --corner tt`` on db4e48e). It is fitted with the band branches.
- ``model_pump`` with its 64 sweeps in the deck that also holds the VCO, the monitor and the second
  pump cost 193 to 267 CPU s a run (same runs), against about 35 s for the 8 sweeps before, because
  every DC point solved the whole vctrl node as well. The deck now runs twice, the sweeps alone
  (``part=0``) and the vctrl node (``part=1``), 29.8 s together at tt with currents within 0.04 % and
  the same hold voltage.
- Sized for the VCO before R30 (195 uA base in band 7, 9.5 uA steps), the model study gave 2.69 to
  6.85 MHz at the two crossings, but with the wider span's tuning curves (``vco_tuning`` at tt,
  ss_cold and ff_hot_low after the merge of 0bbfcb5) Kvco at mid-rail rose by 15 to 21 % and the
  study gave 3.32 to 8.04 MHz. The base and step were cut to 160 and 7.25 uA (2.77 to 6.80 MHz in the
  same study).
- The up mirrors drawn for 160 uA with eight 12.8 um fingers give about 6 % more than their share
  (202.1 uA at band 7 and code 1 for 190 uA drawn, ``pump_compliance``, tt, c47133f), because the
  kit's model gives a narrower PMOS finger more current per um. The down mirrors were fitted to them,
  so every current stands about 5 % above the level that the study chose, and the model bench gives
  7.12 MHz at ff, 1.14 V, 125 C and 58.8 to 59.2 degrees at tt, slow and there, against the targets
  of 6.75 MHz and 60 degrees (rows held). It stands, with a base about 5 % lower as the next step.
- The settling deck of the loop bench failed to read its netlist once the pump took the band as a
  deck parameter: the phase model's ``.model`` was also named ``band``, so ngspice put the band's
  number in place of the model's name (``loop`` at tt on ae68e65). The model is now ``phase_vco``.
- The loop bench's balance deck, written beside the pump's change, still instanced the pump without
  its band inputs, so every corner stopped at the balance search (``loop`` on 42147d8). It now wires
  the band bits that the deck already drives into the VCO.
- With the pump's base current per band, the loop bench's late run at tt held only ten fb edges
  (``loop`` on ae6c438). Its reference, placed against fb's settled lag, led the first fb edge by about
  20 ps, kicked vctrl before the divider had started, and the divider started a 480 MHz period late,
  so fb ran 2 ns behind the reference. Placed against the pre-run's first fb edge, as the pre-runs
  are, the late run at tt still started its divider a period late (``loop`` at tt on a24b5cc), so the
  placement is not the cause: the same preset starts the divider on either side of that period in
  runs whose decks differ only in their stop time and reference sources. A run whose divider starts
  away from the placement was then run again with the whole reference moved by 3 ps, then by -3 ps
  (0d14908). The clean-clone CI run of 852541f failed at the loop bench after 4898 s with that rule.
  The cause is the operating point: with its clock static, each TSPC stage's output keeper is a
  latch, and the operating point of the deck with two reference sources put the last stage's output
  low where the one-source deck put it high (both decks at tt, an operating point alone, before
  e78ed77). A moved reference does not change that. Both stages now start in a set state, the one
  that the one-source deck found at tt, by ``.ic`` on each stage's output node (e78ed77), and the
  ten-cycle runs repeat the pre-run's fb edges to within 0.3 ps at every corner (``loop`` on e78ed77
  and b7c4210).

Failures of the loop bench's start and model
--------------------------------------------

These came from the loop bench's figures in the CI run of 6a91a8e. The fixes are in the loop bench
alone, and the runs that show them are ``signoff sim signoff/sorqclk.toml loop --corner C`` on
the commits named below (schematic).

Ten-cycle runs
~~~~~~~~~~~~~~

- The ten-cycle runs started at the settling run's final vctrl and vz, where the phase model locks.
  From there the whole transistor loop ran 1067 ppm fast over its first two reference cycles at tt
  (first pre-run), and the mean of the late and early errors fell by up to 31.0 / 13.9 / 29.3 ps at
  tt / slow / fast (CI run of 6a91a8e). The late run's correction was small and the early run's
  large, so the sign that lock_correction judges came from the drift. Pre-runs now move vctrl and vz
  together until the VCO is within 20 ppm of 7.68 GHz.
- With the reference idle, the first fb edge leaves dn asserted, and the pump pulls vctrl from
  0.555 V to 0.03 V within 6 ns (the CI run's pre-run at tt). The tank can then be read only before
  the first fb edge, while it is still starting. The pre-runs run the reference at the settling
  run's static phase error, so the PFD's balanced pulses leave vctrl in place.
- A correction by the fit's Kvco alone left 117.7 of 1067 ppm at tt, because the loop already pulls
  the VCO back within the pre-run. The second correction takes the slope between the last two
  pre-runs, which left 3.2 ppm.
- At slow the second pre-run, 8.5 mV below the first, read -20404 ppm and the bench failed after two
  corrections (412064c). Its first fb edge came at 4.57 ns, a 480 MHz period before the 6.65 ns of
  the idle pre-run that its reference was placed against, so dn ran for 2 ns. A few mV of vctrl
  start the last TSPC stage a period earlier. A pre-run whose first fb edge lies more than an
  eighth of a reference period from its placement is now run once more against its own edge
  (d77e06a). The next pre-run there started the stage a period late again and ended before its
  read window, which failed the bench (d77e06a), so such a pre-run is run again as well (e425021).
- At slow on e425021 the pre-runs read 640, 128.9 and -23.3 ppm and the bench failed. The second
  and third readings each needed a second run after the divider's start changed, and the slope
  between them crossed that change. The later corrections now take the gain of the first one,
  held within 0.5 to 1.2 times Kvco, or Kvco where the second pre-run's divider started
  differently, and three corrections are allowed. At slow the pre-runs then read 640, 128.9 and
  4.6 ppm (f891ac2).
- At fast the pre-runs read 1047, 68.9 and -41.2 ppm and the bench failed (d77e06a). The second
  pre-run's reference was placed against the first pre-run's fb edge, which the 16 mV step had
  moved by 2.3 ps, and the loop pumped on that offset, about 30 ppm a ps. The slope between the
  pre-runs then overshot. The edge is now moved with each vctrl step by Kvco before the reference is
  placed (4366b23).
- With the VCO within 3.2 ppm, the mean of the late and early errors still dipped by 15.5 ps
  within two cycles at tt (412064c) and 18.2 ps at fast (4366b23), and came back to +5.2 ps by the
  tenth at tt, against the 3 ps aimed for. fb's lag behind the latest tank edge falls from 40.6 to
  21.4 ps over the first three reference cycles in both runs, so the divider's start, not the VCO,
  drove it. The ten-cycle runs now hold the reference at the static phase error for five lead-in
  cycles, placed against the settled lag that the last pre-run predicts, and step every later edge.
  Over the last two lead-in cycles the error lies within 0.7 ps of the static phase error at each
  corner (f891ac2).
- After the lead-in the common drift was +13.8 / +9.1 / +14.4 ps at tt / slow / fast (f891ac2) and
  +11.3 / +16.0 ps at slow / fast (ae6c438). At tt the early run corrected 50.7 ps on 48.7 fC of
  filter charge and the late run 23.0 ps on 90.4 fC (f891ac2), which first looked like the pump.
  Reading the runs of ae6c438 at fast cycle by cycle found the bench's start instead. The tank's
  start pushes about 20 mV onto vctrl through the varactors (694 mV over the first half cycle against
  a preset of 672 mV), which drains into the zero's capacitor over about 8 ns, and at a fixed vctrl
  the VCO slows by a further 370 ppm within 20 to 30 ns as its varactor bias taps settle (the fast
  corner's deck of ``benches/loop_vco.sp`` at 0.63 V, run to 80 ns outside the bench). The pre-runs
  read the VCO over the two cycles after fb's first edge, inside both transients, and set a preset
  about 9 mV low (0.532 V at tt, where the whole run locks at 0.541 V), so by the step the VCO ran
  about 670 ppm slow in both runs and their mean drifted late. The pre-runs and the ten-cycle runs now
  hold vctrl at the preset through a switch for six reference cycles and read or let go after them
  (e78ed77). The pre-runs end at 0.541147 V at tt, and the common drift is +1.12 / +1.63 / -1.06 ps
  at tt / slow / fast, with corrections of +65.1 and +62.3 / +50.2 and +52.1 / +75.4 and +76.7 fC
  (``loop`` on e78ed77 at tt and fast, on b7c4210 at slow).
- The first hold switch was 1 Ohm. It shorted the vctrl node's ripple at the tank's second harmonic,
  which the varactors see, and a pre-run at tt read the VCO 1182 ppm slow at the whole run's lock
  point of 0.541 V, against -41 ppm with the switch at 1 kOhm (both before e78ed77). The switch is
  1 kOhm.
- With the switch at 1 kOhm, a reference placed 1.2 ns off fb drove dn pulses through it that moved
  vctrl by about 80 mV (a pre-run at tt before e78ed77). The first pre-run is placed against fb's
  first edge from a short idle run, and each later one against the previous pre-run's edge, moved by
  the vctrl step.
- At slow fb's first edge comes at 4.6 ns, so the idle run of 3.5 ns found none and the bench stopped
  (``loop`` at slow on e78ed77). It runs to 7 ns (b7c4210).
- The first pre-run's reading lies about 100 ppm off, as its reference is placed before fb's lag and
  the VCO's error are known, and a slope taken through it overshot: 536.9, 159.6, -68.3 and -1.5 ppm
  at tt (e78ed77). The first two corrections now take the fit's Kvco and only later ones the slope
  of the last two readings (4c5894d); the runs named here ran before that rule.

Model
~~~~~

- The model bench's spur deck balanced the pump at +45.6 ps at the settling run's vctrl at tt
  (its search run alone at 0.5626 V on the tt netlist of the CI run of 6a91a8e), where the settling
  run settles at +3.7 ps. That deck drives fb through a kit buffer (about 30 ps from 10 to 90 %),
  and the loop's fb comes from the last TSPC stage (171 ps in that CI run's settling run), which
  fires the PFD's flop later. The loop bench's own balance deck drives fb from a TSPC stage with the settling run's loads
  and balances at +4.09 ps at tt and +9.41 ps at slow. The model bench's ``static_phase_error_ps``,
  and the spur and the jitter estimate's on-time read at it, still come from the buffered fb.

Failures of the loop's spread
-----------------------------

These came while the loop was centred on its design targets (2.75 to 6.75 MHz, at least 60 degrees
at every band, pump code, compliance point, corner and crossing). The studies ran the model bench's
loop sweep on the parameters recorded from c47133f with the filter and pump scaled, and were not
built.

- With the pump's base current per band the model bench gave 2.81 to 7.12 MHz and 58.8 degrees at
  worst over the corners and the four crossings (``model`` on c47133f, ``make crossings`` on
  2656b2b). Scaling every pump current by 0.97 gave 2.78 MHz at ss, 1.14 V, -40 C but 59.3 degrees
  at slow, and by 0.93 gave 60.0 degrees but 2.67 MHz there.
- A grid over the pump level (0.85 to 1.2 times), R (0.8 to 1.3 times), Cz (0.8 to 1.4 times) and
  the drawn Cp (0 to 0.36 pF) met no case: its best fell 0.9 % short of both bandwidth targets at
  once over tt, slow, fast and the two crossings kept as rows (2.725 to 6.813 MHz, 59.9 degrees),
  and 1.7 % short with the passive crossings as well. Cause: Kvco changes 1.7:1 to 2.2:1 over the
  window within a band, the pump codes add 9 %, and the corners move the whole, so the loop's gain
  spreads about 2.5:1 where the targets allow 2.45:1. The filter's zero and pole only bend its ends.
- The spread follows temperature: the hot cases (slow, and ff at 1.14 V and 125 C) hold the
  greatest gain, the cold ones (fast, and ss at 1.14 V and -40 C) the least. The pump's current is
  vdd/(2 R) of an rppd, so Icp times the filter's rppd carries no temperature coefficient. Fix: R
  takes a fifth of rhigh in series (-2300 ppm/K against rppd's +170), which lowers the loop's gain
  by about 4 % at 125 C and raises it by about 3 % at -40 C, and the drawn Cp falls from 0.36 to
  0.2 pF for phase margin at the fast end, with R 0.95 times its old value. The study gave 2.87 to
  6.49 MHz and 61.6 degrees over the corners and four crossings, and the model bench on d5c69b8
  gives 2.87 to 6.50 MHz and 61.7 degrees (``make model-record`` recipe and ``scripts/crossings.py
  --bench model``). The slowest closed-loop pole moves from 0.74 to 0.77 MHz on the model, so the
  settling and whole runs keep their lengths.
- rhigh's sheet spread (+/-25 % at the passive corners against rppd's +/-10 %) moves R by about 3 %
  against what the pump's current follows, down with bcs passives and up with wcs. At the fast and
  slow corners that works against the temperature's share; the study and the runs include it.
- The smaller Cp raises the 240 MHz ripple: the reference spur at slow is -57.3 dBc against -59.0,
  and with ss devices and bcs passives -49.6 dBc against -51.0 (limit -45 dBc).

Failures of the model's examples
--------------------------------

The examples of the model notes were run as written at tt, slow and fast on the parameters recorded
from d5c69b8.

- The first example locked band 4 at slow, a band that reaches 7.68 GHz but not the one the cold
  start keeps (band 5 at slow, band 3 at tt, band 2 at fast, ``cold_start`` on each recorded file).
  The examples now take the corner's band from a table that the cold-start example prints.
- python-control chose its own time for the continuous step response and ended it at 144 ns at tt
  in band 4, before the loop had settled (1.109 against a peak of 1.126). The examples give both step
  responses 2 us on the reference period's grid.
- The gain margin that ``control.margin`` gave on the sampled loop at fast was 2e-8, read at 310 Hz,
  where the loop's two integrators put the phase at -180 degrees, and not above the unity-gain
  frequency. The gain margin is not a row, and the example no longer prints it.
- The table under the python-control example came from parameters recorded on b6d1c10 and named
  band 4 at 0.522 V. It is now the examples' own printed lines, which
  ``tests/test_model_examples.py`` compares at each corner.

History of the recorded figures
-------------------------------

The datasheet and the README's results give each quantity's present figure with its run. The
figures below are the ones they held before, under the quantity they belong to.

Frequency error of the whole run
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- 0.86 ppm in the CI run of 6a91a8e, on the circuits before.
- 1.62 ppm in a clean-clone run of 41502af, before both TSPC stages started in a set state.
- 0.88 ppm in the clean-clone run of 91f188f, on the loop filter before its rhigh share.
- 2.01 ppm in the clean-clone run of 891027a, on the filter with rhigh.
- 1.75 ppm in the clean-clone run of 467bc85, on the filter on rppd and the pump's rsil share, the
  present figure.

Supply power in lock
~~~~~~~~~~~~~~~~~~~~

- 25.2 mW in the CI run of 6a91a8e, and 25.1 mW in the clean-clone runs of 91f188f and 891027a.
  25.2 mW in the clean-clone run of 467bc85, with the pump's own V/R reference (69 uA more).

I/Q spacing before trim
~~~~~~~~~~~~~~~~~~~~~~~

- The results named the fourth sizing attempt. ``doc/iq.rst`` records all four.

Cold start
~~~~~~~~~~

- The datasheet's budget gave 7.90 us (948 cycles) for four windows and a retry, where the README
  and the logic bench gave 7.91 us (7.912 us measured). The budget counted to the LOCKED state and
  left out the flop behind ``locked``. Counted to ``locked`` it is 949 cycles, 7.91 us, which the
  Icarus testbench of the datasheet's start-up section also gives.
- The datasheet put the path with a band step in the first detection at about 977 cycles (8.14 us).
  Counted from the RTL, with the flag in the detection's first cycle, it is 976 cycles (8.13 us).
- The datasheet gave no bound on the time to ``lock_failed``. The RTL allows eight detections, so it
  is 1932 cycles (16.10 us), and ``locked`` after seven failed ones 1933 cycles (16.11 us).

Reach of the bands
~~~~~~~~~~~~~~~~~~

- The datasheet's start-up section gave at least 0.65 of a step from mid-rail at ss, 1.14 V, -40 C
  and 0.84 or more at the corners, figures from before the VCO's wider span. ``make crossings``
  on 0bbfcb5 gives 0.758 at ss, 1.14 V, -40 C, and the model bench on c47133f at least 0.90 at the
  corners (slow).

Pump currents of the PUMP codes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- The datasheet's register table gave about -7 / 0 / +7 / +14 uA on the band's current at code 1,
  and the logic notes 222 / 230 / 235 / 243 uA at tt, from before the pump's base current per band.
  The model bench on c47133f gives 243.4 / 251.0 / 257.5 / 265.1 uA in band 0 at tt (the
  datasheet's Pump current section).

Least bandwidth at ss, 1.14 V, -40 C
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- The model notes gave 2.14 MHz there as pending, from the run before the pump's base current per
  band. The model bench gives 2.92 MHz on d5c69b8.

Lock at every corner
~~~~~~~~~~~~~~~~~~~~

- The clean-clone run of 891027a, on the filter with rhigh, gave settling errors of 0.84 / 2.09 /
  1.39 ppm, corrections of 60.6 / 49.3 / 74.8 fC and model agreement of 6.7 / 7.7 / 7.0 % at tt /
  slow / fast, with 32 VCO cycles in all 20 cycles.

Loop rows and design targets
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- On the filter with rhigh (``model`` on d5c69b8, the ``make model-record`` recipe) the loop spanned
  3.43 to 6.25 / 3.42 to 6.03 / 3.09 to 6.04 MHz with at least 62.4 / 63.3 / 62.0 degrees at tt /
  slow / fast, 2.92 to 5.32 MHz at ss, 1.14 V, -40 C and 3.02 to 6.50 MHz at ff, 1.14 V, 125 C
  (61.7 degrees), and 3.72 to 6.30 and 2.87 to 5.80 MHz at the passive crossings. The model bench
  judged these rows then.

Reference spur, static phase error and jitter
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- With fb from a kit buffer and the largest Kvco of any band at the lock point (``model`` on
  d5c69b8) the spur was -68.5 / -57.3 / -68.6 dBc at tt / slow / fast and -49.6 dBc at worst over
  the crossings (ss devices, bcs passives), and the pump balanced with fb 41.8 / 70.3 / 25.3 ps
  late. With fb from the last TSPC stage and the lock band's Kvco the clean-clone run of 467bc85
  gives -69.6 / -59.5 / -69.9 dBc and 0.35 / 12.05 / -1.48 ps, and ``make crossings`` on a4c1c7b
  -52.4 dBc at worst. The Kvco alone moved the spur by -0.5 to -1.6 dB (``model`` on 73b9a7d, the
  old circuits), and the TSPC stage the worse tone by under 0.1 dB.
- The jitter was 0.265 / 0.388 / 0.243 ps at tt / slow / fast (``model`` on d5c69b8), and is 0.266
  / 0.394 / 0.236 ps in the run of 467bc85.

I/Q spacing and duty under mismatch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- The CI run of 6a91a8e gave a spacing of 2.23 ps at worst (fast sample 20) and duties of 49.68 to
  50.58 %, with the stretch missed in slow sample 1 (50.58 %). div_iq has not changed since, yet
  every sample's figures moved in the clean-clone run of 467bc85 (2.67 ps at worst, slow sample 4,
  and 49.60 to 50.44 %, the stretch met in all 60 samples). The bias block gained the pump's
  reference and every deck that holds it sets rshunt, either of which can change the draws of a
  fixed seed; which one moved the samples was not run apart.
- ``iq_spacing_drawn`` measured 0.96 ps at worst at 7.53 and 7.83 GHz (fast). At the ends of both
  rates' windows it is 0.98 ps (fast, 7.354 GHz).

Logic and flow
~~~~~~~~~~~~~~

- The logic bench had 210 cases and failed 206 under the fb-toggle fault (``logic`` on 77edd8f).
  It has 212 with the two soft-reset cases, and failed 208 under the fault on the parameters recorded
  on d5c69b8 and 207 on those recorded on 7ab35c0.
- The routed logic had 1456 cells and 22136 um², with 0.500 / 1.704 ns of setup slack and 0.319 /
  0.096 ns of hold slack at slow / fast (``flow`` on 104a156, the latch-and-AND clock gate).

Whole run's preset
~~~~~~~~~~~~~~~~~~

- ``make whole-preset`` on 2656b2b settled vctrl from 0.556 to 0.541 V (6.5 ppm, 5002 CPU s), and on
  d5c69b8 from 0.5411 to 0.5392 V (1.50 ppm, 4028 CPU s). On 3d23398 it moved from 0.53915 to
  0.53917 V (0.217 ppm, 2204 CPU s).

CPU and wall time of CI
~~~~~~~~~~~~~~~~~~~~~~~

- Clean-clone runs of ``.ci/run`` on the 8-core development machine: d05de0e 103 minutes (about 440
  CPU minutes), 6a91a8e 62 minutes (269), 91f188f 71 minutes (350 with the faults), 891027a 86
  minutes (412, of which 62 in the faults, 22 minutes of wall time after the rows), and 467bc85 34
  minutes (155, of which 11.5 in the faults, 4.4 minutes after the rows), and 34c931b 37.6 minutes
  (168, of which 12.3 in the faults). The runs' CPU figures
  differ with the machine's speed as well as with the benches (CPU and CI time in the README).

Failures of the register writes and the monitor clock gate
----------------------------------------------------------

- A CTRL write of the soft-reset bit alone (0x4) stopped the PLL. The write also loaded start and
  mode from bits 0 and 1, so it cleared start, and a clear start wins over the soft reset in the
  sequencer (STATUS 0x02, then 0x00 with ``en`` low). A write with the soft-reset bit set now leaves
  start and mode as they are. The logic bench's two cases of a soft reset alone while locked, in
  manual and automatic mode, fail on the registers of e79df66 (``logic`` on those two cases, a
  scratch copy of the tree) and pass on 704a114.
- The monitor clock gate was a latch and an AND written in RTL (``mon_clk = clk && monitor_gate``).
  It was glitch-free only while synthesis and the clock tree kept the two cells together and added
  nothing between them. It is now the kit's integrated clock gate ``sg13g2_lgcp_1`` in a wrapper.
- The wrapper's first instance was named ``cell``, a keyword of Verilog's configurations, and Icarus
  stopped with a syntax error (``reset``, before 63ee57a). The instance is now
  ``integrated_gate``.

Failures of the gain and model benches' split
---------------------------------------------

These came while the range, overlap and loop rows moved from the model bench to the gain bench, and
the model bench was cut to the tuning that jitter, spur and cold start need.

- Divider delay from a shorter chain run. The gain bench's first run read the chain for 16 ns and
  gave 784.4 ps at tt, where the model bench's 22 ns run gives 723.8 ps on the same circuits, and
  the least phase margin fell from 62.4 to 62.2 degrees (``gain`` and ``model`` on 4de3ddc). The
  stage delays were medians over rising and falling output edges together, and in the two TSPC
  stages the falling edge comes 60 to 65 ps later than the rising one. The 22 ns run holds an even
  count of edges there (20 and 10), so its median falls between the two, and the 16 ns run an odd
  count (15 and 7), so its median is the falling delay. Fix: each stage's delay is the mean of the
  medians to its rising and to its falling edges, which gives 725.4 ps from 16 ns and 724.7 ps from
  22 ns at tt (the same two runs, read again).
- Cold start with one band read whole. The first cut of the model bench read every band at the
  clamp's mid-rail and the whole curve of the band nearest 7.68 GHz there, band 4 at 7.732 GHz,
  while band 3 read 7.626 GHz, 2 MHz further off (``model`` at tt on 4de3ddc). The search's count
  kept band 3, a band with one frequency and no Kvco in that table, and the cold start did not lock.
  Fix: the bench reads whole the two bands either side of 7.68 GHz at the clamp, between which the
  search decides, and fails when a cold start locks in any other.
- The spur deck's fb from a kit buffer (Failures of the loop bench's start and model). Fix: fb comes
  from the last TSPC stage as in the loop bench's balance deck, and the static phase error is read
  as fb's lag at the PFD. It is 0.4 / 12.2 / -2.9 ps at tt / slow / fast against 41.8 / 70.3 /
  25.3 ps before, and the spur's worse tone moved by under 0.1 dB from this change (``model`` on
  2c207c6 and 73b9a7d, Loop model, Gain and model benches).

Failures of the filter on rppd
------------------------------

These came while the filter's rhigh share was replaced by an rsil share in the pump's own V/R
reference. The studies ran the model bench's loop sweep on the parameters recorded from d5c69b8,
with the pump's currents scaled by the two references' ratio and R by its own, and were not built.

- A share of 0.165, which gives the pump the temperature slope that rhigh gave R, left only 0.8 %
  to the greatest bandwidth target (6.69 MHz at ff, 1.14 V, 125 C) and 1.3 % to the least (2.79
  MHz with ff devices and wcs passives). Cause: rhigh's sheet spread had moved R against the
  temperature's share at the passive corners, and rsil's spread (+/-14 %) follows rppd's (+/-10 %)
  closely, so the hot corners with bcs passives keep more gain and the cold ones with wcs passives
  less. Fix: a share of 0.24, which the study put 2.4 % inside both bandwidth targets over the
  corners, the crossings and both rsil splits, with R unchanged at 8.36 kOhm.
- The pump deck of the model bench stopped at ss, 1.14 V, -40 C on a singular matrix at the
  internal node of the reference's rppd next to the rsil (the first point of one current sweep).
  The node between the two is reached only through resistors, as in the earlier rppd failure, and
  swapping the two or turning them round only moved the warning to another corner or node. Fix:
  every deck with the bias block sets ``rshunt=1e12``, as the loop decks do.
- ``scripts/crossings.py`` read every model run as failed once the second rate's rows were copied
  into the limits: signoff exits 1 while a pending row is unmeasured. A run whose only unmeasured
  rows stand in ``signoff/pending`` is now read as finished, and its figures are judged as before.

Failures of the second rate's logic
-----------------------------------

These came while the RATE and CODES registers and the relock from stored codes were added. The
cocotb cases ran on stand-in parameters (the recorded files with each band scaled by 7.50/7.68 and
the pump copied), because the recorded files do not hold the second rate's keys yet.

- The status-time testbench read ``search_failed`` after three windows where it had locked. Cause:
  the edit that added RATE and CODES left the register block without its flops, so ``rate`` and the
  search target were unknown (X) and every comparison with the count failed. Fix: the flops went in,
  and the seven scenarios of the first rate gave their earlier edge counts again.
- The first relock case failed its own check that ``locked`` falls after the hold write. Cause: the
  case looked one cycle after the write, and ``locked`` falls two cycles after it (the RATE flop,
  then the sequencer's state, then the ``locked`` flop). Fix: the case looks three cycles after it.
- The detection case at rate 0 read 63.99999 reference cycles against 64. Cause: the harness's clk
  period is rounded to the femtosecond. Fix: a tolerance of 0.001 cycle.
- The power-up restore case expected the lock 347 cycles after reset release and saw 351.5. Cause:
  the reset synchroniser, the first IDLE cycle, the ``locked`` flop and the half cycle at which the
  harness releases reset were left out. Fix: the case allows six cycles over the sum of the states.
- The logic bench on the recorded files stopped after 1.6 ms of simulated time with no case
  reported. Cause: the plant's fb task raised on the missing ``bands_rate2`` when the RTL switched
  ``rate``, and cocotb ends the whole test on an error in a background task. Fix: the fb task keeps
  the error and stops fb, and the case that ran fails with it, so the other cases still report.
- The flow on the 260 um die placed the registers at a density of 0.69 where 0.5 was asked
  (GPL-0302), with 61 % of the core in cells. It still routed clean with 0.361 ns of setup slack.
  Fix: a 300 um die puts the cells at 43 % of the core again (``flow`` on b7ce460, 0.317 ns).
Failures of the rate capacitor, the raised tail and the pump's rate step
------------------------------------------------------------------------

These came while the VCO got its rate capacitor and a larger tail, and the pump a rate step. The
studies ran the ``vco_tuning`` deck in scratch copies of the tree, every band at mid-rail alone
(``hold``) or whole, at rate 0 and 1, against the VCO of a0e1ea4.

- One switched capacitor of 7.2 um behind a 44.5 um switch moved band 0 by 2.31 % and band 7 by
  2.75 % at tt (33 MHz under the rates' ratio in band 7). Cause: a fixed capacitance is a larger
  share of the tank in the upper bands, where more bank bits are open. Fix: a base part for band
  7, and beside each bank capacitor a part switched in series with that bit's own switch.
- The bit parts needed 1.5 to 2.8 times the area that their share of the bank gives (bit 0 most),
  and with them the first rate's bands sat 26 to 51 MHz low at tt. Cause: the small switches' own
  capacitance sits in series with the parts, and the open switches leave a residual capacitance
  (the base switch's plates and the bit parts' inner nodes) that also narrows the bank's step by
  about 2 %. Fix: the bit parts sized from two measured points each, the bank capacitors 2.3 to
  2.6 % larger in area, and the fixed capacitor cut from 11.58 to 11.33 um.
- The shift moves with the corner. With every band at the ratio at tt (band 0 2.33 % at mid-rail),
  band 0 at 0.35 V shifted 2.24 % at ss with bcs passives and band 7 at 0.80 V 2.48 % at ff with
  wcs passives, which left the second rate 11 and 17 MHz of coverage margin there. Cause: the parts
  are cap_cmim and the open switches' residual is junction capacitance, so neither moves as the
  whole tank does (band 0 at mid-rail shifts 2.75 % at slow and 2.18 % at fast on the final
  circuit). Fix: band 0's shift is set 4.5 % above the ratio and band 7's 6 % under it at tt (2.44 %
  and 2.20 %), so each end of the coverage meets the ratio at the passive crossing that bounds it,
  and the first rate's bands are centred about 6.5 MHz lower at tt than on a0e1ea4. The second
  rate's margins are then 25.9 MHz (ss, bcs passives) and 22.5 MHz (ff, wcs passives) against the
  first rate's 26.2 and 20.7 MHz (``gain`` through ``scripts/crossings.py`` on 11d8a1f's circuit).
- The raised tail (80 to 100 units) alone moved band 0 at 0.35 V up 10.5 MHz at slow and cut the
  least overlap at slow from 121.1 % to 108.5 % (104.4 % with the rate parts). Cause: the larger
  swing averages the varactors' C-V curve, so each band's span shrinks, most at its low end.
- The same tail cut the bands' reach at ss, 1.14 V, -40 C from 75.8 % to 67.9 % of a step (reach
  up 0.68 to 0.73, reach down 0.79 to 0.88), under the 75 % that the crossings judge, and the least
  bandwidth there from 2.86 to 2.78 MHz. Cause: the swing at -40 C is 1.13 V in band 0 against 0.67
  V at slow, and the top varactor section, which carries the reach up there, averages out most.
  Not fixed: a tail that rises with temperature, or the varactor bias moved up so that reach up and
  down are equal, would restore it.
- ``signoff sim signoff/sorqclk.toml gain --corner tt`` ran the gain bench for every row that uses
  it, each row's own temperature and supply kept under the given corner, so three runs of each
  corner started at once. Fix: runs that must be one run give ``-j 1`` and the crossing's own
  ``--at`` values, or go through ``scripts/crossings.py``.

Failures of the second rate's benches
-------------------------------------

These came while the relock bench and the second rate's reads of the loop, model and iq benches
were built, on the VCO's first estimate of its rate capacitor.

- The relock run's model started from vctrl 0.277 V where the run had started at the clamp's
  0.600 V (``relock`` at tt on 322e105). fb led the reference by 1.7 ns, so the pump's first down
  pulse ended at the first reference edge, where the start state was read, and the model, which
  places each cycle's pulse after its reference edge, took that pulse a second time. Fix: the
  start state is read where the first pulse begins, at fb's edge where fb leads (``pulse_start``).
  The settling runs start with fb late and read the same state as before.
- The relock's model then lagged the transistors' pull-in by up to 56 % of the start error
  (0.92 ppm against 1.16 ppm over the window, ``relock`` at tt on 4170919). Its tuning curve, the
  loop bench's, ended 0.15 V either side of the fit's centre, where the model stops vctrl, while
  the first pulses swing vctrl to about 0.28 V and the phase model keeps its parabola there. Fix:
  the relock's model takes the parabola out to 0.2 V from either rail, which brought the largest
  per-cycle difference to about 8.5 % of the start error (recomputed on the same run's record).
- The model bench stopped at fast on the first estimate of the rate capacitor: the spur's balance
  search ended 6 steps at 14.14 ps with -1.02 uV a period left against 0.5 uV (``model`` at fast on
  306ff36 and on 7f671f5 alike, so not caused by the second rate's reads), and the cold
  starts and relock, which ran after it, printed nothing. Fix: the sequencer runs come before the
  spur search, since they need the parameter file alone. On the sized circuit (1491823) the search
  balances in three runs at fast.
- The settling run at the second rate reads 3.65 ppm at tt and 2.56 ppm at slow on 1491823, over the
  2.5 ppm (a quarter of lock_settling's limit) that its length is sized for, and under the limit.
  At tt the phase error steps by about 0.4 ps from cycle to cycle in the window, and at slow the run
  ends before its tail has settled. Not mended: no row uses this run.

Failures of the bands' reach at ss, 1.14 V, -40 C
-------------------------------------------------

The raised tail had left the bands' reach at ss, 1.14 V, -40 C at 67.9 % of a step (rate 0). The
studies ran ``vco_tuning`` at that crossing in scratch copies of the tree on the VCO of 0875787,
with ``.param rate=1`` in a scratch copy of the deck for the second rate. Reach up is the short side
in every band, and bands 5 to 7 are the worst.

- The mid tap of the varactor bias raised from 0.85 to 0.90 and 0.94 of vdd (ladder of 10, 24 and
  66 um, then 6, 28 and 66 um) gave 68.8 % and 69.5 %. Cause: a higher tap adds capacitance on both
  sides of mid-rail, so reach up and down both grow by about 0.01 of a step, and the sum of the two
  is under 1.53 of a step in bands 5 to 7 with the cold swing of 1.13 V, so no tap setting puts
  both over 0.75. It also lowered the top of band 7 by 6 and 11 MHz, which the coverage margin at ff
  with wcs passives (21 MHz) cannot spare. Not kept.
- A tail current that falls in the cold was built by degenerating the tail with rppd while the
  diode stays plain, so that the mirror's ratio falls as gm/ID rises. With 16 Ohm and 180 units the
  reach came to 74.2 % (band 0 swinging 1.04 V), with 200 units 73.0 %. With 23 Ohm and 230 units it
  was 77.2 % at rate 0 but 74.8 % at rate 1 (band 6 up), since the second rate's reach is about 2.4
  points lower. 30 Ohm (w 40 um, l 4 um) and 300 units give 76.5 % at rate 1. Band 0
  at slow then swings 0.659 V at rate 0 and 0.568 V at rate 1 (``gain`` at slow, 125 C, 1.14 V),
  against 0.678 and 0.588 V with 23 Ohm. The degenerated tail holds its current against the tail
  node's swing better than the DC mirror suggests, so the hot swing lost far less than the
  mirror's 8 % lower current at 125 C.
- With the 30 Ohm tail (a study on 340c295, outside the design), ``gain`` (schematic) met range, overlap and the loop's design
  targets at both rates at slow, tt, fast, ss with 1.14 V and -40 C, and ff with 1.14 V and 125 C, and
  through ``scripts/crossings.py`` at ss with bcs passives and ff with wcs passives. The coverage
  margins at those two crossings grew to 46 MHz (range_low 7.484 GHz, 7.313 GHz at rate 2) and 48
  MHz (range_high 7.878 GHz, 7.693 GHz at rate 2). The least bandwidth at ff with wcs passives fell
  from 2.79 to 2.76 MHz (2.755 MHz at rate 2, band 0 at 0.35 V), which leaves 0.2 % to its 2.75 MHz
  target. At ss, 1.14 V, -40 C the least bandwidth rose from 2.78 to 3.00 MHz.
- Not taken into the design yet. The study's least bandwidth at ff with wcs passives sits at the
  edge of its target, and taking the tail means making the whole loop's preset and the recorded
  model parameters again. The VCO keeps the 100-unit tail without degeneration, and the reach at
  ss, 1.14 V, -40 C stays open in ``signoff/pending`` (``vco_reach_ss_cold``).

- The model bench stopped at ff, 1.14 V, 125 C on the VCO with the rate capacitor and raised tail
  (``make model-record``'s run): the ISF's kicks left a gap of 1.06 rad in the cycle after both of
  their runs. The second run spaced them from the period read over 2 to 3 ns, before the first kick,
  and the tank still drifted by about 0.06 % over the 25 ns of kicks. Fix: a later run takes the
  period read over the kicks' own span, and a third run is allowed. The same crossing then gave
  0.304 ps (``signoff sim signoff/sorqclk.toml model`` at fast, 125 C, 1.14 V).

- The loop bench's pre-run at fast stopped 30 ps into its run on a time step too small at vctrl
  (clean-clone ``.ci/run`` of f901c4f), after the second rate's re-centring moved the fast corner's
  lock from band 2 at 0.69 V to band 3 at 0.57 V. The deck of the run before, held at 0.57 V in band
  3, stopped the same way, so the operating point and not the new devices caused it. Cause: the
  whole-loop deck's first step, a tenth of its 1 ps print step, was too long for the start from the
  preset's ``.ic``. Fix: a 0.05 ps print step, so the first step is 5 fs. The pre-run then ran at
  0.565, 0.570 and 0.580 V in bands 2 and 3 at that corner. The step options that set the tank's
  frequency (tmax, xmu, trtol) are unchanged.
  The whole run on the same preset then read 1.01 ppm where the run before the change read 1.65 ppm,
  and the ten-cycle runs' net charges moved by under 1 fC, so the first step moves the figures by
  these amounts only.

Failures of div_iq's substrate ties
-----------------------------------

These came with the ties that keep every part of div_iq's N+ Activ within 20 um of a substrate tie
(31444b1). Figures name their run.

- The whole loop read 5.60 ppm at tt from the preset made before the ties (clean-clone ``.ci/run``
  of 31444b1). The ties add about 1 fF to each clock net, which loads the tank through the coupling
  capacitors, and vctrl moved from the preset's 0.54307 V to 0.54643 V within the run. Fix: the
  preset was made again on 31444b1 (0.54626 V, 0.665 ppm over its last 64 cycles), and the run then
  reads 2.43 ppm (clean-clone ``.ci/run`` of be55cc8).
- In the same run signoff failed lock_relock, because the relock settled to 0.0018 ppm and signoff
  took a figure that small for one printed without its unit's prefix. Fix: the relock bench lists
  ``frequency_error_ppm`` in ``as_printed``.
- The duty after trim reached 50.54 % on Q at slow sample 2, over the stretch goal's 50.5 %, in 3 of
  the 60 samples (``iq`` in the same run). The ties changed the order of the extraction's devices,
  which re-draws every sample's mismatch, so the samples are new draws. The circuit before the
  ties with its extraction's device lines in reverse order gave 49.75 to 50.50 % at slow with one
  sample outside, where the order as extracted gave 49.67 to 50.42 % (``signoff sim`` of ``iq`` at
  slow). Q trims to a mean of 50.14 to 50.20 % over the corners against 50.00 to 50.05 % on I, so
  the worst of 20 samples at slow sits near 50.5 % in any draw. Not mended: the stretch stays open
  in ``signoff/pending`` (``duty_stretch``).
