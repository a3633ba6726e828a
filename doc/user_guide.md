# OVERT user guide

OVERT characterises flip-flops of the open kits with ngspice and writes Liberty in each kit's own units and thresholds. You give it a corner list and a cell list; for every cell at every corner it renders SPICE decks from the templates in `overt/decks/`, runs them through the job pool, measures the tables and writes one Liberty file per cell and corner. `make` then merges one library per corner, and `signoff run` judges the result against fresh ngspice runs and the kit's shipped tables.

## Running it

| Command | Does |
|---|---|
| `make` | installs the package into `.venv`, characterises the default corners and cells, merges one library per corner |
| `make test` | unit tests, `make`, `signoff run` on every configuration, `overt report`, the after-build checks, and `signoff/pending` |
| `overt report` | after `signoff run`, writes the errors against the kit into the report of every shipped corner |
| `make bench` | characterises the default corners and cells from an empty cache under `build/bench/` and prints the CPU seconds and transient analyses of every step of every cell, with the wall time and the number of cores |
| `overt run --corners FILE --cells FILE` | characterises other lists |
| `overt merge` | merges the per-cell files of every listed corner again, places them as the pending list says, and rewrites the corner reports |
| `overt corners KIT` | lists the kit's shipped corners, marks those of your list, and names the shipped corner whose index grids each one takes |

The files named by `--corners` and `--cells` are read relative to the folder you start the command in, not to `--root`, while `build/`, `signoff/` and the default lists `config/corners.toml` and `config/cells.toml` are those of the `--root` folder.

One command at a time works on a project. `overt run`, `overt merge` and `make bench` hold `build/.lock` while they work, after their inputs are checked and before any deck is rendered. A second command on the same project prints `overt: waiting for overt run of process N, which holds build/.lock` and starts when the first one ends. A waiting run then serves from the cache what the first one simulated rather than simulating it a second time, and a benchmark is never timed beside another command's ngspice runs. Ctrl-C ends a waiting command.

`overt run` and `make bench` write and remove a small file in `build/` and in each folder they fill before any deck is rendered, so that a read-only `build/` or a file in its place is refused at once. For `overt run` these are the library folder of every corner (`build/lib/KIT/CORNER/`, and `build/missed/KIT/CORNER/` where the pending list names the corner or a cell at it), the report folder of every kit, and on sky130 the folders that `signoff extract` fills (`build/extracted/` and `build/signoff/`). Every Liberty file and report is written under a temporary name and then renamed, so a full disk ends the run with a one-line error and exit status 1 and leaves each earlier file whole.

Set `JOBS` to limit the ngspice runs at once. Each run uses one thread and its own folder under `build/runs/`. Results are cached under `build/cache/`, keyed by the deck text, its start-up file and environment, and the version line that `ngspice -v` prints (ngspice-45 : Circuit level simulation program). A second `make` simulates only what changed, and another ngspice version simulates every deck again. If `ngspice -v` cannot be run or prints no version line, the command stops with a one-line error and exit status 1 before any deck is served or run. An entry that cannot be read is simulated again and replaced. Ctrl-C ends every ngspice run with the command, and the next run resumes from the decks that had finished. The deck that was running starts again from its beginning.

To run the decks on more than one machine, start a `dask.distributed` scheduler and its workers, and give its address to `overt run --scheduler tcp://HOST:PORT`. Each thread of a worker runs one deck at a time in a folder of its own, so the workers' threads set the number of runs at once, and `--jobs` is not used. Every worker needs the same `overt` package and the same ngspice as the command, because a worker whose `ngspice -v` prints another version line fails each deck it is given. A worker runs its decks in `build/runs/` under the command's own absolute path, so that path must be writable on every machine, and the progress of a long deck is reported only where that folder is shared with the command. The cache stays with the command. The scheduler needs `dask.distributed`, which the project's `dask` extra installs (`.venv/bin/pip install -e '.[dask]'`). `make` installs it too, with the test tools. An address that is not of the form `tcp://HOST:PORT` or `tls://HOST:PORT` is refused with the other inputs, with exit status 2 before any work. An address where nothing listens ends the command with a one-line error and exit status 1, before any deck runs. Ctrl-C ends the command, but a deck that is running on a worker goes on to its end there and is not kept.

## Corners

A corner from -40 to 125 C, inside the kit's shipped range of supply, needs no flag. The temperature rule is the same on every kit and is not the kit's shipped range: sky130 ships tables up to 100 C only, yet a sky130 corner at 125 C needs no flag. A corner outside these ranges must set `extrapolated = true`, and the Liberty header carries the flag. Past the limits below a corner is refused, flag or not, before any simulation.

| Kit | Temperature | Supply |
|---|---|---|
| sky130 | -55 to 150 C | 1.152 to 1.95 V |
| ihp-sg13g2 | -55 to 150 C | 0.972 to 1.65 V |
| asap7 | -55 to 150 C | 0.567 to 0.77 V |

Neither kit states a temperature range for the MOS models of its standard cells (the sky130 BSIM4 cards and the IHP PSP cards carry no `tmin` or `tmax`), so the limits are -55 C and 150 C, the widest range that digital parts are qualified over (the military low end and automotive grade 0). The highest supply is one the devices can carry. The SkyWater device documentation (1.8V NMOS FET, operating voltages where the SPICE models are valid) gives 0 to 1.95 V for the 1.8 V devices. For IHP and ASAP7 no rating is on this machine, so the highest supply is that of the kit's own fastest tables (fast_1p65V_m40C and FF 0.77 V). The lowest supply is a tenth below the kit's lowest shipped table. Further down the cells approach their threshold voltages, where delays grow by decades. At the lowest supply, at -55 C and at 150 C, the first cell of every kit characterises (Timing at the corner).

A cell list is checked against the corner list as a whole. Every kit of the cell list must have a corner and every corner's kit a cell, and every cell must be a flip-flop in the kit's Liberty. A list that breaks this is refused with a one-line error naming the cell or corner.

A cell is characterised on the index grids of one shipped Liberty file of its kit, in that file's own units. A corner that the kit ships takes the grids of its own file. A corner that the kit does not ship takes those of its shipped neighbour, which is the shipped corner of the same process with the nearest supply, then the nearest temperature, and then the first by name. A process that the kit ships no table of (sf and fs on sky130 and IHP) takes the typical (tt) corners by the same rule. So sky130 ss_125C_1v60 takes the grids of ss_100C_1v60, whose dfxtp_1 tables reach 5 ns and 346 fF against 1.5 ns and 162 fF at tt_025C_1v80. IHP and ASAP7 use one grid at every corner. Units, thresholds and driver waveforms still come from the reference corner's file. The header comment of a written library and the provenance table of the corner report name the corner whose grids were taken.

A corner that bears the name of a corner the kit ships must hold that corner's process, supply and temperature, because its files would otherwise pass for the kit's corner. It is taken as the shipped corner when its supply lies within 1 mV and its temperature within 0.5 C of the shipped one, and refused otherwise.

