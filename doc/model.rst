Loop model
==========

The loop model is a sampled charge-pump PLL that advances one reference period at a time. Every
constant in it is measured on the schematic at the corner being modelled, by two benches. The gain
bench (``signoff sim signoff/sorqclk.toml gain``) reads every band's tuning curve, the pump, the
filter and the loop delay, and judges the range, overlap and loop rows. The model bench
(``signoff sim signoff/sorqclk.toml model``) reads what jitter, spur and cold start need, with the
tuning of every band at the clamp's mid-rail and of the two bands either side of 7.68 GHz there.
It reads the same again with the rate capacitor in, against 7.50 GHz, and the pump with rate high
where the pump's netlist uses the rate input, for ``bands_rate2``, ``pump_rate2`` and
``f_ref_rate2_hz``, then runs the cold start at both rates and the relock from stored codes.
Each bench writes its parameters in its run folder (``gain_parameters.json``,
``model_parameters.json``), and ``make model-record`` runs both at the three corners and the two
crossings kept as rows and merges them with ``scripts/record_model.py`` into
``tests/cases/model_*.json``, the model bench's file with every band's curve from gain. The logic
bench and the tests read these. The files now in the repository were recorded on the circuit of 11d8a1f, with the VCO's rate
capacitor and raised tail and the pump's rate step, and hold the second rate's bands and pump.

Running the model
-----------------

Each example below runs from the top of the repository on the recorded parameters of one corner,
named by ``corner`` in its first lines (``tt``, ``slow`` or ``fast``). The bands are those that the
cold start keeps at each corner (below), and ``code`` is the PUMP code after reset.

.. code-block:: python

   import numpy as np
   from sorqclk.model import Loop, load

   corner = "tt"
   band = {"tt": 4, "slow": 5, "fast": 2}[corner]  # the band that the cold start keeps
   loop = Loop(load(f"tests/cases/model_{corner}.json"), band=band, code=1)
   vlock = loop.lock_point()
   response = loop.transient(480, phase_error_s=20e-12, vctrl_v=vlock, vz_v=vlock)
   error = response["phase_error_s"]
   settled = np.flatnonzero(abs(error - error[-1]) > 0.2e-12)[-1] + 1
   bandwidth, margin = loop.crossover(vlock)
   print(f"{corner} band {band}: lock {vlock:.4f} V, static error {error[-1] * 1e12:+.2f} ps, "
         f"within 0.2 ps after {settled} cycles, {bandwidth / 1e6:.2f} MHz, {margin:.1f} degrees")

The transient is a 20 ps phase step from the lock point, 480 reference cycles (2 us) long, so it
ends more than 350 cycles after the error has come within 1 % of the step. It prints:

.. code-block:: text

   tt band 4: lock 0.5234 V, static error -1.24 ps, within 0.2 ps after 127 cycles, 5.07 MHz, 64.2 degrees
   slow band 5: lock 0.5385 V, static error +4.15 ps, within 0.2 ps after 135 cycles, 4.91 MHz, 65.4 degrees
   fast band 2: lock 0.7192 V, static error -0.33 ps, within 0.2 ps after 106 cycles, 5.13 MHz, 63.5 degrees

The recorded files carry no ``pump_balance_s``, so the static error here is that of the pump's DC
mismatch over the PFD's pulse. The loop bench adds the balance that it finds on transistors.

``band`` and ``code`` are the register values, and both can be changed between cycles, as can
``tank_offset`` (a fractional shift of every tuning curve), ``vctrl``, ``vz`` and ``phase_error``.
``cycle(hold=True)`` models the pump in hold, with vctrl and vz clamped towards ``hold_vctrl_v``.

Cold start
~~~~~~~~~~

``sorqclk.logicbench.cold_start`` runs the sequencer RTL in Icarus through cocotb around the model
from reset release, so it needs Icarus as well as the Python packages (it is left out of
``make model``). It returns ``cold_start_us`` (reset release to ``locked``, None when the loop never
locks), ``locked``, ``band`` (the band kept) and ``search_failed``.

.. code-block:: python

   from sorqclk.logicbench import cold_start

   corner = "tt"
   start = cold_start(f"tests/cases/model_{corner}.json", f"build/cold_start_{corner}")
   print(f"{corner}: {start['cold_start_us']:.2f} us, locked {start['locked']}, band {start['band']}, "
         f"search_failed {start['search_failed']}")

It prints:

.. code-block:: text

   tt: 6.00 us, locked True, band 4, search_failed False
   slow: 6.00 us, locked True, band 5, search_failed False
   fast: 6.00 us, locked True, band 2, search_failed False

At tt the search keeps band 4 (lock point 0.523 V) rather than band 3 (0.707 V). At the hold
voltage the two count about 515.0 and 508.0, 3.0 and 4.0 from 512, so band 4 is the nearer.

Loop in python-control
----------------------

``Loop`` also gives its loop at a chosen vctrl as python-control systems, so ``control.margin``,
``control.bode_plot`` and ``control.step_response`` work on it directly.

.. list-table::
   :header-rows: 1

   * - Method
     - System
   * - ``open_system(vctrl)``
     - G, fb phase over reference phase with the loop open, and the delay T/2 + d as a Padé
       approximant of order 5 (``StateSpace``)
   * - ``open_system(vctrl, sampled=True)``
     - G sampled at the reference rate, dt = 1/f_ref (``TransferFunction``)
   * - ``closed_system(vctrl, sampled=False)``
     - G/(1 + G), fb phase over reference phase
   * - ``error_system(vctrl, sampled=False)``
     - 1/(1 + G), phase error over reference phase

Each raises ValueError where Kvco or the pump current is not positive at vctrl, as on a flat
tuning curve.

.. code-block:: python

   import math

   import control
   import numpy as np
   from sorqclk.model import Loop, load

   corner = "tt"
   band = {"tt": 4, "slow": 5, "fast": 2}[corner]
   loop = Loop(load(f"tests/cases/model_{corner}.json"), band=band, code=1)
   vlock = loop.lock_point()
   time = loop.period * np.arange(481)
   for sampled in (False, True):
       _, phase_margin, _, crossing = control.margin(loop.open_system(vlock, sampled))
       step = control.step_response(loop.closed_system(vlock, sampled), T=time)
       peak = step.outputs.argmax()
       print(f"{corner} {'sampled' if sampled else 'continuous'}: {crossing / (2 * math.pi) / 1e6:.2f} MHz, "
             f"{phase_margin:.1f} degrees, peak {step.outputs[peak]:.3f} at {step.time[peak] * 1e9:.0f} ns, "
             f"{step.outputs[-1]:.4f} at 2 us")

The step responses are given 2 us, on the reference period's grid, because python-control's own
choice of time ends the continuous one at 110 ns at tt, at 1.119 and before it has settled. It
prints:

.. code-block:: text

   tt continuous: 5.07 MHz, 64.2 degrees, peak 1.129 at 108 ns, 1.0000 at 2 us
   tt sampled: 5.07 MHz, 68.0 degrees, peak 1.121 at 117 ns, 1.0000 at 2 us
   slow continuous: 4.91 MHz, 65.4 degrees, peak 1.111 at 117 ns, 1.0000 at 2 us
   slow sampled: 4.91 MHz, 69.2 degrees, peak 1.105 at 125 ns, 1.0000 at 2 us
   fast continuous: 5.13 MHz, 63.5 degrees, peak 1.149 at 108 ns, 1.0000 at 2 us
   fast sampled: 5.14 MHz, 67.2 degrees, peak 1.139 at 113 ns, 1.0000 at 2 us

The unity-gain frequency and phase margin of the continuous system match ``crossover`` in the first
example. The gain margin is left out. The loop has two integrators, so its phase is -180 degrees
near DC as well, and on the sampled loop at fast ``control.margin`` reads that crossing (2e-8 at
310 Hz) instead of the one above the unity-gain frequency. On some sampled loops ``control.margin``
warns that it falls back to frequency data, because the loop's numerator is small beside its
denominator. That method and the polynomial one agree within 1e-6 degree on every recorded loop
(see below).

``tests/test_model_examples.py`` runs every example here at each corner and compares what it prints
with the lines above.

Equations
---------

The filter is R in series with Cz, with Cp across both, driven at vctrl by the pump. We write its
state as the total charge q = Cp·vctrl + Cz·vz and the difference u = vctrl − vz. For a constant
pump current I over a time h:

- q grows by I·h.
- u relaxes towards I·τ/Cp with τ = R·Cz·Cp/(Cz + Cp).

These are exact, so the model takes no time step inside a reference period. A period is split
into four segments of constant current:

#. the loop delay d with no current (PFD and divider delay, measured),
#. the phase error θ with the up current (θ > 0, fb late) or the down current (θ < 0),
#. the PFD's reset pulse w with both currents on, which leaves their mismatch,
#. the rest of the period with no current.

