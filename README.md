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

The table holds the figures that the design has today. Each names the run that made it and whether it comes from the model, the schematic or an extracted layout. Nothing is drawn yet, so every transistor figure is from the schematic, with junction areas and estimated wire loads.

RESULTS_TABLE

Every row of the specification that is not in this table is open, and is listed with its reason in `signoff/pending`. The block benches and their figures at tt are in `doc/benches_tt.md`; design failures met on the way are in `doc/failures.rst`, and the review of the plan is in `doc/design_review.rst`.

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
