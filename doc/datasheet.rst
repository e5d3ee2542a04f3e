sorqclk datasheet
=================

sorqclk multiplies a 240 MHz reference by 32 to 7.68 GHz and hands 3.84 GHz CML I/Q clocks to a
quarter-rate 15.36 Gb/s serializer. At its second rate it multiplies 234.375 MHz by the same 32 to
7.50 GHz for 15.0 Gb/s, and it relocks from the stored codes of either rate. It is built on IHP SG13G2 with 1.2 V sg13_lv devices, rppd, rsil
and cap_cmim, for a 1.2 V supply within 5 % and a junction range of -40 to 125 C.

Every transistor figure below names its bench and corner. div_iq is drawn, and every bench that
holds it simulates its extraction (capacitance only); the other blocks are schematics with junction
areas from the kit's model and estimated wire loads. Loop dynamics, jitter and cold start are from the
model fitted to the block benches at that corner. The corners are tt (1.2 V, 27 C), slow (ss, 1.14 V,
125 C, passives wcs) and fast (ff, 1.26 V, -40 C, passives bcs).

Ports
-----

The integrated top is the analog core ``sorqclk_core`` (``spice/sorqclk_core.spice``) and the logic
``sorqclk_logic`` (``rtl/sorqclk_logic.sv`` with its submodules), wired as in the last column. The
core has five supply domains, and the logic runs on its standard-cell rows' own ``VDD`` and
``VSS``. Every domain is 1.2 V within 5 %, so the CMOS controls cross between the logic and the core
without level shifters.

.. list-table::
   :header-rows: 1
   :widths: 18 8 14 40 20

   * - Port
     - Direction
     - Domain
     - Meaning
     - Wired to
   * - ref
     - in
     - vdd_dig
     - 240 MHz reference, CMOS levels, into the PFD
     - chip
   * - clk
     - in
     - logic
     - 120 MHz clock from the reference's crystal
     - chip
   * - rst_n
     - in
     - logic
     - asynchronous active-low reset, released through two flops
     - chip
   * - psel, penable, pwrite, paddr[7:0], pwdata[31:0]
     - in
     - logic
     - APB3 request
     - chip
   * - prdata[31:0], pready, pslverr
     - out
     - logic
     - APB3 response, pready always high
     - chip
   * - locked
     - out
     - logic
     - the loop is locked, and in automatic mode its duty is trimmed (STATUS bit 3)
     - chip
   * - clk_i_p, clk_i_n, clk_q_p, clk_q_n
     - out
     - vdd_div
     - 3.84 GHz CML I and Q clocks, into 60 fF a side
     - serializer
   * - vctrl
     - analog
     - vdd_ana
     - VCO control voltage, for test only
     - test pad
   * - en
     - logic out, core in
     - logic to vdd_ana
     - bias enable, low in IDLE
     - core en
   * - band[2:0]
     - logic out, core in
     - logic to vdd_vco and vdd_ana
     - VCO band (frequency rises with the code) and the pump's base current
     - core band0 to band2
   * - rate
     - logic out, core in
     - logic to vdd_vco and vdd_ana
     - RATE.rate: switches the VCO's rate capacitor in (1) and adds the pump's rate step
     - core rate
   * - icp[1:0]
     - logic out, core in
     - logic to vdd_ana
     - pump code from PUMP, trims the band's pump current
     - core icp0, icp1
   * - hold
     - logic out, core in
     - logic to vdd_dig and vdd_ana
     - keeps the PFD in reset and clamps vctrl and Cz to mid-rail
     - core hold
   * - clear
     - logic out, core in
     - logic to vdd_dig
     - clears the lock detector's latch
     - core clear
   * - mon_clk
     - logic out, core in
     - logic to vdd_ana
     - clocks the vctrl monitor's comparators, ``clk`` through the kit's integrated clock gate
       (sg13g2_lgcp_1 in a wrapper), running from TRIM to LOCKED
     - core mon_clk
   * - det_clk, det_swap
     - logic out, core in
     - logic to vdd_ana
     - duty detectors' clock pulse and input swap
     - core det_clk, det_swap
   * - trim_i[4:0], trim_q[4:0]
     - logic out, core in
     - logic to vdd_div
     - duty trim of the I and Q buffers, 16 adds no offset
     - core trim_i0 to trim_i4, trim_q0 to trim_q4
   * - fb
     - core out, logic in
     - vdd_dig to logic
     - divided clock, 240 MHz in lock, also into the PFD inside the core
     - logic fb
   * - wide
     - core out, logic in
     - vdd_dig to logic
     - lock detector's latch, a phase error wider than its threshold since ``clear``
     - logic wide
   * - vctrl_high, vctrl_low
     - core out, logic in
     - vdd_ana to logic
     - vctrl above 2/3 or below 1/3 of vdd, latched on ``mon_clk``
     - logic vctrl_high, vctrl_low
   * - duty_i, duty_q
     - core out, logic in
     - vdd_ana to logic
     - duty above the detector's threshold, latched on ``det_clk``
     - logic duty_i, duty_q
   * - vdd_vco
     - supply
     - vdd_vco
     - coil's centre tap and the VCO
     - chip
   * - vdd_div
     - supply
     - vdd_div
     - div_iq with its buffers, both cml_div2 stages and cml_to_cmos
     - chip
   * - vdd_ana
     - supply
     - vdd_ana
     - bias block, charge pump, vctrl monitor and duty detectors
     - chip
   * - vdd_dig
     - supply
     - vdd_dig
     - PFD, both TSPC stages and the lock detector
     - chip
   * - VDD
     - supply
     - logic
     - the logic's standard cells
     - chip
   * - vss, VSS
     - ground
     - every domain
     - ground of the core and of the logic
     - chip

Every input of the logic from the core passes two flops on ``clk`` before the sequencer uses it, and
fb is counted in its own domain. Every control from the logic to the core comes from a flop, except
``mon_clk``.

Registers
---------

The registers sit behind an APB3 slave on ``clk``: 32-bit data, byte addresses of words, no wait
states. An access to an address not listed, unaligned ones included, completes with ``pslverr``
high, reads zero and writes nothing. Bits not listed read zero and ignore writes. Writes to STATUS
and COUNT complete without an error and change nothing.