The VCO runs through each segment on its tuning curve, and the cycles it makes in the period are
integrated by Simpson's rule (``scipy.integrate.simpson``, 64 intervals) on f(vctrl(t)), with
vctrl(t) = (q + I·t + Cz·u(t))/(Cz + Cp). The first ten time constants of u get a rule of their
own, because τ can be far shorter than the segment. With Φ cycles in the period T, the next fb edge
comes N·T/Φ after the last one, so

    θ(n+1) = θ(n) + N·T/Φ − T.

A tri-state PFD keeps pumping in one direction beyond a full period of error, so θ is wrapped into
±T and the on-time is limited to T − d.

The tuning curve of a band is a monotone cubic through the measured points, held at its end values
outside the measured span. At the ends of that span the pump current that would push vctrl
further is taken as zero, because the pump has lost its current there, while R and the
capacitors keep exchanging charge. The pump current is interpolated against vctrl from the pump sweep, separately for
up and down.

The pump's base current is wired from the band code, so every band has its own currents. The model
reads up and down currents, and Icp = (up + down)/2 below, from the sweeps of the present band and
code, Icp(band, code, vctrl). A band change between cycles changes the pump current with the tuning
curve, and G(s) of a band holds that band's Icp and Kvco together.

In frequency, the loop gain is

    G(s) = Icp·Kvco·Z(s)/(N·s) · exp(−s·(T/2 + d))

with Kvco in Hz/V, Z the filter impedance and T/2 for the sampling of the PFD. The bandwidth is the
unity-gain frequency of G, and the phase margin is read there. ``closed_loop`` gives G/(1 + G),
the transfer from reference phase to fb phase, and ``error_transfer`` gives 1/(1 + G).

``open_system`` gives the same G with the delay as a Padé approximant of order 5, whose phase stays
within 0.1 degree of the exponential up to f_ref/2 for any loop delay under one period. We compared
both systems with ``crossover`` at 560a6fa over every band, code and vctrl of the five recorded
files (1760 loops), and the figures of this section come from that run of the model. On the
continuous system ``control.margin`` matches ``crossover`` to 1e-9 in frequency and in degrees.

The sampled loop is the small-signal form of ``cycle``. The pump's charge lands d after the
reference edge, and the next edge sees the phase that the VCO has made since, so

    G(z) = T · Σ g(k·T − d)·z^−k, summed from k = 1,

with g the impulse response of Icp·Kvco·Z(s)/(N·s). On a straight tuning curve without a reset
pulse, its step response follows ``transient`` within 2e-5 of a 1 ps step. It has no T/2 term.
That term stands for the sampling in the continuous loop, and it holds only while the proportional
path responds to the pump as a step, that is while τ = R·Cz·Cp/(Cz + Cp) is far under T. In the
recorded filters τ is 1.4 to 1.9 T, so Cp spreads each charge over several periods and the sampling
costs little phase beyond the loop delay. The sampled loop's unity-gain frequency is within
0.08 % of ``crossover``'s, and its phase margin is higher by 180·fc/f_ref degrees within 0.1 degree
(1.6 to 5.1 degrees). The rows stay judged on ``crossover``, the more pessimistic figure. The gain
margins differ more, because the continuous loop's phase reaches −180 degrees far out (31 MHz in the
loop above), where its T/2 term no longer stands for the sampling. The gain margin is not a row.

Parameters
----------

The bench measures each parameter at its corner, with the transistor bias block feeding the pump
and every CML tail.

.. list-table::
   :header-rows: 1

   * - Key
     - Measured by
   * - ``bands``
     - VCO tuning bench, every band at 0.30 V to 0.85 V and 1/3, 1/2 and 2/3 of vdd, with div_iq as
       load (gain bench). The points outside 0.35 V to 0.80 V give the slope at the ends of
       compliance. Each point is a run of 2.4 ns from a kicked tank, read over 8 periods from 1 ns,
       and a point that meets another (2/3 of vdd and 0.80 V at 1.2 V) is copied. The model bench
       runs the same deck for every band at ``hold_vctrl_v`` alone (``hold``), which is what the
       search counts, and then over the whole grid for the two bands either side of 7.68 GHz there
       (``first_band``, ``last_band``). Its other bands hold one frequency and no Kvco
   * - ``pump``
     - pump with the bias block, DC sweep of vctrl from 0.30 V to 0.85 V per band, code and direction
       (64 sweeps). One entry per band holds ``band``, ``icp_a`` (the mean of up and down at 0.575 V
       for codes 0 to 3) and ``compliance`` (per code, ``vctrl_v``, ``up_a`` and ``dn_a``). A band
       of ``bands`` without an entry fails the model. A hand-made table may give ``icp_a`` alone,
       four currents that every band shares, and never both
   * - ``r_ohm``, ``cz_f``, ``cp_f``
     - AC impedance of vctrl with the filter, the idle pump, the VCO, the vctrl monitor and the wire
       estimate, fitted from 100 kHz to 300 MHz. ``cp_f`` includes every parasitic on vctrl
   * - ``loop_delay_s``
     - PFD delay (reference pin to up) plus the divider delay (tank to fb), each stage timed from
       its latest input edge in the running chain, as the mean of the medians to its rising and to
       its falling output edges. The gain bench runs the chain for 16 ns, the model bench for 22 ns
   * - ``pfd_pulse_s``
     - mean up and down pulse width at zero phase error
   * - ``hold_vctrl_v``, ``clamp_settle_s``
     - operating point of the pump in hold, and the time for vctrl and vz to settle within 1% of
       their start distance from it, from 0.35 V and from 0.80 V
   * - ``window_v``
     - vctrl monitor thresholds
   * - ``wide_threshold_s``
     - lock detector's lone-pulse threshold (``lock_detector_pulse`` with ``full=0``, which leaves
       out the fixed widths, the phase-error threshold and clear)
   * - ``enable_to_fb_s``
     - bias start from enable, VCO growth from a 0.1 fC kick to 0.9 of its swing, and the chain from
       a running tank to the first fb edge after which every period is within 1%
   * - ``pump_valid_s``, ``tail_valid_s``
     - from bias enable under hold, the time after which the slower of the up and down currents and
       the VCO tail's gate stay within 1 % of their values just before a release at 2 us
   * - ``duty_step_pct``, ``duty_offset_pct``
     - div_iq range bench with ``full=0``: trim step from codes 0 and 31 and duty of I and Q at code
       16, all at 7.68 GHz, and the divided range by bisection on its grid. The sensitivity search
       and the free-running case are left out

Start-up is measured as three short runs in series because one run from enable to fb would take
about 25 CPU minutes at every corner. The VCO run is seeded with a charge of 0.1 fC, about 0.2 mV on
the tank, which is close to its kT/C noise, so that its growth time stands for a real start. It ends
at 12 ns, where the swing has settled, and its check of the last 4 ns fails the bench where the
swing still moves. The model bench's chain run keeps its 22 ns, whose waves the jitter estimate
takes its slews from.

Bench figures
-------------

The gain bench prints the range, overlap and reach of the bands from the tuning deck, and evaluates
bandwidth and phase margin for every band and pump code from 0.35 V to 0.80 V in 50 mV steps and at
0.575 V, each with the pump current that the bias block gives there, because Kvco can peak between
the ends and the middle of the window. It prints the worst cases with the band, code and vctrl where
they fall (for example ``bw_min_band``), and beside them the loop's design targets, which never gate:
unity-gain frequency from 2.75 to 6.75 MHz and at least 60 degrees of margin
(``target_bw_min_mhz_met`` and so on, and ``targets_met``). The targets leave room for the extracted
vctrl wiring and for the crossings of the corners, which the rows at ss, 1.14 V, -40 C and ff,
1.14 V, 125 C judge on the same figures. A second tuning read (the second rate) prints the same
figures with ``_rate2`` before the unit. The bench fails when a deck fails or a figure is missing,
and prints its CPU by deck (``cpu_vco_tuning_s`` and so on, ``cpu_python_s`` for the sweep) and in
total (``cpu_s``).

The model bench prints each band's frequency at the clamp (``f0_clamp_ghz`` and so on) and the
band nearest 7.68 GHz there (``search_band``). Of the two bands read whole, the one whose lock point
lies nearest 0.575 V is the lock band for the spur and jitter (``lock_band``, ``lock_vctrl_v``), as
before the split. A cold start that locks in a band outside the two fails the bench. It also runs ``hold_release``: the pump and the VCO tail on one bias block from its enable,
under hold, and then hold released into the filter at zero phase error. It prints the times after
which the pump's current and the tail's gate stay within 1 % (``pump_valid_ns``, ``tail_valid_ns``),
which the sequencer's bias wait must cover, and the largest move of vctrl in the 100 ns after
release (``release_kick_mv``, the normal ripple of a cycle included).

Jitter is the estimate from .noise and the impulse sensitivity function, with the PFD's on-time
measured at the static phase error that the spur search below finds. Cold start runs the sequencer
RTL around this model. Both are described with their own benches.

