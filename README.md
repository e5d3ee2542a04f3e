# sorqclk

sorqclk is a 7.68 GHz LC charge-pump PLL for the transmitter of a quarter-rate 15.36 Gb/s serializer, on IHP SG13G2 1.2 V CMOS. A 240 MHz reference is multiplied by 32. Everything after the VCO down to 960 MHz is current-mode logic, so the 3.84 GHz I/Q clocks come from one master-slave CML divide-by-2 clocked straight from the tank. The circuits are hand-written SPICE on the kit's sg13_lv devices, rppd, rsil and cap_cmim, sized from gm/ID tables that the project generates with ngspice.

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

The table holds the figures that the design has today. Each names the run that made it and whether it comes from the model, the schematic or an extracted layout. Nothing is drawn yet, so every transistor figure is from the schematic, with junction areas and estimated wire loads. The loop bench figures come from `signoff run signoff/sorqclk.toml` inside `.ci/run` on a clean clone of commit 36e6202, which ended `SIGNOFF OPEN` with lock_typical and power met. The block bench figures come from `scripts/bench_table.py` and the block benches at each corner. Only lock_typical and power are judged by signoff today; the other figures are from benches that run outside it.

| Figure | Value | Limit | Run | Source |
|---|---|---|---|---|
| Frequency error, last 64 reference cycles (lock_typical) | 6.20 ppm | at most 10 | loop bench at tt, whole loop on transistors | schematic |
| Supply power in lock, every analog block (power) | 22.4 mW | at most 50 | loop bench at tt | schematic |
| VCO / CML dividers / analog / digital supply | 4.82 / 16.59 / 0.86 / 0.14 mW | | loop bench at tt | schematic |
| Phase error at the first PFD edge, and in lock (fb minus ref) | 2.3 ps, -4.7 ps | | loop bench at tt | schematic |
| vctrl in lock | 0.5765 V | 0.35 to 0.80 | loop bench at tt | schematic |
| CPU time of the whole-loop run (471 ns simulated) | 4505 s | under 1500 planned | loop bench at tt | |
| VCO range over 0.35 to 0.80 V | 7.225 to 8.184 GHz (tt), 7.026 to 8.016 (slow), 7.417 to 8.333 (fast) | covers 7.53 to 7.83 | `vco_tuning` at each corner | schematic |
| Least band overlap | 107 % (tt), 85 % (slow), 128 % (fast) | at least 20 % | `vco_tuning` | schematic |
| Settling run, transistor PFD, pump and filter with the phase model | 0.07 ppm (tt), 0.71 (slow), 0.04 (fast) | at most 10 | `loop_behavioural` at each corner, outside signoff | schematic and phase model |
| Loop bandwidth and phase margin over pump codes and spreads | 2.51 to 6.95 MHz, at least 56.4 degrees | 2.5 to 7.5 MHz, 55 degrees | `tests/test_loopgain.py`, plan constants, not the fitted model | model (hand constants) |

The whole-loop run starts near lock: band 4, vctrl and the zero's capacitor at the lock voltage of an earlier run of the same bench, and fb 2.3 ps late at the first PFD edge against 4.7 ps early in lock. A transistor time step of the whole loop (about 430 MOSFETs) costs about 20 ms, so the run takes about 75 CPU minutes, far over the planned 25, and CI takes about 80 minutes.

![lock transient](doc/img/lock_tt.png)

![tuning curves](doc/img/tuning_tt.png)

Every row of the specification that is not judged as met here is open, and is listed with its reason in `signoff/pending`. The block benches and their figures at tt are in `doc/benches_tt.md`; design failures met on the way are in `doc/failures.rst`, and the review of the plan is in `doc/design_review.rst`.

## Running

Two commands do all the set-up on a fresh machine with the chip tools (ngspice, OpenVAF, signoff) and the kit under `$PDK_ROOT`:

| Command | What it does |
|---|---|
| `make loop` | builds the Python environment and the phase model, runs the whole loop on transistors at tt through signoff, and prints its results table |
| `make test` | builds everything, runs pytest, then `signoff run` on each configuration in `signoff/` |

`make benches CORNER=slow` runs every block bench at one corner, `python scripts/bench_table.py --corner tt` writes their table, and `make tables` regenerates the gm/ID and delay tables in `tables/`. CI runs `.ci/run`, which installs the Debian and Python packages and then calls `make test`.

## Sign-off

The project needs `signoff`, the sign-off tool installed on the chip machines. It judges the figures that the benches print against the specification's table, which is copied unchanged into `signoff/sorqclk.limits.toml`. Only its last line `SIGNOFF PASS` is signed off. Today the run ends `SIGNOFF OPEN`: the rows that are met must hold, and every other row, part and planted fault of the specification stands in `signoff/pending` with its reason.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one block a file, and the top netlist `sorqclk_core` that wires them |
| `benches/` | block benches and the whole-loop deck, plain ngspice decks |
| `va/` | the Verilog-A phase model of VCO and dividers for the settling runs |
| `sorqclk/` | deck runner, measurements, loop bench script and loop-gain model |
| `scripts/` | table generator and plot scripts |
| `tables/` | generated gm/ID and delay tables |
| `signoff/` | the signoff configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review, failure notes, plots |

All the Python packages named by the specification (numpy, scipy, control, cocotb, gdstk, matplotlib) are served and are installed by name into `.venv`.