A corner may set `cells`, a list of cells of its kit from the cell list, and then only those cells are characterised at that corner. Without the field every cell of the kit is. The default list uses it to characterise sky130_fd_sc_hd__dfxtp_1 alone at ss_100C_1v60. An empty list, an entry that is not a string, a repeated name, a name that is not a cell of the kit in the cell list, and a cell that is at no corner are refused with a one-line error that names `corner[N].cells` or the cell.

## Libraries

Each cell is written at each corner as a library of its own, `build/lib/KIT/CORNER/CELL.lib`, and every run merges the files of a corner's folder into `build/lib/KIT/CORNER.lib`, one whole library with one header. A flow takes its libraries from `build/lib/`, which holds only what signoff has passed or not yet judged.

| Where | Holds |
|---|---|
| `build/lib/KIT/CORNER/CELL.lib` | one cell at one corner |
| `build/lib/KIT/CORNER.lib` | the merged library of the corner |
| `build/missed/KIT/CORNER/CELL.lib`, `build/missed/KIT/CORNER.lib` | the same for a corner or a cell that `signoff/pending` lists as missing (`NAME:liberty:CORNER/present` or `NAME:liberty:CELL/CORNER/present` of a configuration of its kit) |
| `build/report/KIT/CORNER.md` | the corner report, which names every cell of both libraries |
| `build/report/KIT/CORNER/CELL.json` | the cell's part of the corner report, kept for later runs |

Each file's header comment names the run that wrote it (the time in UTC and the project's version and commit), and a merged library lists every cell with its run. A file under `build/missed/` also says in its header which pending row keeps it there and why. A run places every file of a corner again, so a cell moves to `build/missed/` when its row is added and back to `build/lib/` when the row is removed.

A run of some cells of a corner leaves the files of the others in place, and the merged library and the report hold them too. The report marks such a cell as written by an earlier run, with that run, and shows its provenance, cost and searches from its kept part. A cell that fails in a run is removed from both folders. Every file also states the corner it was written for (`nom_voltage`, `nom_temperature`, `default_operating_conditions`, `overt_process`, `overt_extrapolated` and `overt_grid_corner`). A file of a cell that the run does not characterise, written for another process, supply, temperature, extrapolation flag or grid corner under the same corner name, is refused with a one-line error that names it and the attribute, before any deck is rendered. Run the cell again or remove the file.

## Using the library in a flow

A written library holds only the flip-flops that OVERT characterised, under the kit's cell names. A design that also reads the kit's library therefore sees each of these cells twice, and OpenSTA, like most STA tools, times a cell with the library read last that holds it. Read the kit's library first and OVERT's last. In the other order the flip-flops are timed with the kit's clock-to-Q, and no message says so. Where OVERT's library holds every cell of the design, you can read it alone.

`sta/synchroniser.tcl` reads the libraries in this order and times `sta/synchroniser.v`, a two-flop synchroniser of sky130_fd_sc_hd__dfxtp_1 whose flops (`first` and `second`) share one clock, with its asynchronous input set as a false path. It reports the path from the clock of `first` through its Q to the D pin of `second`, and with `report_dcalc` the table lookup of the clock-to-Q of `first`. Run it from the project folder after `make`:

```
KIT_LIBERTY=${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib \
OVERT_LIBERTY=build/lib/sky130/tt_025C_1v80.lib \
sta -no_init -no_splash -exit sta/synchroniser.tcl
```

| Variable | Meaning |
|---|---|
| `KIT_LIBERTY` | the kit's Liberty file, read first |
| `OVERT_LIBERTY` | the written library, read last: the merged library of a corner or the file of one cell |
| `NETLIST` | a Verilog netlist of module `synchroniser` with instances `first` and `second`, by default `sta/synchroniser.v` |
| `CLOCK_SLEW` | input transition of the clock in the library's time unit, by default 0.0531329 ns, a point of the written slew index |

The script stops with a one-line error when a variable is unset or names no readable file, or when OVERT's library does not hold the cell of `first`. The clock is propagated, because OpenSTA gives an ideal clock zero slew at the flip-flops whatever the input transition of its port. Note that the `Library:` line of `report_dcalc` names the library that the cell was linked from, which is the first one read that holds it, not the library whose tables were looked up.

The written cells carry no `min_pulse_width` yet, nor recovery and removal on RESET_B (`signoff/pending`). With both libraries read, in either order, OpenSTA warns about each of these groups of the kit's cells (Warning 1111). Read after the kit's library, OVERT's library leaves the pulse-width, recovery and removal checks to the kit's figures. Read first, it leaves them out, and read alone it leaves them out without a warning.

The other cells of the design are still timed with the kit's tables at the kit's corner. At a corner that the kit does not ship, only the written flip-flops are timed at that corner, and every other cell keeps the figures of the kit's library that you read, because those cells are not re-characterised.

`tests/built/test_sta_read_order.py` runs the script on the written sky130 library of tt_025C_1v80 and reads the rising and falling clock-to-Q of `first` from `report_dcalc`. It computes the same delays from the written table, at the clock slew of the third slew index point and the load of the D pin of `second`, and requires OpenSTA's figures within 0.05 ps. It then runs the script with the two libraries swapped and requires the kit's figures, after checking that the written and the kit's delays lie further apart than the tolerance.

## Decks

Every simulation is a deck rendered from a template, and the rendered text, with the ngspice version, is what the cache key covers. Each result in `build/cache/decks/` is kept as three files named by its key:

| File | Holds |
|---|---|
| `KEY.json` | the values, log, CPU seconds and transient count of the run |
| `KEY.sp` | the deck exactly as it ran |
| `KEY.spiceinit` | the start-up file of the deck, empty where the kit needs none |

The deck and its start-up file are written before the JSON file. A result served from the cache gets them written again where they are missing or differ, so after a run every result has its deck. `make bench` keeps its results the same way under `build/bench/cache/decks/`. Waveforms are not kept.

A failed deck gets no cache entry. It is kept with its log under `build/runs/failed/`, named by kit, corner, cell and part. A cell with a failed deck is left out of the library, and the line that reports it names every failed deck of the cell with its reason.

The first line of a deck names the cell, the part and the corner (`* sg13g2_dfrbp_1 pins-0 at typ_1p20V_25C`), and the `name` field of the JSON file gives the kit, corner, cell and part. To rerun the deck of a result, find it by its first line, copy it with its start-up file into an empty folder, and run ngspice in batch mode there. Every kit needs `PDK_ROOT`, and IHP also needs `PDK=ihp-sg13g2`:

```
KEPT=$(grep -rlxF --include='*.sp' '* sg13g2_dfrbp_1 pins-0 at typ_1p20V_25C' build/cache/decks)
mkdir rerun
cp $KEPT rerun/deck.sp
cp ${KEPT%.sp}.spiceinit rerun/.spiceinit
cd rerun && PDK_ROOT=/opt/pdk PDK=ihp-sg13g2 ngspice -b deck.sp
```

