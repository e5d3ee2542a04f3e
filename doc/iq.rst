I/Q spacing and duty trim
=========================

div_iq drives the serializer with I and Q at 3.84 GHz. Two rows judge it under mismatch at every corner,
20 samples each: the I-to-Q spacing before trim (``iq_spacing``, at most 3 ps) and the duty of I and Q
after the sequencer's trim (``duty``, 49 to 51 %). The drawn block alone, without mismatch, is judged by
``iq_spacing_drawn`` in its own configuration.

Every run drives div_iq from the tank model of ``div_iq_range``: sine sources around vdd behind about
15 Ohm of rppd, 0.36 V differential peak at div_iq's port (70 % of the least VCO swing at slow,
0.51 V). The VCO bench measures its swing with div_iq on the tank, which tunes div_iq's capacitive
load out, so the drive sets that swing at the port. A source of about 150 Ohm lost a third of it
there. div_iq's I output feeds cml_div2's input, the Q dummy is inside div_iq, and each clock output
carries the serializer's 60 fF a side. div_iq is the extraction of its layout with the fingers of each device merged again
(``scripts/merge_fingers.py``).

Measurements
------------

Edges are the zero crossings of the differential outputs. The spacing is taken from every I edge of a
whole period in the window to the next Q edge of the same direction, minus a quarter of the output
period. Rising and falling edges are averaged apart, and the figure is the larger magnitude of the two,
so a duty error on one output shows up as well as a skew. A swapped pair reads as half a period. Duty and
the mean differential output are taken over the whole periods between the first and last rising
crossing in the window. Every window is first checked to run at half the input frequency within 0.5 %,
because a divider that has fallen out of lock free-runs near 6 GHz and its spacing and duty still look
like figures.

Bench ``iq``
------------

One mismatch sample is two ngspice processes on the same deck (``benches/iq_sample.sp``). Both start
from the same operating point, and seven bias and latch-tail nodes that no trim code moves are printed to
12 digits. The bench fails unless the two processes agree within 1 nV, so the mismatch is shown to be the
same in both (``mismatch_check_v``). Every bench-only source that the start below adds is idle in this
operating point, so it is the one the closed search compares too.

The first process runs three parts:

#. The divider at code 16 for 8 ns, then code 8 and code 24 for 3 ns each. Duty and mean output of I
   and Q are taken over the last three whole periods of each code.
#. The mean output falls by about 4 mV a code. A line through codes 8 and
   24 stands for it, and the sample fails if code 16 lies more than 1.5 codes off that line.
#. Each detector's flip point, straight and swapped. The bias block is disabled and the tank source is
   set to zero, so the outputs sit still and a coarse step serves. Bench-only 1 kOhm switches, open
   (1 TOhm) in every other run, hold ``average_a`` and ``average_b`` at the divider's output common mode
   plus and minus half a trial difference. Each try is a 3.6 ns run from an operating point. The clock
   rises at 0.3 ns and falls at 3.4 ns, and the latched decision is read at 3.55 ns. A decision at
   neither rail fails the bench (``comparator_undecided``). Seven bisection steps over ±40 mV give the
   straight flip point to 0.6 mV, as the held difference measured at the nodes. The swapped search
   bisects a bracket of three steps around the straight result in two steps, and the whole span again
   if either flip point lies outside it. The RC filter passes DC exactly, so in a running divider the
   comparator sees the mean of the output.

From the line and the flip points, ``sequencer_trim`` in ``sorqclk/iqbench.py`` runs the sequencer's
5-bit search as the RTL does. Bits are tried from bit 4 down, a high decision keeps the trial bit
because a higher code lowers the duty, the swapped run sees the inverted input and flips its decision
back, and the kept code is the mean of both runs rounded up. A code at a rail is reported as
``code_i_at_rail``. The second process holds the kept codes from the start for 6 ns and measures the
duty, and ``duty_pct`` is the duty of I or Q that lies further from 50 %.

Start and settling
~~~~~~~~~~~~~~~~~~

Both processes start the transient at their first code, with the trim sources' DC value (code 16) used
only by the mismatch check. Two things set how long a segment must be, and the bench treats both:

- The coupling capacitors on the latch outputs (buffer inputs, Q dummy, cml_div2 clock) charge to the
  latch state of the operating point. From a resolved latch, as in the earlier bench, the buffer inputs
  start up to a latch swing off their running mean. At the transient's operating point both div_iq
  latches are therefore held balanced by bench-only conductances, which let go at 2 ps, and a 2 fC
  current pulse into the slave starts the division. A balanced divider without it idled for 3.5 ns at
  slow sample 17.
- div_iq's bias node and cml_div2's have a pole of 8 to 10 ns at slow. The clock and dummy gates pull
  charge from them through their 5.3 kOhm resistors when the swing starts, and each trim step kicks
  them through the DAC, by up to 16 mV. Bench-only clamps hold both nodes at their operating point
  through 400 Ohm in series with 100 nH, so the clamp acts at DC and not at the clock. Their running
  mean is within 0.1 mV of the operating point, and a clamped run of 24 ns at slow sample 17 ends within
  0.02 mV and 0.002 ps of an unclamped one of 30 ns.

The earlier bench, 12 ns from a resolved latch with neither measure, had not settled. The table
compares both with runs of this deck held for 24 ns at code 16, or at the kept codes for the duty
after trim, at 50 points a tank period (slow, extracted div_iq). The bench figures come from the slow
runs of 20 samples named under Results. Sample 7 keeps code 16 on I.

==================================  ===========  ================  ================  =============
Figure (slow)                       24 ns run    This bench        Earlier bench     Bench error
==================================  ===========  ================  ================  =============
Spacing, sample 17 (ps)             3.176        3.168             3.071             −0.008
Spacing, sample 1 (ps)              0.883        0.864             0.719             −0.019
Spacing, sample 7 (ps)              1.551        1.542             1.384             −0.009
Duty I at code 16, sample 7 (%)     49.872       49.874            49.962            +0.002
Duty I after trim, sample 7 (%)     49.872       49.877            49.961            +0.005
Duty I after trim, sample 13 (%)    50.510       50.519            50.493            +0.009
==================================  ===========  ================  ================  =============

In the earlier bench the bias node was still 4 mV below its operating point at 12 ns, and its runs of
30 ns still crept towards the figures above. A code step still leaves up to 0.6 mV (0.15 code) at code
24 after 3 ns, from the detectors' filters (4 to 5 ns pole at slow), as in the earlier bench. Only the
computed codes see it, and the closed search bounds them.

Each run takes at most 30 points a tank period (4.3 ps), and the crossings are found on a cubic spline
through the points. Against runs at 100 points a period the figures hold within 0.009 ps of spacing,
0.005 % of duty and 0.008 mV of mean (slow samples 1 and 17, fast sample 2). At 50 points with linear
interpolation the error was 0.004 ps, and at 30 points with linear interpolation 0.016 ps.

The comparator sized for offset takes up to 3 ns at slow for an input 0.2 mV from its flip point. The
earlier bench read its decision at 2.4 ns, when such a comparator had not decided and read as low, so
the flip points came out 0.6 to 1.2 mV high at slow samples 1 and 17. Read after 3.1 ns of evaluation,
the four flip points of both samples agree with an evaluation of 8 ns within one step (0.6 mV). With the
first comparator (every device 1/0.13 um) a 1 ns run had served; an intermediate sizing had not decided
by 0.9 ns at slow in 5 of 20 samples. Forcing the averaging nodes leaves out what the swap switches and
the filter add, so the flip points read the same straight and swapped (within 0.6 mV). The closed
search shows what that leaves out.

Closed search
-------------

``make iq-search`` runs the sequencer's search on transistors, once a sample (``benches/iq_search.sp``).
The detectors are clocked as the sequencer clocks them at 120 MHz: a decision lasts TRIM_SETTLE_CYCLES
+ 4 cycles, its trial code reaches the DAC after two cycles, det_clk is high in cycle TRIM_SETTLE_CYCLES
+ 1, and the swap rises as the fifth decision ends. The run is one transient in one process, so the
mismatch and every analog state carry over. It stops where each trial code takes effect, reads the
latched decisions, applies the RTL's rule in the control language, sets the trim sources and resumes.
The same sample's short runs and its duty at the closed codes run alongside, and
``scripts/record_iq_search.py`` writes the codes of both to ``doc/iq_search.rst``. It fails when the
kept codes differ by more than one.

