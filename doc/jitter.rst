Jitter estimate
===============

The integrated jitter row is judged at the I/Q outputs (3.84 GHz) over 10 kHz to 100 MHz. ngspice has no
periodic noise analysis and its devices are silent in transient, so the figure is an estimate. It is built
from ``.noise`` of each block at the bias points of its cycle, from the VCO's impulse sensitivity function
(ISF) measured with small charge kicks, and from the loop's transfer functions. It is never the jitter of a
noiseless transient run.

``sorqclk.jitter.estimate`` does the work. The ``model`` bench calls it at every corner with the corner's
header and cells and with the fitted loop at its lock point (band, pump code 1 and vctrl). It prints
``jitter_ps`` and one ``jitter_SOURCE_ps`` figure for each source. The spectra by source go to
``phase_noise.json`` in the bench's ``jitter`` folder, and ``scripts/plot_noise.py`` draws them.

Sources
-------

Every source is turned into a one-sided timing PSD at the outputs (s²/Hz). Timing is the same at the VCO
and at I/Q, and the phase at I/Q is half the VCO's.

.. list-table::
   :header-rows: 1

   * - Source
     - Deck
     - What is simulated
     - Path to the outputs
   * - ``pump``
     - ``noise_pump``, ``noise_pfd``
     - Short-circuit noise current at vctrl with the bias block, up and dn held on, and again held off.
       Each is gated by the PFD's on-time window in lock, measured with the pump as its load.
     - ``|H|² / (Icp f_ref)²``
   * - ``filter_r``
     - ``noise_filter``
     - Short-circuit noise current of the R and Cz branch at vctrl (the kit's rppd noise)
     - ``|H|² / (Icp f_ref)²``
   * - ``vco``
     - ``isf_vco``, ``noise_vco``
     - ISF from 20 kicks, device noise at 16 bias points of the cycle, coil noise, pushing by the tail
     - ``|1 - H|²``
   * - ``divider_chain``
     - ``noise_divider``, ``model_chain``
     - Edge jitter of div_iq's latch, both cml_div2, cml_to_cmos and both tspc_div2, with slews from the
       model bench's chain run
     - ``|H|²`` as white timing at fb
   * - ``buffers``
     - ``noise_divider``, ``model_chain``
     - Edge jitter at the div_iq I output pins
     - direct

``H`` is the model's closed-loop transfer (fb over reference phase, with its sampling and loop delay) at the
lock point, so reference-side sources are low-passed and the VCO is high-passed. A pump noise current
``i`` is a reference timing error ``i / (Icp f_ref)``. The filter resistor is referred to the pump's
output in the same way, because the R and Cz branch's short-circuit current is exactly the pump current
that would produce its vctrl noise.

The reference itself is taken as noiseless. Its noise is the chip's budget.

Pump
~~~~

The pump's current sources steer into the dummy node between pulses, so their noise reaches vctrl only
while the PFD holds up and dn on. ``noise_pfd`` measures the two widths with the pump as the PFD's load
and with fb behind ref by the static phase error that the model bench's spur search finds (the deck's
``offset``, passed through ``estimate``). In lock, up stays on longer than dn by about that offset.
The on-time is the mean of the two widths, which counts the stretch with up on alone as half a stretch
with both on. That is a noise gated by a rectangular window of duty ``d`` (the on-time times
``f_ref``), whose Fourier coefficients are ``d sinc(k d)``, so the pump PSD is

``S(f) = Σ_k d² sinc²(k d) S_on(|f - k f_ref|)``

plus the same sum for ``S_off`` with ``1 - d``, summed to 4000 harmonics with ``S_on`` taken flat
above the 1 GHz of its sweep. Noise that is slow against ``f_ref`` (the mirrors' flicker and what
passes their gate filters) is scaled by ``d²``, white noise by ``d``. The mirrors' gates sit behind a
10.6 kHz filter, so the bias block's noise reaches up and dn alike and cancels while both are on.

In the model bench runs on 7f7b49c at tt and slow (their commands are under Results in Loop model),
the search put fb 43.3 ps and 66.6 ps behind ref. ``noise_pfd`` then measured up and dn on for 443
and 398 ps at tt and for 629 and 554 ps at slow, which gives on-times of 420 and 592 ps. Those runs
estimate 265 fs in total at tt (pump 219 fs) and 378 fs at slow (pump 314 fs), the figures of the
table below to within 1 fs.

VCO
~~~

The tank is kicked 20 times in one transient, ten and a twentieth periods apart, with 8 fC triangles of
3 ps between tank_n and tank_p. The kicks are first spaced from the lock frequency. The deck's tank
can run a few tenths of a percent off it (0.3 % at ff, 1.14 V and 125 C), and the kicks then step
only part of the way round the cycle, so the run is made again with the period measured before the
first kick. A sweep that still leaves a gap wider than half a period of the fit's top harmonic fails
the bench. The tank and its bias block are as in the core, at the lock point's band and vctrl, and
the tank is loaded by div_iq and the first cml_div2, with 50 fF for the second cml_div2's input. The
later stages are left out of this run, whose 1.3 ps steps they made a third dearer. Against the run
with the whole chain (the model bench at tt on 1f167dd and on 6662a99), the free-running frequency
moved by 5 ppm, the swing by 0.002 %, the pushing gain by 0.02 % and the mean square of the ISF by
0.06 %, and likewise at tt with 1.14 V at -40 C and 125 C. The phase step of each kick is read from
the zero crossings before it and from 0.55 ns after it, once the amplitude has settled, so it
contains the amplitude-to-phase conversion of the varactors. A Fourier series of three harmonics is fitted to the steps. Halving the
kick to 4 fC at tt changed the mean square of the fitted ISF by 0.4 %, so 8 fC is well inside the linear
range.