A failed deck runs the same way from `build/runs/failed/`, with the start-up file of any kept deck of the same kit.

Entries are never removed, so more than one file matches where the cache still holds the entry of an earlier deck text or ngspice version. `diff` shows how those decks differ. To keep only the entries of the current decks, remove `build/cache/` and run again, which simulates every deck.

Two templates hold the benches:

| Template | Holds |
|---|---|
| `batch.sp` | clock-to-Q, clear and pin benches: the instances of one slew run in one transient, and a deck may run several slews in turn, their input times set by `alterparam` |
| `search.sp` | setup and hold: one instance of the cell, and a `.control` loop that runs its searches one after another |

The models are loaded once per ngspice process. On sky130 that load takes 5 to 8 s, several times one transient of a bench, so all seven slews of a bench share one deck there. On IHP it takes under 0.2 s, so each slew has its own deck and the cores share the work. The kit adapter states this as `runs_per_deck`.

## Benches

Input edges follow the driver waveform that the kit's Liberty names for the cell's inputs (`normalized_driver_waveform`), placed by their input threshold crossing and scaled so that the time between the slew thresholds is the table slew. Where the library names none, or a straight one as sky130 does, an edge is a straight ramp from 0 to the supply, so a 20 to 80 % slew of 100 ps is a ramp of 167 ps. The ASAP7 sequential library names a curved waveform ("PreDriver20.5"), whose edge of 5 ps slew lasts 6.66 ps and crosses 50 % at 37 % of its length. The written library carries the same waveform groups and pin attributes, so signoff drives its own simulations with them.

| Table | Bench |
|---|---|
| `cell_rise`, `cell_fall`, `rise_transition`, `fall_transition` from the clock | one transient per clock slew, one instance per load on the kit's own grid, two captures per instance |
| `clear` and `preset` arcs | one transient per clear slew, one instance per load and clock and data level; the slowest level is written |
| `setup_rising`, `hold_rising` | searches for a 10 % push-out of clock-to-Q, described below |
| `capacitance`, `rise_capacitance`, `fall_capacitance` | charge from the pin's source over the swing, with no output moving |
| `internal_power` | supply energy of each event less leakage and, for outputs, half the load's CV^2; a data input toggles in each side state under which it decides the stored value (SCD with SCE high, SCE with D and SCD apart); the CLK tables hold the two states with every data pin at the stored value (D&Q and !D&!Q on sky130_fd_sc_hd__dfxtp_1), so a falling clock with the next state unlike the stored value, which flips the master latch, has no table |
| `leakage_power`, `cell_leakage_power` | supply and input currents in every state, after 1 ms, with gmin at 1e-16 S |

### Timing at the corner

The benches' fixed times (capture windows, settling gaps, set-up edges and the searches' preparation) were made for outputs that settle within 4.5 ns of a clock edge, and a slow corner stretches them. Before any other deck of a cell, a settling run simulates clock-to-Q at the last clock slew of the grid into its last load, with the two captures of the clock-to-Q bench. It measures the time from the clock's input threshold until every output lies within 2 % of its rail. It tries capture windows of 6, 24, 96 and 384 ns after each edge, and keeps the first in which every output has settled. The settling time over 4.5 ns, rounded up to a quarter and at least 1, is the pace of the cell at that corner, and every fixed time of its benches is multiplied by it.

| Bench | Times the pace multiplies |
|---|---|
| clock-to-Q | the capture window after each edge (6 ns), the first clock edge and the data's lead after the clock (0.5 ns) |
| clear arcs | the set-up clock and data edges (0.3, 1.8 and 2.8 ns), the clear edge (4.5 ns) and the window after it (6 ns) |
| pins and leakage | the set-up edges (0.3 to 2.8 ns) and the gaps between the toggles (3.5 and 4 ns) |
| setup and hold | the reference window (3 ns), the reach of the offsets beyond both ramps (1 ns), and the preparation's start (2 ns), clock pulse (0.5 ns), data move (0.3 ns) and settling gap (10 ns) |

A cell whose outputs have not settled after the fourth try fails in its settling run, and none of its other decks is run. The settling time and the pace of every cell are in the provenance table of the corner report, and the settling run is a step of its own in the cost table.

At the reference corners every cell's pace is 1, so their decks are those of the fixed times. In the `make test` run of commit 5e274d4 the settling times were 4.37 ns (sky130_fd_sc_hd__dfxtp_1), 3.93 ns (sky130_fd_sc_hd__dfrtp_4), 4.39 ns (sky130_fd_sc_hd__sdfxtp_1), 3.31 ns (sg13g2_dfrbp_1), 3.35 ns (sg13g2_dfrbp_2) and 0.75 ns (DFFHQNx1_ASAP7_75t_R). sky130_fd_sc_hd__dfxtp_1 at ss_100C_1v60, on that corner's grid of 5 ns and 346 fF, settled in 12.6 ns in the second try, so its pace was 3. In a run of commit 97c4a14 with only the grids changed to those of ss_100C_1v60, whose benches kept the fixed times, its output was at 0.727 of the supply at the end of the capture window into the largest load, and the cell was left out.

The slowest corner that the input check accepts on each kit is its lowest supply at -55 C and at 150 C. The first cell of every kit characterises at all six, on the grid of the shipped neighbour. The sky130 and IHP rows are from an `overt run` of commit ebdbc23, and the ASAP7 rows from one of commit 81dd100, which takes the shunt of the ASAP7 benches out of the searches (ASAP7). Both ran 2 jobs on 2 cores. The kits ship no tables at these corners, so signoff has not judged the libraries.

| Kit | Corner | Grids of | Settling time | Pace | CPU s (transients) |
|---|---|---|---|---|---|
| sky130 | ss, 1.152 V, -55 C | ss_n40C_1v28 | 61.6 ns | 13.75 | 140.1 (402) |
| sky130 | ss, 1.152 V, 150 C | ss_n40C_1v28 | 9.63 ns | 2.25 | 88.2 (319) |
| ihp-sg13g2 | slow, 0.972 V, -55 C | slow_1p08V_125C | 6.42 ns | 1.5 | 255.6 (325) |
| ihp-sg13g2 | slow, 0.972 V, 150 C | slow_1p08V_125C | 6.05 ns | 1.5 | 220.6 (287) |
| asap7 | SS, 0.567 V, -55 C | ss_0p63V_100C | 1.24 ns | 1 | 114.9 (300) |
| asap7 | SS, 0.567 V, 150 C | ss_0p63V_100C | 1.47 ns | 1 | 100.6 (250) |

The ASAP7 run also characterised DFFHQNx1_ASAP7_75t_R at FF 0.77 V -40 C, an absent corner of the release list (124.5 CPU s).

### Clear arcs

