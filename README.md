# sorqclk

sorqclk is a 7.68 GHz LC charge-pump PLL for the transmitter of a quarter-rate 15.36 Gb/s serializer, on IHP SG13G2 1.2 V CMOS. A 240 MHz reference is multiplied by 32. Everything after the VCO down to 960 MHz is current-mode logic, so the 3.84 GHz I/Q clocks come from one master-slave CML divide-by-2 clocked straight from the tank. The circuits are hand-written SPICE on the kit's sg13_lv devices, rppd, rsil and cap_cmim, sized from gm/ID tables that the project generates with ngspice. div_iq, the divider that makes the I/Q edges, is drawn by a short gdstk script on the kit's PCells, and every bench that holds it simulates its extraction.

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

Every row of the specification is below with its limit, its figure at the worst corner, the run that made it and its source. div_iq is drawn, and every bench that holds it simulates the extraction of its layout (capacitance only, in the table "extracted div_iq"). The other blocks are schematics with junction areas and estimated wire loads. The loop rows and the jitter are from the model fitted to the block benches at that corner, and jitter and phase noise are estimates from `.noise` and the VCO's impulse sensitivity function, since ngspice has no periodic noise analysis. The figures come from `signoff run signoff/sorqclk.toml` and `signoff run signoff/div_iq.toml` inside `.ci/run` on a clean clone of commit b36d30f (CI below).

| Row | Limit | Worst figure (corner) | Run | Source |
|---|---|---|---|---|
| lock_typical: frequency error, last 64 reference cycles | at most 10 ppm | 7.41 ppm (tt) | `whole`, whole loop on transistors from 11 ps off the preset's locked phase | schematic, extracted div_iq |
| power: supply power in lock | at most 50 mW | 24.3 mW (tt) | `whole` | schematic, extracted div_iq |
| lock_settling: frequency error of the settling run | at most 10 ppm | 0.26 ppm (slow) | `loop`, transistor bias, PFD, pump and filter with the fitted phase model | schematic and phase model |
| lock_count: VCO cycles in each of ten reference cycles | exactly 32 | 32 in all 20 cycles (every corner) | `loop`, ten-cycle runs on transistors, fb 50 ps late and early | schematic, extracted div_iq |
| lock_correction: net filter charge over ten cycles | at least 5 fC | 22.2 fC (fast) | `loop`, ten-cycle runs | schematic, extracted div_iq |
| model_agreement: model against the settling run | at most 20 % | 12.9 % (slow) | `loop` | model and schematic |
| range_low, range_high: band coverage over 0.35 to 0.80 V | 7.53 to 7.83 GHz covered | 7.378 to 8.036 GHz (low at fast, high at slow) | `model`, transistor VCO bench | schematic, extracted div_iq |
| band_overlap: least overlap of adjacent bands | at least 20 % | 96.5 % (slow) | `model`, transistor VCO bench | schematic, extracted div_iq |
| bandwidth_low, bandwidth_high: open-loop unity-gain frequency | 2.5 to 7.5 MHz | 2.504 MHz (slow, band 0, code 0, 0.80 V) to 5.02 MHz (tt, band 7, code 3) | `model` | model |
| phase_margin | at least 55 degrees | 55.04 degrees (fast, band 0, code 0, 0.35 V) | `model` | model |
| jitter: 10 kHz to 100 MHz at I/Q | at most 1.5 ps rms (stretch 1.2) | 0.75 ps (slow), stretch met | `model`, estimate | model |
| reference_spur | at most -45 dBc | -50.4 dBc (slow) | `model`, PFD and pump transient in lock | schematic with the VCO gain |
| cold_start: reset release to lock | at most 8 us | 5.82 us (every corner) | `model`, sequencer RTL in Icarus around the model | model and RTL |
| iq_spacing: I-to-Q spacing before trim, 20 samples a corner | at most 3 ps | missed: 3.07 ps (slow sample 17); 2.24 ps at tt, 2.67 ps at fast (pending, three attempts in `doc/iq.rst`) | `iq`, short transistor runs under mismatch | extracted div_iq |
| duty: duty of I and Q after trim, 20 samples a corner | 49 to 51 % (stretch 49.5 to 50.5 %) | 49.68 % (tt sample 17) to 50.49 % (slow sample 13), stretch met; fast 49.77 to 50.19 % | `iq`, codes of the sequencer's search computed from short runs | extracted div_iq |
| iq_spacing_drawn: I-to-Q spacing at 7.53 and 7.83 GHz, no mismatch | at most 3 ps | 0.94 ps (fast) | `divider` in `signoff/div_iq.toml` | extracted div_iq |
| logic_bench: failed cases | 0 | 0 of 193 | `logic`, cocotb on Icarus around the model | RTL |
| reset_test: unknown outputs after reset | 0 | 0 | `reset`, Icarus | RTL |
| setup_slack, hold_slack, routing | 0 ns, 0 ns, 0 | not built yet (pending) | `flow` | |

