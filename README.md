# sorqclk

sorqclk is a 7.68 GHz LC charge-pump PLL for the transmitter of a quarter-rate 15.36 Gb/s serializer, on IHP SG13G2 1.2 V CMOS. A 240 MHz reference is multiplied by 32. Everything after the VCO down to 960 MHz is current-mode logic, so the 3.84 GHz I/Q clocks come from one master-slave CML divide-by-2 clocked straight from the tank. The circuits are hand-written SPICE on the kit's sg13_lv devices, rppd, rsil and cap_cmim, sized from gm/ID tables that the project generates with ngspice. div_iq, the divider that makes the I/Q edges, is drawn by a short gdstk script on the kit's PCells, and every bench that holds it simulates its extraction. The sequencer and registers are SystemVerilog and go through the kit's stock OpenROAD flow, and a Python model of the loop is given to the chip team, which also hands its open and closed loop to python-control (`doc/model.rst`).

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

Every row of the specification is below with its limit, its figure at the worst corner, the run that made it and its source. div_iq is drawn, and every bench that holds it simulates the extraction of its layout (capacitance only, in the table "extracted div_iq"). The other blocks are schematics with junction areas and estimated wire loads. The loop rows and the jitter are from the model fitted to the block benches at that corner, and jitter and phase noise are estimates from `.noise` and the VCO's impulse sensitivity function, since ngspice has no periodic noise analysis. Each row names its run. The model bench's rows are from the `make model-record` recipe on d5c69b8 (the loop filter's R with a fifth of rhigh and 0.2 pF of drawn Cp), and the crossings' from `make crossings` (below). The whole transistor loop's and the loop bench's rows are from the clean-clone `.ci/run` of 891027a (SIGNOFF PASS, 31 of 31 rows, CI below), on the preset made again for the new loop filter (`make whole-preset` on d5c69b8); its model rows repeat those of the `make model-record` recipe to the last digit. The I/Q rows and `iq_spacing_drawn` are still from the CI run of 6a91a8e, since div_iq has not changed.

| Row | Limit | Worst figure (corner) | Run | Source |
|---|---|---|---|---|
| lock_typical: frequency error, last 64 reference cycles | at most 10 ppm | 2.01 ppm (tt; `whole` in the clean-clone `.ci/run` of 891027a on the preset made for the loop filter's rhigh share, tank swing 0.876 V, started 10.5 ps from the preset's locked phase, 3599 CPU s) | `whole`, whole loop on transistors from 10.6 ps off the preset's locked phase, tank at 98 % of the VCO bench's swing | schematic, extracted div_iq |
| power: supply power in lock | at most 50 mW | 25.1 mW (tt; `whole` in the clean-clone run of 891027a) | `whole` | schematic, extracted div_iq |
| lock_settling: frequency error of the settling run | at most 10 ppm | 2.09 ppm (slow; tt 0.84, fast 1.39 ppm; the clean-clone run of 891027a) | `loop`, transistor bias, PFD, pump and filter with the fitted phase model | schematic and phase model |
| lock_count: VCO cycles in each of ten reference cycles | exactly 32 | 32 in all 20 cycles at every corner (`loop` in the clean-clone run of 891027a) | `loop`, ten-cycle runs on transistors after pre-runs within 20 ppm, vctrl held for six cycles and one more at the static phase error, the reference then 50 ps late and early | schematic, extracted div_iq |
| lock_correction: net filter charge over ten cycles | at least 5 fC | 49.3 fC (slow; tt 60.6 fC, fast 74.8 fC; same run) | `loop`, ten-cycle runs | schematic, extracted div_iq |
| model_agreement: model against the settling run | at most 20 % | 7.7 % (slow; tt 6.7, fast 7.0 %; the clean-clone run of 891027a) | `loop`, the model with the pump's balance and PFD pulse | model and schematic |
| range_low, range_high: band coverage over 0.35 to 0.80 V | 7.53 to 7.83 GHz covered | 7.361 to 8.105 GHz (low at fast, high at slow) | `model`, transistor VCO bench (on c47133f) | schematic, extracted div_iq |
| band_overlap: least overlap of adjacent bands | at least 20 % | 121.1 % (slow) | `model`, transistor VCO bench (on c47133f) | schematic, extracted div_iq |
| bandwidth_low, bandwidth_high: open-loop unity-gain frequency over every band, code and compliance point | 2.5 to 7.5 MHz | 3.09 MHz (fast, band 0, code 0, 0.35 V) to 6.25 MHz (tt, band 0, code 3, 0.65 V); design target 2.75 to 6.75 MHz met | `model` (on d5c69b8) | model |
| phase_margin | at least 55 degrees | 61.96 degrees (fast, band 0, code 0, 0.35 V); design target 60 degrees met | `model` (on d5c69b8) | model |
| bandwidth_low_ss_cold, bandwidth_high_ss_cold, phase_margin_ss_cold (project rows): the loop at ss, 1.14 V, -40 C | 2.5 to 7.5 MHz, at least 55 degrees | 2.92 MHz (band 0, code 0, 0.80 V) to 5.32 MHz, 63.2 degrees; design targets met | `model` at slow, -40 C, 1.14 V (on d5c69b8) | model |
| bandwidth_low_ff_hot_low, bandwidth_high_ff_hot_low, phase_margin_ff_hot_low (project rows): the loop at ff, 1.14 V, 125 C | 2.5 to 7.5 MHz, at least 55 degrees | 3.02 to 6.50 MHz, 61.7 degrees; design targets met | `model` at fast, 125 C, 1.14 V (on d5c69b8) | model |
| jitter: 10 kHz to 100 MHz at I/Q | at most 1.5 ps rms (stretch 1.2) | 0.39 ps (slow), stretch met | `model`, estimate (on d5c69b8) | model |
| reference_spur | at most -45 dBc | -57.3 dBc (slow; tt -68.5, fast -68.6 dBc) | `model`, PFD and pump transient in lock with fb at the offset where the pump's charge over a period is zero (41.8 / 70.3 / 25.3 ps at tt / slow / fast, with fb from a kit buffer, pending `model_spur_fb_edge`) (on d5c69b8) | schematic with the VCO gain |
| cold_start: reset release to lock | at most 8 us | 6.00 us (every corner; 7.13 us with four search windows and 7.91 us with four and a retry, `logic`) | `model`, sequencer RTL in Icarus around the model (on c47133f) | model and RTL |
| iq_spacing: I-to-Q spacing before trim, 20 samples a corner | at most 3 ps | 2.23 ps (fast sample 20); 2.04 ps at tt, 1.93 ps at slow (`doc/iq.rst`) | `iq`, short transistor runs under mismatch | extracted div_iq |
| duty: duty of I and Q after trim, 20 samples a corner | 49 to 51 % (stretch 49.5 to 50.5 %) | 49.68 % (tt sample 17) to 50.58 % (slow sample 1), stretch missed in that one sample (pending); slow 49.75 to 50.58 %, fast 49.74 to 50.45 % | `iq`, codes of the sequencer's search computed from short runs | extracted div_iq |
| iq_spacing_drawn: I-to-Q spacing at 7.53 and 7.83 GHz, no mismatch | at most 3 ps | 0.96 ps (fast) | `divider` in `signoff/div_iq.toml` | extracted div_iq |
| logic_bench: failed cases | 0 | 0 of 210 | `logic`, cocotb on Icarus around the model parameters recorded from c47133f (run on 2656b2b) | RTL |
| reset_test: unknown outputs after reset | 0 | 0 | `reset`, Icarus | RTL |
| setup_slack, hold_slack, routing: the routed logic at the slow and fast Liberty corners, 5 % derate | at least 0 ns, at least 0 ns, 0 | 0.500 ns, 0.096 ns, 0 violations | `flow`, stock OpenROAD flow (on 104a156) | routed logic |
| monitor_low_ss_cold (project row): vctrl monitor's low threshold at ss, 1.14 V, -40 C | 0.301 to 0.369 of vdd | 0.319 | `monitor_threshold` at slow and -40 C | schematic |
| divider_low_ff_hot_low, divider_high_ff_hot_low (project rows): div_iq's range with 0.36 V at its port, ff, 1.14 V, 125 C, bcs passives | from at most 7.24 GHz to at least 9.0 GHz | 6.5 to 11 GHz | `div_iq_range` at fast, 125 C, 1.14 V (on 047bd06) | extracted div_iq |

The loop filter's R is rppd with a fifth of rhigh in series (8.36 kOhm at tt and 27 C), Cz is 22.8 pF and the drawn Cp 0.2 pF. The pump's current is vdd/(2 R) of an rppd, so with R all rppd, Icp R would depend on vdd alone, not on rppd's process or temperature; rhigh's -2300 ppm/K takes about 4 % off the loop's gain at 125 C and adds about 3 % at -40 C, where the tank's gain peaks hot and flattens cold. The pump's current has a base for each band, wired from the band code, that falls by 7.25 uA a band from band 0 to band 7, about as 1/Kvco at mid-rail, because Kvco rises about as f³ across the bands. The PUMP code trims around that base (200.0 to 251.0 uA over the bands at code 1 at tt, 243.4 to 265.1 uA over the codes in band 0). The VCO's top varactor section has a fourth instance, the bank 3 % more capacitance and the fixed capacitor 0.21 pF, so the span holds at the crossings of passives against transistors. The model bench prints the loop's design targets beside the rows, over every band, pump code and compliance point from 0.35 to 0.80 V in 50 mV steps. They are met at every corner and at all four crossings:

| Loop (`model` on d5c69b8; passive crossings from `scripts/crossings.py --bench model` on d5c69b8) | Least bandwidth | Greatest bandwidth | Least phase margin |
|---|---|---|---|
| design target | at least 2.75 MHz | at most 6.75 MHz | at least 60 degrees |
| tt | 3.43 MHz | 6.25 MHz | 62.4 degrees |
| slow | 3.42 MHz | 6.03 MHz | 63.3 degrees |
| fast | 3.09 MHz | 6.04 MHz | 62.0 degrees |
| ss, 1.14 V, -40 C | 2.92 MHz | 5.32 MHz | 63.2 degrees |
| ff, 1.14 V, 125 C | 3.02 MHz | 6.50 MHz | 61.7 degrees |
| ss with bcs passives | 3.72 MHz | 6.30 MHz | 62.7 degrees |
| ff with wcs passives | 2.87 MHz | 5.80 MHz | 62.7 degrees |

Before the rhigh share and the smaller Cp (`model` on c47133f) the loop spanned 2.81 to 7.12 MHz with 58.8 degrees at worst. Kvco changes about 2:1 over the window within each band, and with the corners and the pump codes that spread the loop 2.5:1, wider than the targets' 2.45:1, so no choice of pump level, R, Cz and drawn Cp met them on the model: the best of a grid over all four fell about 1 % short of both bandwidth targets at once over tt, slow, fast and the two crossings kept as rows (a study on the parameters recorded from c47133f, not built). The spread follows temperature, wide when hot and narrow when cold, and the rhigh share takes that part out (Design failures, Failures of the loop's spread).