The clock and data levels at the time of the clear edge change the clear delay, so the written delay must be that of the slowest level. All four levels are simulated at the four corners of the grid. Inside the grid only the levels that were the slowest at some corner are simulated, and the slowest of those is written. At the corners of the grid of sg13g2_dfrbp_1 at typ_1p20V_25C the clock level decides: with the clock low the delay is longest at the fastest clear slew, with the clock high at the slowest. In the decks of `tests/built/test_clear_sides.py` in the `.ci/run` of commit 0aad144, at the second and fourth clear slews, the data level moved the delay by at most 0.11 ps and the clock level by up to 56 ps. Two of the four levels are therefore simulated inside the grid. On sky130_fd_sc_hd__dfrtp_4 at tt_025C_1v80, at the second and fourth clear slews of that test, the data level moved the clear delay by under 0.01 ps and the clock level by up to 3.6 ps. The clock high was the slower level at most points and the clock low at one (second slew, fifth load), and three levels are simulated inside its grid. `tests/built/test_clear_sides.py` simulates all four levels at two inner slews of both cells. It requires the written delay to be that of the level `reset.parse` recorded, and that level to be the slowest, each within 0.03 ps, because the same arcs in a larger bench moved by up to 0.018 ps. The data level of sky130_fd_sc_hd__dfrtp_4 moves its delay by less than that, so on that cell the test catches a wrong clock level only.

## Setup and hold

Setup and hold are the data-to-clock offsets at which clock-to-Q is pushed out by 10 % over its value with the data held at the captured level. Every output of the searched cell is loaded with the first load of the cell's clock-to-Q index. Setup and hold are each searched at three clock slews by three data slews, the first, middle and last of the kit's constraint index. Between these points the tables are interpolated and miss the specification's 5 % or 2 ps, on the unsafe side too. At some slews between the grid points the cell does not capture or hold at the interpolated value. The grid refinement that closes this is not built (`signoff/pending`).

### Layout

A search deck holds one instance of the cell and runs its searches one after another in the `.control` loop, setting the edge times with `alterparam` and `reset` and destroying each transient's plot once it is judged. The deck first runs one reference transient for each clock slew with the data held at the captured level, which gives the clock-to-Q that the push-out is taken against.

The first layout held all 36 searches of a cell as 36 instances in one transient. Every instance was then stepped at the time points of every other instance's edges, and the deck was the critical path of every run. These figures chose the present layout. They were measured on decks rendered at commit 37725f0, rearranged into each layout and run one at a time on one pinned core with ngspice 45.

| Figure | sky130 dfxtp_1 | IHP dfrbp_1 |
|---|---|---|
| model load, once a process | 5.8 to 7.8 s | 0.16 to 0.18 s |
| one transient of the 36-instance deck, per instance | 1.4 to 1.8 s | 2.3 to 2.5 s |
| one transient of one instance alone, same window | 0.22 to 0.28 s | 0.71 to 0.80 s |
| one transient of one instance started in its stored state | 0.10 to 0.13 s | 0.37 to 0.43 s |

The searches of a cell are split by pin, side state and output direction, because the levels of the other inputs and the stored value of the instance are fixed within a deck. On IHP, where the model load costs nothing, each direction is split again by setup and hold, which gives four decks of nine searches and keeps every deck short of a quarter of `make` on 2 cores. On sky130 the two decks of 18 searches each pay the model load once. The kit adapter states this as `search_split`.

### Scan flip-flop

A data pin is searched with the cell's other data pins held at levels under which the searched pin decides the stored value. The levels follow from the `next_state` function of the kit's Liberty. On sky130_fd_sc_hd__sdfxtp_1 (`(D&!SCE) | (SCD&SCE)`) D is searched with SCE and SCD low, and SCD with SCE high and D low. SCE decides the stored value only while D and SCD differ, and then in two ways: with D low and SCD high it stores its own level, with D high and SCD low the inverse. The kit gives SCE one setup table and one hold table for each of its edges, with no `when`, so both pairings are searched and the later value is written. The two differ by far more than the resolution and either can be the later one. In the build of commit 2d6d685 at tt_025C_1v80, for a rising SCE with 10 ps clock and SCE slews, setup is 275.4 ps with D high and 148.3 ps with D low, while with a 1.5 ns SCE slew it is 385.0 and 420.9 ps. The report lists every search with its side levels and marks the value written.

SCD is searched at one pairing only, with D low, because the level of a pin that is not selected does not change what is stored. The scan cell therefore takes 144 searches, four times those of sky130_fd_sc_hd__dfxtp_1, in eight decks of 18.

### Stored state

Each transient starts with the cell already holding the value that the measured clock edge replaces, instead of simulating a first capture. A preparation run stores the value with a quick clock pulse, moves the data to its starting level with the clock low, and every node of the cell is then set with `.ic` to where that run left it. The preparation runs again whenever a search starts from the other data level.

`.ic` is used rather than `.nodeset` because some nodes lie between two transistors that are both off and keep the charge of the last capture. On the sky130 extraction of dfxtp_1 the node between the clocked pull-ups of the master latch holds 1.08 V after a capture with D high, from 1 ns to 30 ns after it, while an operating point pulls it to 1.80 V. Started from that operating point, setup and hold of a falling D moved by up to 9.3 ps against the layout that simulated the first capture.

On IHP such nodes drift over tens of nanoseconds (net12 of sg13g2_dfrbp_1 is at 0.80, 0.86 and 0.89 V at 1, 10 and 30 ns after the capture), and hold at the fastest clock slew follows by up to 3 ps. The preparation run therefore leaves 10 ns, times the pace, between its last edge and the state it keeps, close to the gap between the first capture and the measured edge in the layout before. This is a property of the cell, so a library that states hold at the fastest clock to better than 3 ps must also state the idle time before the edge.

On DFFHQNx1_ASAP7_75t_R the node that matters is `n_13`, between the two PMOS devices of the master latch's clocked feedback (N17, gated by the latch's inverted node, and N16, gated from the clock). It floats between captures. A capture with D high leaves it at 0.12 V, and it is at 0.118 V 10 ns later and 0.26 V after 1 us. When the clock rises after a falling D, N16 joins that node to the master's node, so setup of a falling D follows its voltage. With the kept value of the node replaced in the search deck at 5 ps clock and data slews, setup was 3.08, 2.59, 1.71 and 0.52 ps at 0, 0.12, 0.35 and 0.70 V. Where D falls and rises again after the last capture, the node is charged to the supply (0.76 V 10 ns later), and a hand-written bench with that history gave 0.32 ps. The preparation stores the value with D already at its level, so the search starts from the state after a capture with D unchanged, which gives the later of the two setups. Hold of a rising D moved by under 0.01 ps with the node at 0, 0.35 and 0.70 V, because D is low before its edge and N17 then holds the node at the supply.