The bandwidth and phase-margin rows hold with little margin (0.15 % on the least bandwidth at slow, 0.04 degrees at fast). Bands, corners and compliance points spread the loop over most of its window, so the pump codes were brought close together (193.75 to 212.5 uA) and only trim it. The whole-loop run starts from a preset made by `make whole-preset`, a 150-cycle settle of the same deck with the same step options (2.25 ppm, vctrl 0.5776 V, locked phase -5.02 ps, 3534 CPU seconds). That preset was made before div_iq's latch loads went from 314 to 370 Ohm and has not been made again (pending `whole_preset_stale`). Its 56 settling cycles are sized from the loop's slowest closed-loop pole (1.52 MHz), so that the 11 ps start leaves at most half the limit of drift across the window (`tests/test_whole.py`).

Against the CI run of 5015f1d, div_iq's latch loads went from 314 to 370 Ohm so that at slow it divides from 6.5 GHz, below the VCO's lowest frequency there (7.00 GHz), where it divided only from 7.68 GHz. lock_typical moved from 4.70 to 7.41 ppm, still inside its 10 ppm, and the power from 25.2 to 24.3 mW (the latches carry a little less current through the larger loads); the whole run starts from a preset settled with the 314 Ohm loads and printed an initial phase error of 6.3 ps. The settling run's worst model agreement moved from 13.4 to 12.9 % and its least correction from 20.2 to 22.2 fC. The VCO's least swing at slow fell from 0.53 to 0.51 V, the least bandwidth from 2.51 to 2.504 MHz and the least phase margin from 55.06 to 55.04 degrees. The duty detectors' comparator was sized for offset (18.6 mV sigma before, 2.9 mV now, `comparator_offset`), the iq bench's segments were lengthened to where the outputs settle, and the benches drive div_iq with 0.36 V, 70 % of the present least swing: duty now holds in every sample with its stretch goal, where it missed in three, and the closed search agrees with the computed codes within one code (`doc/iq_search.rst`). iq_spacing still misses in one sample of 60 (3.07 ps against 3 ps) after three recorded attempts.

![lock transients](doc/img/lock_corners.png)

![tuning curves](doc/img/tuning_tt.png)

![phase noise by source](doc/img/phase_noise_tt.png)

The datasheet (`doc/datasheet.rst`) gives every figure at each corner, the register map and the start-up sequence. The model and how to run it are in `doc/model.rst`, the jitter estimate in `doc/jitter.rst` and the logic in `doc/logic.rst`. What is open stands with its reason in `signoff/pending`. Design failures met on the way are in `doc/failures.rst`, and the reviews of the plan are in `doc/design_review.rst`.

## Layout of div_iq

div_iq is the one drawn block: the master-slave CML divide-by-2, its I and Q buffers with their trim DACs and the dummy of the next divider's input on Q. `layout/div_iq.py` places the kit's PCells (exported through KLayout by `layout/pcells.py`) in rows mirrored about the I/Q axis and wires them with rectangles in gdstk. Each latch tail is split into halves, placed track, hold, hold, track, so both clocks reach both latches over equal lengths, and the clock pair runs between a vss and a vdd track. `make layout` writes the GDS under `build/layout`, which is never committed.

signoff judges the drawn block in its own configuration, `signoff/div_iq.toml`: DRC with the kit's deck (0 errors), LVS against `spice/div_iq.spice` (which has no wire loads), and its one row, `iq_spacing_drawn`, on the extraction. The block is 183.8 by 77.8 um (14301 um²) with 874 fF of wiring. Magic writes every finger as a MOSFET of its own, which made a run of div_iq about seven times slower per time step and read the clock swing about 10 % low against the kit's multi-finger model. `scripts/merge_fingers.py` merges each device's fingers back (summed widths, junction areas and perimeters, every capacitor kept), and both configurations simulate that netlist (`extracted`, which signoff matches against the schematic and checks for Magic's capacitance).

![div_iq layout](doc/img/layout_div_iq.png)

## CPU and CI time

Each bench's CPU time at each corner, from the runs above (`cpu_s` as the bench prints it). signoff runs one bench at one corner on each core.

