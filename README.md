# OVERT

OVERT re-characterises flip-flops of the open process kits at corners the kits do not ship. Every table comes from the project's own ngspice runs on the kit's device models, and the result is Liberty in the kit's own units and thresholds, which OpenSTA and Yosys read. A flow reads it after the kit's library, because a cell that is in both is timed from the library read last (user guide, Using the library in a flow).

This release characterises the first-release cells of sky130 and IHP and the first cell of ASAP7, each at its kit's reference corner, and sky130_fd_sc_hd__dfxtp_1 also at the shipped sky130 corner ss_100C_1v60, on the kit's own index grid of that corner. There it misses the kit median bound (11.99 % against 10 %), because the kit's ss tables follow the kit's older model set and not the combined models, so it is left out of its signoff configuration, `signoff/pending` lists it (user guide, Comparison with the kit), and its library is written to `build/missed/` rather than `build/lib/`.

| Kit | Cells | Netlist characterised | Corner |
|---|---|---|---|
| sky130A | sky130_fd_sc_hd__dfxtp_1, sky130_fd_sc_hd__dfrtp_4, sky130_fd_sc_hd__sdfxtp_1 | Magic extraction of the kit layout, written by `signoff extract` | tt_025C_1v80 |
| sky130A | sky130_fd_sc_hd__dfxtp_1 | Magic extraction of the kit layout, written by `signoff extract` | ss_100C_1v60 |
| ihp-sg13g2 | sg13g2_dfrbp_1, sg13g2_dfrbp_2 | kit SPICE netlist, with the kit's `.spiceinit` beside every deck | typ_1p20V_25C |
| asap7 | DFFHQNx1_ASAP7_75t_R | kit SPICE netlist `asap7sc7p5t_28_R.sp` with its parasitic networks, MOS cards as instances of the kit's compiled BSIM-CMG | tt_0p70V_25C |

Everything else of the specification that is not built yet, and every figure not yet met, is listed in `signoff/pending`.

## Set-up and use

On a fresh machine, two commands do all the set-up:

```
make        # installs the package into .venv, characterises the default corners and cells, merges one library per corner
make test   # unit tests, the characterisation, signoff run on every configuration, the report's errors against the kit, the after-build checks and the pending list
```

From a fresh clone of commit f984a17 on 2 cores, `make` took 551 s of wall time (cores 2 and 3, while a `.ci/run` used cores 0 and 1) and `make test` 1126 s (its `.ci/run`, 18 min 46 s in all). `make` prints a line for every deck as it finishes, and a line every 30 s for each deck that has run longer than that.

`make` writes one Liberty file per cell and corner under `build/lib/KIT/CORNER/CELL.lib`, the merged library `build/lib/KIT/CORNER.lib`, and the report under `build/report/`. `overt run` merges the libraries of the corners it ran, so they are current after every run, and the report names every cell of each merged library with the run that wrote it. A corner or cell that `signoff/pending` lists as missing is written in the same layout under `build/missed/` instead, with its header and report saying why, so that a flow that reads `build/lib/` takes only what is signed off or not yet judged (user guide, Libraries). Set `JOBS` to limit the ngspice runs at once (`make JOBS=2`); the default is the number of cores. `make bench` characterises the same corners and cells from an empty cache and prints the CPU seconds and transient analyses of every step. The user guide, `doc/user_guide.md`, describes the benches, the setup and hold search and the simulator options.

`overt run --scheduler tcp://HOST:PORT` runs the decks on the workers of a `dask.distributed` scheduler, which the project's `dask` extra installs (`.venv/bin/pip install -e '.[dask]'`; `make` installs it too, with the test tools). The project needs these tools on `PATH`: ngspice (45), `signoff`, Magic (for the extraction that `signoff extract` runs), OpenSTA (`sta`) and Yosys. `PDK_ROOT` defaults to `/opt/pdk`, and `FLOW_HOME`, which holds the ASAP7 Liberty files under `platforms/asap7/lib/NLDM`, to `/opt/orfs/flow`.

`signoff` is the project's sign-off. `make test` runs `signoff run` on each configuration in `signoff/`, and only a run whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending` with its reason. `signoff/sky130hd-ss.toml` ends so while ss_100C_1v60 stands there, and is therefore not signed off.

## Inputs

A corner list of your own names the corners to characterise, and a cell list the cells. This pair characterises sky130_fd_sc_hd__dfxtp_1 at ss_125C_1v60, a corner that sky130 does not ship, on the index grids of its shipped neighbour ss_100C_1v60. Run it from the project folder after `make`:

```
cat > my_corners.toml <<'EOF'
[[corner]]
name = "ss_125C_1v60"
kit = "sky130"
process = "ss"
vdd = 1.60
temp = 125
cells = ["sky130_fd_sc_hd__dfxtp_1"]
EOF
cat > my_cells.toml <<'EOF'
[[cell]]
kit = "sky130"
name = "sky130_fd_sc_hd__dfxtp_1"
EOF
.venv/bin/overt run --corners my_corners.toml --cells my_cells.toml
```

It writes `build/lib/sky130/ss_125C_1v60.lib` and `build/report/sky130/ss_125C_1v60.md`. The files named by `--corners` and `--cells` are read relative to the current folder, while `build/` and the default lists belong to the `--root` folder.