``signoff sim`` takes ``--samples`` as 0 or at least 2, so the rule needs ``--samples 2`` to give the
search its mismatch.

Results
-------

The figures of both benches at every corner are in the README and the datasheet, from the CI run that
they name. On the extracted div_iq, a sample of the bench described here costs 25 to 34 CPU seconds at
slow (18 to 26 s for the first process, 7 to 10 s for the second, 17,600 to 18,900 Newton iterations),
from ``signoff sim`` of ``iq`` at slow with 20 samples on commit 48c0dff, on the 8-core development
machine while other jobs shared it. The earlier bench, on the same samples from its parent 1f167dd and
under similar load, cost 64 to 104 s (43,000 to 44,300 iterations). The same commit's runs at tt and
fast cost 24 to 41 s a sample (18,000 to 21,600 iterations). The most was fast sample 15, whose swapped
threshold search fell back to the whole span. On the drawing of 746cf28 (the fourth attempt below) a
sample took 21 to 29 CPU seconds at the three corners, 1406 s for all 60, with the machine less
loaded. In the CI run of 6a91a8e, with every core busy, a sample took 26 to 42 s, 1958 s for
all 60, against about 90 s a sample and 5661 s in the CI run of d05de0e. Magic's own netlist, with every finger a MOSFET of its own, cost about seven times as much a time point,
which is why the benches run the merged one.

``make iq-search`` ran the closed search at every corner, two samples each, on the extracted div_iq
of the fourth attempt with the short runs of commit b609b57 (``doc/iq_search.rst``, 1414 to 1474 CPU
seconds a search while other jobs shared the machine). Of the twelve kept codes computed from the short
runs, four equal the closed ones, four are one code above and four one code below, so the record's
one-code check holds. In sample 1 of every corner the computed straight and swapped codes of Q are
each one below the closed ones (16 and 18 against 17 and 19), which keeps Q one code low; at slow that
gave 50.58 % where the closed codes give 50.23 %, the one sample that missed the duty's stretch goal
in the CI run of 6a91a8e. In the clean-clone CI run of 467bc85, on the same drawing, every sample's
figures moved (the bias block gained the pump's own reference, and every deck that holds it sets
rshunt), and all 60 samples meet the stretch goal, 49.60 to 50.44 % over I and Q, with a spacing of
2.67 ps at worst (slow sample 4). The closed search has not been run again on them. The duty at the
closed codes is 49.85 to 50.30 % and at the computed ones 49.85 to 50.58 %. On the first drawing, with
the short runs of 48c0dff, nine of the twelve kept codes equalled the closed ones, two were one above
and one one below (1572 to 1761 CPU seconds a search). With the earlier short runs (12 ns at code 16,
decisions read at 2.4 ns) two kept codes were one above the closed ones and none below. Before those
segments were lengthened and the comparator was sized for offset, the computed codes were up to two
above the closed ones and the closed search ended at codes 8 and 22 on one side.

Spacing before trim: four attempts
----------------------------------

``iq_spacing`` allows 3 ps in every sample. The fourth attempt meets it in all 60 samples: 1.93 ps at
slow sample 4, 2.04 ps at tt sample 20 and 2.23 ps at fast sample 20 at worst, with an RMS of 1.26 to
1.35 ps over a corner's 20 samples (``signoff sim`` of ``iq`` at each corner with 20 samples on
746cf28, extracted div_iq, the settled bench). The first three missed it in one sample or more at slow,
and were measured with the earlier bench's segments or shorter ones, which read the spacing up to
0.17 ps low (Start and settling). With the settled bench the first sizing read 3.17 ps at slow sample
17 (tt 2.27 ps, fast 2.61 ps at worst; the runs of 48c0dff named under Results).

#. First sizing, latch loads of 314 Ohm: 3.33 ps at slow sample 17 (CI run of 5015f1d on a clean
   clone; tt 2.10 ps, fast 2.56 ps at worst; measured with the first cut's 6 ns segment).