On sky130 and IHP each preparation starts from the operating point, with the searched pin at the level that stores the value and the clock low, and its clock pulse comes 2 ns later, times the pace of the corner (Timing at the corner). A node that floats while a pin is static therefore holds the level it settles to, as in a cell whose inputs have stood still, and not the level that the preparation before left. The preparation's capture then sets the nodes that the clock reaches, such as the master's pull-up stack above, so the search transients still start in the state after a capture. This matters on the scan path of sky130_fd_sc_hd__sdfxtp_1, whose multiplexer has two such nodes between transistors gated by SCE and SCD (`a_657_47` and `a_640_369` of the extraction). At commit dbc2ec7, where each preparation started from the state of the one before with SCE stepped at its start, the SCE setup of a rising edge came out 8.8 ps and 9.6 ps earlier at the two points of `tests/built/test_scan_setup.py`, and the hand-written bench found push-outs of 19.8 % and 13.1 % at the written values. From the operating point (commit 2d6d685) the written values, 275.4 and 420.9 ps, give 9.9 % and 10.0 % there. The same change moved no setup or hold value of a D pin by more than 0.6 ps, and in the build of commit 2d6d685, against the libraries of commit 33e5a02 the cells built before moved by at most 0.47 ps (sky130_fd_sc_hd__dfxtp_1), 0.44 ps (sg13g2_dfrbp_1) and 0.05 ps (DFFHQNx1_ASAP7_75t_R), within the resolution. ASAP7 cells find no operating point alone, so there each preparation after the first starts from the state the one before left and moves the searched pin to its new level by an edge with the clock low. The first preparation of every deck on ASAP7 starts with every node at 0 V, which is why the clock pulse waits 2 ns (clocked 50 ps after such a start, the scan path of sky130_fd_sc_hd__sdfxtp_1 stored a 1 with SCD low).

`tests/built/test_stored_start.py` compares the reference clock-to-Q of every search deck with a hand-written bench that simulates the first capture, and requires them to agree within 1 ps. In the `.ci/run` of commit 05a4dc4 they agreed within 0.16 ps on both kits. A transient whose output does not start at the stored value ends the deck with an error.

### Search

A search steps the offset and judges each transient on the time of Q's last crossing of its output threshold, interpolated between time points, so the verdict does not depend on where the time points fall. A step passes when Q has settled at the captured value and its push-out is at most 10 %. It is scored 1 - 0.1 / push-out, which is close to linear in the offset on the passing side, and 1 when Q never reaches the captured value.

1. The search starts from the result of the search before it in the deck, the neighbouring slew point. Along a row of data slews it also adds the step that the row before took between the same two slews. The first search of each kind starts at zero offset.
2. It steps away from the start, doubling the step, until one end passes and the other fails. The first step is 16 ps, or a tenth of the change of both ramps from the search before where no row before guides the start, and 64 ps for the first search of each kind. The hunt stops at the edge of the search's offset range (half of its two ramps plus 1 ns times the pace), and fails if the edge itself gives no bracket.
3. It then steps by regula falsi on the score with the Illinois rule, and by bisection while the failing end is scored past 0.9 (a push-out of ten times the limit). A step is kept at least 0.5 ps inside the bracket.
4. It ends when the bracket is at most 1 ps wide and writes the passing end. A search that takes more than 40 transients fails.

Each new point replaces the end whose verdict it shares, so the bracket always holds a passing and a failing end. The step count of every search is written in the report. In the `make bench` run of commit 7f020a3 the 36 searches of dfxtp_1 took 4 to 11 transients, 6.8 on average, and those of dfrbp_1 3 to 15, 6.9 on average. Bisection from brackets with the data edge wholly before and wholly after the clock took 13 on sky130 and 14 on IHP. `tests/test_search.py` runs the deck on a made-up cell whose push-out is known in closed form, with seeds that miss the crossing by up to 200 ps, and requires every written value to lie within 1 ps above the exact one. It also checks a crossing just inside and just outside the offset range, a search one transient short of the number it needs, and a cell that starts in the wrong state.

### Resolution

A value is good to the wider of its final bracket and the error of the simulator options. The report states the larger of the two as the resolution. In the `.ci/run` of commit 0aad144 it was 0.78 ps for sg13g2_dfrbp_1, 0.90 ps for sg13g2_dfrbp_2 and sky130_fd_sc_hd__dfxtp_1, 0.99 ps for sky130_fd_sc_hd__sdfxtp_1, and 1 ps for sky130_fd_sc_hd__dfrtp_4 and DFFHQNx1_ASAP7_75t_R, each at its reference corner.

## Simulator options

Every timing bench runs with `klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15`, and search transients with a 20 ps largest step. These options were chosen by running each bench again at reltol 1e-5 and taking the largest move of every table kind.

| Table kind | sky130 dfxtp_1 | IHP dfrbp_1 | ASAP7 DFFHQNx1 |
|---|---|---|---|
| clock-to-Q delay | 0.07 ps (0.006 %) | 0.07 ps (0.03 %) | not measured |
| output transition | 1.28 ps (0.41 %) | 0.25 ps (0.50 %) | not measured |
| clear delay | none | 0.11 ps (0.03 %) | none |
| clear transition | none | 0.23 ps (0.46 %) | none |
| capture and clear energy | 0.47 % | 0.43 % | not measured |
| input energy | 0.77 % | 1.49 % | not measured |
| pin capacitance | under 0.001 % | under 0.001 % | not measured |
| setup and hold | 0.69 ps | 0.66 ps | 0.81 ps |

The bench rows are from `tests/built/test_convergence.py`, which runs every bench at the middle input slew with both options, in the `.ci/run` of commit 05a4dc4. The setup and hold row compares all 36 searches of each cell, run once with the present options and once at reltol 1e-5. It is the larger of two such runs, at commit 087cc5d (0.50 and 0.66 ps) and at commit 7f020a3, whose first hunting step follows the ramps (0.69 and 0.63 ps). That difference holds the placement of both 1 ps brackets as well as the options, and it is what the report takes as the error of the options. The ASAP7 benches find no operating point at reltol 1e-4 or tighter, so their tables are not measured against reltol 1e-5 (`signoff/pending`). The ASAP7 figure compares all 36 searches of DFFHQNx1_ASAP7_75t_R at tt_0p70V_25C, run once with each option at commit 730524e, which added the adapter (0.808 ps, a hold of a falling D at the slowest slews). A run with a 50 ps largest step in place of 20 ps moved no value by more than 0.54 ps and saved no CPU time measurably on an IHP search deck, so the step stays at 20 ps. signoff holds delays and slews to 5 % or 2 ps, and the options leave at most a fifth of that. The same test repeats the comparison with every build, and requires setup and hold at the three diagonal points of each table to lie within the stated resolution of the written values. In the `.ci/run` of commit 05a4dc4 the largest move was 0.58 ps on sky130 and 0.63 ps on IHP.

In a study of the benches at the first, middle and last slew at commit 7bc30f1, halving reltol, trtol, chgtol or the largest time step one at a time moved no clock-to-Q or clear delay by more than 0.11 ps (0.02 %). It moved the sky130 output transition by up to 1.33 ps (0.17 %).

### Leakage

