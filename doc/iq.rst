I/Q spacing and duty trim
=========================

div_iq drives the serializer with I and Q at 3.84 GHz. Two rows judge it under mismatch at every corner,
20 samples each: the I-to-Q spacing before trim (``iq_spacing``, at most 3 ps) and the duty of I and Q
after the sequencer's trim (``duty``, 49 to 51 %). The drawn block alone, without mismatch, is judged by
``iq_spacing_drawn`` in its own configuration.

Every run drives div_iq from the tank model of ``div_iq_range``: sine sources around vdd behind about
15 Ohm of rppd, 0.37 V differential peak at div_iq's port (70 % of the least VCO swing at slow). The VCO
bench measures its swing with div_iq on the tank, which tunes div_iq's capacitive load out, so the drive
sets that swing at the port. A source of about 150 Ohm lost a third of it there. div_iq's I output feeds
cml_div2's input, the Q dummy is inside div_iq, and each clock output carries the serializer's 60 fF a
side. div_iq is the extraction of its layout with the fingers of each device merged again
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
same in both (``mismatch_check_v``).

The first process runs three parts:

#. The divider at code 16 for 6 ns, then code 8 and code 24 for 1.2 ns each. The buffers' input
   coupling and the detectors' filters settle during the first 6 ns. Duty and mean output of I and Q
   are taken over the last three whole periods of each code.
#. The mean output falls by about 4 mV a code. A line through codes 8 and
   24 stands for it, and the sample fails if code 16 lies more than 1.5 codes off that line.
#. Each detector's flip point, straight and swapped. The bias block is disabled and the tank source is
   set to zero, so the outputs sit still and a 20 ps step serves. Bench-only 1 kOhm switches, open
   (1 TOhm) in every other run, hold ``average_a`` and ``average_b`` at the divider's output common mode
   plus and minus half a trial difference. Each try is a 1 ns run from an operating point with one
   clock edge at 0.3 ns. Eight bisection steps over ±80 mV give the flip point to 0.6 mV, as the held
   difference measured at the nodes. The RC filter passes DC exactly, so in a running divider the
   comparator sees the mean of the output.

We checked the short threshold run against a 2.5 ns run with the edge at 0.5 ns on two tt samples, and
the flip points agreed within 1.2 mV (0.3 code). A 0.7 ns run with a 50 ps step was up to 28 mV off and
was dropped. Forcing the averaging nodes leaves out what the swap switches and the filter add, so the
flip points read the same straight and swapped (within 0.6 mV). The closed search shows what that
leaves out.

From the line and the flip points, ``sequencer_trim`` in ``sorqclk/iqbench.py`` runs the sequencer's
5-bit search as the RTL does. Bits are tried from bit 4 down, a high decision keeps the trial bit
because a higher code lowers the duty, the swapped run sees the inverted input and flips its decision
back, and the kept code is the mean of both runs rounded up. A code at a rail is reported as
``code_i_at_rail``. The second process holds the kept codes from the start and measures the duty, and
``duty_pct`` is the duty of I or Q that lies further from 50 %.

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
they name. A sample costs about 25 CPU seconds on the extracted div_iq (``iq`` at slow, two samples).
Magic's own netlist, with every finger a MOSFET of its own, cost about seven times as much a time point,
which is why the benches run the merged one.

``make iq-search`` ran the closed search at every corner, two samples each, on the extracted div_iq
(``doc/iq_search.rst``, 1000 to 1300 CPU seconds a search). The kept codes computed from the short runs
are equal to the closed ones or up to two codes above them, and two samples are two codes apart on I,
so the record script fails its one-code check and the miss stands in ``signoff/pending``. The duty at the closed codes is
49.90 to 50.78 %, and at the computed ones 49.72 to 50.16 %, so both hold the duty row, but the
stretch row holds only for the computed codes. The forced-node flip points read the comparators'
offset larger than the running detectors show (straight and swapped codes 2 / 30 computed against
8 / 22 closed at slow), which points at what the forced nodes leave out: the swap switches, the
filters and the kickback into the averaging capacitors.

Bench ``divider``
-----------------

``benches/divider.sp`` holds div_iq alone at code 16 with ideal 50 µA bias currents, cml_div2 read from
its schematic as the load on I, and no mismatch. Each frequency runs for 9 ns, and the last four whole
output periods are measured.
