Logic
=====

The logic starts the PLL, finds its band, declares and watches lock, trims the duty of the I/Q
buffers and holds the registers. It is synthesisable SystemVerilog in ``rtl/`` with the top
``sorqclk_logic``. It runs on ``clk``, the chip's 120 MHz clock from the same crystal as the
reference, so one ``clk`` cycle is two reference cycles. ``rst_n`` is asserted asynchronously and
released on a ``clk`` edge through two flops.

.. list-table::
   :header-rows: 1

   * - File
     - Contents
   * - ``sorqclk_logic.sv``
     - top: reset release, synchronisers, fb activity flag
   * - ``sorqclk_clock_gate.sv``
     - monitor clock gate, the kit's integrated clock gate ``sg13g2_lgcp_1``
   * - ``sorqclk_registers.sv``
     - APB3 slave and register map
   * - ``sorqclk_sequencer.sv``
     - start-up, band search, lock detection and monitoring, duty trim
   * - ``sorqclk_fb_counter.sv``
     - fb-domain window counters on the rising and the falling edge, activity toggle
   * - ``sorqclk_sync.sv``
     - two-flop synchroniser

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - clk, rst_n
     - in
     - 120 MHz clock, active-low reset
   * - psel, penable, pwrite, paddr[7:0], pwdata[31:0]
     - in
     - APB3 request
   * - prdata[31:0], pready, pslverr
     - out
     - APB3 response; pready is always high
   * - fb
     - in
     - divided VCO clock, 240 MHz in lock
   * - wide
     - in
     - lock detector flag, latched until ``clear``
   * - vctrl_high, vctrl_low
     - in
     - vctrl monitor comparators, clocked by ``mon_clk``
   * - duty_i, duty_q
     - in
     - duty detector comparators, clocked by ``det_clk``
   * - en
     - out
     - bias enable
   * - band[2:0], icp[1:0]
     - out
     - VCO band and pump current code
   * - rate
     - out
     - RATE.rate: switches the VCO's rate capacitor and the pump's rate step
   * - hold
     - out
     - gates the pump and clamps vctrl to mid-rail
   * - clear
     - out
     - clears the lock detector
   * - mon_clk
     - out
     - gated copy of ``clk`` for the vctrl monitor, running from lock wait on
   * - det_clk, det_swap
     - out
     - duty detector clock pulse and input swap
   * - trim_i[4:0], trim_q[4:0]
     - out
     - duty-trim codes of the I and Q buffers
   * - locked
     - out
     - the loop is locked, and in automatic mode its duty is trimmed

Every output to the analog core comes from a flop, except ``mon_clk``, which is ``clk`` through the
kit's integrated clock gate. All inputs from the analog core pass two flops before the sequencer sees
them.

Registers
---------

Addresses are byte addresses of 32-bit words. An access to any other address, including an
unaligned one, completes with ``pslverr`` high, reads zero and writes nothing. Unused bits read zero.

.. list-table::
   :header-rows: 1

   * - Address
     - Register
     - Bits
     - Access
     - Reset
     - Description
   * - 0x00
     - CTRL
     - 0 start, 1 mode, 2 soft_reset
     - rw, rw, w (reads 0)
     - 1, 0, 0
     - start runs the sequence and 0 stops it with the core disabled; mode 1 is manual band and
       trim; writing 1 to soft_reset restarts the sequence, and bits 0 and 1 of that write are
       ignored
   * - 0x04
     - PUMP
     - 1:0 icp
     - rw
     - 1
     - pump code; 243.4 / 251.1 / 257.6 / 265.2 uA in band 0 at tt, and the band sets a base under it (datasheet, Pump current)
   * - 0x08
     - BAND
     - 2:0 band
     - rw in manual mode
     - 4
     - VCO band; in automatic mode it shows the search and the result
   * - 0x0C
     - TRIM_I
     - 4:0 trim
     - rw in manual mode
     - 16
     - I buffer trim; 16 adds no offset
   * - 0x10
     - TRIM_Q
     - 4:0 trim
     - rw in manual mode
     - 16
     - Q buffer trim
   * - 0x14
     - STATUS
     - 2:0 state, 3 locked, 4 search_failed, 5 lock_failed, 6 trim_failed, 7 fb_dead
     - r
     - 0
     - see below
   * - 0x18
     - COUNT
     - 9:0 count
     - r
     - 0
     - rising and falling fb edges in the last count window (search, or the window at lock), 512 at
       7.68 GHz and 500 at 7.50 GHz
   * - 0x1C
     - RATE
     - 0 rate, 1 hold
     - rw
     - 0, 0
     - rate 0 is 15.36 Gb/s (240 MHz reference, target 512), rate 1 is 15.0 Gb/s (234.375 MHz,
       target 500); hold stops the loop for a rate change (see Rate change and stored codes)
   * - 0x20, 0x24
     - CODES0, CODES1
     - 0 valid, 3:1 band, 8:4 trim_i, 13:9 trim_q
     - rw
     - 0
     - stored codes of rate 0 and rate 1, written by the sequencer at lock and by the chip; a soft
       reset clears both