``noise_vco`` holds the tank with noiseless 0.1 Ω fixtures at 16 points of the cycle
(``vdiff = A sin θ``, with ``A`` from the kick run) and takes the short-circuit noise current of the VCO
with its bias and the div_iq load. The coil is held the same way apart from the VCO. With ``g(θ)`` the
phase step per kick charge and ``S(θ)`` the noise current PSD at the VCO frequency, in the kick's place,
the white part is exact for cyclostationary noise:

``S_φ(f) = mean over θ of g(θ)² S(θ), divided by (2πf)²``

Low-frequency noise of the tail is taken through the pushing gain instead, because the sign of each
device's share is lost in a PSD. A second short run adds 5 µA to the tail reference, and the frequency
change over the change in VCO supply current gives the pushing gain. The tail's
low-frequency noise is read at the points where the pair is fully switched. The cross pair's own flicker
noise is not up-converted in this estimate.

Divider chain and buffers
~~~~~~~~~~~~~~~~~~~~~~~~~

Every stage's edge jitter is added in power at fb, sampled at 240 MHz, so its PSD is
``2 σ_fb² / f_ref`` up to 120 MHz.

The slews come from the second half of the model bench's chain run (``model_chain``: band 4 at
0.575 V, 22 ns from a running tank), not from the lock point. The CML slews change little with the
tank frequency. fb there drives 10 fF of wire and an inverter pin, where the ISF run had 15 fF, so
the second TSPC stage's jitter is 1.7 to 2.6 % lower. Against the slews of the ISF run's own chain,
the total moved by -0.08 % at tt (0.2649 against 0.2651 ps).

- CML stages (div_iq's latch, both cml_div2, the I buffer) are taken at their balanced DC point. At that
  point the cross-coupled pairs sit near their regeneration, so the low-frequency gain is meaningless and
  the ring's own resonance shows near its free-running frequency. Only the output noise from half the
  edge rate up to 100 GHz is taken, divided by the measured slew. The resonance stays in, so these terms
  are pessimistic.
- cml_to_cmos has a gain of about 1500, so its noise is taken at its input at the DC point where its
  output crosses VDD/2, up to the frequency where its gain falls to one, against the slew of its CML
  input. Below 480 MHz its input noise is kept as a spectrum of slow edge drift.
- A TSPC edge is the output inverter charging its load. The output is held at VDD/2 with the clock high,
  and the pull-up's current and white noise give ``σ² = S_i τ / (2 I²)`` over the time ``τ`` the edge
  takes to reach VDD/2 at its measured slew. The dynamic internal nodes have no DC point and are left out.

The buffer term is the whole noise at the I output pins, latch included. It is not shaped by the loop.

Results
-------

Each row comes from the ``model`` bench on the schematic (junction areas and estimated wire loads) with
div_iq extracted, in the clean-clone CI run of 467bc85, at the lock point that the bench chooses with
pump code 1. Figures are fs rms over 10 kHz to 100 MHz at I/Q.

.. list-table::
   :header-rows: 1

   * - Corner
     - Lock point
     - Pump
     - Filter R
     - VCO
     - Divider chain
     - Buffers
     - Total
     - CPU s
   * - tt
     - band 4, 0.518 V
     - 228
     - 83
     - 77
     - 77
     - 11
     - 266
     - 86
   * - slow
     - band 5, 0.581 V
     - 331
     - 117
     - 58
     - 166
     - 28
     - 394
     - 87
   * - fast
     - band 3, 0.491 V
     - 155
     - 57
     - 161
     - 46
     - 6
     - 236
     - 92

The specification allows 1.5 ps (stretch 1.2 ps), and the worst corner (slow) is at 0.39 ps, under the
0.5 ps that the loop's design aims at. The pump is the largest term at tt and slow. Its mirrors' gates
sit behind a 10.6 kHz filter, so the bias block's noise reaches up and dn alike and cancels while both
are on, and what remains is the output devices' own noise gated by the PFD's on-time (560 ps at slow,
where Icp is lowest). The VCO is the largest term at fast, where the pushing gain is largest; its tail
filter's pole is near 1 MHz. The divider chain and buffers are largest at slow, where the CML latches
sit closest to regeneration and their balanced-point resonance inflates the estimate.

Against the CI run of 72c3a60 (0.62 / 0.75 / 0.64 ps), the pump's share fell from 0.57 / 0.72 / 0.44
ps. Two changes of the estimate and two of the circuit moved it. At ss, 1.14 V and -40 C the pump's
share is 0.665 ps with the pump before centring, 0.435 ps with the filtered, centred pump and the duty
weighting, and 0.248 ps with the gated spectrum. The VCO's share at fast fell from 0.454 to 0.221 ps,
with the lower tail pole, the wider loop and the kick spacing acting together; they were not run apart. Spaced from the lock frequency, the
kicks at ff, 1.14 V and 125 C had covered only a quarter of the cycle and gave 0.754 ps from an
extrapolated fit, against 0.135 ps with the measured period.

The ISF run uses 100 steps a cycle. At 200 steps the mean square of the ISF at tt moved by 2 % and
the pushing gain by 2.5 %, so the coarser step was kept. Its CPU is given under Runs and CPU in Loop
model.

.. image:: img/phase_noise_tt.png

What is left out
----------------

- The PFD flip-flops' own edge noise. Both flops switch on every cycle and their reset is common, so only
  their rising edges count. They are not estimated.
- Up-conversion of the cross pair's flicker noise, and low-frequency delay modulation in the CML stages
  by their tail current noise.
- The reference's noise, which is the chip's budget.
- Correlation between the div_iq latch's noise at I/Q and at fb. The two are added in power, which
  counts the latch twice.