The leakage bench runs at reltol 1e-4 with gmin at 1e-16 S, and reads the currents after 1 ms. ngspice puts gmin (1e-12 S by default) across every junction, and on the sky130 cell that conductance carries most of the current that a leakage bench sees. The table gives the mean over the 8 states of sky130_fd_sc_hd__dfxtp_1 at tt_025C_1v80, from the leakage deck of commit 1cb1d21 with only gmin changed, read after 1 ms.

| gmin | 1e-12 S | 1e-13 S | 1e-14 S | 1e-15 S | 1e-16 S | 1e-17 S |
|---|---|---|---|---|---|---|
| mean leakage | 58.93 pW | 19.60 pW | 15.67 pW | 15.28 pW | 15.24 pW | 15.24 pW |

The share falls in proportion to gmin, so at 1e-16 S it is about 0.004 pW, a tenth of a percent of the 3.1 pW that the cell leaks at ss, -40 C, 1.60 V. With gmin that small the currents settle slowly: at 20 us they are still 2 to 10 % high, and at 200 us within 0.3 %, which is why the bench runs to 1 ms and refuses a current that moves by more than 1 % over its last quarter. In the gmin sweep recorded with commit 1cb1d21 the IHP cell gave the same 527.7 pW at every gmin from 1e-9 to 1e-17 S, so its PSP models take no gmin share. `tests/built/test_leakage.py` simulates one state of each cell again in a hand-written deck at gmin 1e-18 S and requires the written figure within 2 %. The written sky130 figure, 15.24 pW, is 1.8 times the kit's 8.44 pW. signoff's own simulation at gmin 1e-15 S agrees with it within 0.3 %, so the remaining gap is not gmin, and its cause is not known.

## ASAP7

The ASAP7 adapter simulates the kit's `.sp` netlist, which holds each cell's parasitic resistor and capacitor networks as blocks of their own. Its MOS cards become instances of the BSIM-CMG model that the kit compiles for ngspice (`models/osdi/bsimcmg.osdi`, loaded by an `osdi` line in the `.spiceinit` beside every deck): the letter M becomes N, `w` is dropped, and `nfin` and `l` are kept. The model cards of the corner's file (`7nm_TT.pm` and so on) are written into every deck without `version`, `nseg`, `capmod` and `coremod`, which the compiled model does not define and ngspice would drop with a warning. `tests/test_asap7.py` runs one operating point on the kit's file and on the written cards and requires the same figures. The shipped corners are named from each library's header, as `tt_0p70V_25C`, `ss_0p63V_100C` and `ff_0p77V_0C`.

The kit's library stores the inverse of the data (`ff (IQN, IQNN)` with `next_state : "!D"`), and QN is IQN. QN therefore carries the inverted sense: it falls when a 1 is captured, and the leakage and energy conditions name QN at the level it takes.

A bench on ASAP7 does not rely on the operating point to pick the stored value. The adapter finds the slave latch from the netlist (the node whose inverter drives QN, and the inverter that feeds it back), and every bench sets those two nodes with `.ic` to the value it stores first. The master latch is transparent while the clock is low, so the data level sets it. Each bench then measures QN before its first clock edge and the deck stops with an error if QN is not at that value, so a bench that starts in the wrong state fails and is not measured. Without `.ic` the cell found an operating point at TT 0.70 V 25 C with QN high, a state that no input decides, and at FF 0.77 V -40 C it found none from a zero start.

At cold corners the `.ic` on the slave latch alone still left the operating point unsolved, and ngspice stopped with a singular matrix at nodes of the parasitic network (n_4_25 and n_8_12 of DFFHQNx1_ASAP7_75t_R). The ASAP7 settling, clock-to-Q and pin benches therefore add `rshunt=1e10`, a 1e10 ohm resistor from every node to ground, which draws 70 pA a node at 0.7 V against microamperes of drive. The searches start from `.ic` on every net and need no shunt, and with it their transients at reltol 1e-5 stopped with a time step too small at tt_0p70V_25C. Without the shunt, the settling run of the cell failed at 0.567 V at -55, -40, -25 and 0 C, at 0.63 V and 0.70 V at -40 C and at FF 0.77 V -40 C, and converged at -10 and 10 C. A 1e12 ohm shunt left four of these failing, and a 1e10 ohm shunt none. These runs were made on the code of commit a0667ab with the shunt left out or changed by hand. At tt_0p70V_25C the shunt moved the written delays by at most 0.07 ps, the transitions by at most 1.4 ps (0.35 %) and the energies by at most 0.0034 fJ, and left setup and hold as they were (the build of commit 81dd100 against that of commit 97c4a14).

### Setup and hold at the fastest slews

A search transient starts from `.ic` on every net, 50 ps before its first edge. A hand-written bench that simulates the whole history instead, from a zero start with a quick clock pulse at 2 ns that stores a 1, D moved to its level at 3 ns and the measured edges 10 ns later, gives the same setup of a falling D and hold of a rising D at 5 ps clock and data slews. Each setting in the table was changed alone, and wherever both decks were run with it they agreed within 0.07 ps. The runs were made at tt_0p70V_25C on the code of commit 5aff730, the search deck holding that one search with its bracket narrowed to 0.02 ps and the bench bisected to 0.02 ps (0.05 ps at the 0.1 ps step). The written values, 3.00 and -4.00 ps, are the passing ends of brackets of 0.5 ps.

| Setting changed | Setup, search | Setup, bench | Hold, search | Hold, bench |
|---|---|---|---|---|
| none (20 ps largest step, PreDriver20.5 edges, 10 ns settling, 0.72 fF) | 2.63 ps | 2.57 ps | -4.35 ps | -4.35 ps |
| 1 ps largest step | 2.64 ps | 2.61 ps | -4.35 ps | -4.35 ps |
| 0.1 ps largest step | not run | 2.63 ps | not run | -4.37 ps |
| reltol 1e-5 | 2.63 ps | 2.62 ps | -4.38 ps | -4.38 ps |
| 1 ns settling | 2.57 ps | 2.50 ps | -4.14 ps | -4.13 ps |
| 30 ns settling | 2.65 ps | 2.61 ps | -4.43 ps | -4.43 ps |
| straight ramps of the same slew | not run | 2.73 ps | not run | -4.37 ps |
| no load (1e-18 F) | 3.47 ps | 3.44 ps | -4.30 ps | -4.30 ps |
| 5.76 fF load | 0.75 ps | 0.74 ps | -4.50 ps | -4.50 ps |
| `uic` start in place of `.ic` at 0 V | not applicable | 2.57 ps | not applicable | -4.35 ps |
| the kit's model file and a separate netlist reader | not applicable | 2.57 ps | not applicable | -4.35 ps |

At a 1 ps step the bench captures at the written 3.00 ps with a push-out of 9.42 % (53.92 against 49.28 ps), and at 5.12 ps with 7.14 %. A hold of a rising D at -2.88 ps gives 0.20 %, and the written -4.00 ps gives 4.93 %. Only the load and the history of `n_13` (Stored state) move these values by more than the resolution.