Because ``start`` resets to 1, the sequence runs from reset release without a bus access. In
automatic mode the sequencer owns BAND, TRIM_I and TRIM_Q, and bus writes to them are ignored, so
a locked loop cannot be disturbed by software. Switching to manual mode keeps the codes found, so
they can be read, changed and locked on again. PUMP is never changed by the sequencer.

The error flags stay set until the next start, soft reset, change of mode or RATE write that
holds or relocks the loop. ``fb_dead`` reads the
live activity flag, and also stays set after the sequencer has stopped on a lost fb.

A register takes a write at the ``clk`` edge of the APB access phase. The side effects of each write
are below. No write changes PUMP, BAND, TRIM_I or TRIM_Q except a write to that register.

.. list-table::
   :header-rows: 1

   * - Write
     - Effect
   * - CTRL with soft_reset 1, start 1
     - start and mode keep their values, whatever bits 0 and 1 carry. The sequencer returns to BIAS
       from any state one cycle after the access and clears search_failed, lock_failed, trim_failed
       and the lost-fb flag (``fb_dead`` still shows the live activity flag). ``en`` stays high, and
       ``hold``, ``clear``, ``locked`` and the monitor gate's enable follow the state one cycle
       later, so the loop is clamped to mid-rail again. Automatic mode then searches and trims as after reset release,
       and manual mode locks on the register band and trims.
   * - CTRL with soft_reset 1, start 0
     - nothing; the sequencer stays in IDLE with ``en`` low
   * - CTRL with soft_reset 0, start 0
     - IDLE from any state one cycle after the access, ``en`` low one cycle after that
   * - CTRL with soft_reset 0, start from 0 to 1
     - BIAS, then the whole sequence of the mode written, with the error flags cleared
   * - CTRL with soft_reset 0, start 1, mode changed
     - manual mode goes to LOCK_WAIT on the register codes, automatic mode to BIAS and a new
       search and trim (see Manual mode and mode changes)
   * - CTRL with soft_reset 0, start and mode unchanged
     - nothing
   * - PUMP
     - ``icp`` follows one cycle later, in every state and mode. The sequence is not restarted, so a
       change in lock steps the loop's gain without a relock, and the lock detector and the monitor
       judge the loop as before.
   * - BAND, TRIM_I, TRIM_Q in manual mode
     - the output follows one cycle later and the sequence is not restarted. A band step in lock
       reaches the sequencer only through the lock detector and the monitor, as any loss of lock.
   * - BAND, TRIM_I, TRIM_Q in automatic mode, STATUS, COUNT
     - ignored, without ``pslverr``
   * - RATE
     - ``rate`` follows one cycle later in every state. The sequencer acts as in Rate change and
       stored codes, and a write that leaves rate and hold as they are does nothing.
   * - CODES0, CODES1
     - the stored codes change, and the sequencer reads them at its next restore. A soft reset
       clears them, and RATE keeps its value through it.
   * - any other address
     - ignored, with ``pslverr``

After a soft reset alone in lock, the loop was locked again 2.608 us after the write in manual mode
and 6.008 us after it in automatic mode, which searches and trims again (``logic`` on 704a114,
model parameters recorded at tt, RTL).

.. list-table::
   :header-rows: 1

   * - state
     - Name
     - en
     - hold
     - clear
     - mon_clk
     - locked
   * - 0
     - IDLE
     - 0
     - 1
     - 1
     - off
     - 0
   * - 1
     - BIAS
     - 1
     - 1
     - 1
     - off
     - 0
   * - 2
     - SEARCH
     - 1
     - 1
     - 1
     - off
     - 0
   * - 3
     - LOCK_WAIT
     - 1
     - 0
     - 1
     - on
     - 0
   * - 4
     - DETECT
     - 1
     - 0
     - 0
     - on
     - 0
   * - 5
     - TRIM
     - 1
     - 0
     - 1
     - on
     - 0
   * - 6
     - LOCKED
     - 1
     - 0
     - 0
     - on
     - 1
   * - 7
     - FAILED
     - 1
     - 1
     - 0
     - off
     - 0

BIAS also serves as the clamp of a relock from stored codes and as the hold of a rate change, both
with ``en`` high, so STATUS shows state 1 in them.

Start-up sequence
-----------------

Every state leaves after a fixed number of ``clk`` cycles or on an event, so no state can wait
forever. In automatic mode the sequence is BIAS, SEARCH, TRIM, LOCK_WAIT, DETECT and LOCKED. The
duty trim runs with hold released and the lock detector cleared, as the first 100 cycles of the
loop's first lock wait, and ``locked`` rises only when DETECT has passed. No trim code can then
change while ``locked`` is high.