Reference spur
~~~~~~~~~~~~~~

The reference spur comes from ``model_spur``, a transient of the PFD, the pump, the filter, the
bias block, the lock detector and the vctrl monitor clocked at 120 MHz through a kit buffer. fb
comes from the last TSPC stage, as in the loop, with its 480 MHz clock through a kit buffer placed
ahead by the stage's rising delay in the chain run (``tspc_rise_delay_ps``). The stage's slow edge
(about 170 ps at tt against a buffer's 30 ps) moves the balance by tens of ps. The VCO's varactors
load vctrl with the tail off. A 0 V source in the pump's output counts the charge that the pump
leaves on vctrl in each reference period.

In lock, fb sits where that charge is zero. The pump's DC mismatch does not set this point, because
the charge comes from switching (dn rises and falls ahead of up), so the bench searches for it as a
loop would:

- Each run starts from the operating point with vctrl and vz at the lock point. It counts the
  pump's charge over periods 5 and 6, from 0.2 ns ahead of a reference edge, where the PFD and
  pump are at rest. The first four periods are left out while the pump's dummy node settles.
- The first run puts fb 5 ps late (positive is fb late), near the balance that the loop bench
  finds with fb from the same stage. Its charge and the slope Icp/(Cz + Cp), which is what the up current adds
  per picosecond of offset, predict the root, and the second run lands 25 % of that step and 1 ps
  past it. When that run keeps the sign, the end of the -100 to +200 ps bracket beyond it is run,
  and then the other end. The charge must change sign inside that bracket.
- False position with the Illinois rule then takes at most six more runs. A step that lands within
  2.5 ps of an earlier run nearly always balances, so it is run as the long spur run below, whose
  first periods are those of a short run at the same offset. The ramp bends enough that a first
  step 3 to 4 ps from the bracket's end missed the tolerance (slow and fast), so a search takes
  two or three short runs and the long one.
- The search stops when the charge, as the ramp it makes on vctrl once R has shared it with Cz
  (Q/(Cz + Cp)), is within 0.5 µV a period, about 12 aF or 0.06 ps of offset at tt. A bracket
  without a sign change, or a search that does not get there, fails the bench.

The offset found is printed as ``spur_fb_offset_ps``, and the mean lag of fb's rising edges behind
the reference's at the PFD over the long run's read window as ``static_phase_error_ps``, the PFD
and pump's static phase error with fb lagging ref. The jitter estimate measures the PFD's on-time at
that lag. The runs are written to ``spur_balance.json``, and their number, the long run
among them, is ``spur_balance_runs``. The CPU of the short runs is ``cpu_spur_balance_s`` and that
of the long run ``cpu_model_spur_s``.

The tones come from one run of 19 periods at that offset. The vctrl tones at 120 MHz and 240 MHz
are fitted with a linear drift over the last four periods of 120 MHz, and each gives a sideband of
Kvco·A/(2·fm) with the lock band's Kvco at the lock point (``spur_kvco_mhz_per_v``). The worst of the two is
``spur_dbc``. The pump's charge over the same window is printed as the vctrl ramp that it makes
over the whole window (``spur_residual_ramp_mv``), and the bench fails when it exceeds 1 µV a
period. vctrl itself still moves in the window (``spur_vctrl_drift_mv``), because the monitor's
isolation (200 kOhm and 0.25 pF) settles to its own kickback with a 50 ns time constant after the
operating point. That current is smooth and goes into the fit's drift term. A charge left by the
pump is a step in every period and reads as a tone, which is why the search counts the pump's
charge rather than vctrl's.

Results
-------

The figures below come from the model bench at each corner in the CI run of 6a91a8e, with the pump
codes of 222 to 243 uA at tt, Cz of 22.8 pF and div_iq extracted. The block figures are from the
schematic with div_iq's extraction, and the loop figures from the model fitted to them.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - Limit
   * - Range over 0.35 to 0.80 V (GHz)
     - 7.217 to 8.172
     - 7.003 to 8.036
     - 7.381 to 8.252
     - covers 7.53 to 7.83
   * - Least band overlap (%)
     - 108.6
     - 96.8
     - 114.9
     - at least 20
   * - Least bandwidth (MHz), band, code, vctrl
     - 3.160, 0, 0, 0.35 V
     - 2.868, 0, 0, 0.80 V
     - 2.870, 0, 0, 0.35 V
     - at least 2.5 (target 2.75)
   * - Greatest bandwidth (MHz), band, code, vctrl
     - 5.947, 7, 3, 0.65 V
     - 5.899, 7, 3, 0.60 V
     - 5.919, 7, 3, 0.65 V
     - at most 7.5 (target 6.75)
   * - Least phase margin (degrees), band, code, vctrl
     - 60.9, 7, 3, 0.65 V
     - 60.3, 7, 3, 0.60 V
     - 61.3, 0, 0, 0.35 V
     - at least 55 (target 60)
   * - Lock point, static phase error (fb late)
     - band 4, 0.527 V, 43.8 ps
     - band 5, 0.624 V, 65.9 ps
     - band 2, 0.661 V, 34.0 ps
     -
   * - Balancing search runs, residual ramp over the read window (mV)
     - 4, -0.0027
     - 4, +0.0016
     - 4, -0.0020
     -
   * - Reference spur (dBc), 240 MHz tone
     - -69.3
     - -61.9
     - -69.9
     - at most -45
   * - Spur from the 120 MHz monitor clock (dBc)
     - -70.3
     - -69.0
     - -64.7
     -
   * - Jitter estimate (ps rms)
     - 0.26
     - 0.37
     - 0.28
     - at most 1.5
   * - Cold start (us)
     - 6.00
     - 6.00
     - 6.00
     - at most 8
   * - Icp per code with the bias block (uA)
     - 222.1, 230.3, 235.2, 243.3
     - 188.9, 195.4, 199.6, 206.0
     - 262.1, 272.1, 277.8, 287.7
     -
   * - R, Cz, Cp fitted on vctrl
     - 8.50 kOhm, 23.0 pF, 0.864 pF
     - 9.50 kOhm, 25.3 pF, 0.855 pF
     - 7.57 kOhm, 20.7 pF, 0.842 pF
     -
   * - Loop delay, PFD and divider (ps)
     - 216 + 724
     - 300 + 927
     - 155 + 599
     -
   * - Enable to valid fb (ns)
     - 88
     - 94
     - 75
     -
   * - Bench CPU (s)
     - 1101
     - 1007
     - 1132
     -

Every loop row holds at every corner, and so do the design targets. The least bandwidth falls where
Icp and Kvco are at their least (band 0, code 0, at the end of the window where the varactors'
transition leaves it), and the greatest at band 7, code 3, near the middle. The model bench at ss,
1.14 V and -40 C, a crossing kept as rows, gave 2.14 MHz there in that run, because the varactors'
transition moved with their threshold. It gives 2.92 MHz on d5c69b8 (Filter resistor with rhigh).

Balanced, the 240 MHz tone is 15 to 21 dB lower than the bench gave with fb offset by the pump's
DC mismatch (-48.6 / -46.1 / -48.9 dBc at tt / slow / fast in the CI run of 076a04e), and the spur
row has 17 dB of margin at the worst corner. At fast the 120 MHz tone of the monitor's clock is the
larger one. The search cost 97 to 216 CPU seconds a run in the CI run of d05de0e (``cpu_spur_balance_s``),
and 59 to 94 s in the CI run of 6a91a8e, with four runs at every corner.

Pump current per band
---------------------

The table above predates the pump's current per band (design review R31). With it and the VCO's
wider span, the model bench (``signoff sim signoff/sorqclk.toml model -j 5`` with
``scripts/record_model.py``, the recipe of ``make model-record``, on c47133f, schematic with div_iq
extracted) gives the figures below. The pump currents per band and code are in the datasheet's Pump
current section.

.. list-table::
   :header-rows: 1

   * - Run
     - Least bandwidth (MHz), band, code, vctrl
     - Greatest bandwidth (MHz), band, code, vctrl
     - Least phase margin (degrees)
     - Pump mismatch (%)
     - Spur (dBc)
     - Jitter (ps rms)
   * - tt
     - 3.543, 0, 0, 0.35 V
     - 6.411, 0, 3, 0.65 V
     - 59.0
     - 1.80
     - -69.9
     - 0.27
   * - slow
     - 3.616, 0, 0, 0.35 V
     - 6.296, 5, 3, 0.65 V
     - 58.8
     - 2.79
     - -59.0
     - 0.40
   * - fast
     - 3.196, 0, 0, 0.35 V
     - 6.237, 1, 3, 0.65 V
     - 60.1
     - 1.99
     - -69.8
     - 0.24
   * - ss, 1.14 V, -40 C
     - 2.857, 0, 0, 0.80 V
     - 5.171, 0, 3, 0.50 V
     - 60.9
     - 3.01
     - -63.5
     - 0.31
   * - ff, 1.14 V, 125 C
     - 3.305, 0, 0, 0.35 V
     - 7.122, 7, 3, 0.65 V
     - 59.2
     - 3.74
     - -64.6
     - 0.30

Every loop row holds, bandwidth_low at ss, 1.14 V and -40 C included. The design targets hold at ss,
1.14 V and -40 C and at fast, and miss elsewhere: the phase margin is 58.8 to 59.2 degrees at tt,
slow and ff, 1.14 V, 125 C, and the greatest bandwidth there is 7.12 MHz against 6.75. The level was
chosen from a model study that gave 2.77 to 6.80 MHz at the two crossings, but the up mirrors' 12.8 um
fingers give about 6 % more than their share, so every current stands about 5 % above the study's. A
base current about 5 % lower was the next step, but no pump level meets the targets alone, and the
filter changed instead (below).

The pump deck now runs twice, the 64 sweeps without the vctrl node's circuit and the vctrl node alone,
which costs 23 to 41 CPU s a run (``cpu_model_pump_s``), about what its 8 sweeps cost before. In one
deck the 64 sweeps had cost 193 to 267 s (``model --corner tt`` on db4e48e). The bench took 1312,
1176, 1613, 1442 and 1418 CPU s at tt, slow, fast and the two crossings in these runs, five side by
side beside other jobs.

Filter resistor with rhigh
--------------------------

This filter was replaced by the one of the next section, which keeps to rppd and cap_cmim.

The pump level alone could not meet the design targets, nor could any level with the filter's zero and
pole moved (Design failures, Failures of the loop's spread). The filter's R now takes a fifth of
rhigh in series, whose temperature coefficient lowers the loop's gain at 125 C and raises it at
-40 C against the pump's rppd reference, and the drawn Cp is 0.2 pF. The model bench on d5c69b8
(the ``make model-record`` recipe, schematic with div_iq extracted) gives the figures below, and
``scripts/crossings.py --bench model`` on the same circuits gives the passive crossings.

.. list-table::
   :header-rows: 1

   * - Run
     - Least bandwidth (MHz), band, code, vctrl
     - Greatest bandwidth (MHz), band, code, vctrl
     - Least phase margin (degrees)
     - R, Cz, Cp fitted
     - Spur (dBc)
     - Jitter (ps rms)
   * - tt
     - 3.426, 0, 0, 0.35 V
     - 6.252, 0, 3, 0.65 V
     - 62.4
     - 8.07 kOhm, 23.0 pF, 0.754 pF
     - -68.5
     - 0.27
   * - slow
     - 3.421, 0, 0, 0.35 V
     - 6.028, 5, 3, 0.65 V
     - 63.3
     - 8.81 kOhm, 25.3 pF, 0.697 pF
     - -57.3
     - 0.39
   * - fast
     - 3.088, 0, 0, 0.35 V
     - 6.042, 1, 3, 0.65 V
     - 62.0
     - 7.17 kOhm, 20.7 pF, 0.750 pF
     - -68.6
     - 0.24
   * - ss, 1.14 V, -40 C
     - 2.915, 0, 0, 0.80 V
     - 5.317, 0, 3, 0.50 V
     - 63.2
     - 9.36 kOhm, 25.3 pF, 0.772 pF
     - -61.8
     - 0.31
   * - ff, 1.14 V, 125 C
     - 3.021, 0, 0, 0.35 V
     - 6.504, 7, 3, 0.65 V
     - 61.7
     - 6.85 kOhm, 20.9 pF, 0.674 pF
     - -63.4
     - 0.29
   * - ss devices, bcs passives, 1.14 V, 125 C
     - 3.721, 0, 0, 0.35 V
     - 6.301, 3, 3, 0.65 V
     - 62.7
     - 6.87 kOhm, 20.7 pF, 0.661 pF
     - -49.6
     - 0.36
   * - ff devices, wcs passives, 1.26 V, -40 C
     - 2.866, 0, 0, 0.35 V
     - 5.802, 0, 3, 0.65 V
     - 62.7
     - 9.35 kOhm, 25.3 pF, 0.793 pF
     - -68.9
     - 0.23

Every design target holds in every run. The fitted R is 0.95 of its value before at tt (8.07
against 8.49 kOhm) and 0.88 at ff, 1.14 V, 125 C (6.85 against 7.75 kOhm), where the loop's gain
had peaked. The fitted Cp fell by 0.15 to 0.18 pF at the three corners, against 0.16 pF less drawn. The bench took
1167, 1082, 1477, 1238 and 1308 CPU s at tt, slow, fast and the two crossings, five side by side
beside three other jobs.

Filter on rppd with an rsil share in the pump's reference
----------------------------------------------------------

The specification builds the loop filter from rppd and cap_cmim, so R is all rppd again (8.36
kOhm at tt and 27 C), with Cz and the drawn Cp unchanged. The switch that shorts R under hold now
sits in the charge pump beside the clamp, and vz is a port of both cells. The temperature slope
that rhigh gave R now comes from the pump's current. The bias block gives the pump a V/R reference
of its own, a copy of the CML tails' OTA on the same vdd/2, whose resistor is 0.76 rppd (9.27
kOhm) and 0.24 rsil (2.93 kOhm) at tt and 27 C. rsil's +3100 ppm/K against rppd's +170 makes Icp
fall hot and rise cold against R, and the CML tails keep the rppd-only reference. The copy draws 69
uA more from the supply (``bias_start`` at tt: 489 against 420 uA).

``bias_start`` (``signoff sim`` on 3d23398, schematic) gives the pump's reference against the CML
tails' below. With rppd alone both were equal at every corner.

.. list-table::
   :header-rows: 1

   * - Run
     - ipump (uA)
     - ic2c (uA)
     - ipump / ic2c
   * - tt
     - 50.09
     - 50.08
     - 1.000
   * - slow
     - 39.35
     - 42.36
     - 0.929
   * - fast
     - 62.75
     - 59.29
     - 1.058
   * - ss, 1.14 V, -40 C
     - 45.06
     - 43.26
     - 1.042
   * - ff, 1.14 V, 125 C
     - 49.64
     - 52.24
     - 0.950
   * - ff, 1.14 V, 125 C, rsil wcs
     - 45.61
     - 52.24
     - 0.873
   * - slow, rsil bcs
     - 42.35
     - 42.36
     - 1.000

The share was sized on the model before it was built. The model bench's loop sweep ran on the
parameters recorded from d5c69b8, with every pump current scaled by the ratio of the new reference
to the old one and R by its own ratio, each taken from the kit's resistors at that corner and
temperature in ngspice. The passive crossings, which have no recorded parameters, took the change
that the sweep gave at the crossing row of the same temperature and passives. These studies were
not built.

- A share of 0.165 gives the pump the temperature slope that rhigh gave R. It left 0.8 % to the
  greatest bandwidth target (6.69 MHz at ff, 1.14 V, 125 C), because the process share that rhigh
  had carried is gone (Design failures, Failures of the filter on rppd).
- A grid over the share (0.2 to 0.3) and R (0.98 to 1.02 times) put its best at a share of 0.24
  with R unchanged: 2.82 to 6.59 MHz and at least 61.95 degrees over the corners, the four crossings
  and both rsil splits, 2.4 % inside both bandwidth targets.

The kit's corner libraries set every resistor's sheet in one section (``res_typ``, ``res_bcs``,
``res_wcs`` of cornerRES.lib: rppd 260 / 234 / 286 and rsil 7.0 / 6.02 / 7.98 Ohm a square), so at
every corner that signoff runs rsil follows rppd. A corner's ``params`` are written after its
libraries and override one sheet (checked in ngspice: a ``.param rsh_rsil=6.02`` after ``res_wcs``
takes a 100 um rsil from 87.2 to 68.0 Ohm and leaves rppd). The crossings' configuration uses that
for two cases of rsil at the other corner to rppd, each where the split pushes the loop toward its
nearer target: ff, 1.14 V, 125 C with bcs passives and rsil wcs (Icp low where the least bandwidth
is least), and slow with rsil bcs (Icp high at the corner whose reference is lowest).

The model bench gives the figures below (``signoff sim signoff/sorqclk.toml model`` at tt, slow and
fast with their own supply and temperature on 28b5c50, and ``scripts/crossings.py --bench model``
at the crossings and the splits on 28b5c50 and 6f1935d, whose circuits and decks are the same;
schematic with div_iq extracted).

.. list-table::
   :header-rows: 1

   * - Run
     - Least bandwidth (MHz), band, code, vctrl
     - Greatest bandwidth (MHz), band, code, vctrl
     - Least phase margin (degrees)
     - R, Cz, Cp fitted
     - Spur (dBc)
     - Jitter (ps rms)
     - Pump mismatch (%)
     - CPU (s)
   * - tt
     - 3.423, 0, 0, 0.35 V
     - 6.246, 0, 3, 0.65 V
     - 62.3
     - 8.06 kOhm, 23.0 pF, 0.758 pF
     - -68.5
     - 0.27
     - 1.80
     - 575
   * - slow
     - 3.267, 0, 0, 0.35 V
     - 5.768, 5, 3, 0.65 V
     - 63.9
     - 9.02 kOhm, 25.3 pF, 0.696 pF
     - -58.9
     - 0.39
     - 2.55
     - 512
   * - fast
     - 3.249, 0, 0, 0.35 V
     - 6.369, 1, 3, 0.65 V
     - 62.2
     - 7.18 kOhm, 20.7 pF, 0.753 pF
     - -68.6
     - 0.24
     - 1.78
     - 642
   * - ss, 1.14 V, -40 C
     - 2.864, 0, 0, 0.80 V
     - 5.222, 0, 3, 0.50 V
     - 63.6
     - 8.79 kOhm, 25.3 pF, 0.779 pF
     - -60.8
     - 0.30
     - 2.87
     - 627
   * - ff, 1.14 V, 125 C
     - 3.058, 0, 0, 0.35 V
     - 6.622, 7, 3, 0.65 V
     - 62.7
     - 7.35 kOhm, 20.9 pF, 0.675 pF
     - -63.3
     - 0.30
     - 3.53
     - 582
   * - ss devices, bcs passives, 1.14 V, 125 C
     - 3.772, 0, 0, 0.35 V
     - 6.405, 3, 3, 0.65 V
     - 62.5
     - 7.37 kOhm, 20.7 pF, 0.661 pF
     - -50.3
     - 0.37
     - 4.05
     - 534
   * - ff devices, wcs passives, 1.26 V, -40 C
     - 2.816, 0, 0, 0.35 V
     - 5.702, 0, 3, 0.65 V
     - 63.3
     - 8.78 kOhm, 25.3 pF, 0.796 pF
     - -69.7
     - 0.22
     - 2.52
     - 584
   * - ff, 1.14 V, 125 C, bcs passives, rsil wcs
     - 2.848, 0, 0, 0.35 V
     - 6.163, 7, 3, 0.65 V
     - 62.0
     - 7.35 kOhm, 20.9 pF, 0.674 pF
     - -63.3
     - 0.30
     - 3.24
     - 569
   * - slow, rsil bcs
     - 3.493, 0, 0, 0.35 V
     - 6.152, 5, 3, 0.65 V
     - 63.0
     - 9.02 kOhm, 25.3 pF, 0.698 pF
     - -57.3
     - 0.39
     - 2.79
     - 512

Every design target holds in every run, the two rsil splits included. The least bandwidth is 2.82
MHz with ff devices and wcs passives and the greatest 6.62 MHz at ff, 1.14 V, 125 C, 2.4 % and 1.9
% inside the targets, and the least phase margin is 62.0 degrees, with rsil at wcs at ff, 1.14 V, 125 C. The study had
predicted every worst case within 1.4 % (2.82 and 6.59 MHz). Against the filter with rhigh, the
hot corners lose gain and the cold ones keep it: the greatest bandwidth at ff, 1.14 V, 125 C is
6.62 against 6.50 MHz and the least with wcs passives 2.82 against 2.87 MHz, since rsil's process
spread follows rppd's where rhigh's had worked against the temperature at the passive corners. The
rsil splits move the loop by about 7 %, within the targets (2.85 MHz least, 6.16 MHz greatest).
At tt the loop is the one before (3.42 to 6.25 MHz, 62.3 degrees, fitted R 8.06 kOhm against
8.07). The jitter is 0.27 / 0.39 / 0.24 ps at tt / slow / fast (0.27 / 0.39 / 0.24 before), the
reference spur -68.5 / -58.9 / -68.6 dBc (-68.5 / -57.3 / -68.6 before) and the pump mismatch
1.80 / 2.55 / 1.78 %. The worst spur is -50.3 dBc with ss devices and bcs passives (-49.6 before).
The bench took the CPU seconds in the last column, two or three runs side by side beside the
whole-loop preset and other jobs on the same machine.

The blocks that changed were run on their own benches at tt, slow and fast on 15adefd (``signoff
sim``, schematic). The bypass switch works from the pump as it did from the filter, and only the
pump's current moves with the new reference.

.. list-table::
   :header-rows: 1

   * - Bench, figure
     - tt
     - slow
     - fast
   * - ``bias_start``, ipump (uA)
     - 50.09
     - 39.35
     - 62.75
   * - ``bias_start``, start from enable (ns)
     - 78.9
     - 82.9
     - 68.6
   * - ``hold_release``, up and down current at release (uA)
     - 251.7, 251.2
     - 197.4, 198.5
     - 316.8, 313.4
   * - ``hold_release``, up current valid after release (ns)
     - 471
     - 635
     - 312
   * - ``model_clamp``, vctrl and vz settled to 1 % from both ends (ns)
     - 564
     - 760
     - 410
   * - ``pump_compliance``, compliance (V), mismatch (%)
     - 0.22 to 0.97, 1.74
     - 0.27 to 0.84, 3.56
     - 0.22 to 1.06, 2.82

On the filter with rhigh (e79df66) ``hold_release`` gave 211.5 and 300.2 uA up at release at slow
and fast, and ``pump_compliance`` gave the same figures at tt, since its bench feeds the pump from
an ideal 50 uA.

Gain and model benches
----------------------

The range, overlap and loop rows moved to the gain bench, which runs the tuning, pump, PFD and chain
decks and the loop sweep, and nothing else. The model bench keeps jitter, spur and cold start. The
gain bench's figures below are from ``signoff sim signoff/sorqclk.toml gain`` on 2c207c6 at each
corner with its own temperature and supply (``--at``), schematic with div_iq extracted. They repeat
the model bench's on d5c69b8 (Filter resistor with rhigh) to the digits printed there. The divider
delay is now the mean of each stage's rising and falling delays, which moves the loop delay by up to
22 ps (Runs and CPU) and the phase margin by under 0.05 degrees.

.. list-table::
   :header-rows: 1

   * - Run
     - Range over 0.35 to 0.80 V (GHz)
     - Least overlap, reach (%)
     - Least bandwidth (MHz), band, code, vctrl
     - Greatest bandwidth (MHz), band, code, vctrl
     - Least phase margin (degrees), band, code, vctrl
     - Loop delay (ps)
     - CPU (s)
   * - tt
     - 7.204 to 8.223
     - 132.5, 103.3
     - 3.426, 0, 0, 0.35 V
     - 6.252, 0, 3, 0.65 V
     - 62.37, 0, 3, 0.65 V
     - 942
     - 231
   * - slow
     - 6.999 to 8.105
     - 121.1, 89.8
     - 3.421, 0, 0, 0.35 V
     - 6.028, 5, 3, 0.65 V
     - 63.32, 5, 3, 0.65 V
     - 1219
     - 207
   * - fast
     - 7.361 to 8.285
     - 137.6, 110.7
     - 3.088, 0, 0, 0.35 V
     - 6.042, 1, 3, 0.65 V
     - 61.98, 0, 0, 0.35 V
     - 732
     - 283
   * - ss, 1.14 V, -40 C
     - 7.048 to 8.066
     - 95.8, 75.8
     - 2.915, 0, 0, 0.80 V
     - 5.317, 0, 3, 0.50 V
     - 63.15, 0, 3, 0.50 V
     - 1290
     - 267
   * - ff, 1.14 V, 125 C
     - 7.397 to 8.411
     - 171.2, 98.0
     - 3.021, 0, 0, 0.35 V
     - 6.504, 7, 3, 0.65 V
     - 61.72, 0, 0, 0.35 V
     - 852
     - 211

Every row and every design target holds in every run. The circuit fault (the MIM capacitors of band
bits 1 and 2 exchanged) applied to a copy of 4de3ddc gives a least overlap of -162.5 % at tt, so
band_overlap fails under it as the fault entry expects, in 229 CPU s (``signoff sim
signoff/sorqclk.toml gain --corner tt --at temp=27 --at vdd=1.2`` in the copy). The loop rows still
pass there (3.23 to 6.64 MHz, 61.6 degrees).

The model bench on 73b9a7d, with fb from the TSPC stage and the lock band's Kvco, gives the figures
below beside those on d5c69b8, with fb from a kit buffer and the largest Kvco of any band
(``signoff sim signoff/sorqclk.toml model``, schematic with div_iq extracted). Runs at tt and slow
on 2c207c6, which chose the lock band by the search's rule, gave the same figures to the last digit
in 457 CPU s each.

.. list-table::
   :header-rows: 1

   * - Run
     - Lock band, vctrl
     - Static phase error (ps), before
     - 240 MHz and 120 MHz tones (dBc)
     - Spur (dBc), before
     - Kvco (MHz/V), lock band and largest
     - Jitter (fs rms), before
     - CPU (s)
   * - tt
     - 4, 0.518 V
     - 0.4, 41.8
     - -70.4, -69.6
     - -69.6, -68.5
     - 618, 698
     - 266, 265
     - 415
   * - slow
     - 5, 0.581 V
     - 12.2, 70.3
     - -57.9, -68.2
     - -57.9, -57.3
     - 708, 765
     - 387, 388
     - 411
   * - fast
     - 3, 0.491 V
     - -2.9, 25.3
     - -86.8, -69.9
     - -69.9, -68.6
     - 498, 576
     - 243, 243
     - 547
   * - ss, 1.14 V, -40 C
     - 5, 0.537 V
     - -14.3
     - -62.2, -73.0
     - -62.2, -61.8
     - 586, 618
     - 311, 308
     - 494
   * - ff, 1.14 V, 125 C
     - 2, 0.558 V
     - 10.8
     - -79.4, -64.9
     - -64.9, -63.4
     - 600, 718
     - 290, 291
     - 463

The spur moved by -1.1, -0.6, -1.3, -0.4 and -1.5 dB. The lock band's Kvco in place of the largest
accounts for -1.05, -0.68, -1.27, -0.46 and -1.56 dB of that (from the gain bench's curves at the
same lock point), so fb from the TSPC stage moves the worse tone by under 0.1 dB. At tt, fast and
ff, 1.14 V, 125 C the worse tone is the 120 MHz one of the monitor's clock, which fb does not touch.
The static phase error falls by 28 to 58 ps at the three corners, and at slow it is 12.2 ps, where
the loop bench's transistor settling run settles at 12.2 ps and its model at 13.2 ps (the
clean-clone run of 891027a). The jitter moves by at most 3 fs, because the PFD's on-time at the new lag differs
little. Every cold start locks at 6.00 us, in the band nearest 7.68 GHz at the clamp (3, 5, 2, 5 and
2), one of the two read whole.

