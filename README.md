# sorqclk

sorqclk is a 7.68 GHz LC charge-pump PLL for the transmitter of a quarter-rate 15.36 Gb/s serializer, on IHP SG13G2 1.2 V CMOS. A 240 MHz reference is multiplied by 32. At a second rate, 15.0 Gb/s, a 234.375 MHz reference is multiplied by the same 32 to 7.50 GHz with a rate capacitor switched into the tank, and the sequencer relocks from the stored codes of either rate. Everything after the VCO down to 960 MHz is current-mode logic, so the 3.84 GHz I/Q clocks come from one master-slave CML divide-by-2 clocked straight from the tank. The circuits are hand-written SPICE on the kit's sg13_lv devices, rppd, rsil and cap_cmim, sized from gm/ID tables that the project generates with ngspice. div_iq, the divider that makes the I/Q edges, is drawn by a short gdstk script on the kit's PCells, and every bench that holds it simulates its extraction. The sequencer and registers are SystemVerilog and go through the kit's stock OpenROAD flow, and a Python model of the loop is given to the chip team, which also hands its open and closed loop to python-control (`doc/model.rst`).

```
           +-----+ up  +--------+ vctrl +------------------+ 7.68G +-----------------+ I,Q 3.84G +-----------------+
 ref ----->| PFD |---->| pump   |---+-->| LC VCO, 3b bank  |--ac-->| div_iq: CML /2  |---------->| CML buffers +   |--> clk_i, clk_q
 240M  +-->|     |---->| cascode|   |   | coil (pi model)  |       | master-slave    |           | duty-trim DACs  |
       |   +-----+ dn  +--------+ filter+------------------+       +-----------------+           +-----------------+
       |     | up,dn                R,Cz,Cp   | vctrl                | I (Q: dummy load)            | duty detectors
       |  lock detector          vctrl monitor (2 comparators)      |                              v
       |  +---------+  +---------+  +-------------+  +---------+  +---------+
       +--| TSPC /2 |<-| TSPC /2 |<-| CML to CMOS |<-| CML /2  |<-| CML /2  |
  fb 240M +---------+  +---------+  +-------------+  +---------+  +---------+
              480M         960M                          1.92G       3.84G          bias: beta multiplier, V/R reference
```

## Results

Every row of the specification is below with its limit, its figure at the worst corner, the run that made it and its source. div_iq is drawn, and every bench that holds it simulates the extraction of its layout (capacitance only, in the table "extracted div_iq"). The other blocks are schematics with junction areas and estimated wire loads. The loop rows and the jitter are from the model fitted to the block benches at that corner, and jitter and phase noise are estimates from `.noise` and the VCO's impulse sensitivity function, since ngspice has no periodic noise analysis. Unless a row names another run, its figure is from the clean-clone `.ci/run` of be55cc8 (CI below), on the circuit of 11d8a1f (the VCO's rate capacitor and raised tail, the pump's rate step) with div_iq's substrate ties of 31444b1, and the whole loop's preset of `make whole-preset` on that circuit. The runs outside CI that name the circuit of 11d8a1f (the crossings, `make model-record`, the second rate's settling and I/Q runs) were made before the ties and were not repeated. The second rate (15.0 Gb/s, 234.375 MHz reference, 7.50 GHz) has its rows beside the first's. The drawn VCO's row is not built yet and stands in `signoff/pending`, with the bands' reach at ss, 1.14 V, -40 C, which the raised tail cut under its design rule.