.. list-table::
   :header-rows: 1

   * - Step
     - clk cycles
     - Time
     - What happens
   * - reset release
     - 3
     - 25 ns
     - reset synchroniser and IDLE
   * - BIAS
     - 153
     - 1.275 us
     - en high, vctrl clamped to mid-rail
   * - SEARCH
     - 3 or 4 windows of 136
     - 3.40 or 4.53 us
     - band search, vctrl clamped
   * - TRIM
     - 10 decisions of 10
     - 833 ns
     - hold released, lock detector cleared, duty trim
   * - LOCK_WAIT
     - 20
     - 167 ns
     - rest of the first lock wait
   * - DETECT
     - 34
     - 283 ns
     - 64 reference cycles without a wide pulse and with vctrl inside the window

From reset release to ``locked`` this is 718 cycles (5.98 us) with three search windows and 854
cycles (7.12 us) with four, against the 8 us of the specification's cold-start row. The datasheet's
start-up section budgets the retries.

Bias wait
~~~~~~~~~

The bias wait must cover the slowest of four enable-to-valid times at every corner and crossing: fb
(plus 10 cycles, after which the fb activity flag has cleared), the pump current, the VCO tail's
gate and the hold clamp, which pulls vctrl and Cz to mid-rail through the switch across the filter
resistor. The schematic gives these times (block benches ``hold_release`` and ``model_clamp``, and
the model bench for fb; each is the time to come within 1 % of its final value):

.. list-table::
   :header-rows: 1

   * - Condition
     - pump
     - tail
     - clamp
     - en to fb
   * - tt
     - 478 ns
     - 820 ns
     - 568 ns
     - 88 ns
   * - slow
     - 619 ns
     - 1006 ns
     - 766 ns
     - 94 ns
   * - fast
     - 327 ns
     - 652 ns
     - 412 ns
     - 75 ns
   * - ss, 1.14 V, -40 C
     - 816 ns
     - 946 ns
     - 1051 ns
     - 182 ns
   * - ff, 1.14 V, 125 C
     - 351 ns
     - 700 ns
     - 434 ns
     - 48 ns
   * - ss, 1.14 V, 125 C, bcs passives
     - 463 ns
     - 703 ns
     - 539 ns
     - 73 ns
   * - ff, 1.26 V, -40 C, wcs passives
     - 449 ns
     - 938 ns
     - 596 ns
     - 101 ns

The slowest is the clamp at ss and -40 C (1051 ns). We wait 1.2 times that, 152 cycles of ``en``
(1.267 us), which is 153 cycles of BIAS because ``en`` rises one cycle after the state. Each time is
a 1 % settling time of a first-order response (the clamp on Cz, the tail's RC filter, the pump's
gate filters behind their bypass), so at 1.2 times it the error is about 0.4 %, 2.3 mV on vctrl or
under 0.05 of a count. The factor covers what the schematic leaves out (layout wiring on the slow
nodes, which the wire-load estimates only approximate). The pump is not used until hold is
released three windows later, but the wait covers it all the same. If fb is still dead at the end
of BIAS, the sequencer stops in FAILED with ``fb_dead``.

Band search
-----------

The band search holds vctrl at mid-rail and counts fb edges in windows of 128 ``clk`` cycles after a
4-cycle settle. Two counters run in the fb domain, one on the rising and one on the falling edge,
and the search reads their sum, which is 512 at 7.68 GHz. One count is half an fb period, 0.195 %
or about 15 MHz. A window is built as follows:

- the band register takes the trial code in the first cycle, and both counters are cleared from
  ``clk`` (an asynchronous clear) for the next three;
- ``count_enable`` rises and falls in ``clk`` and reaches each counter through two flops on that
  counter's own edge, so both ends of each counter's window move by the same synchroniser delay;
- the sum is read in ``clk`` 4 cycles after ``count_enable`` falls, when both counters have stopped.
  Each counter stops within two fb periods (8.3 ns) of the enable's fall, well before the read, so a
  window keeps its 136 cycles and the start-up timing is unchanged.

Each counter sees the same window from its own edge, so the rising counter counts the rising edges
in it and the falling counter the falling edges, and the sum counts every edge. A falling counter
behind the rising edge's synchroniser would count exactly as many edges as the rising one and add
nothing. Each counter has 9 bits and stops at 511, so the 10-bit sum cannot wrap. The falling side
has its own reset release through two falling-edge flops.

With the rising edges alone, a band was read to within one fb period. Bands 3 and 4 count 253.8 and
257.25 rising edges at tt (model parameters recorded from b6d1c10), so at some phases of the window
to fb the search read 254 and 258, a tie that kept band 3, and at others 254 and 257, which kept
band 4. The sum reads 507 or 508 against 514 or 515 and keeps band 4 at every phase. A probe of the
search alone on the recorded tt bands, at 16 phases of the windows over one fb period (the bench's
phase case on a scratch copy of the RTL of 77edd8f, not part of the bench), read sums of 508 against
514 or 515 and kept band 4 at each, where the rising edges alone read 254 against 257 or 258. In the
bench's case with bands counting 254.95 and 258.45, the sums read 509 or 510 against 516 or 517 over
eight phases, and band 3 was kept at each (``logic`` at tt on 77edd8f).