Runs and CPU
------------

Since the split the gain bench costs 207 to 283 CPU s a run and the model bench 411 to 547 s
(2c207c6 and 73b9a7d, runs three side by side on the eight-core machine beside other jobs), where
the model bench alone took 1082 to 1477 s on d5c69b8. The table gives the parts at tt (gain and
model on 2c207c6).

.. list-table::
   :header-rows: 1

   * - Part
     - Gain bench (s)
     - Model bench (s)
   * - ``vco_tuning``: gain, 64 points of 8 bands; model, 8 bands at the clamp and 16 points of the
       two bands either side of 7.68 GHz
     - 178
     - 65
   * - ``model_chain``: gain 16 ns, model 22 ns
     - 31
     - 43
   * - ``model_pump`` and ``pfd_pulse``
     - 20
     - 22
   * - ``jitter``
     -
     - 84
   * - ``spur_balance``, ``model_spur`` (fb from the TSPC stage, three runs each)
     -
     - 38, 56
   * - ``monitor_threshold``, ``div_iq_range``, ``hold_release``, ``lock_detector_pulse``
     -
     - 52, 28, 28, 11
   * - the rest (clamp, bias, VCO start, cold start, Python)
     - 2
     - 31
   * - total (``cpu_s``)
     - 231
     - 457