`tests/built/test_asap7_setup.py` runs this bench with straight ramps and a 1 ps step on the written values of both searches. The cell must capture within a 10 % push-out at the written value plus 0.4 ps, and must not at the written value less 1.4 ps (the 1 ps bracket and the same 0.4 ps), so a value 2 ps off its crossing fails one of the two. With the written value moved by 2 ps either way in a copy of the library, each of the four cases failed.

No leakage is written for the ASAP7 cell yet. The bench of the other kits found no operating point at reltol 1e-4. A transient at the timing options settled too slowly, with the supply current of the clock-low states still moving by several percent after 1 ms. `signoff/pending` gives the measurements.

## Provenance

Every table of a written library comes from the project's own ngspice runs. What is not measured is taken from the Liberty of the kit's reference corner, except the index grids, which come from the file of the corner itself or of its shipped neighbour (Corners). The header comment of every written library and per-cell file names both files, as do the kit Liberty and index grids rows of the report's provenance table.

| Taken from the kit | Liberty names |
|---|---|
| units | `time_unit`, `voltage_unit`, `current_unit`, `leakage_power_unit`, `pulling_resistance_unit`, `capacitive_load_unit` |
| thresholds | `input_threshold_pct_*`, `output_threshold_pct_*`, `slew_lower_threshold_pct_*`, `slew_upper_threshold_pct_*`, `slew_derate_from_library` |
| supply names | the names of `voltage_map`, from the cells' `voltage_name` |
| driver waveforms | the `normalized_driver_waveform` groups that the input pins name |
| cell | `area`, `cell_footprint` |
| supply pins | `pg_pin` names, `pg_type`, `voltage_name` |
| storage | the `ff` group with its variables, `clocked_on`, `next_state`, `clear`, `preset`, `clear_preset_var1`, `clear_preset_var2` |
| signal pins | `direction`, `clock`, `function`, `driver_waveform_rise`, `driver_waveform_fall`, `related_power_pin`, `related_ground_pin` |
| index grids, from the file of the corner or its shipped neighbour | the slews and loads of the kit's clock-to-output table, which every delay, slew and power table takes, the first, middle and last slews of its setup index, and the `max_transition` and `max_capacitance` that they set |

The operating conditions, `nom_voltage`, `nom_temperature` and the `voltage_map` levels are the corner's own. The provenance table also gives the project's commit, the ngspice version, the model files, netlists and kit Liberty with their sha256, the thresholds, how each bench starts and the simulator options. A version that cannot be read, because the program is missing, exits with an error or prints no version, is written as "not read" with that reason.

## Comparison with the kit

At a corner that the kit ships, `overt report` writes into the corner report a table of the median and worst error against the kit's tables for every table kind. Delay and slew errors are those of signoff's `reference` check, read from its `report.json` and `models/reference.CORNER.csv`, so that the gate and the report give one figure. The run is found by what it recorded, not by the name of its folder. signoff writes the sha256 of every library it judged into the `inputs` of its `report.json`, and `overt report` takes the one folder under `build/signoff/` that records the corner's written library (`build/lib/KIT/CORNER.lib`) with the file's present sha256, whichever configuration made it. The corner must bear the same name in that configuration as in the corner list, because the figures and the CSV are named after it. A corner is refused with a one-line error that names it when no run judged its library, when the runs that did judged an earlier version of the file, or when two runs judged the file as it stands, because nothing then decides which of them to report. A folder that holds `models/` but no `report.json` is a run that stopped early, and it is refused as well, since the libraries it judged cannot be read. The folders of `signoff extract` hold no `models/` and are passed over. Setup, hold, capacitance, energy and leakage are read from the written and the shipped Liberty by the project's own reader (`overt/kit_error.py`), which interpolates the kit's table at the written index points and refuses a point outside it. An error is written minus kit, in ps for setup and hold, in fJ for energy and in percent otherwise. An internal power group of the written library is compared with the kit's group of the same condition, or else with the kit's group whose condition is the closest one that covers it. A group with no partner is named in the report, never dropped.

Some of the differences come from how the kit's tables were made. These causes were measured with hand-written ngspice decks against the libraries of commit 551dab9 at the reference corners. The IHP D capacitance and both ASAP7 rows are read from the reports and libraries of the `.ci/run` of commit 0aad144.