The settle is short because the bias wait has already let the clamp and the VCO tail settle, and
vctrl stays clamped through the search. It only has to cover the new band code, which reaches the
VCO 3 cycles (25 ns) before counting starts. The tank settles within a few nanoseconds (2Q/ω is
0.46 ns) and the divider chain's delay is under 1.3 ns, and even a whole band step of error (1.1 to
1.5 %) held for those 25 ns would move the count by under 0.1.

Three windows make a binary search for the highest band whose count is at most 512. They try codes
4, then 4 ± 2, then the odd neighbour, and keep each trial that counts 512 or less. The trials always
count both bands of the bracketing pair, except when the search ends at code 0, which is never a
trial, so a fourth window counts band 0. The band is then chosen as follows:

- if the kept band counts at most 512 and the band above counts at least 512, the one nearer 512 is
  kept, and the lower one when both are equally near;
- band 0 or band 7 alone is kept when it counts 510 to 514, within one fb period of 512 as before;
- otherwise no pair brackets 7.68 GHz, ``search_failed`` is set and the sequencer stops in FAILED
  with hold high, so the loop is left open.

Lock
----

The search ends in TRIM, which releases the hold and starts ``mon_clk``. The lock detector stays
cleared through TRIM and the LOCK_WAIT after it, 120 cycles (1 us) from the release, while the loop
settles and the duty is trimmed. DETECT then needs 64 reference cycles (34 ``clk`` cycles, with
the synchroniser) in which ``wide`` stays low and neither monitor comparator fires. A count alone
cannot show lock, because a loop railed 5 to 25 MHz from 7.68 GHz still counts within two of 512.

The first lock wait keeps the 120 cycles that LOCK_WAIT had before the trim moved into it. We ran
the model at each recorded corner and crossing from the hold voltage in the band nearest by count,
over the tank sweep of the logic bench and with the phase error at release set to every eighth of
a reference period. The last wide pulse or monitor flag came 200 reference cycles after release
(ss, 1.14 V, -40 C, a monitor flag), against the 240 of the first lock wait, and no cold start of
the logic bench needs a second detection.

A failed attempt goes back to LOCK_WAIT, which again keeps the lock detector cleared:

- after a wide pulse in DETECT with vctrl inside the window, for 60 cycles (500 ns) in the same
  band. The loop was close to lock, and 500 ns is three time constants of its slowest closed-loop
  pole (about 1.0 MHz);
- after vctrl outside the window, in DETECT or LOCKED, and after a wide pulse in LOCKED (a loss of
  lock), for 120 cycles (1 us), because the loop may have to cross the whole window.

When vctrl is outside the window, the band first steps one code toward it (up for ``vctrl_high``,
down for ``vctrl_low``), unless it is at a rail, the mode is manual, or the step would return to the
band just left since lock was last declared. The bands overlap, so when band n + 1 needs vctrl below
the window, band n reaches 7.68 GHz inside it, and a high flag in band n can only be the loop
overshooting on its way across the window. Such a flag is retried in the same band. Stepping back
instead made the bench's case with bands counting 253.1 and 257.4 ping-pong until ``lock_failed``:
band 4, too flat to reach the window, had taken vctrl to 0.23 V, and band 3, whose lock point is
0.791 V (9 mV under the high threshold at tt), overshot to 0.82 V and was still above the threshold
after 1 us.

After 8 failed attempts in a row ``lock_failed`` is set and the sequencer stops in FAILED. The count
of attempts is cleared when lock is declared.

In LOCKED the same conditions are watched. A ``wide`` pulse is a loss of lock and goes back to
LOCK_WAIT in the same band. vctrl outside the window steps the band toward it and relocks, which is
how a slow drift of the tank with temperature is followed. A relock never enters TRIM, so the trim
codes are kept through every relock until the next band search, which only start, a soft reset or a
change to automatic mode begin.

fb activity
-----------

An fb-domain toggle flips once every 8 fb edges, about every 4 ``clk`` cycles in lock. It is
synchronised into ``clk``, and ``fb_dead`` rises when it has not changed for 16 ``clk`` cycles. A
toggle on every fb edge would be a 120 MHz square wave sampled by the 120 MHz ``clk`` from the same
crystal and would read as dead in lock. After BIAS, ``fb_dead`` in any state stops the sequencer in
FAILED, within 24 cycles (200 ns) of the last fb edge.

Duty trim
---------

The trim runs once after each band search in automatic mode, in TRIM, on I and Q at once, each with
its own detector. A higher trim code lowers the duty. One decision takes 10 ``clk`` cycles:

#. the trial codes are written at cycle 0;
#. ``det_clk`` is high for cycle 6, which leaves the detector about 33 ns to settle after the codes
   change;
#. the comparator outputs are read at cycle 9, after the synchroniser.

The trim runs while the loop acquires, with the VCO in the band the search chose and within half a
band step of 7.68 GHz. The duty that the detectors read is set by the offsets of the divider and the
buffers and by the trim DAC, not by the loop. The loop moves vctrl by at most half the window here,
and the tank's swing changes by under 7 % over the whole tuning range of a band (0.897 to 0.956 V in
band 4 at tt), so a 2 % duty error moves by about 0.1 %, under one trim step (0.18 to 0.41 %).

A detector output of 1 means the duty is above its threshold, and with ``det_swap`` high the output
is inverted before use. Each search is a 5-bit binary search from code 0 that sets bits 4 down to
0 and keeps a bit while the duty is still above the threshold, so it ends at the highest code with
the duty above it. The searches run first with ``det_swap`` low, then high. The code kept is
(straight + swapped + 1) / 2, rounded down, so the comparator's offset, which moves the two
thresholds in opposite directions, cancels. ``trim_failed`` is set when any of the four searches
ends at code 0 or 31, and the codes are still applied.

Clock domains
-------------

Two clocks are used: ``clk`` and ``fb``. They are asynchronous, and these are the only crossings:

- ``count_clear`` (an asynchronous clear, released while the counters are stopped) and
  ``count_enable`` (through two flops on each fb edge) from ``clk`` into the fb counters, and the
  release of the fb domain's reset through two flops on each fb edge;
- the sum of the counters into ``clk``, read three ``clk`` cycles after the enable falls, when both
  have stopped;
- the fb activity toggle into its synchroniser in ``clk``;
- ``wide``, ``vctrl_high``, ``vctrl_low``, ``duty_i``, ``duty_q`` and ``rst_n`` into their
  synchronisers.

The flow's constraints (``flow/constraints.sdc``) bound every crossing by one period of the clock
that captures it and drop its hold check, and bound the asynchronous inputs to their first flop by
2 ns.

``mon_clk`` is a clock generated from ``clk`` by the monitor clock gate.

Monitor clock gate
------------------

``mon_clk`` clocks the vctrl monitor's comparators from TRIM to LOCKED. It comes from the kit's
integrated clock gate ``sg13g2_lgcp_1`` in the wrapper ``sorqclk_clock_gate``, whose latch takes
``monitor_enable`` while ``clk`` is low and whose AND passes ``clk`` while the latch holds 1. The
latch and the AND are one cell, so neither synthesis nor the clock tree can part them or add a path
between them, and the timer checks ``monitor_enable`` against the rise of ``clk`` at the cell as a
clock-gating check. A gate written as a latch and an AND in RTL was glitch-free only as long as the
tools kept the two together.

The cell has no reset. ``monitor_enable`` is cleared asynchronously with ``rst_n``, and the latch
takes it in the first low phase of ``clk``, so ``mon_clk`` is low from the first fall of ``clk``
after ``rst_n`` is asserted until TRIM. Before that fall the latch holds its power-up state, as
every flop does before reset, and can let through one high phase of ``clk``. A pulse in reset is
never seen, because the synchronisers of the monitor's flags are held in reset. ``rst_n`` must
therefore be asserted for at least one ``clk`` cycle with ``clk`` running, which the reset
synchroniser needs anyway.

Icarus simulates the kit's own model of the cell (``sg13g2_stdcell.v`` and ``sg13g2_udp.v`` under
``$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog``), which the benches add after the RTL. The
flow reads no model of it: the cell comes from the kit's Liberty as a black box, so synthesis keeps
the instance as written. The platform lists ``sg13g2_lgcp_1`` as don't-use, which stops the tools from
inserting or resizing to it, not from keeping an instance of it. Bench ``flow`` fails unless the
routed netlist holds exactly one ``sg13g2_lgcp_1``, the wrapper's.

Implementation
--------------

``flow/run.sh`` takes ``rtl/`` through the kit's stock OpenROAD flow (``flow/config.mk``, read with
slang) and then times the routed block at each Liberty corner on its own (``flow/timing.tcl``) with
the flow's extracted parasitics. The flow repairs at the slow (1.08 V, 125 C) and fast (1.32 V,
-40 C) Liberty corners together, with a 5 % derate early and late on cells and nets, 0.2 ns of
setup and 0.05 ns of hold uncertainty, and a hold margin of 0.1 ns. Bench ``flow`` prints the worst
slack of the two corners and the detailed router's violations, and fails on a flow error, a
missing figure, a warning of the timer or an unconstrained endpoint other than ``mon_clk``.