The divider delay is read from a 16 ns chain run in the gain bench. Each stage's delay is the mean
of its median delays to rising and to falling output edges, and that mean moves by at most 2.9 ps
from the 16 ns to the 22 ns run of the same deck (725.4 against 724.7 ps at tt, 919.4 against
922.3 ps at slow, 576.9 ps at both lengths at fast, the model bench's 22 ns runs read at 16 ns).
Read as a median over both edges together, as before, the 22 ns runs give 723.8, 927.5 and
598.5 ps, and the 16 ns ones 784.4, 971.9 and 579.0 ps, because a median over an odd count of TSPC
edges is the slower falling edge's delay.

The figures below this paragraph predate the split.

The bench runs its decks one after another on one core. The table gives each part's CPU at tt
(``cpu_PART_s``) from two runs of the bench made at the same time on the same eight-core machine,
beside other jobs: 1f167dd before these cuts and e4b3caa after them (``signoff sim
signoff/sorqclk.toml model --corner tt --at temp=27 --at vdd=1.2``, schematic). A run's CPU moves by
up to a third with the machine's load, so parts are compared within the pair.

.. list-table::
   :header-rows: 1

   * - Part
     - What it runs now
     - Before (s)
     - After (s)
   * - ``vco_tuning``
     - 64 transients of 2.4 ns at tt (72 at 1.14 and 1.26 V), each read over 8 periods from 1 ns
     - 365
     - 283
   * - ``jitter``
     - ISF run with div_iq and the first cml_div2 as load (20 kicks, 1.3 ps steps), pushed run, the
       ``.noise`` decks
     - 164
     - 141
   * - ``div_iq_range``
     - ``full=0``: 7.68 GHz, the range's two ends by bisection, trim codes 0 and 31 (9 transients)
     - 162
     - 36
   * - ``spur_balance``, ``model_spur``
     - two short runs of 6 periods, then the long run of 19 periods as the search's last step
     - 110, 61
     - 55, 88
   * - ``monitor_threshold``
     - unchanged, one slow ramp over each whole window
     - 83
     - 75
   * - ``model_chain``
     - unchanged, 22 ns, now also writing the I output for the jitter's slews
     - 75
     - 79
   * - ``hold_release``
     - steps up to 5 ns under hold
     - 61
     - 45
   * - ``model_vco_start``
     - 12 ns
     - 69
     - 27
   * - ``lock_detector_pulse``
     - ``full=0``: the lone-pulse bisection and its two width runs (8 transients)
     - 64
     - 14
   * - the rest (pump, PFD, clamp, bias, cold start, Python)
     - unchanged
     - 46
     - 46
   * - total (``cpu_s``)
     -
     - 1259
     - 888

After the cuts the bench took 1086 s at slow, 1199 s at fast, 853 s at ss, 1.14 V, -40 C and 848 s
at ff, 1.14 V, 125 C (runs of e4b3caa on the same machine at other loads; at ff, 1.14 V, 125 C the
ISF run was spaced again, 232 s of jitter). In the CI run of 6a91a8e, with every core busy, it took
1101, 1007 and 1132 s at tt, slow and fast and 845 and 842 s at the two crossings kept as rows (the
CPU row of the results above), 17 to 19 CPU minutes a corner against the aim of 10 (pending
``ci_two_cores``).

Every figure that a row or the model uses stays within its resolution except where the read window of
the tuning bench moved. Reading 8 periods instead of 12 moves Kvco by at most 0.5 % and a frequency by
at most 0.4 MHz, so the least bandwidth moved by -0.33 to +0.17 % over tt, slow, fast and the two
crossings (2.1455 to 2.1384 MHz at ss, 1.14 V, -40 C) and the least phase margin by at most 0.015
degrees. The balanced offset lands anywhere within its tolerance, and the 240 MHz ripple follows it
(tt: 43.30 to 43.35 ps, -69.10 to -69.05 dBc). The jitter at tt moved by -0.08 % (see the jitter
estimate's notes).

What still costs most cannot be shortened without another answer:

- The tuning curves read a frequency that still drifts while the varactor gates settle (3.5 ns), so
  every point needs the same settling from its kick. Reading 4 periods moved Kvco by up to 1 %,
  starting at 0.7 or 0.8 ns by up to 0.9 %, and leaving out any one vctrl point by 1.2 to 5.6 %.
  The roundoff of another matrix solver (KLU) alone moved a 4-period reading by 0.34 MHz and Kvco by
  1.6 % in band 6, and KLU also met singular matrices at fast and in the chain and pump decks.
- The chain's stage delays are medians over rising and falling edges, and the two differ by 60 to
  75 ps in the TSPC stages. The count of each changes with the run's length, so 15 to 19 ns runs
  moved the divider delay by up to 45 ps.
- ``monitor_threshold`` reads the flag's last change on a ramp from 0.30 or 0.63 vdd. At ss, 1.14 V,
  -40 C the low flag pulses with the clock below the threshold, and a ramp started at 0.35 V read
  0.388 V where the whole ramp reads 0.364 V.
- The spur runs need 10 ps steps (20 ps moved the charge read by 10 µV a period and the 240 MHz
  ripple by 13 %), and the ISF run 1.3 ps steps and 20 kicks.

Loop bench
----------

The loop bench (``signoff sim signoff/sorqclk.toml loop --corner tt|slow|fast``) judges lock at
every corner with two kinds of run. In the settling run the PFD, pump, filter, bias block, lock
detector, clocked vctrl monitor and last TSPC stage are transistors, and the VCO and dividers down
to 480 MHz are the Verilog-A phase model fitted to their transistor runs. Pre-runs of the whole
loop on transistors then find the vctrl at which its VCO runs at 7.68 GHz, and two ten-cycle runs
start there in lock. The bench feeds the rows lock_settling,
lock_count, lock_correction and model_agreement. Its runs, in order, are named by their folders:

.. list-table::
   :header-rows: 1

   * - Run
     - What it does
     - CPU at tt (s)
   * - ``vco_bB_NNNmv``
     - VCO and divider chain at a fixed vctrl for 3.5 ns, frequency from the tank after 1.0 ns.
       Mid-rail runs bracket 7.68 GHz by band, and the band that reaches it nearest mid-rail gets a
       parabola through mid-rail and 0.1 V either side (five runs at tt, six at slow and fast)
     - 56
   * - ``parts``
     - pump currents of the four codes from one DC sweep of the code bits, the hold clamp's
       voltage, and R, Cz, Cp and the vctrl loads from one AC sweep (1 kHz, 10 MHz, 1 GHz)
     - 13
   * - ``settle``
     - settling run, a phase step from the phase model's own lock point (below)
     - 475
   * - ``balance_N``
     - PFD, pump and filter at the settling run's final vctrl with fb from the last TSPC stage, six
       reference cycles a run, in the model bench's search for the lag at which the pump's charge
       over a period is zero (below)
     - 151 (3 runs)
   * - ``pre``
     - whole loop from the settling run's vctrl and vz, held, with the reference idle, 7 ns, for
       the first fb edge
     - 18 (``loop`` at tt on e78ed77, which ran it to 3.5 ns)
   * - ``pre_N``
     - whole loop with vctrl held and the reference at the settling run's static phase error, to fb's
       edge six reference cycles past its first, for the VCO's frequency over the last two and fb's
       lag behind the tank at each fb edge (below)
     - 520 with ``pre`` (four pre-runs; ``loop`` at tt on e78ed77)
   * - ``late``, ``early``
     - whole loop from the last pre-run's vctrl and vz, held for six reference cycles, one more with
       the reference at the static phase error, then ten reference cycles with every reference edge
       moved so that fb reaches the PFD 50 ps later or earlier (below)
     - 607 together (same run)

The CPU times of ``vco_bB_NNNmv``, ``parts`` and ``settle`` are those of ``signoff sim`` at each
corner on f95c9d4, and the others those of ``signoff sim`` at tt on f891ac2 beside other jobs. Before
the pump balance and the pre-runs the CPU times were those of ``signoff sim`` at each corner on
f95c9d4, one corner a core with other
simulations on the same machine, and the bench prints each of them (``cpu_vco_s``, ``cpu_parts_s``,
``cpu_settle_s``, ``cpu_pre_s``, ``cpu_ten_s``). The whole bench took 1152, 1149 and 1112 CPU
seconds at tt, slow and fast, against 1865, 2116 and 2271 for the same command on 1f167dd. In the
CI run of 6a91a8e, with the quarter share below and every core busy, it took 1169, 1144 and 1115 s
(settling run 539, 547 and 504 s, ten-cycle runs 555, 527 and 514 s).

The VCO runs, the pre-run and the ten-cycle runs take the whole-loop run's step options: damped
trapezoidal steps (xmu 0.49), a truncation tolerance of 100 and a largest step of a thirtieth of
the VCO period, so nearly every step is the largest. Trapezoidal steps slow the tank by about
(ωh)²/12, and the fit must carry the same error as the transistor runs that start from its lock
point. At these options the tank reads about 0.24 % slower than at the default tolerance, and the
lock point is about 30 mV higher than with the default tolerance (0.555 V against 0.522 V at tt).

Settling run
~~~~~~~~~~~~

vctrl and vz start at the fit's lock point, which is exact for the phase model, and hold stays low
from the operating point on. The phase model's clock starts at 3 ns, and the reference is placed
from path delays close to those at tt, so fb reaches the PFD about 100 ps late: 98, 124 and 74 ps
from the lock phase at tt, slow and fast. The run is therefore a phase step from lock.

The run lasts the settle after which a 140 ps phase step leaves at most a quarter of the 10 ppm
limit as drift across the 64-cycle window, by the linear loop at the corner's own pump current,
filter and Kvco at lock (the rule of the whole-loop run, with a smaller share), and then the window.
The bench fails when the measured step lies outside 60 to 140 ps, the range it is sized for. With
half the limit as the share (f95c9d4, the runs in the table below) the run took 187, 197 and 175
reference cycles at tt, slow and fast, where the run from the hold clamp took 384, and the
transistor loop read 4.64 ppm at tt, about 1 ppm over the linear tail. The quarter share adds about
30 cycles a corner (211 at tt's constants) to keep the row well inside its limit. In the CI run of 6a91a8e the runs took 214,
234 and 195 cycles and read 0.24, 2.14 and 1.26 ppm at tt, slow and fast; the model agreement was
10.0, 15.1 and 12.5 %, the static phase error 3.7, 8.5 and 5.7 ps, and the lesser correction of the
ten-cycle runs 15.8, 35.8 and 22.8 fC.

``model_agreement`` compares the model's response to the same step, started from the run's first
phase error, vctrl and vz, with the run cycle by cycle over its whole length, as a share of the
start error. The largest difference falls 10 to 12 cycles after the step, where the transistor
loop corrects more slowly than the model. The transistor loop's static phase error, which the
model left out until the pump balance below, added 3 to 8 ps at the end.

Pump balance
~~~~~~~~~~~~

In lock fb lags ref by the offset at which the pump's charge over a period is zero, which the
switching of the pump sets rather than its DC mismatch. The bench runs the model bench's search for
it (Bench figures, Reference spur, with the same bracket, false position and 0.5 µV a period) on
its own deck, ``benches/loop_balance.sp``, at the settling run's final vctrl and band. The deck is
the spur deck with fb from a TSPC stage clocked at 480 MHz through a kit buffer, loaded as in the settling
run, and the settling run's reltol and damping. fb's slow edge from that stage (171 ps from 10 to
90 % at tt) fires the PFD's flop later than a buffered edge, which moves the balance by about
40 ps. The search starts at the settling run's static phase error, and the lag is read at the PFD's
pins over reference cycles 5 and 6 of the balanced run (``pump_balance_ps``), with the shorter of
the up and down pulses there as the PFD's reset pulse (``pfd_pulse_ps``).

The model takes both as ``pump_balance_s`` and ``pfd_pulse_s``. With a balance θb and pulse w, it
keeps the mean of its up and down currents and sets their ratio to 1 + θb/w (down over up, θb > 0),
so that its own charge over a period is zero at θb. The bench prints the model's error, the mean of
its last 16 cycles, as ``model_static_phase_error_ps`` beside ``static_phase_error_ps``.

Pre-runs
~~~~~~~~

The phase model locks a few mV away from the transistor loop, and 100 ppm of VCO drifts the
ten-cycle runs by about 4 ps. The tank's start disturbs both: it pushes about 20 mV onto vctrl
through the varactors, which drains into the zero's capacitor over about 8 ns, and with vctrl fixed
the VCO still slows by about 370 ppm over the next 20 to 30 ns while its varactor bias taps settle
(the fast corner's deck of ``benches/loop_vco.sp`` at band 2 and 0.63 V, run to 80 ns outside the
bench and not kept). The deck therefore takes an optional hold: with ``release`` set, a
switch of 1 kOhm holds vctrl at the preset until then. 1 kOhm is far above the vctrl node's own
impedance at the tank's second harmonic; a switch of 1 Ohm shorted the varactors' common mode
there and read the VCO 1182 ppm slow at the whole run's lock point (a pre-run at tt with the switch
at 1 Ohm, before e78ed77).

The first pre-run, with the reference idle and vctrl held, finds fb's first edge (2.3 ns at tt, 4.6 ns
at slow). Each later pre-run holds vctrl for its whole length, runs the reference at the settling
run's static phase error against fb's edge six reference cycles on, and reads the tank's
interpolated rising crossings over the two reference cycles (64 VCO cycles) before that edge, where
the ten-cycle runs let go. Through the switch a misplaced reference moves vctrl by about 0.06 mV a
ps, so each pre-run's reference is placed against the previous one's edge, moved by the vctrl step
at the fit's Kvco. The first one has only fb's first edge, about 20 ps of lag and the preset's
frequency error away, and reads about 100 ppm off.

The first two corrections move vctrl and vz together by the fit's Kvco at lock; each later one takes
the slope between the last two readings, held within 0.5 to 1.2 times Kvco. A pre-run still outside
20 ppm after three corrections fails the bench. Each error is printed (``pre_error_N_ppm``), with
the vctrl reached (``pre_vctrl_v``) and its shift from the settling run's (``pre_vctrl_shift_mv``).
At tt the pre-runs end at 0.541147 V, where the whole run, which never holds vctrl, locks at
0.541138 V (``make whole-preset`` on 2656b2b).

Both TSPC stages start in a set state (``.ic`` on each stage's output node). With its clock static
each stage's output keeper is a latch, and the operating point chose its state by the deck's other
sources: the ten-cycle runs' two reference sources started fb a 480 MHz period later than the
pre-runs' one at tt (a24b5cc), which an operating point alone reproduces.

Ten-cycle runs
~~~~~~~~~~~~~~

Each run holds vctrl at the last pre-run's preset until half a reference cycle before fb's edge six
cycles on (``hold_cycles``), so the divider's start, the tank's push and most of the VCO's settling
pass while vctrl stays put. The reference runs at the static phase error against that edge for one
more cycle (``lead_cycles``), then every later reference edge moves by 50 ps; the ten cycles, and
lock_count and lock_correction, count from that step. The deck's reference then comes from two pulse
sources in series, the first with seven pulses and the second started 50 ps early or late, which
hand over while both are low. Each run repeats the pre-run's fb edges up to the release; its edge
there must lie within 40 ps of the pre-run's, or the bench fails (``ten_fb_match_late_ps``,
``ten_fb_match_early_ps``, with the bound as ``ten_fb_match_limit_ps``). A divider that starts one
VCO cycle (130 ps) away would shift the phase error by more than the 50 ps step, so the eighth of a
reference period (521 ps) allowed before is too wide. A run is not repeated, so a start outside
40 ps fails the bench. fb's lag behind the latest tank edge at the first edge and at the step, and
the cycles after which it stays within 1 ps of its value at the step, are printed for each run.

Each run also reads the power of every supply rail over its ten reference cycles, from the first
stepped reference edge, with the whole run's measurement (``measure.supply_power`` on the deck's
vvco, vdiv, vana and vdig sources). The bench prints the mean of the two runs by rail
(``ten_cycle_power_vco_mw``, ``ten_cycle_power_div_mw``, ``ten_cycle_power_ana_mw``,
``ten_cycle_power_dig_mw``), their sum (``ten_cycle_power_mw``) and each run's sum. As in the whole
run, vdd_dig also feeds the deck's reference and logic-clock buffers.