.. list-table::
   :header-rows: 1
   :widths: 7 9 7 12 14 7 44

   * - Address
     - Register
     - Bits
     - Field
     - Access
     - Reset
     - Effect
   * - 0x00
     - CTRL
     - 0
     - start
     - R/W
     - 1
     - 1 runs the sequence from reset release with no bus access. Writing 0 stops it in IDLE with
       ``en`` low, hold high and ``locked`` low. Writing 1 after a 0 starts it again from the bias
       wait, and writing 1 while it is 1 does nothing.
   * -
     -
     - 1
     - mode
     - R/W
     - 0
     - 0 automatic, 1 manual band and trims. A change while running restarts the sequence with
       ``en`` kept high and the error flags cleared: a change to manual goes straight to the lock
       wait on the register band and trims, and a change to automatic returns to the bias wait and
       searches and trims again. A change during the bias wait takes effect at its end.
   * -
     -
     - 2
     - soft_reset
     - W1 pulse, reads 0
     - 0
     - Writing 1 restarts the sequence from the bias wait and clears the state, the retries and the
       error flags, keeping start and mode as they are. The start and mode bits of that write are
       ignored. With start at 0 it does nothing. PUMP, BAND, TRIM_I, TRIM_Q and RATE keep their
       values, CODES0 and CODES1 are cleared, and in automatic mode the search then writes BAND and
       the trims again.
   * - 0x04
     - PUMP
     - 1:0
     - icp
     - R/W
     - 1
     - Pump code, from 243.4 to 265.1 uA in band 0 at tt over codes 0 to 3 (Pump current). The
       sequencer never writes it. A write takes effect at once in either mode, also while locked.
       The sequencer does not restart on it and relocks only if the loop then shows a wide pulse or
       vctrl outside the window, as after any loss of lock. The loop's gain moves by the codes'
       ratio, and vctrl's lock point, which the VCO sets, stays where it is.
   * - 0x08
     - BAND
     - 2:0
     - band
     - R/W in manual mode, RO in automatic
     - 4
     - VCO band and the pump's base current. In automatic mode it shows each trial of the search and
       then the band kept or stepped to, and bus writes are ignored. In manual mode a write goes to
       the core at once. While locked, the sequencer takes the step as a loss of lock and relocks in
       the written band, or sets lock_failed where that band cannot reach 7.68 GHz.
   * - 0x0C
     - TRIM_I
     - 4:0
     - trim
     - R/W in manual mode, RO in automatic
     - 16
     - Duty trim of the I buffer, a higher code lowers the duty. Set by the trim after each search in
       automatic mode and kept through every relock.
   * - 0x10
     - TRIM_Q
     - 4:0
     - trim
     - R/W in manual mode, RO in automatic
     - 16
     - Duty trim of the Q buffer, as TRIM_I.
   * - 0x14
     - STATUS
     - 2:0
     - state
     - RO
     - 0
     - 0 IDLE, 1 BIAS, 2 SEARCH, 3 LOCK_WAIT, 4 DETECT, 5 TRIM, 6 LOCKED, 7 FAILED
   * -
     -
     - 3
     - locked
     - RO
     - 0
     - as the ``locked`` port
   * -
     -
     - 4, 5, 6
     - search_failed, lock_failed, trim_failed
     - RO
     - 0
     - Set by the sequencer, cleared by start, soft reset or a change of mode. search_failed and
       lock_failed stop the sequence in FAILED with hold high. trim_failed is set when a trim search
       ends at code 0 or 31, and the sequence goes on to lock.
   * -
     -
     - 7
     - fb_dead
     - RO
     - 0
     - fb's activity toggle (one flip every 8 fb edges) unchanged for 16 ``clk`` cycles, read live.
       After the bias wait a lost fb also stops the sequence in FAILED, and the bit then stays set
       until start, soft reset or a change of mode.
   * - 0x18
     - COUNT
     - 9:0
     - count
     - RO
     - 0
     - Rising and falling fb edges in the last count window, 512 at 7.68 GHz and 500 at 7.50 GHz.
       The search's windows and the one window counted at each lock in automatic mode write it, and
       it holds its value between them.
   * - 0x1C
     - RATE
     - 0
     - rate
     - R/W
     - 0
     - 0 for 15.36 Gb/s (240 MHz reference, search target 512), 1 for 15.0 Gb/s (234.375 MHz,
       target 500). Drives the ``rate`` port, which switches the VCO's rate capacitor and the pump's
       rate step, one ``clk`` cycle after the write. The sequencer's response is given under Rates
       and the rate change.
   * -
     -
     - 1
     - hold
     - R/W
     - 0
     - 1 stops a running loop for a rate change (``locked`` low, ``hold`` high), and the write that
       clears it starts the relock. A write that leaves rate and hold as they are does nothing.
       Soft reset keeps RATE.
   * - 0x20, 0x24
     - CODES0, CODES1
     - 0
     - valid
     - R/W
     - 0
     - The stored codes of rate 0 (CODES0) and rate 1 (CODES1). Set by the sequencer when it stores
       at lock, cleared by the sequencer when a relock from these codes fails. A chip that writes
       the register with valid set restores codes from its own memory, and they are used as
       written. Soft reset clears both registers.
   * -
     -
     - 3:1
     - band
     - R/W
     - 0
     - band kept at the last stored lock of that rate
   * -
     -
     - 8:4, 13:9
     - trim_i, trim_q
     - R/W
     - 0
     - duty trims of I and Q at the last stored lock of that rate

Start-up and time to a final status
-----------------------------------

From reset release the sequencer waits 153 ``clk`` cycles for the bias, the VCO tail and the hold
clamp, then searches the band in three or four windows of 136 cycles with vctrl held at mid-rail.
It releases hold while it trims the duty of I and Q with the detectors straight and swapped (100
cycles), waits out the rest of the first 120-cycle lock wait, and declares lock after 64 reference
cycles (34 ``clk`` cycles) with no wide pulse and vctrl inside the monitor's window. No trim code
changes while ``locked`` is high, and every relock keeps the trims. ``doc/logic.rst`` gives every
state and timeout.

A detection that fails goes back to the lock wait, for 60 cycles after a wide pulse with vctrl in
the window and for 120 cycles when vctrl is outside it. In automatic mode the band then also steps
one code toward the window, never back to the band just left. The eighth failed detection in a row sets ``lock_failed``. No pair of bands bracketing
7.68 GHz sets ``search_failed`` at the end of the search.

The times below are counted in ``clk`` edges from reset release to the edge after which the status
reads set, with the release just after an edge; the release's phase adds up to one cycle. A start
write enters the bias wait at the edge after its access, two edges sooner than reset release. The
simulated figures come from ``tests/logic/status_times_tb.sv`` in Icarus
(``tests/test_status_times.py`` on 9329f4e), which forces the synchronised flags in the last cycle
of each detection. The logic bench (``logic`` on 2656b2b, cocotb around the model at tt, slow, fast
and both crossings kept as rows) measures the budget's two long paths with the release at its own
phase. The model bench's cold start (6.00 us under Performance) is the three-window path with its
own release between two edges.

