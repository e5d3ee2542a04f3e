sorqclk datasheet
=================

sorqclk multiplies a 240 MHz reference by 32 to 7.68 GHz and hands 3.84 GHz CML I/Q clocks to a
quarter-rate 15.36 Gb/s serializer. It is built on IHP SG13G2 with 1.2 V sg13_lv devices, rppd, rsil
and cap_cmim, for a 1.2 V supply within 5 % and a junction range of -40 to 125 C.

Every figure below is from the schematic (junction areas from the kit's model, estimated wire loads)
and names its bench and corner. The corners are tt (1.2 V, 27 C), slow (ss, 1.14 V, 125 C, passives
wcs) and fast (ff, 1.26 V, -40 C, passives bcs). Nothing is drawn yet, so no figure is from an
extracted layout and no area is given.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ref
     - in
     - 240 MHz reference, CMOS levels
   * - fb
     - out
     - divided clock, 240 MHz in lock
   * - vctrl
     - analog
     - VCO control voltage (for test)
   * - en
     - in
     - bias enable
   * - band0..band2
     - in
     - VCO band code, frequency rises with the code
   * - icp0, icp1
     - in
     - pump current 193.75 / 200 / 206.25 / 212.5 uA for codes 0 to 3
   * - hold
     - in
     - gates the pump and clamps vctrl to mid-rail for band search
   * - clear, wide
     - in, out
     - lock detector clear and its flag (a phase error wider than the threshold since clear)
   * - mon_clk, vctrl_high, vctrl_low
     - in, out
     - vctrl window monitor clock and its two latched outputs
   * - det_clk, det_swap, duty_i, duty_q
     - in, out
     - duty detector clock, input swap and decisions for I and Q
   * - trim_i0..4, trim_q0..4
     - in
     - duty-trim codes of the I and Q buffers, code 16 gives no offset
   * - clk_i_p/n, clk_q_p/n
     - out
     - 3.84 GHz CML I and Q clocks into 60 fF per side
   * - vdd_vco, vdd_div, vdd_ana, vdd_dig, vss
     - supply
     - VCO, CML dividers, analog (bias, pump, monitor, detectors), digital (PFD, TSPC, lock detector)

Blocks
------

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
     - 11.0
     - 11.0
   * - vco (``vco_tuning``)
     - range over 0.35 to 0.80 V, GHz
     - 7.225 to 8.184
     - 7.026 to 8.016
     - 7.417 to 8.333
   * - vco (``vco_tuning``)
     - least band overlap, share of a step
     - 107 %
     - 85 %
     - 128 %
   * - vco (``vco_tuning``)
     - least reach from mid-rail inside 1/3 to 2/3 vdd
     - 92 %
     - 77 %
     - 106 %
   * - vco (``vco_tuning``)
     - Kvco at the compliance ends, MHz/V
     - 380 to 522
     - 362 to 500
     - 343 to 616
   * - vco (``vco_tuning``)
     - differential peak swing, V
     - 0.85 to 0.99
     - 0.73 to 0.92
     - 0.92 to 1.04
   * - div_iq (``div_iq_range``)
     - divides 7.0 to 8.4 GHz at 0.49 V diff peak
     - yes
     - yes
     - yes
   * - div_iq (``div_iq_range``)
     - I/Q spacing error over 7.0 to 8.4 GHz, no mismatch
     - -0.13 to 0.22 ps
     - 0.29 to 0.49 ps
     - -0.32 to -0.01 ps
   * - div_iq (``div_iq_range``)
     - trim step, duty per code
     - -0.22 %
     - -0.35 %
     - -0.19 %
   * - charge_pump (``pump_compliance``)
     - up / dn at code 1, uA
     - 201.5 / 201.3
     - 199.8 / 200.2
     - 203.3 / 202.2
   * - charge_pump (``pump_compliance``)
     - compliance (5 %), V
     - 0.22 to 0.98
     - 0.26 to 0.87
     - 0.20 to 1.07
   * - charge_pump (``pump_compliance``)
     - worst up/dn mismatch in 0.35 to 0.80 V
     - 1.7 %
     - 1.9 %
     - 2.3 %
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
   * - vctrl_monitor (``monitor_threshold``)
     - thresholds, V
     - 0.404, 0.803
     - 0.384, 0.763
     - 0.424, 0.843
   * - duty_detector (``duty_detector_settle``)
     - settling to 1 mV, ripple
     - 21 ns, 0.29 mV
     - 23 ns, 0.19 mV
     - 21 ns, 0.49 mV
   * - bias (``bias_start``)
     - ivco / V/R outputs, uA
     - 50.1 / 50.1
     - 55.6 / 42.4
     - 49.4 / 59.3

The V/R outputs follow vdd over the rppd by design, so the pump's Icp R product and the CML swings
track the supply rather than the sheet resistance.

Notes
-----

- The specification asks for accumulation varactors. The kit's accumulation device
  (sg13_hv_svaricap) stops a transient above 50 C, and a thin-oxide PMOS in its well is wholly in
  depletion over the compliance range. The VCO therefore uses sg13_lv_nmos with rfmode=1 as MOS
  varactors, coupled through cap_cmim and biased through rppd in three staggered sections.
- The coil is a pi model with Q = 11 at 7.68 GHz and no temperature coefficient, so the swing at
  125 C is optimistic.
- The reference is taken as noiseless. Its noise is the chip's budget.
- Jitter, reference spur, loop bandwidth and phase margin, cold start and the I/Q rows under mismatch
  are not reported yet; the benches and model that make them are not built.