The mean of the two runs' errors would stay put in lock and the step responses cancel in it, so its
largest change from the step's cycle is printed as ``ten_common_drift_ps``, aimed under 3 ps.

.. list-table:: Loop bench with the held start (``signoff sim signoff/sorqclk.toml loop --corner C -j 1``: tt and fast on e78ed77, slow on b7c4210), schematic with the extracted div_iq, the phase model for the settling run
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - static phase error, settling run / pump balance / model (ps)
     - 1.92 / 2.23 / 2.09
     - 12.19 / 13.44 / 13.17
     - 2.11 / 2.04 / 1.97
   * - model against the settling run (%)
     - 7.0
     - 7.7
     - 6.9
   * - pre-run errors (ppm)
     - 536.9, 159.6, -68.3, -1.5
     - 572.7, 73.4, -10.0
     - 421.3, 120.1, -46.3, 0.4
   * - vctrl of the last pre-run, shift from the settling run's (mV)
     - 0.5411 V, -8.3
     - 0.5987 V, -7.2
     - 0.6850 V, -7.1
   * - fb's lag at the first edge and at the release (ps)
     - 40.2, 21.4
     - 73.0, 65.5
     - 38.5, 19.3
   * - fb's edge at the release against the pre-run's (ps)
     - -0.28
     - +0.02
     - -0.02
   * - start error, late and early runs (ps)
     - +51.0, -49.0
     - +61.4, -38.6
     - +51.3, -48.6
   * - final error, late and early runs (ps)
     - +12.0, -7.7
     - +24.1, +2.0
     - +8.6, -7.9
   * - common drift of the ten cycles (ps)
     - +1.12
     - +1.63
     - -1.06
   * - VCO cycles per reference cycle, all 20
     - 32
     - 32
     - 32
   * - correction, late and early runs (fC)
     - +65.1, +62.3
     - +50.2, +52.1
     - +75.4, +76.7
   * - CPU of the pre-runs with ``pre``, and of the ten-cycle runs (s)
     - 520, 607
     - 360, 593
     - 486, 577
   * - CPU of the bench (s)
     - 1729
     - 1410
     - 1645