.. list-table::
   :header-rows: 1
   :widths: 14 50 10 10 16

   * - Final status
     - Path
     - clk cycles
     - Time at 120 MHz
     - Source
   * - ``locked``
     - three search windows
     - 719
     - 5.99 us
     - simulated
   * - ``locked``
     - four windows, when only band 0 counts under 512
     - 855
     - 7.13 us
     - simulated; ``logic`` 7.129 us
   * - ``locked``
     - four windows and one retry after a wide pulse in the last cycle of the first detection,
       the longest path of the cold-start row's budget
     - 949
     - 7.91 us
     - simulated; ``logic`` 7.912 us
   * - ``locked``
     - four windows and seven failed detections, each with vctrl outside the window in its last
       cycle, the eighth passing
     - 1933
     - 16.11 us
     - simulated
   * - ``lock_failed``
     - four windows and eight failed detections, each with vctrl outside the window in its last
       cycle
     - 1932
     - 16.10 us
     - simulated
   * - ``search_failed``
     - four windows with no bracketing pair (every band too fast)
     - 700
     - 5.83 us
     - simulated
   * - ``fb_dead`` in FAILED
     - fb never starts, seen at the end of the bias wait; later, within 24 cycles of the last fb
       edge
     - 156
     - 1.30 us
     - simulated (fb never starts)
   * - ``locked``, ``lock_failed`` in manual mode
     - bias wait, 120-cycle lock wait, seven failed detections with 120-cycle waits, the eighth
       passing or failing
     - 1389, 1388
     - 11.58, 11.57 us
     - computed

Software that polls for a final status can therefore give up after 1933 cycles (16.11 us) from a
start or reset release. Only the paths up to 949 cycles fit the specification's 8 us cold-start
row. A detection that sees vctrl outside the window at once in the first detection of a
four-window start reaches ``locked`` after 976 cycles (8.13 us, computed). That path needs a band
kept by count that does not reach 7.68 GHz inside the window. The band kept needs at most half a
step plus the count's quantisation, about 0.6 of a step, and the bands reach at least 0.679 of a
step from mid-rail at the first rate and 0.672 at the second (ss, 1.14 V, -40 C, ``gain`` in the
clean-clone CI run of be55cc8), so no recorded corner or crossing takes it. That reach is under the
0.75 the design asks for (pending ``vco_reach_ss_cold``).

.. list-table:: Cold-start budget, reset release to ``locked``
   :header-rows: 1

   * - Phase
     - clk cycles
   * - reset synchroniser and IDLE
     - 3
   * - bias wait, 1.2 times the slowest enable-to-valid time (the clamp at ss, 1.14 V, -40 C)
     - 153
   * - band search, three windows of 4 + 128 + 4
     - 408
   * - fourth window, when only band 0 counts under 512
     - 136
   * - duty trim, 10 decisions of 10, then the rest of the first lock wait
     - 100 + 20
   * - lock detection
     - 34
   * - ``locked`` flop
     - 1
   * - retry in the same band after a wide pulse in detection (lock wait 60, detection 34)
     - 94

Rates and the rate change
-------------------------

Two rates share N = 32 and the 120 MHz ``clk``. RATE.rate switches the VCO's rate capacitor, which
moves every band down by about the rates' ratio, and adds a 17.5 uA step to the pump's base, which
makes up the lower Kvco with the capacitor in. The search target and the length of lock detection
follow RATE.rate.

.. list-table::
   :header-rows: 1

   * - RATE.rate
     - Serial rate
     - Reference
     - VCO
     - I/Q
     - Search target
     - Detection
     - Window to cover at every corner
   * - 0
     - 15.36 Gb/s
     - 240 MHz
     - 7.68 GHz
     - 3.84 GHz
     - 512
     - 34 cycles
     - 7.53 to 7.83 GHz
   * - 1
     - 15.0 Gb/s
     - 234.375 MHz
     - 7.50 GHz
     - 3.75 GHz
     - 500
     - 35 cycles
     - 7.354 to 7.646 GHz

Detection spans 64 reference cycles and the synchroniser at either rate. The reference is the
chip's, and it must not move under a running loop, so a rate change takes two RATE writes with the
reference switched between them. The sequencer keeps the band and trims of each rate in CODES0 and
CODES1, and a change to a rate with valid codes relocks from them with no search or trim.

.. list-table:: Rate change from lock, with valid codes for the new rate
   :header-rows: 1

   * - Step
     - clk cycles
     - Time
     - State and outputs
   * - write RATE, hold 1 and the new rate
     - 2
     - 17 ns
     - BIAS with ``en`` high, ``locked`` low, ``hold`` high (PFD idle, vctrl clamped to mid-rail),
       ``rate`` switched
   * - switch the reference
     - any
     -
     - BIAS as long as hold is 1
   * - write RATE, hold 0
     - 1
     - 8 ns
     - band and trims loaded from the new rate's CODES
   * - clamp
     - 40
     - 333 ns
     - BIAS, vctrl at mid-rail in the stored band
   * - lock wait
     - 120
     - 1.000 us
     - LOCK_WAIT, hold released, no trim
   * - detection
     - 35 (34 at rate 0)
     - 292 ns
     - DETECT, then LOCKED with ``locked`` high

From the hold-clear write to ``locked`` this takes 197 ``clk`` edges at rate 1 and 196 at rate 0
(``tests/logic/status_times_tb.sv``). The model bench's relock from the first rate's lock at the
same write reads 1.675 us at every corner, with no search and no failed detection (Performance).

The sequencer acts on RATE as follows:

- A write that leaves rate and hold as they are does nothing, so a register restore never drops
  lock.
- With ``start`` low, or during a bias wait, a write only sets the target and the capacitor. A cold
  start at the second rate writes RATE with rate 1 before start or during the first 153 cycles. If
  hold is still 1 when the bias wait ends, the sequencer stays in BIAS until it is cleared.
- In any other state a write with hold 1 stops the loop as above. A write that changes the rate
  with hold 0 relocks at once, as the hold-clear write does.
- Without valid codes for the new rate, the hold-clear write starts the 153-cycle bias wait, then
  the search at the new target, the trim, the lock wait and detection, as a cold start does. The
  bias wait stays because the search's first count needs vctrl settled at mid-rail, however short
  the hold was.
- In manual mode the hold-clear write clamps for 40 cycles and locks on the register band and
  trims. Manual mode never stores codes.