Under hold the PFD is now kept in reset, so the pump's currents flow into its dummy node and its mirrors stay biased, and the mirrors' gates sit behind a 10.6 kHz filter that hold bypasses. The VCO tail's filter pole is near 1 MHz. The jitter by source (fs rms, `model` on d5c69b8) is below. The estimate now folds the pump's noise through the PFD's on-time window, where it had weighted its slow part by the duty rather than its square, and spaces the VCO's kicks round the whole cycle (doc/jitter.rst).

| Corner | Pump | Filter R | VCO | Divider chain | Buffers | Total |
|---|---|---|---|---|---|---|
| tt | 227 | 83 | 77 | 76 | 11 | 265 |
| slow | 324 | 113 | 56 | 170 | 28 | 388 |
| fast | 156 | 59 | 170 | 45 | 6 | 243 |
| ss, 1.14 V, -40 C | 276 | 79 | 59 | 94 | 15 | 308 |
| ff, 1.14 V, 125 C | 217 | 88 | 117 | 124 | 23 | 291 |

The whole-loop run takes trapezoidal steps with xmu 0.49 and trtol 100, which hold nearly every step at its 4.3 ps maximum. Its tank swings 0.876 V differential peak where the VCO bench gives 0.892 V at the same band and vctrl (1.9 % under, interpolated between the bench's points at 0.45 and 0.60 V, `model` at tt; both in the clean-clone run of 891027a). It starts from a preset made by the `whole_settle` bench. After the pump's base current per band and the VCO's wider span the preset was made again (`make whole-preset` on 2656b2b, 180 cycles from the preset before it): the loop settled from 0.556 to 0.541 V of vctrl, with 6.5 ppm over the last 64 cycles, tank swing 0.876 V, 25.1 mW, in 5002 CPU seconds, against 3654 for the same run before, so the whole deck's time step now costs about 37 % more. After the loop filter's rhigh share and smaller Cp the preset was made again (`make whole-preset` on d5c69b8, 180 cycles from the preset before it): vctrl moved from 0.5411 to 0.5392 V, with 1.50 ppm over the last 64 cycles, tank swing 0.875 V and 25.1 mW, in 4028 CPU seconds on a machine running seven other jobs. In the CI run of 6a91a8e, on the circuits before, the run started 10.6 ps from the preset's locked phase, settled 75 cycles and measured 0.86 ppm over the last 64 in 2642 CPU seconds. The CI run of b609b57, on a stale preset, had measured 17.2 ppm, because its run started 7.6 mV of vctrl from the new lock point, which its 75 settle cycles, sized for a phase error, do not remove.

The loop bench's ten-cycle runs start in lock. The tank's start pushes about 20 mV onto vctrl and the VCO settles for 20 to 30 ns after it, so the pre-runs and the ten-cycle runs hold vctrl at the preset through a 1 kOhm switch for six reference cycles, and both TSPC stages start in a set state. Pre-runs of the whole deck at the runs' step options read the held VCO over the two cycles before the release and move vctrl and vz by Kvco, twice, then by the slope of the last two readings, until the VCO is within 20 ppm (three corrections at most, or the bench fails). Each run then holds one cycle at the static phase error before the reference steps by 50 ps. In the clean-clone run of 891027a the pre-runs end within 4.9 / 4.1 / 12.5 ppm at tt / slow / fast, at 0.539008 V at tt where the preset's settle locks at 0.539153 V, and the mean of the late and early runs' errors moves by +0.31 / +1.22 / -1.09 ps over the ten cycles, under the 3 ps aimed at. The settling run's model now takes the PFD's pulse and the pump's balance, found by the model bench's balance search on a deck with fb from the last TSPC stage, so it settles where the transistors do (13.2 against 12.2 ps at slow) and agrees within 7.7 %.

Under hold the PFD is kept in reset, the pump's gate filters are bypassed and a switch shorts the loop filter's resistor, so the pump, the clamp and Cz settle together with the bias block. At ss, 1.14 V and -40 C the PMOS bypass had barely conducted and the up current was half the down current at release; its switch now has its well on the gate line, with an NMOS beside it. The slowest enable-to-valid time is the clamp's 1.05 us at that crossing (1.68 us at slow before the switch), and the sequencer's bias wait is 1.2 times that, 153 clk cycles (`model` and the datasheet's start-up tables).

The spur bench places fb where the pump's own charge over a period is zero, found by a short search of its transient, and prints that offset as the PFD and pump's static phase error. The spur from the balanced run is -57.3 dBc at worst (slow, `model` on d5c69b8; -59.0 dBc on c47133f, before the drawn Cp fell to 0.2 pF), where the old bench's offset from the pump's DC mismatch gave -46.1 dBc, and it is -49.6 to -68.9 dBc at the four crossings, the worst with ss devices and bcs passives (`scripts/crossings.py --bench model` on d5c69b8). The spur deck takes fb from a kit buffer with a faster edge than the loop's last TSPC stage, so its balance stands about 40 ps from the loop's own (pending `model_spur_fb_edge`). The sequencer trims the duty once after the search, as the first part of the first lock wait, so a relock never runs the trim again and `locked` is high only when lock is declared. A band step never returns to the band just left before lock, each search window settles 4 cycles, and a retry after a wide pulse waits 60 cycles. A cold start takes 6.00 us with three search windows, 7.13 us with four and 7.91 us with four and a retry (`logic`). The search counts both edges of fb, each on a counter with its own synchronisers, and keeps the band whose sum is nearer 512, so two bands a count apart no longer tie. The logic bench passes all 210 cases on the model parameters recorded from c47133f, and fails 206 of them under the fb-toggle fault (`logic` on 77edd8f).

![lock transients](doc/img/lock_corners.png)

The settling runs plotted are the loop bench's at tt, slow and fast on d5c69b8's circuits (`signoff sim signoff/sorqclk.toml loop`, drawn by `scripts/plot_lock.py`).

![tuning curves](doc/img/tuning_tt.png)

![phase noise by source](doc/img/phase_noise_tt.png)

The datasheet (`doc/datasheet.rst`) gives every figure at each corner, the register map and the start-up sequence. The model and how to run it are in `doc/model.rst`, the jitter estimate in `doc/jitter.rst` and the logic in `doc/logic.rst`. What is open stands with its reason in `signoff/pending`. Design failures met on the way are in `doc/failures.rst`, and the reviews of the plan are in `doc/design_review.rst`.

## Logic

The sequencer, the APB registers and the fb counter (`rtl/`, 1456 cells once routed) go through the kit's stock OpenROAD flow by one script, `flow/run.sh`, with `flow/config.mk` and `flow/constraints.sdc`. The flow repairs at the slow and fast Liberty corners with a 5 % derate on cells and nets, and `flow/timing.tcl` then times the routed block at each corner on its own with the flow's extracted wiring. `clk` is constrained at 120 MHz and `fb` at 240 MHz, asynchronous to each other. The synchronisers and the two counters of fb's rising and falling edges, which are read only once stopped, are the only crossings, and each keeps a bound of one period of the clock that captures it. The APB and control ports leave a third of the period outside the block, counted from the mean clock arrival at its registers. Bench `flow` prints the worst slack of the two corners and the router's violations, and fails on a flow error, a missing figure, a warning of the timer or an unconstrained endpoint other than the clock output `mon_clk`.

| Figure (`flow` on 104a156, the RTL of the two-edge search) | slow | fast |
|---|---|---|
| worst setup slack | 0.500 ns | 1.704 ns |
| worst hold slack | 0.319 ns | 0.096 ns |
| detailed-routing violations | 0 | |
| standard cells (filler cells left out), cell area | 1456, 22136 um² | |
| block | 260 by 260 um, about 47 % of the core in cells | |

![logic layout](doc/img/layout_logic.png)

## Crossing corners

Each block's shortest bench and the model bench were run outside CI at the crossings that the specification's ranges allow: ss at 1.14 V and -40 C, ff at 1.14 V and 125 C, ss devices with bcs passives and ff devices with wcs passives (`make crossings`, schematics with the extracted div_iq). `scripts/crossings.py` judges each figure against the specification's rows or the block's own working condition and writes the table `doc/crossings.md`. All 60 runs pass, in 133 CPU minutes on a loaded machine (72 in the model bench). The model bench ran on d5c69b8, with the loop filter's rhigh share, `pump_compliance` on 2656b2b, with the pump's base current per band, and every other bench on 0bbfcb5. None of those benches holds the loop filter, and of them only `pump_compliance` holds the pump, which changed after 0bbfcb5. The loop at ss and -40 C and at ff, 1.14 V and 125 C is also judged in CI by project rows on the model bench, and div_iq's range at ff, 1.14 V and 125 C by project rows on `div_iq_range`. The wider span meets range_high with wcs passives (7.862 GHz) and range_low with bcs passives (7.501 GHz), and the bands reach 75.8 % of a step from mid-rail at ss and -40 C. The loop meets its design targets at all four: the least bandwidth is 2.92 MHz at ss and -40 C and 2.87 MHz with wcs passives, the greatest 6.50 MHz at ff, 1.14 V and 125 C, and the least phase margin 61.7 degrees there. With ss devices and bcs passives the reference spur is -49.6 dBc (-51.0 before the smaller Cp) and the pump's up/down mismatch 4.3 %.

## Layout of div_iq

div_iq is the one drawn block: the master-slave CML divide-by-2, its I and Q buffers with their trim DACs and the dummy of the next divider's input on Q. `layout/div_iq.py` places the kit's PCells (exported through KLayout by `layout/pcells.py`) in rows mirrored about the I/Q axis and wires them with rectangles in gdstk. Each latch tail is split into halves, placed track, hold, hold, track, so both clocks reach both latches over equal lengths, and the clock pair runs between a vss and a vdd track. `make layout` writes the GDS under `build/layout`, which is never committed.

signoff judges the drawn block in its own configuration, `signoff/div_iq.toml`: DRC with the kit's deck (0 errors), LVS against `spice/div_iq.spice` (which has no wire loads), and its one row, `iq_spacing_drawn`, on the extraction. The block is 196.1 by 76.6 um (15018 um²) with 956 fF of wiring, with the fourth spacing attempt's track pairs of 30 um, hold pairs of 14 um, buffer pairs of 24 um and buffer loads of 9.2/6.6 um. Magic writes every finger as a MOSFET of its own, which made a run of div_iq about seven times slower per time step and read the clock swing about 10 % low against the kit's multi-finger model. `scripts/merge_fingers.py` merges each device's fingers back (summed widths, junction areas and perimeters, every capacitor kept), and both configurations simulate that netlist (`extracted`, which signoff matches against the schematic and checks for Magic's capacitance).

![div_iq layout](doc/img/layout_div_iq.png)

## CPU and CI time

Each bench's CPU time at each corner (`cpu_s` as the bench prints it), before and after the cut of the bench costs, from two clean-clone runs of `.ci/run` on the same 8-core machine with an empty HOME: d05de0e before and 6a91a8e after. signoff runs one bench at one corner (or one mismatch sample) on each core; with every core busy a run costs up to about a third more than alone, and both runs had every core busy for most of their rows.

| Bench | Before, d05de0e (tt / slow / fast) | After, 6a91a8e (tt / slow / fast) |
|---|---|---|
| `whole` (whole loop on transistors, 140 cycles at xmu 0.49 and trtol 100) | 3710 s | 2642 s |
| `loop` (fit, settling run, two ten-cycle runs at the whole run's step options) | 2576 / 2416 / 2639 s | 1169 / 1144 / 1115 s (settling run 214 cycles at tt, 539 s; ten-cycle runs 555 s) |
| `model` (block benches, `hold_release`, `model_clamp`, model, jitter, balanced spur, cold start) | 1933 / 1692 / 2108 s | 1101 / 1007 / 1132 s |
| `model` at the crossings kept as rows (ss 1.14 V -40 C under slow, ff 1.14 V 125 C under fast) | 1365 / 1394 s | 845 / 842 s |
| `iq` (20 samples a corner) | 1886 / 1962 / 1813 s (about 90 s a sample) | 673 / 647 / 638 s (26 to 42 s a sample) |
| `logic` (209 cases) | 253 s | 178 s |
| `reset` | 20 s | 38 s |
| `flow` (stock OpenROAD flow on one core, then timing at both corners) | 520 s | 457 s |
| rows, all runs | about 440 CPU minutes | 227 CPU minutes (72 runs) |
| faults (model bench under the band-bit fault at three corners, logic bench under the fb fault) | 1746 s wall | 772 / 730 / 849 s and 86 s, 41 CPU minutes, 852 s wall |
| `signoff/div_iq.toml` beside them (divider bench at three corners, its two faults) | about two minutes wall | 43 CPU s of rows, 36 CPU s of faults (39 s wall) |
| CI on 8 cores, wall time of `bash .ci/run` | 103 minutes (6179 s) | 62 minutes (3716 s): 3.3 minutes of install, build and pytest, rows 44 minutes (the whole run the longest), faults 14 minutes |

The rows and faults of both configurations now cost 269 CPU minutes (268 in `signoff/sorqclk.toml`), against about 440 before. The aim of 200 is missed. `scripts/ci_estimate.py` places the measured runs of the 6a91a8e run, in the order in which signoff started them, each on the first core to fall free, with the faults once every row has ended, as signoff starts them: the rows and faults take 58 minutes on 8 cores (the run took 59), 77 on 4 and 143 on 2. With the 3.3 minutes before them CI would take about 80 minutes on 4 cores, under the 100 aimed at, and about 147 on 2, past CI's 120 (pending `ci_two_cores`). The estimate leaves out that fewer runs side by side make each run cheaper (the fault's model runs, four at a time, cost 730 to 849 s against 1007 to 1132 s for the rows' eight at a time).

Where the 268 minutes of `signoff/sorqclk.toml` go: the whole run 44 (the proof of lock, one run of 140 reference cycles at 4.3 ps steps), the loop bench 57 (about 9 minutes a corner in the settling run and 9 in the two ten-cycle runs, whose lengths the rows set), the model bench 82 in five runs and 39 again under the circuit fault (vco_tuning 296 to 380 s a corner, jitter 161 to 172 s, the spur search and run 164 to 206 s, the monitor threshold 84 to 106 s, the divider chain 80 to 104 s; `doc/model.rst`, Runs and CPU, gives why each part holds its length), the iq bench 33 for 60 samples, and the flow, logic and reset 11. The model bench misses the aim of 10 minutes a corner by 7 to 9 minutes. Every row keeps its corners, samples and runs.

| Outside CI | tt | slow | fast |
|---|---|---|---|
| `make crossings` (every bench at four crossings, on b609b57) | 112 CPU minutes, 70 of them in the model bench (1006 to 1101 s a crossing) | | |
| `make whole-preset` (180 cycles at the run's options, on b609b57) | 3654 s | | |
| `make iq-search` (closed search, two samples, on b609b57) | 1458, 1461 s | 1459, 1414 s | 1462, 1474 s |

The clean-clone `.ci/run` of 91f188f, on the same 8-core machine with an empty HOME, carries the pump's base current per band, the VCO's wider span, the band search without ties and the loop bench's held start. It took 71 minutes of wall time: about 4 minutes of install, build and pytest (402 passed), rows 52 minutes (SIGNOFF PASS, 31 of 31 rows), faults 15 minutes.

| Bench | 91f188f (tt / slow / fast) | 891027a (tt / slow / fast) |
|---|---|---|
| `whole` | 3110 s | 3599 s |
| `loop` (three pre-runs a corner) | 2285 / 2157 / 2052 s | 2497 / 2387 / 2300 s |
| `model` | 1134 / 1099 / 1517 s | 1349 / 1217 / 1736 s |
| `model` at the crossings kept as rows | 1059 / 1010 s | 1289 / 1327 s |
| `iq` (20 samples a corner) | 714 / 734 / 733 s (26 to 48 s a sample) | 796 / 767 / 763 s (29 to 49 s a sample) |
| `logic` (210 cases) | 223 s | 278 s |
| `reset` | 40 s | 50 s |
| `flow` | 525 s | 674 s |
| rows, the 72 command runs | 307 CPU minutes | 350 CPU minutes |
| faults (model bench under the band-bit fault at three corners, logic bench under the fb fault) | 832 / 755 / 912 s and 85 s, 43 CPU minutes, 916 s wall | 1186 / 1092 / 1319 s and 111 s, 62 CPU minutes, 1323 s wall |

`scripts/ci_estimate.py` on that run's folder gives 67 minutes on 8 cores, 98 on 4 and 184 on 2 for the rows and faults, so CI on 2 cores stays past its 120 minutes (pending `ci_two_cores`). Against 6a91a8e, the loop bench costs 1.8 to 2.0 times as much (pre-runs and held cycles, the balance search), the whole run 18 % more for the same 140 cycles, and the model bench 3 to 34 % more.

The clean-clone `.ci/run` of 891027a, on the same machine with an empty HOME, carries the loop filter's rhigh share and 0.2 pF of drawn Cp and the whole loop's preset made again on them. It took 86 minutes of wall time: about 4 minutes of install, build and pytest (403 passed), rows 61 minutes (SIGNOFF PASS, 31 of 31 rows), faults 22 minutes; `signoff/div_iq.toml` passed beside it. Every bench cost more than in the run of 91f188f, those whose circuits and decks did not change as well (`iq` 4 to 11 %, `logic` 25 %, `flow` 28 %), and the loop bench's three corners cost 1863 / 1776 / 1710 s on the same commit's circuits in a `signoff sim` run earlier that day with seven other jobs beside them, against 2497 / 2387 / 2300 s in this CI run. That points to a slower machine during this run, which was not measured, so the two runs' CPU figures are not a like-for-like comparison. `scripts/ci_estimate.py` on this run gives 82 minutes on 8 cores, 117 on 4 and 219 on 2 for the rows and faults.

The specification's 30-minute aim for CI is missed by the whole-loop run alone, and signoff starts the faults once every row has run, so CI's wall time is the rows followed by the faults.

## Running

Two commands do all the set-up on a fresh machine with the chip tools (ngspice, OpenVAF, Icarus, OpenROAD with its flow scripts under `$FLOW_HOME`, signoff) and the kit under `$PDK_ROOT`:

| Command | What it does |
|---|---|
| `make whole` | builds the Python environment and the phase model, runs the whole loop on transistors at tt through signoff (about an hour on one core, with a progress line of simulated time against the run's end every 4 %, about every 2.5 minutes), and prints its results table |
| `make test` | builds everything, runs pytest, then `signoff run` on each configuration in `signoff/` |

On a machine without the chip tools or the kit, `make model` installs the loop model alone, with numpy, scipy and python-control, into `.venv-model` and runs the model's tests there, the examples of `doc/model.rst` among them (all but the cold start, which needs Icarus).

`make layout` draws div_iq and extracts it (part of every build). Longer work is in make targets whose results are recorded: `make iq-search` (the closed transistor trim search, two samples a corner, recorded in `doc/iq_search.rst`), `make iq-variants` (the iq bench at slow, then the sizing study of the I/Q spacing on chosen samples, recorded in `doc/iq_variants.rst`), `make loop` (lock at every corner), `make model-record` (the model bench at every corner, copied into `tests/cases` for the logic bench), `make whole-preset` (the whole loop's preset, made again whenever a block of the loop changes), `make logic`, `make flow` (the logic through the stock OpenROAD flow, about 10 CPU minutes), `make crossings` (each block's shortest bench and the model bench at the four crossings, about two CPU hours, table in `doc/crossings.md`), `make benches CORNER=slow` (every block bench at one corner through `signoff sim`, with their table in `doc/benches_CORNER.md`; the table in `doc/benches_tt.md` was recorded before div_iq was drawn), `make tables` (gm/ID and delay tables) and `make plots`. CI runs `.ci/run`, which installs the Debian and Python packages and then calls `make test`. After a `make test`, `.venv/bin/python scripts/ci_estimate.py build/signoff/sorqclk` estimates from its runs the wall time of the rows and faults on 8, 4 and 2 cores.

## Sign-off

The project needs `signoff`, the sign-off tool installed on the chip machines. It judges the figures that the benches print against the specification's tables, which are copied unchanged into `signoff/sorqclk.limits.toml` and `signoff/div_iq.limits.toml`, and plants the project's faults. `signoff/sorqclk.toml` judges the whole PLL and plants a swapped pair of band capacitors (caught by band_overlap) and an fb activity toggle on every edge (caught by the logic bench). Its bench `flow` runs the logic through the stock OpenROAD flow and prints the slack and routing figures that the rows judge. `signoff/div_iq.toml` judges the drawn div_iq alone (DRC, LVS, extraction and `iq_spacing_drawn`) and plants a latch tail wired to the wrong clock in the layout (caught by LVS) and a trim switch driven by the wrong polarity in schematic and layout alike (caught by `iq_spacing_drawn`). `make test` runs both configurations side by side. Only the last line `SIGNOFF PASS` of each is signed off. What is not met or not built stands in `signoff/pending` with its reason, and a run with open items ends `SIGNOFF OPEN`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one block a file, and the top netlist `sorqclk_core` that wires them |
| `layout/` | the gdstk script of div_iq, its PCell export and the extraction configuration that feeds the finger merge |
| `flow/` | the logic's flow script, its configuration, constraints and timing script for the stock OpenROAD flow |
| `benches/` | block benches, the decks of the command benches and the whole loop's preset, plain ngspice decks |
| `va/` | the Verilog-A phase model of VCO and dividers for the settling runs |
| `rtl/` | sequencer, APB registers and fb counter in SystemVerilog |
| `sorqclk/` | deck runner, measurements, the loop model and the command benches (`whole`, `loop`, `model`, `iq`, `logic`, `reset`, `flow`) |
| `scripts/` | table generator, model recorder, crossing runner, I/Q sizing study, CI wall-time estimate and plot scripts |
| `tables/` | generated gm/ID and delay tables |
| `signoff/` | the signoff configurations, the locked limits, the pending list and the crossings' configuration in `signoff/crossings` |
| `doc/` | datasheet, model, jitter and logic notes, design review, failure notes, plots |
| `tests/` | pytest, the cocotb cases in `tests/logic`, recorded inputs in `tests/cases`, planted faults in `tests/faults` |

All the Python packages named by the specification (numpy, scipy, control, cocotb, gdstk, matplotlib) are served and are installed by name into `.venv`.
