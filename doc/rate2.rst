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
     - 603
     - 0.553
     - 210
     - 1.92
     - 2.71
     - 370
   * - slow
     - SLOW
   * - fast
     - FAST

The runs are ``signoff sim signoff/sorqclk.toml loop_rate2`` on 18f0f87 (tt) and RUN (slow and
fast), with the VCO's first estimate of its rate capacitor. The first rate's settling runs read
0.82 / 2.12 / 1.09 ppm at tt / slow / fast in the clean-clone CI run of 467bc85.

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
     - 4, +3841 ppm
   * - start phase error
     - -1704 ps
   * - frequency error, last 64 cycles (transistor PFD, pump and filter)
     - 1.16 ppm
   * - model's frequency error over the same cycles
     - 0.32 ppm
   * - difference
     - 0.85 ppm
   * - static phase error, transistors and model
     - 2.93 ps, 0.02 ps
   * - phase error within 1 ps of its final value after
     - 215 cycles
   * - CPU (fit and parts, relock run)
     - 56 s, 572 s

The run is ``signoff sim signoff/sorqclk.toml relock --corner tt`` on cf8586a. The relock run takes
93746 time points for its 367 cycles, 6.1 ms a point (a 30-cycle probe of the same deck took
10390 points in 54 s). The loop bench's settling run at the second rate took 53679 points for 210
cycles in 330 s at tt. The difference between the two frequency errors is mostly the transistor
run's slow approach to its static phase error, which the model, without the pump's balance, does
not have.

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
     -
   * - duty after trim
     - 49.67 % (sample 15, I) to 50.43 % (sample 8, Q)
     - up to 50.44 % (sample 8, Q)
   * - codes at a rail
     - none
     - none

The run is ``make iq-rate2`` on f1f8336 (``-j 1``), 312 CPU seconds in all, 14.0 to 18.7 s a
sample. The 7.68 GHz figures are the iq bench's at tt in the clean-clone CI run of 467bc85.