| Table | Difference | Cause found |
|---|---|---|
| sky130 `rise_transition` | 15 % over the kit at the median, growing with load (9 % at 0.5 fF, 15 % at 162 fF) | The device models. On the same extraction the kit's older model set (`libs.tech/ngspice`) brings the rising kinds (`cell_rise`, `rise_transition`) of every point checked within -4 to +1.4 % of the kit, while the combined models that signoff requires give the 15 %. It does not explain the falling kinds: at commit 33e5a02 a hand-written bench with the older models gave a `fall_transition` 15.6 % under the kit at 53 ps and 23.6 fF. The plain netlist and 10 to 90 % thresholds were ruled out. |
| IHP output `rise_power`, `fall_power` | the written tables are flat in load, the kit's grow by 0.72 fJ a fF | How a capture's energy is shared. The written figure shares the energy of a capture equally between Q and Q_N, and the kit gives the rising output half its load's CV^2 (0.72 fJ a fF at 1.2 V). The report's row with half the load's CV^2 added shows it. |
| IHP `RESET_B` capacitance | 26 % under the kit | Mostly the layout. A Magic extraction of the cell adds about 3 fF of wiring on RESET_B and gives 5.7 to 6.1 fF against the kit's 5.1 to 5.2 fF, while the kit netlist characterised here has no wiring. |
| sky130 `CLK` and `D` capacitance | 9 to 19 % over | Not settled. The kit's rise and fall figures differ, so the kit did not take the full swing. Charge from the start of the edge to its 50 % crossing has the kit's ratio of rise to fall on both pins, but meets the values only with 0.2 fF added, and a second window fits as well. |
| IHP `CLK` and `D` capacitance | CLK 26 to 48 % over, D `rise_capacitance` 21 % over (1.720 against 1.417 fF on sg13g2_dfrbp_1) | Not settled. No window of the edge, slew or state fits all IHP pins, on the kit netlist or on an extraction. |
| IHP setup and hold at the slowest data slew | up to 50.6 ps (setup) and 101.3 ps (hold) over | Not measured yet. |
| sky130_fd_sc_hd__sdfxtp_1 SCE setup and hold | up to 118.7 ps over the kit (setup of a rising SCE at 1.5 ns clock and SCE slews, 308.7 against 190.0 ps) | In part the pairing of D and SCD. The written table is the later of both pairings, which differ by up to 127 ps. The kit's setup of a falling SCE follows the pairing with D low and SCD high (median +1.4 ps from it), so it lies up to 114.5 ps under the written value where the other pairing is later. The kit's setup of a rising SCE and its hold tables follow neither pairing, and their cause is not settled. Read from the report of the build of commit 2d6d685, whose search table gives both pairings. |
| sky130 setup of a falling D | up to 72 ps over the kit (475.9 against 403.6 ps at 1.5 ns clock and data slews) | Not settled. At the kit's offset the cell does not capture at all, so no push-out criterion explains it (the kit's header states the same 10 % as this project). The older model set moves the point by 12 ps. |
| ASAP7 output `rise_power` | up to 11.81 fJ over the kit (12.37 against 0.56 fJ at the 320 ps clock slew and 46.08 fF) | What the figure counts. Half the load's CV^2 at 0.7 V and 46.08 fF is 11.29 fJ, which the pull-up dissipates while QN rises. The written figure keeps it and the kit's leaves it out, so the written figure less 11.29 fJ is 1.08 fJ against the kit's 0.56 fJ. |
| sky130_fd_sc_hd__dfxtp_1 at ss_100C_1v60, `cell_rise`, `cell_fall`, `fall_transition` | 16.3, 11.8 and 20.6 % under the kit at the median, and 11.99 % over every delay and slew entry against the bound of 10 % (signoff's `reference` check in the `make test` run of commit 5e274d4), so the corner is left out of its configuration | The device models, as at ff. Hand-written decks on the same extraction and the kit's tt_025C_1v80 index give the written tables within 1.04 ps with the combined models (a median of 10.92 %), and 4.06 % with the older model set (`libs.tech/ngspice`, section ss): `cell_rise` -3.1 %, `cell_fall` +1.2 %, `rise_transition` +5.7 %. From tt to ss the combined models' medians move by 13 to 19 points in every kind and the older set's by 0.6 to 4.5, so the kit's ss tables follow the older set. `fall_transition` stays 12.9 % under the kit with the older set, as at tt (13.5 %), and that part is not explained. No temperature from -40 to 150 C, no supply of 1.40 or 1.50 V and no other section of either file (ss_mm, sf) fits all four kinds. The kit's inv_1 (plain netlist) has rise and fall unbalanced against both model sets at ss, so it does not tell them apart. Measured against the written library of a run of commit 97c4a14 on the tt index. |
| ASAP7 `CLK`-`QN` delay | up to 11.7 % over the kit at the 320 ps clock slew and the smallest load (98.56 against 88.24 ps for `cell_fall`), 5.1 to 6.7 % at the median | Not settled. |

## Cost

`make bench` measures the cost of every step from an empty cache, in CPU seconds and transient analyses. The corner report gives the same table for the run that wrote it. A step of a failed cell reads `failed`, with the CPU seconds and transients of all its runs in parentheses, the failed ones included (a run that never started costs nothing). `not run` marks decks that wait for failed ones, such as the clear arcs inside the grid, and `none` a step that the cell does not have. The total of such a cell counts every run and says that a part failed. The layout before is that of commit 37725f0, characterised from an empty cache by `overt run` in the same way.

| Cell | Layout | clock-to-Q | clear | pins | leakage | setup and hold | total |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfxtp_1 | before | 59.8 s, 7 | none | 46.5 s, 7 | 6.7 s, 1 | 528.6 s, 15 | 641.6 s, 30 |
| sky130_fd_sc_hd__dfxtp_1 | now | 24.0 s, 7 | none | 10.0 s, 7 | 4.6 s, 1 | 36.4 s, 258 | 75.0 s, 273 |
| sg13g2_dfrbp_1 | before | 63.7 s, 7 | 210.0 s, 7 | 28.4 s, 7 | 2.9 s, 1 | 913.3 s, 16 | 1218.2 s, 38 |
| sg13g2_dfrbp_1 | now | 57.8 s, 7 | 75.2 s, 9 | 21.3 s, 7 | 2.1 s, 1 | 93.0 s, 266 | 249.3 s, 290 |

The layout before was run with two jobs on two cores of its own, on a machine of 8 cores where other runs used other cores, and took 936 s of wall time. The present layout is the `make bench` run of commit 7f020a3 with one job on one core of its own and nothing else running, 325 s of wall time. On this machine the CPU seconds of one deck vary by up to a third between runs: the same measurement at commit 534a1c5 gave 88.4 s and 321.5 s, and three runs on 2 cores and one on 4 gave 72 to 89 s and 242 to 307 s.

The whole CI sample, six cells at their reference corners and sky130_fd_sc_hd__dfxtp_1 at ss_100C_1v60, was measured by the `make bench` run of commit 81dd100 with two jobs on two cores of their own (cores 0 and 1 of 8, while after-build checks used four others). It took 1128 CPU s and 572 s of wall time. The six cells at their reference corners took 1039 CPU s, against 1044 CPU s in the `make bench` run of commit 2d6d685 before the settling run. The settling runs took 24 CPU s of it, 4.6 to 6.1 s a cell on sky130, where the models load in every deck, and under 1 s on IHP and ASAP7.

| Cell | Corner | settle | clock-to-Q | clear | pins | leakage | setup and hold | total |
|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfxtp_1 | tt_025C_1v80 | 6.1 s, 1 | 24.6 s, 7 | none | 12.3 s, 7 | 5.1 s, 1 | 32.6 s, 260 | 80.7 s, 276 |
| sky130_fd_sc_hd__dfrtp_4 | tt_025C_1v80 | 5.7 s, 1 | 33.9 s, 7 | 61.6 s, 9 | 17.1 s, 7 | 5.8 s, 1 | 43.7 s, 265 | 167.9 s, 290 |
| sky130_fd_sc_hd__sdfxtp_1 | tt_025C_1v80 | 5.2 s, 1 | 30.7 s, 7 | none | 39.5 s, 7 | 8.7 s, 1 | 159.6 s, 1112 | 243.9 s, 1128 |
| sky130_fd_sc_hd__dfxtp_1 | ss_100C_1v60 | 4.6 s, 2 | 22.4 s, 7 | none | 10.9 s, 7 | 4.8 s, 1 | 46.0 s, 338 | 88.8 s, 355 |
| sg13g2_dfrbp_1 | typ_1p20V_25C | 0.9 s, 1 | 57.9 s, 7 | 73.0 s, 9 | 24.7 s, 7 | 3.6 s, 1 | 70.8 s, 266 | 230.9 s, 291 |
| sg13g2_dfrbp_2 | typ_1p20V_25C | 0.8 s, 1 | 52.1 s, 7 | 60.6 s, 9 | 21.4 s, 7 | 1.9 s, 1 | 73.7 s, 263 | 210.5 s, 288 |
| DFFHQNx1_ASAP7_75t_R | tt_0p70V_25C | 0.6 s, 1 | 45.0 s, 7 | none | 14.4 s, 7 | none | 44.9 s, 264 | 104.9 s, 279 |

The longest deck was the inner clear batch of sky130_fd_sc_hd__dfrtp_4 (56.8 CPU s, seven slews of 21 instances), which runs after the others because it waits for the clear levels of the grid corners, and the longest search deck one of the eight of sky130_fd_sc_hd__sdfxtp_1 (24.2 CPU s). Neither is an eighth of the wall time, so no deck sets the length of `make` on 2 cores.
