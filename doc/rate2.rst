Second rate: lock, relock and I/Q
=================================

At the second rate (15.0 Gb/s) a 234.375 MHz reference is multiplied by the same 32 to 7.50 GHz,
with the VCO's rate capacitor switched in. The runs below check lock, relock and the I/Q clocks
there with the benches of the first rate, each taking the rate as an option. Every figure names
the run that made it. The loop and relock runs are schematics with the Verilog-A phase model of VCO
and dividers fitted at that corner, and the iq runs simulate the extracted div_iq.

Settling run (``make loop-rate2``)
----------------------------------

Bench ``loop_rate2`` runs ``sorqclk.loop --rate2 --settle-only``: the VCO and divider chain with
the rate capacitor in fit the phase model of the band that reaches 7.50 GHz nearest mid-rail, and
the settling run of the loop bench (``benches/loop_behavioural.sp``) runs with its reference at
234.375 MHz from a 100 ps phase step. The run's length is counted from the slow pole as at the
first rate, in 240 MHz cycles, so each of its cycles is 2.3 % longer than it was sized for. The
frequency error is that of the last 64 reference cycles.

.. list-table::
   :header-rows: 1

   * - Corner
     - Band
     - Kvco at lock (MHz/V)
     - Lock vctrl (V)
     - Cycles
     - Frequency error (ppm)
     - Static phase error (ps)
     - CPU (s)
   * - tt
     - 4
     - 567
     - 0.547
     - 209
     - 3.65
     - 2.03
     - 442
   * - slow
     - 5
     - 610
     - 0.596
     - 233
     - 2.56
     - 10.27
     - 437
   * - fast
     - 2
     - 493
     - 0.719
     - 188
     - 0.62
     - 4.04
     - 400

The runs are ``signoff sim signoff/sorqclk.toml loop_rate2`` on 1491823, the sized rate capacitor
and pump step (the same commands as ``make loop-rate2``, one corner a core). Every run meets the
10 ppm of lock_settling, but tt and slow are over the 2.5 ppm, a quarter of that limit, that the
run's length is sized for. At tt the phase error came within 1 ps of its final value after 131
cycles, and over the window it moves by steps of about 0.4 ps from cycle to cycle on its way from
1.4 to 2.0 ps, so the drift between the window's end points reads 1.0 ps (the same kind of step as
the failure notes give for the settling deck's stiff clock nodes). At slow it stayed 1 ps from its
final value until cycle 230 of 233, so that run ends before its slow tail has settled. On the
first estimate of the rate capacitor the same runs read 1.92 / 4.43 / 0.81 ppm (18f0f87 at tt,
3e46b38 at slow and fast). The first rate's settling runs read 0.82 / 2.12 / 1.09 ppm at tt / slow
/ fast in the clean-clone CI run of 467bc85.

Relock from the clamp (bench ``relock``)
----------------------------------------

Bench ``relock`` (row lock_relock, tt only) runs the part of a relock from stored codes that
follows hold release. The clamp's 40 clk cycles have then held vctrl and vz at its mid-rail, so
the run starts there, in the band that the second rate's search keeps (the bracketing band whose
frequency at the clamp lies nearer 7.50 GHz). It lasts the 120-cycle lock wait and the 35-cycle
detection (155 clk cycles at 120 MHz, 303 reference cycles) and 64 reference cycles more, over
which the frequency error is read. The PFD is held in reset under hold, so the phase at release is
that of the hold-clear write. The run starts fb 0.4 of a reference period off the reference, on
the side to which the clamp's frequency error drives it, near the worst start that still leaves
one nearest fb edge for the model.

The model (``model.Loop`` on the bench's own fit, pump and filter, with equal up and down currents
and no PFD pulse) runs from the same phase error, vctrl and vz, read where the first pump pulse
begins. Its tuning curve is the fitted parabola that the phase model runs, out to 0.2 V from
either rail, where the pump's current falls away.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
   * - band, frequency at the clamp (0.5998 V)
     - 4, +3978 ppm
   * - Kvco and vctrl at lock
     - 567 MHz/V, 0.547 V
   * - start phase error
     - -1703.5 ps
   * - frequency error, last 64 cycles (transistor PFD, pump and filter; limit 10 ppm)
     - 1.18 ppm
   * - model's frequency error over the same cycles
     - 0.26 ppm
   * - difference
     - 0.92 ppm
   * - model's largest per-cycle difference, share of the start error
     - 7.5 %
   * - static phase error, transistors and model
     - 2.14 ps, 0.02 ps
   * - phase error within 1 ps of its final value after
     - 241 cycles
   * - CPU (clamp, fit and parts; relock run)
     - 51 s, 613 s