| Row | Limit | Worst figure (corner) | Run | Source |
|---|---|---|---|---|
| lock_typical: frequency error, last 64 reference cycles | at most 10 ppm | 2.43 ppm (tt) | `whole`, whole loop on transistors from 10.5 ps off the preset's locked phase, tank at 98.1 % of the VCO bench's swing | schematic, extracted div_iq |
| power: supply power in lock | at most 50 mW | 26.5 mW (tt; by rail below) | `whole` | schematic, extracted div_iq |
| lock_settling: frequency error of the settling run | at most 10 ppm | 2.78 ppm (slow; tt 1.73, fast 1.12 ppm) | `loop`, transistor bias, PFD, pump and filter with the fitted phase model | schematic and phase model |
| lock_count: VCO cycles in each of ten reference cycles | exactly 32 | 32 in all 20 cycles at every corner | `loop`, ten-cycle runs on transistors after pre-runs within 20 ppm, the divider started within 40 ps of the pre-run's first fb edge, the reference then 50 ps late and early | schematic, extracted div_iq |
| lock_correction: net filter charge over ten cycles | at least 5 fC | 49.8 fC (slow; tt 62.9, fast 75.6 fC) | `loop`, ten-cycle runs | schematic, extracted div_iq |
| model_agreement: model against the settling run | at most 20 % | 7.3 % (slow; tt 6.5, fast 5.9 %) | `loop`, the model with the pump's balance and PFD pulse | model and schematic |
| range_low, range_high: band coverage over 0.35 to 0.80 V | 7.53 to 7.83 GHz covered | 7.336 to 8.113 GHz (low at fast, high at slow) | `gain`, transistor VCO bench | schematic, extracted div_iq |
| band_overlap: least overlap of adjacent bands | at least 20 % | 104.3 % (slow) | `gain` | schematic, extracted div_iq |
| bandwidth_low, bandwidth_high: open-loop unity-gain frequency over every band, code and compliance point | 2.5 to 7.5 MHz | 3.20 MHz (slow, band 0, code 0, 0.35 V) to 5.59 MHz (fast, band 2, code 3, 0.65 V); design target 2.75 to 6.75 MHz met | `gain` | model |
| phase_margin | at least 55 degrees | 62.3 degrees (fast, band 0, code 0, 0.35 V); design target 60 degrees met | `gain` | model |
| bandwidth_low_ss_cold, bandwidth_high_ss_cold, phase_margin_ss_cold (project rows): the loop at ss, 1.14 V, -40 C | 2.5 to 7.5 MHz, at least 55 degrees | 2.77 MHz (band 0, code 0, 0.80 V) to 4.48 MHz, 64.9 degrees; design targets met | `gain` at slow, -40 C, 1.14 V | model |
| bandwidth_low_ff_hot_low, bandwidth_high_ff_hot_low, phase_margin_ff_hot_low (project rows): the loop at ff, 1.14 V, 125 C | 2.5 to 7.5 MHz, at least 55 degrees | 2.99 to 6.16 MHz, 62.5 degrees; design targets met | `gain` at fast, 125 C, 1.14 V | model |
| jitter: 10 kHz to 100 MHz at I/Q | at most 1.5 ps rms (stretch 1.2) | 0.39 ps (slow; tt 0.29, fast 0.25 ps), stretch met | `model`, estimate | model |
| reference_spur | at most -45 dBc | -59.1 dBc (slow, 240 MHz; tt -69.7, fast -68.3 dBc, both the 120 MHz tone) | `model`, PFD and pump transient in lock with fb from the last TSPC stage at the offset where the pump's charge over a period is zero, and the lock band's Kvco | schematic with the VCO gain |
| cold_start: reset release to lock | at most 8 us | 6.00 us (every corner) | `model`, sequencer RTL in Icarus around the model | model and RTL |
| iq_spacing: I-to-Q spacing before trim, 20 samples a corner | at most 3 ps | 2.40 ps (slow sample 14; tt 2.02, fast 2.17 ps) | `iq`, short transistor runs under mismatch | extracted div_iq |
| duty: duty of I and Q after trim, 20 samples a corner | 49 to 51 % (stretch 49.5 to 50.5 %) | 49.59 % (slow sample 20, I) to 50.54 % (slow sample 2, Q); the stretch is missed in 3 of 60 samples, all Q at slow (pending `duty_stretch`) | `iq`, codes of the sequencer's search computed from short runs | extracted div_iq |
| iq_spacing_drawn: I-to-Q spacing at the ends of both rates' windows (7.354, 7.53, 7.646 and 7.83 GHz), no mismatch | at most 3 ps | 0.89 ps (fast, 7.354 GHz) | `divider` in `signoff/div_iq.toml` (SIGNOFF PASS) | extracted div_iq |
| logic_bench: failed cases | 0 | 0 of 290 | `logic`, cocotb on Icarus around the model parameters recorded on the circuit of 11d8a1f (`make model-record`'s runs), both rates | RTL |
| reset_test: unknown outputs after reset | 0 | 0 | `reset`, Icarus | RTL |
| setup_slack, hold_slack, routing: the routed logic at the slow and fast Liberty corners, 5 % derate | at least 0 ns, at least 0 ns, 0 | 0.317 ns (slow), 0.098 ns (fast), 0 violations, on a 300 um die for the RATE and CODES registers | `flow`, stock OpenROAD flow | routed logic |
| monitor_low_ss_cold (project row): vctrl monitor's low threshold at ss, 1.14 V, -40 C | 0.301 to 0.369 of vdd | 0.319 | `monitor_threshold` at slow and -40 C | schematic |
| divider_low_ff_hot_low, divider_high_ff_hot_low (project rows): div_iq's range with 0.36 V at its port, ff, 1.14 V, 125 C, bcs passives | from at most 7.24 GHz to at least 9.0 GHz | 6.5 to 11 GHz | `div_iq_range` at fast, 125 C, 1.14 V | extracted div_iq |
| range_low_rate2, range_high_rate2: band coverage at the second rate | 7.354 to 7.646 GHz covered | 7.180 to 7.910 GHz (low at fast, high at slow); 7.225 GHz at ff, 1.14 V, 125 C and 7.853 GHz at ss, 1.14 V, -40 C | `gain`, the VCO's rate capacitor in | schematic, extracted div_iq |
| band_overlap_rate2 | at least 20 % | 97.0 % (slow); 70.1 % at ss, 1.14 V, -40 C | `gain` | schematic, extracted div_iq |
| bandwidth_low_rate2, bandwidth_high_rate2 | 2.5 to 7.5 MHz | 3.21 MHz (slow, band 0, code 0, 0.35 V) to 5.82 MHz (fast, band 0, code 3, 0.65 V); 2.80 to 6.34 MHz at the two loop crossings; design target met | `gain`, pump with rate high, loop sampled at 234.375 MHz | model |
| phase_margin_rate2 | at least 55 degrees | 62.3 degrees (fast, band 0, code 0, 0.35 V); 62.5 degrees at the loop crossings; design target met | `gain` | model |
| cold_start_rate2: reset release to lock at 234.375 MHz, RATE written in the bias wait | at most 8 us | 6.00 us (every corner) | `model`, sequencer RTL around the model | model and RTL |
| relock: from the RATE write that clears hold to the lock flag at the second rate, from stored codes | at most 2 us | 1.675 us (every corner), no search, no failed detection | `model`, sequencer RTL around the model, starting in lock at the first rate | model and RTL |
| lock_relock: frequency error, last 64 reference cycles of the relock at 234.375 MHz from mid-rail | at most 10 ppm | 0.0018 ppm (tt; the model 0.26 ppm on the same run) | `relock`, transistor bias, PFD, pump and filter with the fitted phase model of band 4 | schematic and phase model |

The loop filter is rppd and cap_cmim alone, as the specification builds it: R is 8.36 kOhm of rppd at tt and 27 C, Cz 22.8 pF and the drawn Cp 0.2 pF. The switch that shorts R under hold sits in the charge pump beside its mid-rail clamp. The pump takes its current from a V/R reference of its own in the bias block, a copy of the CML tails' OTA on the same vdd/2, whose resistor is 0.76 rppd and 0.24 rsil. rsil's +3100 ppm/K against rppd's +170 makes Icp fall hot and rise cold against the filter's R, by 7 % at slow and 6 % at fast against the CML tails' reference (`bias_start` on 3d23398), so the loop's gain falls where the tank's gain peaks. The CML tails keep the rppd-only reference. The pump's current has a base for each band, wired from the band code, that falls by 7.25 uA a band from band 0 to band 7, about as 1/Kvco at mid-rail, and the PUMP code trims around it (200.0 to 251.0 uA over the bands at code 1 and 243.4 to 265.1 uA over the codes in band 0 at tt, `gain`). At the second rate a 17.5 uA step is added to the base, wired from `rate`, because the rate capacitor lowers Kvco by 3.5 to 6.4 % at mid-rail (217.5 to 268.0 uA over the bands at code 1 at tt). The gain bench prints the loop's design targets beside the rows at both rates, over every band, pump code and compliance point from 0.35 to 0.80 V in 50 mV steps, with the loop sampled at 240 and at 234.375 MHz. They are met at every corner, at the four crossings and with rsil at the other process corner to rppd:

| Loop (`gain`; the passive crossings and the rsil splits from `scripts/crossings.py --bench gain` on the circuit of 11d8a1f, before div_iq's substrate ties) | Least bandwidth | Greatest bandwidth | Least phase margin | Second rate: least and greatest bandwidth, least margin |
|---|---|---|---|---|
| design target | at least 2.75 MHz | at most 6.75 MHz | at least 60 degrees | the same |
| tt | 3.29 MHz | 5.47 MHz | 63.6 degrees | 3.33 to 5.70 MHz, 63.2 degrees |
| slow | 3.20 MHz | 5.24 MHz | 64.8 degrees | 3.21 to 5.40 MHz, 64.4 degrees |
| fast | 3.22 MHz | 5.59 MHz | 62.3 degrees | 3.23 to 5.82 MHz, 62.3 degrees |
| ss, 1.14 V, -40 C | 2.77 MHz | 4.48 MHz | 64.9 degrees | 2.80 to 4.74 MHz, 64.4 degrees |
| ff, 1.14 V, 125 C | 2.99 MHz | 6.16 MHz | 62.5 degrees | 3.01 to 6.34 MHz, 62.5 degrees |
| ss with bcs passives | 3.69 MHz | 5.78 MHz | 63.3 degrees | 3.70 to 5.96 MHz, 63.0 degrees |
| ff with wcs passives | 2.79 MHz | 5.03 MHz | 64.6 degrees | 2.79 to 5.22 MHz, 64.2 degrees |
| ff, 1.14 V, 125 C, bcs passives but rsil wcs | 2.79 MHz | 5.72 MHz | 61.8 degrees | 2.80 to 5.89 MHz, 61.8 degrees |
| ss, 1.14 V, 125 C, wcs passives but rsil bcs | 3.43 MHz | 5.59 MHz | 64.1 degrees | 3.43 to 5.78 MHz, 63.6 degrees |

The kit's corner libraries set every resistor's sheet together, so the two splits override rsil's sheet alone with the kit's value at the other corner (`signoff/crossings/crossings.toml`). The tightest margins are the least bandwidths at ss, 1.14 V, -40 C, with wcs passives and with rsil wcs (0.8 to 1.8 % inside their target at either rate, the least 2.77 MHz at ss, 1.14 V, -40 C in CI). The second rate's coverage keeps the first rate's margins at the passive crossings: the lowest band reaches 7.504 and 7.328 GHz at ss with bcs passives (26 MHz under each window), the highest 7.851 and 7.668 GHz at ff with wcs passives (21 and 22 MHz over it).

Under hold the PFD is kept in reset, so the pump's currents flow into its dummy node and its mirrors stay biased, and the mirrors' gates sit behind a 10.6 kHz filter that hold bypasses. The VCO tail's filter pole is near 0.85 MHz. The jitter by source (fs rms, `model`) is below, at the corners from CI and at the loop crossings from the model bench runs of `make model-record` on the circuit of 11d8a1f (the second with the kick spacing of f901c4f).

| Corner | Pump | Filter R | VCO | Divider chain | Buffers | Total |
|---|---|---|---|---|---|---|
| tt | 224 | 81 | 145 | 75 | 11 | 289 |
| slow | 323 | 113 | 72 | 159 | 27 | 385 |
| fast | 157 | 58 | 186 | 47 | 6 | 254 |
| ss, 1.14 V, -40 C | 255 | 70 | 131 | 87 | 15 | 308 |
| ff, 1.14 V, 125 C | 224 | 89 | 136 | 123 | 22 | 304 |

The power of each core rail in lock is below, from `whole` at tt over its last 64 reference cycles and from the loop bench's ten-cycle runs at every corner, the mean of the late and early runs over their ten cycles. The vdd_dig figures include the decks' reference and logic-clock buffers. The logic's own supply is not simulated.

| Rail (mW) | tt, `whole` | tt, `loop` | slow, `loop` | fast, `loop` |
|---|---|---|---|---|
| vdd_vco | 6.04 | 6.08 | 6.05 | 6.52 |
| vdd_div | 19.29 | 19.29 | 13.91 | 25.63 |
| vdd_ana | 0.97 | 0.97 | 0.79 | 1.22 |
| vdd_dig | 0.14 | 0.14 | 0.12 | 0.17 |
| total | 26.45 | 26.49 | 20.87 | 33.55 |

The whole-loop run takes trapezoidal steps with xmu 0.49 and trtol 100, which hold nearly every step at its 4.3 ps maximum. Its tank swings 1.064 V differential peak where the VCO bench gives 1.084 V at the same band and vctrl (1.9 % under, interpolated between `gain`'s points at 0.45 and 0.60 V in band 4 at tt). It starts from a preset made by the `whole_settle` bench, made again for div_iq's substrate ties (`make whole-preset` on 31444b1, 180 cycles from the preset before it): vctrl 0.54626 V, 0.665 ppm over the last 64 cycles, tank swing 1.064 V, 26.45 mW, 3598 CPU s. The run starts 10.5 ps from the preset's locked phase, settles 75 cycles and measures the last 64, and ends at vctrl 0.54633 V.

The loop bench's ten-cycle runs start in lock. Pre-runs of the whole deck at the runs' step options hold vctrl at the preset through a 1 kOhm switch for six reference cycles, with both TSPC stages started in a set state, read the held VCO and move vctrl and vz until the VCO is within 20 ppm (three corrections at most, or the bench fails). In this run the pre-runs ended within 17.8 / 8.3 / 16.7 ppm at tt / slow / fast, after three corrections at tt and fast and two at slow, from 774 / 980 / 518 ppm at the first pre-run. A ten-cycle run whose divider starts more than 40 ps from the pre-run's first fb edge fails the bench; in this run every start lay within 0.26 ps. The mean of the late and early runs' errors moves by +1.15 / +1.20 / +0.60 ps over the ten cycles at tt / slow / fast, under the 3 ps aimed at. The settling run's model takes the PFD's pulse and the pump's balance from a deck with fb from the last TSPC stage, so it settles where the transistors do.

The spur bench places fb where the pump's own charge over a period is zero, found by a short search of its transient, with fb from the last TSPC stage as in the loop bench's balance deck. It prints that offset as the PFD and pump's static phase error: 1.43 / 9.73 / 0.91 ps at tt / slow / fast. Each tone gives a sideband of Kvco·A/(2·fm) with the lock band's Kvco at the lock point. With ss devices and bcs passives the spur was -52.4 dBc, the worst of the crossings (`scripts/crossings.py --bench model` on a4c1c7b, before the second rate's circuit; the model bench was not run at the passive crossings again).

The sequencer trims the duty once after the search, as the first part of the first lock wait, so a relock never runs the trim again and `locked` is high only when lock is declared. A cold start takes 6.00 us with three search windows, 7.13 us with four and 7.91 us with four and a retry, and the worst times to each final status are in the datasheet. A soft reset restarts the sequence and keeps start and mode. A rate change takes two RATE writes, hold set before the chip switches its reference and hold clear after, and relocks from the stored codes of the new rate in 197 `clk` edges from the second write (the datasheet's rate-change table). The model parameters of the logic bench were recorded again on the second rate's circuit, with each rate's bands and pump (the runs of `make model-record` on the circuit of 11d8a1f, gain and model at the three corners and the two crossings kept as rows, merged by `scripts/record_model.py`). The logic bench passes all 290 cases on them, 78 of them at the second rate, and fails 278 of them under the fb-toggle fault (the clean-clone CI run of be55cc8).

![lock transients](doc/img/lock_corners.png)

The settling runs plotted are the loop bench's at tt, slow and fast in the clean-clone CI run of 467bc85, before the second rate's circuit (drawn by `scripts/plot_lock.py`). The plots were not drawn again for this step.

![tuning curves](doc/img/tuning_tt.png)

![phase noise by source](doc/img/phase_noise_tt.png)

The phase noise plotted is the model bench's at tt in the same CI run (`scripts/plot_noise.py`), and the tuning curves are of the first rate before the rate capacitor.

The datasheet (`doc/datasheet.rst`) gives the ports, the register map, the start-up sequence and every figure at each corner. The model and how to run it are in `doc/model.rst`, the jitter estimate in `doc/jitter.rst`, the logic in `doc/logic.rst` and the second rate's settling, relock and I/Q runs in `doc/rate2.rst`. What is open stands with its reason in `signoff/pending`. Design failures met on the way, and the figures that these results held before, are in `doc/failures.rst`, and the reviews of the plan are in `doc/design_review.rst`.

## Logic

The sequencer, the APB registers and the fb counter (`rtl/`, 2104 cells once routed) go through the kit's stock OpenROAD flow by one script, `flow/run.sh`, with `flow/config.mk` and `flow/constraints.sdc`. The flow repairs at the slow and fast Liberty corners with a 5 % derate on cells and nets, and `flow/timing.tcl` then times the routed block at each corner on its own with the flow's extracted wiring. `clk` is constrained at 120 MHz and `fb` at 240 MHz, asynchronous to each other. The synchronisers and the two counters of fb's rising and falling edges, which are read only once stopped, are the only crossings, and each keeps a bound of one period of the clock that captures it. The APB and control ports leave a third of the period outside the block, counted from the mean clock arrival at its registers. Bench `flow` prints the worst slack of the two corners and the router's violations, and fails on a flow error, a missing figure, a warning of the timer or an unconstrained endpoint other than the clock output `mon_clk`. `mon_clk` comes from the kit's integrated clock gate `sg13g2_lgcp_1` in a wrapper (`rtl/sorqclk_clock_gate.sv`), never from an RTL latch and a gate. The bench fails unless the routed netlist holds exactly that one instance, and prints the gate's own setup and hold check at both corners.

| Figure (`flow` in the clean-clone CI run of be55cc8) | slow | fast |
|---|---|---|
| worst setup slack | 0.317 ns | 1.623 ns |
| worst hold slack | 0.301 ns | 0.098 ns |
| clock gate's setup and hold check | 7.215 ns, 0.658 ns | 7.741 ns, 0.248 ns |
| detailed-routing violations | 0 | |
| standard cells (filler cells left out), cell area | 2104 (`flow` on b7ce460, the same RTL), 31266 um² | |
| block | 300 by 300 um, about 43 % of the core in cells | |

The RATE and CODES registers and the rate change took the block from 1492 cells on a 260 um die to 2104. On the 260 um die placement raised its own density to 0.69, so the die grew to 300 um. The worst setup path is still the APB read from `paddr` to `prdata`, through the wider read mux, and the worst hold path is now `penable` to `pslverr`. The plot of the routed block below is of the block before the second rate.

![logic layout](doc/img/layout_logic.png)

## Crossing corners

Each block's shortest bench and the gain and model benches were run outside CI at the crossings that the specification's ranges allow: ss at 1.14 V and -40 C, ff at 1.14 V and 125 C, ss devices with bcs passives and ff devices with wcs passives, and two cases with rsil at the other process corner to rppd (`make crossings`, schematics with the extracted div_iq). `scripts/crossings.py` judges each figure against the specification's rows or the block's own working condition and writes the table `doc/crossings.md`. For the second rate's circuit the gain and VCO tuning benches ran again (`scripts/crossings.py --bench gain --bench vco_tuning` on the circuit of 11d8a1f): 9 of 10 runs pass, and `doc/crossings.md` holds that table alone. Range, overlap and the loop's design targets hold at both rates at every crossing and split. The bands reach only 67.9 % of a step from mid-rail at ss and -40 C (67.2 % at the second rate), under the 75 % of the VCO's design rule, since the raised tail swings 1.13 V there; it stands in `signoff/pending` as `vco_reach_ss_cold` with its attempts. The other benches (bias, dividers, monitors, detectors, lock detector and the model bench) were last run at the crossings on 28b5c50, 6f1935d and a4c1c7b, before the second rate, and all 70 runs passed then; their table is in the history of `doc/crossings.md` and was not run again. The loop at ss and -40 C and at ff, 1.14 V and 125 C is also judged in CI by project rows on `gain`, and div_iq's range at ff, 1.14 V and 125 C by project rows on `div_iq_range`.

## Layout of div_iq

div_iq is the one drawn block: the master-slave CML divide-by-2, its I and Q buffers with their trim DACs and the dummy of the next divider's input on Q. `layout/div_iq.py` places the kit's PCells (exported through KLayout by `layout/pcells.py`) in rows mirrored about the I/Q axis and wires them with rectangles in gdstk. Each latch tail is split into halves, placed track, hold, hold, track, so both clocks reach both latches over equal lengths, and the clock pair runs between a vss and a vdd track. `make layout` writes the GDS under `build/layout`, which is never committed.

signoff judges the drawn block in its own configuration, `signoff/div_iq.toml`: DRC with the kit's deck (0 errors), LVS against `spice/div_iq.spice` (which has no wire loads), and its one row, `iq_spacing_drawn`, on the extraction. The kit's deck judges LU.b (at most 20 um from N+ Activ to a substrate tie) for each active area as a whole, so a far part of a long device passes when another part of it is near a tie. `layout/div_iq.py` therefore measures every part of N+ Activ outside NWell itself, refuses to write a GDS with a part beyond 20 um and prints the farthest (16.52 um in `make layout` on 31444b1), and `tests/test_layout.py` checks the built GDS (pending `div_iq_tie_reach`, a tool row). Substrate ties sit beside the bias diode, between each latch's pairs and tails, between its tail halves, between each buffer's pair and tail, at the ends of the rows and beside the dummy's gate devices. The block is 203.7 by 76.6 um (15600 um²) with 963 fF of wiring, with the fourth spacing attempt's track pairs of 30 um, hold pairs of 14 um, buffer pairs of 24 um and buffer loads of 9.2/6.6 um. Magic writes every finger as a MOSFET of its own, which made a run of div_iq about seven times slower per time step and read the clock swing about 10 % low against the kit's multi-finger model. `scripts/merge_fingers.py` merges each device's fingers back (summed widths, junction areas and perimeters, every capacitor kept), and both configurations simulate that netlist (`extracted`, which signoff matches against the schematic and checks for Magic's capacitance).

![div_iq layout](doc/img/layout_div_iq.png)

## CPU and CI time

Each bench's CPU time at each corner (`cpu_s` as the bench prints it) in three clean-clone runs of `.ci/run` on the 8-core development machine with an empty HOME: f6c4939, with the second rate, 31444b1, with div_iq's substrate ties, and be55cc8, which adds the whole loop's new preset and the relock figure's `as_printed`. signoff runs one bench at one corner (or one mismatch sample) on each core. The run of 31444b1 ran every bench, and its signoff failed only because it read the relock's 0.0018 ppm as a figure without its unit's prefix. In the run of be55cc8 every bench took 1.3 to 1.7 times the CPU of the same bench in the run of 31444b1, also where neither the circuit nor the preset differs, and the `divider` bench at tt took 14.7 CPU s before that run and 24.0 s after it on the same build, so the host ran slower during it.

| Bench | f6c4939 (tt / slow / fast) | 31444b1 (tt / slow / fast) | be55cc8 (tt / slow / fast) |
|---|---|---|---|
| `whole` (whole loop on transistors, 140 cycles at xmu 0.49 and trtol 100) | 1886 s | 2050 s | 3199 s |
| `loop` (fit, settling run, pre-runs, two ten-cycle runs) | 1240 / 1218 / 1249 s | 1344 / 1235 / 1355 s | 2137 / 1910 / 2155 s |
| `gain` (tuning of every band at both rates, pump, PFD, divider delay, loop sweep) | 492 / 456 / 611 s | 491 / 460 / 597 s | 708 / 686 / 876 s |
| `gain` at the crossings kept as rows (ss 1.14 V -40 C under slow, ff 1.14 V 125 C under fast) | 592 / 456 s | 628 / 491 s | 840 / 654 s |
| `model` (block benches, the lock bands' tuning and every band at the clamp, jitter, balanced spur, cold start, the second rate's tuning and pump, its cold start and the relock) | 693 / 653 / 716 s | 610 / 583 / 645 s | 839 / 890 / 923 s |
| `relock` (fit of the second rate's band, 367-cycle relock at 234.375 MHz) | 662 s | 619 s | 907 s |
| `iq` (20 samples a corner) | 343 / 346 / 320 s (15 to 21 s a sample) | 378 / 347 / 372 s (15 to 24 s a sample) | 549 / 431 / 515 s (17 to 35 s a sample) |
| `logic` (290 cases) | 180 s | 175 s | 241 s |
| `reset` | 25 s | 6 s | 9 s |
| `flow` | 387 s | 375 s | 554 s |
| rows | 209 CPU minutes (76 runs) | 213 CPU minutes (76 runs) | 317 CPU minutes (76 runs) |
| faults (the circuit fault's `gain` at three corners, logic bench under the fb fault) | 26.8 CPU minutes, 613 s wall | 34.3 CPU minutes, 769 s wall | 39.4 CPU minutes, 877 s wall |
| `signoff/div_iq.toml` beside them | 44 s of faults (wall), SIGNOFF PASS | 32 s of rows, 42 s of faults (wall), SIGNOFF PASS | 40 s of rows, 47 s of faults (wall), SIGNOFF PASS |
| CI, wall time of `bash .ci/run` | 45.5 minutes (2729 s): about 3.5 of install, build and pytest (601 passed), 32 of rows (the whole run the longest), 10.2 of faults | 49.9 minutes (2993 s), exit 2: about 2.4 of install, build and pytest (604 passed), 34.7 of rows, 12.8 of faults | 71.5 minutes (4291 s), exit 0: about 2.9 of install, build and pytest (604 passed), 54.0 of rows, 14.6 of faults |

The second rate added about 66 CPU minutes to the rows and 15 to the faults: the second tuning and pump read in `gain` (about 250 s a run, eight runs with the faults), the model bench's second-rate reads and its two sequencer runs (about 130 s a corner), bench `relock` (662 s), 78 cocotb cases (about 70 s) and the larger flow (130 s). The loop and whole runs cost 15 to 25 % more on the VCO's larger tail and rate capacitor with the same cycles. The faults' stage grew from 4.4 to 10.2 minutes, under the 12 aimed at, since the circuit fault now reruns both tuning reads of `gain`. `scripts/ci_estimate.py` places the measured runs of f6c4939, in the order in which signoff started them, each on the first core to fall free, with the faults once every row has ended: the rows and faults take 42 minutes on 8 cores (the run took 42), 65 on 4 and 123 on 2. With about 3 minutes before them CI would take about 126 minutes on 2 cores, over its 120 (pending `ci_two_cores`). A last clean-clone run of bb4db08, which changes only documents and the wording of pending rows after be55cc8, printed the same figures, took 78.5 minutes (4712 s, exit 0, rows 62.1 and faults 13.4 minutes of wall time, 343 and 35 CPU minutes, `whole` 3684 CPU s) on the host still running slow, and ran in a folder with no ../shared beside it, so its lock check was not applicable; `signoff lock` passes in the work tree. On the run of 31444b1 the estimate is 47 minutes on 8 cores, 70 on 4 and 130 on 2, the faults' stage longer by the circuit fault's `gain` runs, and on the slower run of be55cc8 68, 100 and 185. The whole run is the critical path on 8 cores.

| Outside CI | tt | slow | fast |
|---|---|---|---|
| `scripts/crossings.py --bench gain --bench vco_tuning` (four crossings and two rsil splits, on the circuit of 11d8a1f) | 74 CPU minutes, 57 in the gain bench | | |
| `make crossings` (gain and model at six crossings on a4c1c7b, the other benches at four on 28b5c50 and 6f1935d) | 94 CPU minutes, 43 in the model bench and 21 in the gain bench | | |
| `make whole-preset` (180 cycles at the run's options, on 31444b1, with the `iq` bench at slow run beside it for part of the time) | 3598 s | | |
| `make loop-rate2` (the settling run at the second rate, on 1491823) | 442 s | 437 s | 400 s |
| `make iq-rate2` (20 samples at 7.50 GHz, on f1f8336) | 312 s | | |

The specification's 30-minute aim for CI is missed by the whole-loop run alone, and signoff starts the faults once every row has run, so CI's wall time is the rows followed by the faults.

## Running

Two commands do all the set-up on a fresh machine with the chip tools (ngspice, OpenVAF, Icarus, OpenROAD with its flow scripts under `$FLOW_HOME`, signoff) and the kit under `$PDK_ROOT`:

| Command | What it does |
|---|---|
| `make whole` | builds the Python environment and the phase model, runs the whole loop on transistors at tt through signoff (about an hour on one core, with a progress line of simulated time against the run's end every 4 %, about every 2.5 minutes), and prints its results table |
| `make test` | builds everything, runs pytest, then `signoff run` on each configuration in `signoff/` |

On a machine without the chip tools or the kit, `make model` installs the loop model alone, with numpy, scipy and python-control, into `.venv-model` and runs the model's tests there, the examples of `doc/model.rst` among them (all but the cold start, which needs Icarus).

`make layout` draws div_iq and extracts it (part of every build). Longer work is in make targets whose results are recorded: `make iq-search` (the closed transistor trim search, two samples a corner, recorded in `doc/iq_search.rst`), `make iq-variants` (the iq bench at slow, then the sizing study of the I/Q spacing on chosen samples, recorded in `doc/iq_variants.rst`), `make loop` (lock at every corner), `make loop-rate2` (the loop bench's settling run at the second rate at every corner, recorded in `doc/rate2.rst`), `make iq-rate2` (the iq bench's 20 samples at tt with div_iq at 7.50 GHz, recorded in `doc/rate2.rst`), `make model-record` (the gain and model benches at every corner and at the two crossings kept as rows, merged and copied into `tests/cases` for the logic bench), `make whole-preset` (the whole loop's preset, made again whenever a block of the loop changes), `make logic`, `make flow` (the logic through the stock OpenROAD flow, about 10 CPU minutes), `make crossings` (each block's shortest bench and the gain and model benches at the four crossings, and the gain, model and bias benches at the two rsil splits, about 1.5 CPU hours, table in `doc/crossings.md`; `scripts/crossings.py --bench NAME` runs only the benches named and writes a table of those alone), `make benches CORNER=slow` (every block bench at one corner through `signoff sim`, with their table in `doc/benches_CORNER.md`; the table in `doc/benches_tt.md` was recorded before div_iq was drawn), `make tables` (gm/ID and delay tables) and `make plots`. CI runs `.ci/run`, which installs the Debian and Python packages and then calls `make test`. After a `make test`, `.venv/bin/python scripts/ci_estimate.py build/signoff/sorqclk` estimates from its runs the wall time of the rows and faults on 8, 4 and 2 cores.

## Sign-off

The project needs `signoff`, the sign-off tool installed on the chip machines. It judges the figures that the benches print against the specification's tables, which are copied unchanged into `signoff/sorqclk.limits.toml`, `signoff/div_iq.limits.toml` and `signoff/vco.limits.toml`, and plants the project's faults. `signoff/vco.limits.toml` has no configuration yet, because the VCO is not drawn yet (pending). `signoff/sorqclk.toml` judges the whole PLL and plants a swapped pair of band capacitors (caught by band_overlap on the gain bench) and an fb activity toggle on every edge (caught by the logic bench). Its bench `flow` runs the logic through the stock OpenROAD flow and prints the slack and routing figures that the rows judge. `signoff/div_iq.toml` judges the drawn div_iq alone (DRC, LVS, extraction and `iq_spacing_drawn`) and plants a latch tail wired to the wrong clock in the layout (caught by LVS) and a trim switch driven by the wrong polarity in schematic and layout alike (caught by `iq_spacing_drawn`). `make test` runs both configurations side by side. Only the last line `SIGNOFF PASS` of each is signed off. What is not met or not built stands in `signoff/pending` with its reason, and a run with open items ends `SIGNOFF OPEN`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one block a file, and the top netlist `sorqclk_core` that wires them |
| `layout/` | the gdstk script of div_iq, its PCell export and the extraction configuration that feeds the finger merge |
| `flow/` | the logic's flow script, its configuration, constraints and timing script for the stock OpenROAD flow |
| `benches/` | block benches, the decks of the command benches and the whole loop's preset, plain ngspice decks |
| `va/` | the Verilog-A phase model of VCO and dividers for the settling runs |
| `rtl/` | sequencer, APB registers, fb counter and the monitor's clock-gate wrapper in SystemVerilog |
| `sorqclk/` | deck runner, measurements, the loop model and the command benches (`whole`, `loop`, `gain`, `model`, `iq`, `logic`, `reset`, `flow`) |
| `scripts/` | table generator, model recorder, crossing runner, I/Q sizing study, CI wall-time estimate and plot scripts |
| `tables/` | generated gm/ID and delay tables |
| `signoff/` | the signoff configurations, the locked limits, the pending list and the crossings' configuration in `signoff/crossings` |
| `doc/` | datasheet, model, jitter and logic notes, design review, failure notes, plots |
| `tests/` | pytest, the cocotb cases in `tests/logic`, recorded inputs in `tests/cases`, planted faults in `tests/faults` |

All the Python packages named by the specification (numpy, scipy, control, cocotb, gdstk, matplotlib) are served and are installed by name into `.venv`.