#. Buffer and load sizes, drawn and run with 20 samples a corner and the 6 ns segment. Buffer pairs of
   24 um: 3.97 ps at slow (15 samples measured; five stopped in an intermediate comparator's threshold
   search), 2.10 ps at tt, 2.06 ps at fast, and the line check missed once at tt (1.59 codes). Buffer
   loads of 9.2/6.6 um: 3.11 ps at slow with three samples over 3 ps, 2.48 ps at tt, 2.49 ps at fast.
   A new drawing renumbers the devices, so these samples drew anew and do not compare sample by sample.
#. Latch track pairs, the strongest lever in the sizing study (same draws, 12 ns segment): sample 17
   went from 3.07 ps to 5.77 ps with 14 um, 2.44 ps with 30 um and 2.40 ps with 40 um. Drawn with 30 um
   track pairs and the first hold pairs, div_iq divided at slow only from 7.68 GHz (``div_iq_range``,
   0.37 V), above the VCO's lowest frequency at slow (7.00 GHz, ``model``). With the netlist edited to
   400 or 430 Ohm loads it still began at 7.68 GHz; 24 um track pairs with 400 Ohm began at 6.9 GHz and
   gave 2.77 ps at sample 17.
#. Track pairs of 30 um with hold pairs of 14 um, buffer pairs of 24 um and buffer loads of
   9.2/6.6 um (194 Ohm), drawn. The wider hold pairs keep the latch regenerating at the low end with
   the wider track pairs, and the larger buffer devices cut the threshold and resistor mismatch at the
   buffer's input and load, which sets most of the spacing error. On the earlier drawing's draws this
   sizing took slow sample 17 from 3.07 to 1.80 ps and the RMS over 20 samples from 1.42 to 1.01 ps
   (12 ns segment). Drawn, it divides 6.0 to 9.5 GHz at slow with 0.36 V at its port, 5 to 10 GHz at
   tt and 4 to 11 GHz at fast (``div_iq_range`` alone on 16b1a08), against the VCO's 7.01 to 8.04 GHz
   at slow. The duty after trim stays within 49.68 to 50.58 % over the 60 samples, and the stretch row
   (49.5 to 50.5 %) misses at slow sample 1 with 50.58 %. div_iq takes 13.04 mW at tt where the first
   sizing took 12.57 mW (``div_iq_range``, both drawings), and ``iq_spacing_drawn`` reads 0.64 to
   0.96 ps without mismatch (``divider``).

``doc/iq_variants.rst`` gives the sizing study on the new drawing's draws with the settled bench. The
drawn sizing (1.93 ps worst, 1.35 ps RMS) sits among the best of its variants there, and the first
sizing would read 3.02 ps. In the first sizing's worst sample the spacing error was the duty error
of Q at code 16 on its rising and falling edges, and no single device carried it: the study moves it
with the buffer, the loads and both latch pairs. The kit gives every MOSFET a length spread of 2 nm
(one sigma) whatever its width, 1.5 % of the length at 0.13 um, so a wider device cuts only the
threshold part of its mismatch. The latch pairs and tails stay at minimum length to divide 8 GHz at
slow.

``scripts/iq_variants.py`` (``make iq-variants``) runs the sizing study: the code-16 run of every slow
sample with div_iq's sizes edited in the extracted netlist, which keeps the device order and so the
same mismatch draws in every variant, and the drawn wiring. Each variant sets every latch and buffer
size, so the study reads the same whatever the drawing. It writes ``doc/iq_variants.rst`` with the
worst and RMS spacing of each variant (2030 CPU seconds for 12 variants of 20 samples on 16b1a08, from the slow runs of 746cf28). It
reruns the first process's deck up to the end of the code-16 segment, so from this bench on a variant
is measured at 8 ns from the balanced start.

Bench ``divider``
-----------------

``benches/divider.sp`` holds div_iq alone at code 16 with ideal 50 µA bias currents, cml_div2 read from
its schematic as the load on I, and no mismatch. Each frequency runs for 9 ns, and the last four whole
output periods are measured.