The run is ``signoff sim signoff/sorqclk.toml relock --corner tt`` on 1491823, the sized rate
capacitor and pump step. It takes 93865 time points for its 367 cycles, 6.5 ms a point. A 30-cycle
probe of the same deck took 10390 points in 54 s, and the loop bench's settling run at the second
rate takes about 50000 to 56000 points for its 187 to 231 cycles (below). The difference between the
two frequency errors is mostly the transistor run's slow approach to its static phase error, which
the model, without the pump's balance, does not have. On the first estimate of the rate
capacitor (cf8586a) the same run read 1.16 ppm, the model 0.32 ppm.

Model bench at the second rate
------------------------------

The model bench reads its own second-rate tuning: every band at the clamp with the rate capacitor
in, the whole curves of the two bands that bracket 7.50 GHz there, and the pump with rate high,
because the pump's netlist uses the rate input (its base step). The cold start at the second rate
writes RATE in the bias wait, and the relock runs from the first rate's lock with both rates' codes
stored, timed from the hold-clear write to the lock flag.

.. list-table::
   :header-rows: 1

   * - Corner
     - Search band (frequency at the clamp)
     - cold_start_rate2 (band)
     - relock (band)
     - Added CPU
     - CPU of the bench
   * - tt
     - 4 (7.548 GHz; band 3 7.442 GHz)
     - 6.00 us (3)
     - 1.675 us (4)
     - 133 s
     - 716 s
   * - slow
     - 5 (7.503 GHz)
     - 6.00 us (5)
     - 1.675 us (5)
     - 113 s
     - 705 s
   * - fast
     - 2 (7.474 GHz)
     - 6.00 us (2)
     - 1.675 us (2)
     - 154 s
     - 797 s

The runs are ``signoff sim signoff/sorqclk.toml model`` on 1491823 at each corner, and every row of
the bench (jitter, reference_spur, cold_start, cold_start_rate2, relock) is met at every corner. The
added CPU is the pump's second read, the second-rate tuning reads and the two sequencer runs. The
bench now costs 12 to 13 minutes a corner against the 8 it aims at. Its first-rate parts alone cost
583 / 592 / 643 s in these runs, where the clean-clone CI run of 467bc85 spent 432 / 432 / 458 s on
the same work, so about 150 s of the excess is the machine's load during these runs and the rest
the second rate's reads. At tt the search keeps band 4, nearer 7.50 GHz, while the cold start's
count keeps band 3: the two lie 58 and 48 MHz from the target, a tie within the count's step, and
both are read whole. The relock's 1.675 us is 50 ns (6 clk cycles) over the 1.625 us of the clamp,
lock wait and detection, which is the logic's own timing of the lock flag.

I/Q at 7.50 GHz (``make iq-rate2``)
-----------------------------------

Bench ``iq_rate2`` runs ``sorqclk.iqbench --rate2``: the iq bench's 20 mismatch samples at tt with
div_iq driven at 7.50 GHz (3.75 GHz I/Q), every duty and spacing read over that rate's period.

.. list-table::
   :header-rows: 1

   * - Figure (worst of 20 samples)
     - 7.50 GHz
     - 7.68 GHz
   * - I-to-Q spacing error before trim
     - 2.41 ps (sample 4)
     - 2.36 ps
   * - duty before trim (code 16)
     - 49.31 % (sample 3, I) to 50.67 % (sample 4, Q)
     - not recorded
   * - duty after trim
     - 49.67 % (sample 15, I) to 50.43 % (sample 8, Q)
     - up to 50.44 % (sample 8, Q)
   * - codes at a rail
     - none
     - none

The run is ``make iq-rate2`` on f1f8336 (``-j 1``), 312 CPU seconds in all, 14.0 to 18.7 s a
sample. The VCO is not in this bench, so the sized rate capacitor leaves it as it is. The 7.68 GHz
figures are the iq bench's at tt in the clean-clone CI run of 467bc85.