Every row of the bench holds at every corner, and the common drift is under 3 ps at each. The two
runs now correct alike (65.1 against 62.3 fC at tt), where with the loop let go at the tank's start
the late run corrected 23.0 ps on 90.4 fC and the early run 50.7 ps on 48.7 fC (f891ac2): the
pre-runs then read the VCO inside the tank's start, at vctrl still falling from the push, and set a
preset about 9 mV low, so the VCO ran about 650 ppm slow by the step and both runs drifted late. The
pre-runs in these runs took the first reading's slope for the third correction; the bench now takes
Kvco for the first two (4c5894d), which these runs did not exercise. Holding vctrl costs six held
cycles in each run and in every pre-run, about 130 CPU s a pre-run, where the lead-in of five
cycles cost about 270 s a corner.

With the 40 ps bound on the divider's start and the power by rail, the bench was run once at each
corner on 46353d9 (table below). The rows, the pre-runs' final errors and the common drift repeat
those of the clean-clone CI run of 891027a to the digits given for it, as no circuit changed.
Each run's divider started within 0.1 ps
of the pre-run's, far inside the bound. At tt the ten cycles draw 25.16 mW, against 25.1 mW over
the last 64 cycles of the whole run (``whole`` in the clean-clone CI run of 891027a), and the late
and early runs differ by under 0.01 mW at every corner. The divider chain's rail follows the supply
and the devices (13.86 mW at ss, 1.14 V, 125 C against 25.55 mW at ff, 1.26 V, -40 C).

