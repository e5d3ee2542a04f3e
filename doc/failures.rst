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
