# spawn-kick

spawn-kick sizes a Pierce crystal oscillator with chirp injection and a negative-resistance booster on SKY130, and this repository holds the oscillator it sizes. The design follows the chirp-injection paper (Variation-Tolerant Quick-Start-Up CMOS Crystal Oscillator With Chirp Injection and Negative Resistance Booster, sections II and III) for a 39.25 MHz crystal. The block wakes duty-cycled radios faster than a plain Pierce oscillator can.

Two cells sit between the crystal pins. `xo_core` is the Pierce amplifier with its trimmed inverter bank and booster, and `chirp_gen` is the chirp injector. Every size lives in `design/sizing.toml`. chirp_gen has a schematic and the chirp bench (`benches/chirp.sp`) but no layout yet, so its rows are held on the schematic. xo_core's hand-over views so far are its LEF alone; the symbol and the Verilog-A model are not built. `doc/chirp_gen.md` gives its design and figures.

## What it needs

- The sky130A kit under `$PDK_ROOT`, with Magic, Netgen, KLayout and ngspice on the path.
- `signoff`, the sign-off command on this machine. It runs the kit's DRC and LVS, extracts the layouts, runs our benches on the extracted netlists and judges every row of the specification. Only a last line of `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.
- Python 3.11 or later as `python3`. On first use make builds a virtual environment in `.venv` and installs the tool there with `pip install -e '.[test,plot]'`, which brings NumPy, SciPy, SymPy, Optuna and KLayout's Python module, pytest, and Matplotlib for the plots in `doc/`. It installs again only when `pyproject.toml` changes. With `make PYTHON=python` the targets run an interpreter that is already set up, and no environment is made.

## Commands

The main job is `make size`, which sizes xo_core over every corner with `spawn-kick size`, checks its candidates on their own layout and chooses the band codes there, and writes `design/sizing.toml` and `runs/size.md`. It runs outside CI, and `doc/xo_core.md` (Sizing by spawn-kick size) gives its result. `make analyse` is the start-up analysis of the crystal that the specification states, followed by the check of equation (2) against the rn bench. A product team passes its own crystal and loads with `spawn-kick analyse --crystal FILE`, and asks for the trim code of its supply rail with `spawn-kick code --vdd 1.5 --tolerance 10`. `doc/analysis.md` gives the figures. The `spawn-kick` command stands in `.venv/bin` once make has built the environment. The test command is `make test`.

| command | does |
| --- | --- |
| `make size` | the main job: the study of `spawn-kick size` on the schematic, its candidates in order of power until one draws and holds trim_step on its extraction, then the band codes searched on both extractions, outside CI |
| `make analyse` | `spawn-kick analyse` and `spawn-kick twoport` on the stated crystal |
| `make test` | the test command: the build, then `signoff run` whole with the unit tests, the supply-rail check and `make analyse` beside it at low priority, then the startup bench's test on signoff's own run at tt, and prints `signoff/pending` |
| `make environment` | builds `.venv` and installs the tool into it, which every target that runs Python does first |
| `make build` | writes every netlist, layout, LEF and the extracted netlist into `build/` |
| `make unit` | the unit tests alone |
| `make supply` | the supply-rail check: segment currents at every point, then current density and IR drop on the layout |
| `make plot-rn` | the plot of \|R_N\| against gm in `doc/`, with its figures |
| `make bands` | the allowance at every supply band's edges and middle on our extraction and signoff's, outside CI, into `doc/xo_core_bands.csv` |
| `make power` | the steady amplitude, power and drive level at the band code at every point of the limits, outside CI, into `doc/xo_core_power.csv` |
| `make pierce` | the plain Pierce start-up at the default code at tt, the pierce bench's growth against equation (1) with the rn bench's \|R_N\| |
| `make startup` | signoff's startup bench at every point of the limits and at tt's own point, and its spread bench at each corner, outside CI, into `doc/startup.csv` and `doc/startup.png` |
| `make trim` | the trim transfer at the thirteen points, then gm and the allowance at every code at tt, outside CI |
| `make trim-segments` | one copy of the repository for each Inv1 segment at half its fingers, each run through the trim bench, outside CI |
| `make signoff` | the build, then `signoff run signoff/quickstart_xo.toml` |
| `spawn-kick analyse` | prints the start-up analysis of a crystal and its loads, from the equations of the paper's sections II and III-B |
| `spawn-kick twoport` | holds equation (2) against the rn bench through a two-port .ac of xo_core with chirp_gen stopped on its pins, at tt and at ss |
| `spawn-kick code --vdd V [--tolerance PCT]` | the trim code for a supply rail, with the least allowance at its band's edges from `doc/xo_core_bands.csv` |
| `spawn-kick size` | the TPE study over the sizes of xo_core on batch decks of the schematic, stored in `runs/size.db`, which writes the feasible candidate of least power, or of `--rank`, to `design/sizing.toml` and `runs/size.md` |
| `spawn-kick bands` | runs the band bench at the band codes, and with `--search` bisects for the least code at each point, which `--set-codes` writes into `design/sizing.toml` |
| `spawn-kick netlist` | writes the schematic netlists of xo_core and chirp_gen and the layout sizes from `design/sizing.toml` (`--cells` picks one) |
| `spawn-kick merge FLAT OUT` | joins the parallel fingers of Magic's flat extraction with wire resistance, for the benches |
| `spawn-kick reduce MERGED OUT` | eliminates the inner nodes of the merged netlist's wiring, keeping its DC resistance and its capacitance, for the benches |
| `spawn-kick power` | runs the power bench at the band code of each point, and with `--probes` reads R_N at four fractions of the steady current |
| `spawn-kick pierce` | runs the pierce and rn benches at a point and prints the plain Pierce start-up from the measured growth and from equation (1) |
| `spawn-kick startup-figures` | reads the start-up figures off a startup or spread run folder, as signoff's post step after each run |
| `spawn-kick startup-table DIR...` | collects the start-up figures of signoff's startup and spread run folders into a CSV |
| `spawn-kick plot-startup DIR` | plots the envelope at Out and \|i_M\| of a startup run, with t_CI, the `nrb_en` drop and the 90% marks |
| `spawn-kick trim` | runs the trim bench and judges the least carry step, and with `--every-code` gives gm and the allowance at all 256 codes |
| `spawn-kick currents` | simulates each segment's supply current at code 255 with the NRB on, at every point of the limits |
| `spawn-kick supply` | checks current density and IR drop on the vdd and vss rails of the built layout, and writes a report |

CI runs `.ci/run`, which checks the tools, builds the environment with `make environment` and then calls `make test`.

## Layout of the repository

| folder | holds |
| --- | --- |
| `spawn_kick/` | the Python tool |
| `design/` | `sizing.toml`, the single source of every size, and `ranges.toml`, the range of each size that the sizing searches |
| `cells/` | schematic netlist templates |
| `layout/` | Magic scripts that draw the cells |
| `benches/` | ngspice decks, one a bench |
| `signoff/` | the locked specification, our configuration and the pending list |
| `lef/` | committed LEF views, which must equal the built ones |
| `tests/` | unit tests, test inputs (`cases/`) and planted faults (`faults/`) |
| `doc/` | datasheets, the start-up analysis, the design review table and the budget |
| `runs/` | one-off studies outside CI, each with the script that made it |