.. list-table:: Ten-cycle runs' start and supply power (``signoff sim signoff/sorqclk.toml loop --corner C -j 1`` on 46353d9), schematic with the extracted div_iq
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - fb's edge at the release against the pre-run's, late and early runs (ps, bound 40)
     - +0.011, +0.011
     - -0.090, -0.090
     - +0.003, +0.003
   * - vdd_vco (mW)
     - 4.91
     - 4.87
     - 5.31
   * - vdd_div (mW)
     - 19.22
     - 13.86
     - 25.55
   * - vdd_ana (mW)
     - 0.89
     - 0.75
     - 1.10
   * - vdd_dig (mW)
     - 0.14
     - 0.12
     - 0.17
   * - total, mean of the late and early runs (mW)
     - 25.16
     - 19.60
     - 32.13
   * - lock_count, all 20 cycles
     - 32
     - 32
     - 32
   * - lock_correction, the lesser run (fC)
     - 60.59
     - 49.28
     - 74.82
   * - settling run's frequency error (ppm)
     - 0.84
     - 2.09
     - 1.39
   * - model against the settling run (%)
     - 6.72
     - 7.74
     - 6.96
   * - common drift of the ten cycles (ps)
     - +0.31
     - +1.22
     - -1.09
   * - CPU of the bench (s)
     - 1064
     - 986
     - 990

.. list-table:: Loop bench before (1f167dd, run from the hold clamp) and after (f95c9d4), schematic with the phase model for the settling run and schematic for the ten-cycle runs
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - frequency error over the window (ppm)
     - 0.27 / 4.64
     - 1.47 / 4.20
     - 0.14 / 2.24
   * - start error of the settling run (ps)
     - 140.5 / 101.4
     - 170.6 / 132.3
     - 119.1 / 79.5
   * - static phase error (ps)
     - 1.01 / 3.41
     - 7.81 / 7.96
     - 4.20 / 5.68
   * - cycles until within 1 ps of it
     - 246 / 126
     - 289 / 136
     - 124 / 98
   * - model against the settling run (%)
     - 6.2 / 9.8
     - 19.1 / 14.7
     - 7.8 / 12.6
   * - VCO cycles per reference cycle, all 20
     - 32 / 32
     - 32 / 32
     - 32 / 32
   * - correction, late and early runs (fC)
     - 19.9, 111.5 / 19.1, 117.0
     - 31.5, 80.6 / 33.8, 82.1
     - 18.6, 134.9 / 22.3, 135.4
   * - start error, late and early runs (ps)
     - 50.4, -49.5 / 52.8, -47.2
     - 56.9, -43.0 / 57.0, -43.0
     - 53.7, -46.3 / 54.9, -45.0

Every row holds at every corner. The frequency error now comes mostly from the slow pole's tail
left by the step, which the sizing rule of f95c9d4 held under 5 ppm and the quarter share now holds
under 2.5 ppm. The static phase error changed with the
lock point, which is 30 mV higher. The model agreement before
came from a frequency and phase transient from the hold clamp, and after from a phase step.

Limits of the model
-------------------

- The VCO and divider are taken as noiseless and delay-free apart from the measured loop delay.
- The filter's R and capacitors are lumped. Distributed rppd and the varactor bias network are
  folded into the fit, whose worst error the bench prints.
- The tuning curve is measured with the tank at its steady swing, and vctrl's small-signal
  capacitance at the tank's DC point.