With the RATE and CODES registers (``flow`` on b7ce460, routed logic) the block has 2104 cells and
31266 um² of cell area on a 300 um die, 43 % of its core. The worst setup slack is 0.317 ns at slow
and 1.623 ns at fast, on the APB read from ``paddr`` to ``prdata`` through the wider read mux, and
the worst hold slack is 0.301 ns at slow and 0.098 ns at fast, from ``penable`` to ``pslverr``, with
no routing violation. The clock gate's own check keeps 7.215 ns of setup and 0.658 ns of hold at
slow, and 7.741 ns and 0.248 ns at fast. The same RTL on the 260 um die (258cc6d) placed at a density
of 0.69 and gave 0.361 ns and 0.100 ns. Before the second rate (b117574) the block had 1492 cells
and 22206 um², with 0.848 ns of setup slack at slow and 0.096 ns of hold slack at fast. The falling-edge flops are mapped
to the kit's rising-edge flop behind a clock inverter and timed on the inverted ``fb``.

The same flow on the RTL before the kit's gate and the soft-reset change (e79df66, outside signoff)
gave 1456 cells, 22136 um², 0.500 ns of setup slack at slow and 0.096 ns of hold slack at fast, as
on 104a156. The old gate's latch (``sg13g2_dllrq_1``) is gone and ``sg13g2_lgcp_1`` has come in. The
other 36 cells are abc's mapping, which moved the counts of most gate types with the changed CTRL
logic.

The constraints (``flow/constraints.sdc``) give ``clk`` 8.333 ns and ``fb`` 4.167 ns. The APB
inputs and the analog controls leave 2.8 ns outside the block on either side, counted from the
mean clock arrival at the block's registers, so the flow reads them again once the clock tree is
built (``flow/post_cts.tcl``). ``mon_clk`` is a generated clock on its port.

Manual mode and mode changes
----------------------------

In manual mode (CTRL.mode = 1) the band and trims come from the registers. The sequencer runs BIAS,
LOCK_WAIT and DETECT, declares lock and keeps monitoring it, but never steps the band or trims.

A change of mode while running restarts the sequence without disabling the core: manual mode goes to
LOCK_WAIT with the register band, and automatic mode returns to BIAS and searches again, so that the
clamp has brought vctrl back to mid-rail before the first count. A change during BIAS takes effect
at its end. A soft reset returns to BIAS and clears the status, keeping start, mode and every
register value, so it restarts the mode that is set.
Clearing ``start`` goes to IDLE with ``en`` low.

Rate change and stored codes
----------------------------

The second rate, 15.0 Gb/s, runs the loop from a 234.375 MHz reference with the same N of 32, so the
VCO runs at 7.50 GHz. RATE.rate drives the ``rate`` output, which switches the VCO's rate capacitor
and the pump's rate step, and sets the search target (512 or 500) and the length of DETECT (34
cycles at rate 0, 35 at rate 1, so that it spans 64 reference cycles at 234.375 MHz after the
synchroniser). ``clk`` stays at 120 MHz at both rates.

The reference must not move under a running loop, so a rate change takes two RATE writes:

.. list-table::
   :header-rows: 1

   * - Step
     - clk cycles
     - Time
     - What happens
   * - RATE with hold 1 and the new rate
     - 2
     - 17 ns
     - BIAS with ``en`` high: ``locked`` low, ``hold`` high (PFD idle, vctrl clamped to mid-rail),
       ``rate`` switched
   * - the chip switches its reference
     - any
     -
     - the sequencer stays in BIAS as long as hold is 1
   * - RATE with hold 0
     - 1
     - 8 ns
     - with valid codes for the new rate, band and trims loaded from its CODES
   * - BIAS (clamp)
     - 40
     - 333 ns
     - vctrl clamped to mid-rail in the stored band
   * - LOCK_WAIT
     - 120
     - 1.000 us
     - hold released, lock detector cleared, no trim
   * - DETECT
     - 35 (34 at rate 0)
     - 292 ns
     - as in Lock, a band step where vctrl is outside the window

From the hold-clear write to ``locked`` this is 197 cycles (1.642 us) at rate 1 and 196 at rate 0,
with one cycle for the write to reach the sequencer and one for the ``locked`` flop, against the
project's 2 us relock row. Without valid codes for the new rate, the hold-clear write starts a full
bias wait of 153 cycles in BIAS and then the search, trim, lock wait and detection of a cold start.
The bias wait is kept there because the search's first count needs vctrl settled at mid-rail, and
the chip may have held the loop for a few cycles only.

The sequencer acts on RATE as follows:

- A write that changes neither rate nor hold does nothing, so a register restore never drops lock.
- With ``start`` low, or in a bias wait (after start, reset, a soft reset, or a relock without
  codes), a RATE write only sets the target and the capacitor. This is how a cold start at the
  second rate begins. If hold is still 1 when the bias wait ends, the sequencer stays in BIAS until
  it is cleared.