The corner list and the cell list are TOML files. `config/corners.toml` and `config/cells.toml` are used when you give none (`overt run --corners FILE --cells FILE`). The project folder is given before the subcommand, as in `overt --root DIR run`.

| Corner field | Meaning |
|---|---|
| `name` | Liberty-style name, such as `ss_125C_1v60` |
| `kit` | `sky130`, `ihp-sg13g2` or `asap7` |
| `process` | `tt`, `ss`, `ff`, `sf` or `fs` (`asap7` has `tt`, `ss` and `ff`) |
| `vdd` | supply in volts |
| `temp` | temperature in degrees Celsius |
| `extrapolated` | must be `true` for a temperature outside -40 to 125 C or a supply outside the kit's shipped range; the Liberty header carries the flag. The limits of extrapolation are in the user guide (Corners) |
| `cells` | optional list of cells of the corner's kit, all of them in the cell list; only these are characterised at the corner. Without it, every cell of the kit is |

A corner that bears the name of a shipped corner must match its process, its supply within 1 mV and its temperature within 0.5 C. A cell list holds `[[cell]]` tables with `kit` and `name`. A corner or cell that breaks these rules, a kit OVERT does not know, or a kit header that lacks a unit or threshold is refused with a one-line error that names the field, before any simulation starts. `overt corners KIT` lists the kit's shipped corners, marks those of your list, and names the shipped corner whose index grids each one takes.

## Method

Every simulation is a deck rendered from a template in `overt/decks/`. The cell netlist is written into the deck text and a comment line carries a hash of the kit's model files, so the deck text decides the result. `overt/pool.py` runs the decks in parallel, one ngspice thread a run and one run folder a worker, and keeps each result in a cache under `build/cache/` keyed by the deck text and the version line of `ngspice -v`. Beside each result it keeps the deck as it ran and its start-up file, so that any result can be run again by hand (user guide, Decks). A run that prints an ngspice error, a redefinition or an ignored line, exits non-zero, or lacks a measure that a table needs fails, and a failure is never cached.

Input edges follow the driver waveform that the kit's Liberty names for the inputs, and are straight ramps from 0 to the supply where it names none or a straight one. A table slew is the time between the kit's slew thresholds, so a 20 to 80 % slew of 100 ps is a ramp of 167 ps. Delays run from the input threshold to the output threshold of the kit's header. On ASAP7 every bench sets the cell's slave latch with `.ic` and stops unless the output holds that value before the first clock edge.

| Table | Bench |
|---|---|
| `cell_rise`, `cell_fall`, `rise_transition`, `fall_transition` from the clock | one transient per clock slew, one cell per load on the kit's own index grid, two captures per cell |
| `clear` and `preset` arcs from an asynchronous clear | one transient per clear slew, one cell per load and per level of clock and data at the corners of the grid, inside it only the levels that were slowest at a corner; the slowest is written |
| `setup_rising`, `hold_rising` | a search for a 10 % push-out of clock-to-Q over its value with the data held, on three clock slews by three data slews, for every pin of the `next_state` function with the other data pins at levels under which it decides the stored value: one cell a deck, started in its stored state, each search seeded from the one before and closed by regula falsi on the interpolated time of Q's last crossing; the passing end of a 1 ps bracket is written, and the later of the two pairings of D and SCD for a scan enable |
| `capacitance`, `rise_capacitance`, `fall_capacitance` | charge from the pin's source over the swing, with no output moving |
| `internal_power` of inputs | supply energy of each edge with no output moving, less leakage, per clock level and per side state of the other data pins under which the pin decides the stored value; the CLK tables hold the two states with every data pin at the stored value (D&Q and !D&!Q on sky130_fd_sc_hd__dfxtp_1), so a falling clock with the next state unlike the stored value, which flips the master latch, has no table |
| `internal_power` of outputs | supply energy of each capture, less leakage and half the load's CV^2 for each switching output, shared among the outputs that switch |
| `leakage_power`, `cell_leakage_power` | supply and input currents in every state of the inputs and the stored value, after 1 ms of settling, with gmin at 1e-16 S (not on ASAP7 yet, see `signoff/pending`) |

The kits also ship `min_pulse_width` constraints on CLK and on RESET_B. The written libraries have none yet. Read after the kit's library, as the user guide advises, OpenSTA checks the pulse width with the kit's figure at the kit's corner, and read alone it checks none (`signoff/pending`).

On sky130 the models take 5 to 8 s to load, so every slew of a bench runs in one deck there. The report `build/report/KIT/CORNER.md` gives, for each cell, the CPU seconds and the number of transient analyses of each step, the clock and data levels simulated for the clear arcs, and for every setup and hold search its value, bracket and transients, with the resolution.

## Tests

`make test` runs the unit tests (`pytest`), characterises the default corners and cells, runs `signoff run` on `signoff/sky130hd.toml`, `signoff/sky130hd-ss.toml`, `signoff/ihp-sg13g2.toml` and `signoff/asap7.toml`, writes the errors against the kit into each corner report (`overt report`), and runs the after-build checks in `tests/built/` (second simulations of written figures, the stored-state start, the clear levels, the simulator options, the comparison with the kit and the clock-to-Q that OpenSTA reads from the written library). It ends by printing `signoff/pending`. `.ci/run` installs what the tests use and runs `make test`.