- A relock clears search_failed, lock_failed and the lost-fb flag, and keeps trim_failed.

At each lock in automatic mode the sequencer counts one more 128-cycle window with the loop running
and stores band, trim_i and trim_q with valid set in the present rate's CODES only if that count is
within two of the rate's target. A reference that moved without the hold step relocks at the wrong
rate through loss of lock and band steps, and its count misses the target by about 12, so no codes
are stored for it. A relock from stored codes that fails eight detections clears that rate's valid
bit and runs the bias wait and the search once; ``lock_failed`` is set only if that attempt fails
too. A stored band that no longer reaches its rate after the die has warmed or cooled is stepped by
detection as any band is (about 2.7 us from the hold-clear write). Codes written with valid set are
used as written, also at power-up, where the end of the bias wait loads them instead of a search.

.. list-table:: Time to a final status at the second rate, from reset release
   :header-rows: 1

   * - Final status
     - Path
     - clk cycles
     - Time at 120 MHz
   * - ``locked``
     - RATE written in the bias wait, three search windows
     - 720
     - 6.00 us
   * - ``locked``
     - four windows
     - 856
     - 7.13 us
   * - ``locked``
     - four windows and one retry after a wide pulse in the last cycle of the first detection
     - 951
     - 7.93 us
   * - ``search_failed``
     - four windows, no band reaches 7.50 GHz
     - 700
     - 5.83 us
   * - ``locked``
     - valid codes written before reset release, at rate 0 and at rate 1 (bias wait, clamp, lock
       wait, detection)
     - 351, 352
     - 2.93 us

The edges come from ``tests/logic/status_times_tb.sv`` in Icarus, counted as in the table of the
first rate.

Power by rail
-------------

The whole-loop run (``whole``) prints the power of each core rail over its last 64 reference cycles
(``power_vco_mw``, ``power_div_mw``, ``power_ana_mw``, ``power_dig_mw``) and their sum
(``power_mw``), and the loop bench's ten-cycle runs print the same over their ten cycles at every
corner, the mean of the late and early runs (``ten_cycle_power_vco_mw`` and so on). All are from the
clean-clone ``.ci/run`` of be55cc8, on the schematics with div_iq extracted, at the first rate. The
raised VCO tail added about 1.2 mW to vdd_vco against the tail before the second rate. The vdd_dig figures
include the decks' reference and logic-clock buffers. The logic's own supply is not simulated.

.. list-table:: Supply power in lock (mW)
   :header-rows: 1

   * - Rail
     - tt, ``whole``
     - tt, ``loop``
     - slow, ``loop``
     - fast, ``loop``
   * - vdd_vco
     - 6.04
     - 6.08
     - 6.05
     - 6.52
   * - vdd_div
     - 19.29
     - 19.29
     - 13.91
     - 25.63
   * - vdd_ana
     - 0.97
     - 0.97
     - 0.79
     - 1.22
   * - vdd_dig
     - 0.14
     - 0.14
     - 0.12
     - 0.17
   * - logic VDD
     - not simulated
     - not simulated
     - not simulated
     - not simulated
   * - core, all four rails (limit 50 mW at tt)
     - 26.45
     - 26.49
     - 20.87
     - 33.55

Performance
-----------

The figures are from the clean-clone ``.ci/run`` of be55cc8, on the circuit of 11d8a1f (the VCO's
rate capacitor and raised tail, the pump's rate step) with div_iq's substrate ties (31444b1), and the
preset of ``make whole-preset``. Each is at the corner named in its column. The second rate's rows
are judged with the rate capacitor in, the pump's rate step on and the reference at 234.375 MHz.

.. list-table::
   :header-rows: 1

   * - Figure (bench)
     - Limit
     - tt
     - slow
     - fast
     - Source
   * - frequency error, last 64 reference cycles (``whole``)
     - at most 10 ppm
     - 2.43 ppm
     - 
     - 
     - schematic with div_iq extracted, whole loop
   * - supply power in lock (``whole``)
     - at most 50 mW
     - 26.5 mW
     - 
     - 
     - schematic with div_iq extracted, whole loop
   * - frequency error of the settling run (``loop``)
     - at most 10 ppm
     - 1.73 ppm
     - 2.78 ppm
     - 1.12 ppm
     - schematic with the phase model
   * - VCO cycles in each of ten reference cycles (``loop``)
     - exactly 32
     - 32
     - 32
     - 32
     - schematic, extracted div_iq
   * - net filter charge over ten cycles, lesser run (``loop``)
     - at least 5 fC
     - 62.9 fC
     - 49.8 fC
     - 75.6 fC
     - schematic, extracted div_iq
   * - model against the settling run (``loop``)
     - at most 20 %
     - 6.5 %
     - 7.3 %
     - 5.9 %
     - model and schematic
   * - range over 0.35 to 0.80 V (``gain``)
     - covers 7.53 to 7.83 GHz
     - 7.201 to 8.198 GHz
     - 7.016 to 8.113 GHz
     - 7.336 to 8.244 GHz
     - schematic, extracted div_iq
   * - least band overlap (``gain``)
     - at least 20 %
     - 112.7 %
     - 104.3 %
     - 116.6 %
     - schematic, extracted div_iq
   * - least and greatest bandwidth (``gain``)
     - 2.5 to 7.5 MHz
     - 3.29 to 5.47 MHz
     - 3.20 to 5.24 MHz
     - 3.22 to 5.59 MHz
     - model
   * - least phase margin (``gain``)
     - at least 55 degrees
     - 63.6
     - 64.8
     - 62.3
     - model
   * - range at the second rate (``gain``, rate capacitor in)
     - covers 7.354 to 7.646 GHz
     - 7.029 to 8.015 GHz
     - 6.828 to 7.910 GHz
     - 7.180 to 8.079 GHz
     - schematic, extracted div_iq
   * - least band overlap at the second rate (``gain``)
     - at least 20 %
     - 104.1 %
     - 97.0 %
     - 106.8 %
     - schematic, extracted div_iq
   * - least and greatest bandwidth at the second rate (``gain``, sampled at 234.375 MHz)
     - 2.5 to 7.5 MHz
     - 3.33 to 5.70 MHz
     - 3.21 to 5.40 MHz
     - 3.23 to 5.82 MHz
     - model
   * - least phase margin at the second rate (``gain``)
     - at least 55 degrees
     - 63.2
     - 64.4
     - 62.3
     - model
   * - integrated jitter, 10 kHz to 100 MHz at I/Q (``model``)
     - at most 1.5 ps (stretch 1.2)
     - 0.29 ps
     - 0.39 ps
     - 0.25 ps
     - model, estimate
   * - reference spur at 240 MHz (``model``, the row judges the larger of this and the next)
     - at most -45 dBc
     - -70.7 dBc
     - -59.1 dBc
     - -91.1 dBc
     - schematic with the VCO gain
   * - spur of the 120 MHz monitor clock (``model``)
     - 
     - -69.7 dBc
     - -69.8 dBc
     - -68.3 dBc
     - schematic with the VCO gain
   * - PFD and pump's static phase error, fb late (``model``)
     - 
     - 1.43 ps
     - 9.73 ps
     - 0.91 ps
     - schematic
   * - cold start, reset release to ``locked`` (``model``)
     - at most 8 us
     - 6.00 us
     - 6.00 us
     - 6.00 us
     - model and RTL
   * - cold start at the second rate, RATE written in the bias wait (``model``)
     - at most 8 us
     - 6.00 us
     - 6.00 us
     - 6.00 us
     - model and RTL
   * - relock from stored codes, hold-clear write to ``locked`` at the second rate (``model``)
     - at most 2 us
     - 1.675 us
     - 1.675 us
     - 1.675 us
     - model and RTL
   * - frequency error of the relock at 234.375 MHz, last 64 reference cycles (``relock``)
     - at most 10 ppm
     - 0.0018 ppm
     - 
     - 
     - schematic with the phase model

The least bandwidth falls at pump code 0 in band 0 at both rates (0.35 V at every corner, 0.80 V at
ss, 1.14 V, -40 C), and the greatest at code 3 and 0.60 to 0.65 V (0.40 V at the first rate and 0.50
V at the second at ss, 1.14 V, -40 C). The loop's design targets (2.75 to 6.75 MHz, at least 60
degrees) hold at both rates at every corner, at all four crossings and with rsil at the other
process corner to rppd: 2.78 to 6.34 MHz and at least 61.8 degrees (``scripts/crossings.py --bench
gain`` on the circuit of 11d8a1f), and 2.77 MHz at ss, 1.14 V, -40 C in ``gain`` of this run. The
settling run's model agreement is 6.5 / 7.3 / 5.9 % at tt / slow / fast, within the aim of 10 %,
with the PFD's pulse and the pump's balance in the model. The spur bench places fb, taken from the
last TSPC stage as in the loop, where the pump's charge over a period is zero, and each tone's
sideband takes the lock band's Kvco at the lock point. The relock run starts at the clamp's 0.600 V
in band 4, 3758 ppm fast of 7.50 GHz, and settles to 0.0018 ppm with 2.32 ps of static phase error.
The model on the bench's own fit reads 0.26 ppm and 0.02 ps over the same cycles. ``doc/rate2.rst``
gives the second rate's settling runs at every corner and its I/Q figures. The runs of
``scripts/crossings.py`` and ``make model-record`` named in this section, and the second rate's runs
in ``doc/rate2.rst``, were made before div_iq's substrate ties (31444b1) and were not repeated.