- In any other state (search, trim, lock wait, detection, lock, FAILED or a relock's clamp), hold 1
  stops the loop as above. A write that changes the rate with hold 0 relocks at once, as the
  hold-clear write does.
- In manual mode the hold-clear write clamps for 40 cycles and locks on the register band and trims.
- A relock clears search_failed, lock_failed and the lost-fb flag, and keeps trim_failed.

At lock the sequencer counts one more window of 128 cycles, with the loop running, and stores band,
trim_i and trim_q with valid set in the CODES of the present rate only if that count is within two
of the rate's target. COUNT then shows that window's count. A reference that moved without the hold step makes the loop relock through
loss of lock and band steps at the wrong rate, and its count then misses the target by about 12, so
no other rate's codes are stored. Every lock declared in automatic mode stores again, so a band
stepped after a drift of the tank is kept. Manual mode never stores.

A relock from stored codes that fails 8 detections clears the valid bit of that rate and runs the
bias wait and the search once, and ``lock_failed`` is set only if that attempt fails as well. A
stored band that no longer reaches its rate after the die has warmed or cooled is found by
detection (vctrl outside the window) and stepped as any band is, which costs one more lock wait and
detection (about 2.7 us from the hold-clear write).

Codes written with valid set are used as written. At the end of the bias wait after start, reset or
a soft reset, valid codes for the present rate are loaded instead of a search, followed by the
40-cycle clamp, the lock wait and detection (2.929 us from reset release at rate 0 and 2.938 us at
rate 1 in the logic bench). A change of mode to automatic still searches.

Verification
------------

The bench ``logic`` (``sorqclk.logicbench``) runs the RTL, with the kit's model of the clock gate, in
Icarus through cocotb around the loop model (``sorqclk.model.Loop``) with the parameters recorded
from the model bench at tt, slow and fast and at the crossings ss, 1.14 V, -40 C (ss_cold) and ff,
1.14 V, 125 C (ff_hot_low).
``sorqclk.plant`` turns the model into the analog core as the logic sees it: fb edges from the model's
fb period, the lock detector latch from the phase error against ``wide_threshold_s``, the monitor
through its 50 ns isolation filter against ``window_v``, no fb until ``enable_to_fb_s`` after ``en``,
the hold clamp as the model settles it, and duty detectors with a chosen comparator offset.

The plant reads ``duty_step_pct`` as the signed change of duty when the trim code rises by one,
which is negative for the buffers' offset DACs. A positive step makes the trim searches run to a
rail, and the trim cases fail.

The bench prints one line per case and ``failures``. A failed case stays in the count. Over every
case a watch in the harness counts the ``clk`` edges at which TRIM_I or TRIM_Q changes while
``locked`` is high, and a case with any such edge fails. ``cold_starts_retried`` counts the cold
starts and tank cases that needed more than one detection.

.. list-table::
   :header-rows: 1

   * - Cases
     - Pass when
   * - cold start at each corner and crossing
     - locked with vctrl inside the window, band within one code of the nearest count, trim within
       0.5 % of 50 %
   * - bias wait at each corner and crossing
     - at least 1.2 times the slowest of enable-to-fb plus 10 cycles, pump, tail and clamp; the
       unsettled clamp moves the first count by less than 0.25
   * - 7.68 GHz 40 % of the way from band 0 to band 1, at each corner and crossing, so the search
       needs four windows; alone, and with a wide pulse in the last cycle of the first detection
     - four windows, no failed detection or exactly the injected one, locked within 8 us of reset
       release with vctrl inside the window
   * - tank offset from -2.5 to 2.5 % in 0.1 % steps, at tt, slow and fast
     - locked with vctrl inside the window, or search_failed with the loop open where no band reaches
       7.68 GHz inside the window
   * - tank 10 % fast and 10 % slow
     - search_failed, hold high, never locked
   * - target in the middle of band 0 and of band 7
     - locked in that band
   * - manual band railed 5, 15 and 25 MHz short and over
     - never locked, lock_failed set
   * - tank drift after lock that takes vctrl 0.1 V past either edge of the window
     - band stepped toward the window, locked again inside it
   * - fb static low from reset, during search and while locked, and static high while locked
     - FAILED with fb_dead within 40 cycles (within the bias wait from reset)
   * - fb locked at eight phases to clk, Tref/8 apart
     - fb_dead never rises in 1500 cycles of lock
   * - bands counting 253.1 and 257.4, with normal tuning and with the 257.4 band too flat to reach
       the window
     - locked in the 257.4 band, and in the 253.1 band after a step
   * - bands counting 254.95 and 258.45 rising edges, with fb's first edge at eight phases an eighth
       of an fb period apart, so the windows sweep a whole fb period
     - band 3 kept at every phase; band 4 read as both 258 and 259 rising edges over the phases
   * - duty detector offsets of +1.5 and -1.5 % on I and Q in opposite signs
     - duty after trim within 0.5 % of 50 %
   * - duty at code 16 of 56 % on I, and of 44 % on Q
     - trim_failed set, still locked
   * - locked and trimmed, a wide pulse, then a second one during lock detection
     - locked again in the same band, trim codes unchanged, detectors not clocked again
   * - locked and trimmed, a tank drift that steps the band up
     - locked again one band up, trim codes unchanged, detectors not clocked again
   * - registers
     - reset values, every code written and read back in manual mode, writes ignored in automatic
       mode and to read-only registers, pslverr on unmapped and unaligned addresses, start = 0
       disables the core
   * - manual mode, change of mode, soft reset in the band search
     - locked with the register codes; restarted and locked again; restarted in BIAS and locked
   * - locked in manual and in automatic mode, then a CTRL write of 0x4 (soft reset alone)
     - BIAS within 5 cycles, ``en`` never low, CTRL reads 0x3 and 0x1 as before, locked again in the
       same band with a clean STATUS, and in manual mode with the same trim codes

The cases of the second rate run at each corner and crossing, with the reference of the rate the
case sets (``f_ref_rate2_hz``) and the plant's tuning and pump switched by the ``rate`` output
(``bands_rate2``, ``pump_rate2``). A rate change is the two RATE writes with 12 cycles between them
for the reference switch.

.. list-table::
   :header-rows: 1

   * - Cases
     - Pass when
   * - cold start at 234.375 MHz with RATE written in the bias wait
     - one bias wait, locked within 8 us with vctrl inside the window in the band nearest by count,
       CODES1 stored, CODES0 still invalid, the lock window counts 500 within two
   * - cold start at rate 0, the first visit of rate 1 and the return to rate 0, then the change to
       rate 1 timed from the hold-clear write
     - each first visit searches and stores the band and trims in the rate's CODES; each return
       runs no search, has no failed detection, locks within 2 us in the stored band, and spends
       the clamp, 120 lock-wait and 35 detection cycles
   * - rate 0 locked, a RATE write of the present rate and hold (0, then 0xFFFFFFFC)
     - ``locked`` high and LOCKED for 500 cycles, ``rate`` and ``hold`` unchanged
   * - both rates stored, the reference moved to 234.375 MHz with no RATE write
     - lock lost, CODES0 and CODES1 unchanged after the loop relocks at the wrong rate, then the two
       changes to rate 1 and back to rate 0 each relock within 2 us in the stored band
   * - RATE written with start low, then start
     - IDLE with ``en`` low and ``rate`` high until start, then one bias wait, the search at 500,
       locked within 8 us, CODES1 stored
   * - a rate change in the search, in the trim, and in a relock from codes
     - the first two search again at rate 1 and store CODES1 with CODES0 invalid and the duty trimmed
       within 0.5 %; the third relocks from CODES0 within 2 us of its own hold-clear write
   * - both rates stored, the tank slowed while held so that rate 0's stored band locks 0.1 V over
       the window
     - no search, at least one failed detection, locked one band up inside the window, the new band
       stored
   * - CODES written valid in the bias wait, at rate 0 and at rate 1
     - no search, the band and trims as written, locked within six cycles over the bias wait, clamp,
       lock wait and detection
   * - tank 10 % fast and 10 % slow at rate 1
     - search_failed, FAILED, hold high, never locked, CODES1 invalid
   * - CODES0 written valid, then wide pulses in the last cycles of the first eight detections, or
       of every one
     - the valid bit cleared after exactly eight failed detections and a search run; then locked and
       stored, or lock_failed after sixteen
   * - lock at rate 0 and at rate 1 (tt)
     - the last detection lasts 34 and 35 cycles, at least 64 reference cycles after the synchroniser
   * - RATE and CODES registers
     - reset values, every bit written and read back, the fields of CODES in place, a soft reset
       clears CODES and keeps RATE, pslverr at 0x28, 0x2C and unaligned addresses

All 290 cases pass on the parameters recorded on the second rate's circuit (``logic`` in the
clean-clone CI run of f6c4939, 197 CPU s). Every relock takes 1.675 us from the hold-clear write
(201 cycles from the first cycle of that write's bus access), every cold start at the second rate
6.004 us, and a relock that steps a drifted band 2.675 us. With the planted fb-toggle fault, 278
of the 290 cases fail (the faults of the same run). Before the recording the cases ran on
parameters made for the purpose, each band's frequencies scaled by 7.50/7.68 and the pump copied to
``pump_rate2`` (``logic`` on 9842cb2, 290 passed), and 277 failed under the fault there.

The bench ``reset`` (``sorqclk.resetbench``) resets the RTL with the kit's model of the clock gate
in Icarus, with fb static and with fb running. From the first fall of ``clk`` with ``rst_n`` low, it
reads every output bit of the top settled after each edge of ``clk``, so ``mon_clk`` is read while
``clk`` is high, through 4 cycles of reset and 200 after release, and counts the bits that are X or
Z. No output bit is unknown with fb static or running (``reset`` on 704a114).