| Bench | tt | slow | fast |
|---|---|---|---|
| `whole` (whole loop on transistors) | 3004 s | | |
| `loop` (fit, settling run of 384 cycles, two ten-cycle runs) | 1759 s | 1609 s | 1739 s |
| `model` (block benches, model, jitter, spur, cold start) | 992 s | 902 s | 1055 s |
| `iq` (20 samples; 40 to 77 s a sample) | 1194 s | 982 s | 1380 s |
| `logic` (193 cases) | 130 s | | |
| `reset` | 5 s | | |
| `divider` (`signoff/div_iq.toml`) | 14 s | 15 s | 13 s |
| `make whole-preset` (150 cycles, outside CI; the preset in use, at xmu 0.3) | 3534 s | | |
| `make whole-preset` at xmu 0.45 (150 cycles, outside CI, not kept) | 4476 s | | |
| `make iq-search` (closed search, two samples, outside CI) | 1246, 1210 s | 1216, 1092 s | 1129, 1179 s |
| faults in CI (model bench under the band-bit fault, logic bench under the fb fault, div_iq's two) | 757 s wall | | |
| CI on 8 cores, `bash .ci/run` on a clean clone of b36d30f with an empty HOME | 65 minutes wall (3893 s) | | |

The CPU times are those of the CI run, where every core is busy (the iq bench runs its 20 samples side by side), so they differ from those of the same bench run with fewer beside it by up to about 20 % (an iq sample costs 52 to 64 CPU seconds with only its own corner's samples beside it). The specification's 30-minute aim for CI is missed by the whole-loop run alone. signoff starts the faults once every row has run, so CI's wall time is the whole-loop run (50 CPU minutes) followed by the model bench of the circuit fault; `signoff/div_iq.toml` runs beside them in about two minutes. The rows' runs add up to about 250 CPU minutes and the faults take 757 s of wall time after them, so a machine with 2 cores would need more than CI's 120 minutes.

That CI run ended `SIGNOFF PASS div_iq` and `SIGNOFF OPEN sorqclk`: the open items are iq_spacing (3.07 ps at slow sample 17) and the flow's setup_slack, hold_slack and routing, all in `signoff/pending`. The commit after it fills these figures into the documents and changes nothing else. The run before it, on 4683709, was stopped once div_iq's layout fault had failed: the kit's PCell library shares fixed temp names, and the two faults' builds side by side broke each other (`doc/failures.rst`).

## Running

Two commands do all the set-up on a fresh machine with the chip tools (ngspice, OpenVAF, signoff) and the kit under `$PDK_ROOT`:

| Command | What it does |
|---|---|
| `make whole` | builds the Python environment and the phase model, runs the whole loop on transistors at tt through signoff, and prints its results table |
| `make test` | builds everything, runs pytest, then `signoff run` on each configuration in `signoff/` |

`make layout` draws div_iq and extracts it (part of every build). Longer work is in make targets whose results are recorded: `make iq-search` (the closed transistor trim search, two samples a corner, recorded in `doc/iq_search.rst`), `make iq-variants` (the iq bench at slow, then the sizing study of the I/Q spacing on chosen samples, recorded in `doc/iq_variants.rst`), `make loop` (lock at every corner), `make model-record` (the model bench at every corner, copied into `tests/cases` for the logic bench), `make whole-preset` (the whole loop's preset, made again whenever a block of the loop changes), `make logic`, `make benches CORNER=slow` (every block bench at one corner through `signoff sim`, with their table in `doc/benches_CORNER.md`; the table in `doc/benches_tt.md` was recorded before div_iq was drawn), `make tables` (gm/ID and delay tables) and `make plots`. CI runs `.ci/run`, which installs the Debian and Python packages and then calls `make test`.

## Sign-off

The project needs `signoff`, the sign-off tool installed on the chip machines. It judges the figures that the benches print against the specification's tables, which are copied unchanged into `signoff/sorqclk.limits.toml` and `signoff/div_iq.limits.toml`, and plants the project's faults. `signoff/sorqclk.toml` judges the whole PLL and plants a swapped pair of band capacitors (caught by band_overlap) and an fb activity toggle on every edge (caught by the logic bench). `signoff/div_iq.toml` judges the drawn div_iq alone (DRC, LVS, extraction and `iq_spacing_drawn`) and plants a latch tail wired to the wrong clock in the layout (caught by LVS) and a trim switch driven by the wrong polarity in schematic and layout alike (caught by `iq_spacing_drawn`). `make test` runs both configurations side by side. Only the last line `SIGNOFF PASS` of each is signed off. What is not met or not built stands in `signoff/pending` with its reason, and a run with open items ends `SIGNOFF OPEN`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one block a file, and the top netlist `sorqclk_core` that wires them |
| `layout/` | the gdstk script of div_iq, its PCell export and the extraction configuration that feeds the finger merge |
| `benches/` | block benches, the decks of the command benches and the whole loop's preset, plain ngspice decks |
| `va/` | the Verilog-A phase model of VCO and dividers for the settling runs |
| `rtl/` | sequencer, APB registers and fb counter in SystemVerilog |
| `sorqclk/` | deck runner, measurements, the loop model and the command benches (`whole`, `loop`, `model`, `logic`, `reset`) |
| `scripts/` | table generator, model recorder and plot scripts |
| `tables/` | generated gm/ID and delay tables |
| `signoff/` | the signoff configuration, the locked limits and the pending list |
| `doc/` | datasheet, model, jitter and logic notes, design review, failure notes, plots |
| `tests/` | pytest, the cocotb cases in `tests/logic`, recorded inputs in `tests/cases`, planted faults in `tests/faults` |

All the Python packages named by the specification (numpy, scipy, control, cocotb, gdstk, matplotlib) are served and are installed by name into `.venv`.