.. list-table:: Enable-to-valid times and hold release (``hold_release`` and ``model_clamp`` inside ``model``, the clean-clone CI run of be55cc8 at the corners and ``make model-record``'s runs on the circuit of 11d8a1f at the crossings, schematic)
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - ss, 1.14 V, -40 C
     - ff, 1.14 V, 125 C
   * - bias enable to Icp within 1 %
     - 472 ns
     - 637 ns
     - 313 ns
     - 795 ns
     - 358 ns
   * - bias enable to VCO tail gate within 1 %
     - 840 ns
     - 1029 ns
     - 670 ns
     - 965 ns
     - 723 ns
   * - hold clamp, vctrl and Cz within 1 % from 0.35 or 0.80 V
     - 564 ns
     - 760 ns
     - 410 ns
     - 1034 ns
     - 431 ns
   * - bias enable to the first valid fb edge
     - 84 ns
     - 92 ns
     - 73 ns
     - 177 ns
     - 46 ns
   * - largest move of vctrl within 100 ns of release
     - 21 mV
     - 25 mV
     - 17 mV
     - 33 mV
     - 16 mV

Under hold the PFD is in reset, the pump's gate filters are bypassed and a switch shorts the loop
filter's resistor, so the pump, the clamp and Cz settle together with the bias block. The sequencer's
bias wait (153 clk cycles, 1275 ns) covers the largest of these times at every corner and crossing.

Crossings of the corners
------------------------

The gain and VCO tuning benches were run outside CI at the crossings that the supply and
temperature ranges allow, on the circuit of 11d8a1f (``scripts/crossings.py --bench gain --bench
vco_tuning``, schematics with the extracted div_iq): ss at 1.14 V and -40 C (ss_cold), ff at 1.14 V
and 125 C (ff_hot_low), and the passives against the transistors at the slow and fast corners'
supply and temperature (ss with bcs passives, ff with wcs passives). Two more cases put rsil, which
only the pump's own V/R reference holds, at the other process corner to rppd, each where that pushes
the loop toward its nearer design target. The kit's corner libraries set every resistor's sheet
together, so these override rsil's sheet alone with the kit's value at the other corner. The model
bench ran at ss_cold and ff_hot_low in ``make model-record`` on the same circuit. These runs were made
before div_iq's substrate ties (31444b1) and were not repeated. The model bench at
the passive crossings and the other blocks' benches were not run again for the second rate's
circuit. They last ran on a4c1c7b, 28b5c50 and 6f1935d, where all 70 runs passed, with the worst
spur -52.4 dBc at ss with bcs passives. ``doc/crossings.md`` holds every figure of the gain and VCO
tuning runs with its criterion. The loop at ss_cold and ff_hot_low is also judged in CI by project
rows on ``gain``, and div_iq's range at ff_hot_low by rows on ``div_iq_range``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_cold
     - ff_hot_low
     - ss, bcs
     - ff, wcs
     - ff_hot_low, rsil wcs
     - slow, rsil bcs
   * - range over 0.35 to 0.80 V (``gain``)
     - covers 7.53 to 7.83 GHz
     - 7.051 to 8.046 GHz
     - 7.391 to 8.385 GHz
     - 7.504 to 8.549 GHz
     - 6.900 to 7.851 GHz
     - 7.391 to 8.385 GHz
     - 7.018 to 8.116 GHz
   * - range at the second rate (``gain``)
     - covers 7.354 to 7.646 GHz
     - 6.874 to 7.856 GHz
     - 7.226 to 8.211 GHz
     - 7.328 to 8.367 GHz
     - 6.731 to 7.668 GHz
     - 7.226 to 8.211 GHz
     - 6.829 to 7.912 GHz
   * - least band overlap, first and second rate (``gain``)
     - at least 20 %
     - 72.0 %, 69.9 %
     - 153.4 %, 142.5 %
     - 146.6 %, 136.9 %
     - 80.0 %, 72.4 %
     - 153.4 %, 142.5 %
     - 104.5 %, 97.0 %
   * - least reach from mid-rail, first rate (``vco_tuning``)
     - at least 75 % (design rule)
     - 67.9 %
     - 94.7 %
     - 106.2 %
     - 86.0 %
     - not run
     - not run
   * - least and greatest bandwidth (``gain``)
     - 2.5 to 7.5 MHz
     - 2.78 to 4.48 MHz
     - 2.99 to 6.16 MHz
     - 3.69 to 5.78 MHz
     - 2.79 to 5.03 MHz
     - 2.79 to 5.72 MHz
     - 3.43 to 5.59 MHz
   * - least and greatest bandwidth at the second rate (``gain``)
     - 2.5 to 7.5 MHz
     - 2.80 to 4.75 MHz
     - 3.01 to 6.34 MHz
     - 3.70 to 5.96 MHz
     - 2.79 to 5.22 MHz
     - 2.80 to 5.89 MHz
     - 3.43 to 5.78 MHz
   * - least phase margin, first and second rate (``gain``)
     - at least 55 degrees
     - 64.9, 64.4
     - 62.5, 62.5
     - 63.3, 63.0
     - 64.6, 64.2
     - 61.8, 61.8
     - 64.1, 63.6
   * - pump up/down mismatch, first and second rate (``gain``)
     - 
     - 2.9 %, 2.9 %
     - 3.6 %, 3.4 %
     - 4.1 %, 4.1 %
     - 2.5 %, 2.6 %
     - 3.3 %, 3.2 %
     - 2.8 %, 2.7 %
   * - integrated jitter, estimate (``model``)
     - at most 1.5 ps
     - 0.31 ps
     - 0.30 ps
     - not run
     - not run
     - not run
     - not run
   * - reference spur (``model``)
     - at most -45 dBc
     - -62.7 dBc
     - -64.6 dBc
     - not run
     - not run
     - not run
     - not run
   * - cold start (``model``)
     - at most 8 us
     - 6.00 us
     - 6.00 us
     - not run
     - not run
     - not run
     - not run

The loop's design targets (2.75 to 6.75 MHz, at least 60 degrees) hold at both rates in every case.
The second rate keeps the first rate's coverage margins at the passive crossings, about 26 MHz under
the window at ss with bcs passives and 21 to 22 MHz over it at ff with wcs passives. The bands reach
only 67.9 % of a step from mid-rail at ss_cold (67.2 % at the second rate), under the VCO's design
rule of 75 %, because the raised tail swings 1.13 V there (pending ``vco_reach_ss_cold``). div_iq
divides at 125 C with bcs passives from 7.0 GHz at ss and from 6.5 GHz at ff_hot_low with 0.36 V at
its port (``div_iq_range``), below the second rate's lowest bands there.

Jitter by source
----------------

The jitter is estimated from ``.noise`` of every block at the bias points of its cycle and the VCO's
impulse sensitivity function from 20 charge kicks in one transient, shaped by the model's loop
transfer functions (``doc/jitter.rst``). ngspice has no periodic noise analysis and its devices are
silent in transient, so no figure here comes from a noisy transient. The reference is taken as
noiseless. The figures are from the model bench in the clean-clone CI run of be55cc8. The plot below
is the phase noise at tt of the CI run of 467bc85, before the second rate's circuit, and was not
drawn again. In that run the VCO's share at tt was 77 fs, before the VCO's tail was raised.

.. list-table::
   :header-rows: 1

   * - Source (ps rms)
     - tt
     - slow
     - fast
   * - charge pump, gated by the PFD
     - 0.224
     - 0.323
     - 0.157
   * - filter resistor
     - 0.081
     - 0.113
     - 0.058
   * - VCO
     - 0.145
     - 0.072
     - 0.186
   * - divider chain
     - 0.075
     - 0.159
     - 0.047
   * - output buffers
     - 0.011
     - 0.027
     - 0.006
   * - total
     - 0.289
     - 0.385
     - 0.254

.. image:: img/phase_noise_tt.png

I/Q clocks and the drawn divider
--------------------------------

The I/Q rows are judged on div_iq's extraction with its bias block and both duty detectors, at 20
mismatch samples a corner (``iq``), and the drawn block alone without mismatch in its own
configuration (``divider`` in ``signoff/div_iq.toml``). div_iq is driven with 0.36 V differential
peak at its tank port, 70 % of the least VCO swing at slow (0.51 V), and loaded by cml_div2's input on I, the
dummy on Q and 60 fF a side. ``doc/iq.rst`` gives the method.

.. list-table::
   :header-rows: 1

   * - Figure (bench)
     - Limit
     - tt
     - slow
     - fast
     - Source
   * - worst I-to-Q spacing error before trim, 20 samples (``iq``)
     - at most 3 ps
     - 2.02 ps
     - 2.40 ps
     - 2.17 ps
     - extracted div_iq, mismatch
   * - duty of I and Q after trim, furthest from 50 % of 20 samples (``iq``)
     - 49 to 51 % (stretch 49.5 to 50.5 %)
     - 50.47 %
     - 50.54 %
     - 50.38 %
     - extracted div_iq, mismatch
   * - I-to-Q spacing error at 7.354, 7.53, 7.646 and 7.83 GHz, no mismatch (``divider``)
     - at most 3 ps
     - 0.67 ps
     - 0.56 ps
     - 0.89 ps
     - extracted div_iq

Every sample of every corner meets the spacing row (``doc/iq.rst`` gives the sizing), the worst at
slow sample 14, and the RMS over a corner's 20 samples is 1.35 to 1.44 ps. After trim the duty spans
49.59 % (slow sample 20, I) to 50.54 % (slow sample 2, Q), with no search at a rail. Every sample
holds the duty row of 49 to 51 %. The stretch goal of 49.5 to 50.5 % is missed in 3 of the 60
samples, slow samples 2, 14 and 19, all on Q. The duty step is 0.17 to 0.35 % a code.

The ``iq`` and ``divider`` figures are from the clean-clone CI run of be55cc8, on div_iq with its
substrate ties (31444b1). The ties changed the order of the extracted devices, so the mismatch
samples are new draws and do not compare sample by sample with those of earlier runs. The closed
transistor search (``make iq-search`` on b609b57, two samples a corner) is compared with the codes
computed from the short runs in ``doc/iq_search.rst``. At the second rate (``make iq-rate2`` on
f1f8336, 20 samples at 7.50 GHz at tt, ``doc/rate2.rst``) the worst spacing is 2.41 ps and the duty
after trim 49.67 to 50.43 %. These two runs were made before div_iq's substrate ties and were not
repeated.

The layout is 203.7 by 76.6 um (15600 um²) with 963 fF of wiring (div_iq's signoff in the same CI
run). DRC with the kit's deck finds no error, and LVS matches the schematic device for device. Every
part of N+ Activ lies within 16.52 um of a substrate tie, where LU.b asks 20 um (``layout/div_iq.py``,
printed by ``make layout``). The kit's deck judges each active area only as a whole, so the layout
script measures every part itself and refuses to write a GDS with a part beyond 20 um.

.. image:: img/layout_div_iq.png
   :width: 600

Pump current
------------

The band bits set the pump's base current and the PUMP code trims it, so the loop gain follows
1/Kvco over the bands. The base falls by one step a band from band 0 to band 7 (drawn as 210.75 to
160 uA in 7.25 uA steps), and the codes add 22.8 / 30 / 37.2 / 44.4 uA. At the second rate ``rate``
adds a 17.5 uA step to the base, because the rate capacitor lowers Kvco by 3.5 to 6.4 % at mid-rail.
The up mirrors' 12.8 um fingers give about 6 % more than their share, and the down mirrors are
matched to them, so every current stands about 5 % above its drawn value. The pump takes its current
from a V/R reference of its own in the bias block, whose resistor has a 0.24 rsil share, so Icp falls
about 7 % at slow and rises about 6 % at fast against the CML tails' reference. The table gives the
mean of up and down at 0.575 V with the bias block, from the gain bench at each corner in the
clean-clone CI run of be55cc8 (schematic).

.. list-table:: Pump current in uA
   :header-rows: 1

   * - Band
     - code 0, tt
     - code 1, tt
     - code 2, tt
     - code 3, tt
     - code 1, tt, second rate
     - code 1, slow
     - code 1, fast
   * - 0
     - 243.4
     - 251.0
     - 257.5
     - 265.1
     - 268.0
     - 197.8
     - 313.9
   * - 1
     - 236.0
     - 243.7
     - 250.2
     - 257.9
     - 260.7
     - 192.3
     - 304.5
   * - 2
     - 228.9
     - 236.7
     - 243.2
     - 250.9
     - 253.8
     - 187.1
     - 295.6
   * - 3
     - 221.5
     - 229.3
     - 235.8
     - 243.6
     - 246.5
     - 181.5
     - 286.1
   * - 4
     - 214.4
     - 222.2
     - 228.8
     - 236.6
     - 239.5
     - 176.1
     - 277.2
   * - 5
     - 206.9
     - 214.7
     - 221.4
     - 229.1
     - 232.1
     - 170.5
     - 267.6
   * - 6
     - 199.7
     - 207.6
     - 214.2
     - 222.1
     - 225.0
     - 165.0
     - 258.7
   * - 7
     - 192.1
     - 200.0
     - 206.7
     - 214.6
     - 217.5
     - 159.2
     - 249.1

Up and down differ by at most 1.8 / 2.6 / 1.7 % at tt / slow / fast over every band, code and the
points 0.35, 0.575 and 0.80 V (same runs), 2.0 / 2.5 / 1.8 % at the second rate, and by 2.9 and
3.6 % at ss, 1.14 V, -40 C and ff, 1.14 V, 125 C, and 4.1 % with ss devices and bcs passives at
either rate (``scripts/crossings.py --bench gain`` on the circuit of 11d8a1f). At band 0 and code 3,
the largest current, ``pump_compliance`` on 15adefd (ideal 50 uA reference) keeps every current
within 5 % from 0.22 to 0.97 V at tt, 0.27 to 0.84 V at slow and 0.22 to 1.06 V at fast, and from
0.28 to 0.83 V at worst over the four crossings (ss with bcs passives, 1.14 V, 125 C, on 28b5c50).
With rate high the same bench gave 0.229 to 0.961 V at tt, 0.272 to 0.832 V at slow and 0.225 to
1.056 V at fast on the circuit of 11d8a1f. The runs on 11d8a1f were made before div_iq's substrate
ties (31444b1) and were not repeated.

Logic implementation
--------------------

The sequencer and registers go through the kit's stock OpenROAD flow (``flow/run.sh``), which repairs
them at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with a 5 % derate, and
are then timed at each corner on its own with the extracted wiring (bench ``flow``). ``clk`` is
constrained at 120 MHz and ``fb`` at 240 MHz, asynchronous to each other, and every crossing keeps a
bound of one period of the clock that captures it. ``mon_clk`` comes from the kit's integrated clock
gate sg13g2_lgcp_1, which the routed netlist keeps as one instance. ``doc/logic.rst`` gives the
constraints. The figures are from the clean-clone CI run of be55cc8, with the RATE and CODES
registers, and the plot is of the block before them.

.. list-table::
   :header-rows: 1

   * - Figure (bench ``flow``)
     - Limit
     - slow
     - fast
   * - worst setup slack
     - at least 0 ns
     - 0.317 ns
     - 1.623 ns
   * - worst hold slack
     - at least 0 ns
     - 0.301 ns
     - 0.098 ns
   * - clock gate's own setup and hold check
     -
     - 7.215 ns, 0.658 ns
     - 7.741 ns, 0.248 ns
   * - detailed-routing violations
     - 0
     - 0
     -
   * - standard cells, filler cells left out
     -
     - 2104 (``flow`` on b7ce460, the same RTL)
     -
   * - cell area, block
     -
     - 31266 um², 300 by 300 um
     -

.. image:: img/layout_logic.png
   :width: 500

Model
-----

The chip team runs the loop as ``sorqclk.model.Loop`` with the parameters recorded at each corner
(``tests/cases/model_tt.json``, ``model_slow.json``, ``model_fast.json``), which
``make model-record`` merges from the gain and model benches' tables. They hold each rate's bands
and pump (``bands_rate2``, ``pump_rate2``, ``f_ref_rate2_hz``). They were recorded on the circuit of
11d8a1f before div_iq's substrate ties (31444b1) and were not recorded again.
``doc/model.rst`` gives its equations and examples that run at every corner, and ``make model``
installs it with its Python packages alone, without the chip tools. The settling runs and tuning
curves plotted below are of the first rate in the CI run of 467bc85, before the second rate's
circuit, and were not drawn again.

.. image:: img/lock_corners.png

.. image:: img/tuning_tt.png

Blocks
------

The vco rows are from the gain bench in the clean-clone CI run of be55cc8 (first rate, then second), and the pump's currents
are under Pump current. The duty detector rows are from
``signoff sim`` of the two benches named, and the other rows from their block benches run with
``signoff sim`` when the block was last changed, each named in the row. The div_iq rows were run
before div_iq's substrate ties (31444b1) and were not repeated.

.. list-table::
   :header-rows: 1

   * - Block
     - Figure
     - tt
     - slow
     - fast
   * - coil (``coil_q``)
     - Q at 7.68 GHz, L
     - 11.0, 0.80 nH
     - 8.5
     - 14.3
   * - vco (``vco_tuning`` in ``gain``)
     - least reach from mid-rail inside 1/3 to 2/3 vdd
     - 95 %, 92 %
     - 88 %, 82 %
     - 104 %, 100 %
   * - vco (``vco_tuning`` in ``gain``)
     - Kvco at 0.35 and 0.80 V, slope of the fitted tuning curves, MHz/V
     - 342 to 541, 324 to 514
     - 380 to 509, 357 to 484
     - 294 to 553, 276 to 529
   * - vco (``vco_tuning`` in ``gain``)
     - differential peak swing over 0.35 to 0.80 V, V
     - 0.99 to 1.19, 0.92 to 1.16
     - 0.67 to 0.95, 0.59 to 0.90
     - 1.24 to 1.41, 1.18 to 1.39
   * - div_iq (``div_iq_range`` alone on 16b1a08, extracted)
     - divided range at 0.36 V at its port, 70 % of the least slow swing
     - 5 to 10 GHz
     - 6 to 9.5 GHz
     - 4 to 11 GHz
   * - div_iq (``div_iq_range`` alone on 16b1a08, extracted)
     - least input that divides at 7.24 / 7.68 / 8.14 GHz
     - 107 / 79 / 62 mV
     - 219 / 163 / 90 mV
     - 62 / 51 / 45 mV
   * - div_iq (``div_iq_range`` alone on 16b1a08, extracted)
     - I/Q spacing error over 7.0 to 8.4 GHz, no mismatch
     - 0.45 to 0.63 ps
     - 0.81 to 1.08 ps
     - 0.56 to 0.79 ps
   * - div_iq (``div_iq_range`` alone on 16b1a08, extracted)
     - trim step, duty per code
     - -0.21 %
     - -0.32 %
     - -0.17 %
   * - div_iq (``div_iq_range`` alone on 16b1a08, extracted)
     - supply power at 7.68 GHz
     - 13.04 mW
     - 10.66 mW
     - 15.81 mW
   * - charge_pump (``pump_compliance`` on 15adefd, ideal 50 uA reference, band 0 and code 3)
     - compliance (5 %), V
     - 0.22 to 0.97
     - 0.27 to 0.84
     - 0.22 to 1.06
   * - charge_pump (``pump_compliance`` on 15adefd, ideal 50 uA reference, band 0 and code 3)
     - worst up/dn mismatch in 0.35 to 0.80 V
     - 1.7 %
     - 3.6 %
     - 2.8 %
   * - pfd (``pfd_pulse``)
     - up and dn width at zero phase error
     - 384 ps
     - 542 ps
     - 280 ps
   * - lock_detector (``lock_detector_pulse``)
     - lone-pulse threshold
     - 275 ps
     - 392 ps
     - 207 ps
   * - vctrl_monitor (``monitor_threshold``, inputs 2/1 um)
     - thresholds, V
     - 0.403, 0.800
     - 0.383, 0.761
     - 0.422, 0.838
   * - duty_detector (``duty_detector_settle``)
     - settling to 1 mV after the swap, ripple
     - 49 ns, 0.50 mV
     - 49 ns, 0.34 mV
     - 50 ns, 0.72 mV
   * - duty_detector (``comparator_offset``, 40 mismatch samples)
     - comparator offset, sigma
     - 2.9 mV
     - 3.0 mV
     - 2.9 mV
   * - bias (``bias_start`` on 93768e7)
     - ivco / CML V/R outputs / pump's V/R output, uA
     - 50.1 / 50.1 / 50.1
     - 55.6 / 42.4 / 39.4
     - 49.4 / 59.3 / 62.8

With 0.36 V at its port the drawn div_iq divides from 6.5 GHz at slow, below the VCO's lowest
frequency there (7.02 GHz, and 6.83 GHz with the rate capacitor in), so band search counts every band
through a dividing divider at either rate.

The VCO's tail is 100 diode units, 4.86 mA at tt, so band 0 swings at least 0.671 V at slow at the
first rate and 0.586 V at the second, over the 0.55 V set before the VCO is drawn. The rate capacitor
is a base part for band 7 behind its own switch and, beside each bank capacitor, a part in series
with that bit's switch, so it adds a share of the tank in every band: band 0 moves 2.44 % and band 7
2.20 % at tt, set so that the second rate keeps the first rate's coverage margins at the passive
crossings. At mid-rail each band at the second rate lies within -6.7 to +11.9 MHz of 7.50/7.68 of
the same band at the first rate at tt, -29.1 to -10.6 MHz at slow and +12.3 to +30.2 MHz at fast
(``gain`` in the CI run of be55cc8).

The CML V/R outputs follow vdd over the rppd by design, so the CML swings track the supply rather
than the sheet resistance. The pump's own V/R output has a 0.24 rsil share in its resistor, so the
pump's Icp R product against the filter's all-rppd R falls hot and rises cold, against the tank's
gain, which peaks hot.

Notes
-----

- The specification asks for accumulation varactors. The kit's accumulation device
  (sg13_hv_svaricap) stops a transient above 50 C, and a thin-oxide PMOS in its well is wholly in
  depletion over the compliance range. The VCO therefore uses sg13_lv_nmos with rfmode=1 as MOS
  varactors, coupled through cap_cmim and biased through rppd in three staggered sections.
- The coil is a pi model with Q = 11 at 7.68 GHz and 27 C. Its series loss carries the kit's
  aluminium coefficient (3.53e-3/K) and its substrate resistance the hole mobility's (T^2.2), so Q
  is 8.5 at 125 C.
- The reference is taken as noiseless. Its noise is the chip's budget.
- Jitter and phase noise are estimates from simulated sensitivities and device noise.
- div_iq and the logic are drawn. div_iq is 15600 um² (203.7 by 76.6 um) and the logic's block is
  90000 um² (300 by 300 um, about 43 % of its core in cells, ``flow`` on b7ce460). The other analog blocks are not drawn,
  so no total area is given.
