# arc-ledger

arc-ledger characterises sky130 low-power standard cells from their transistor netlists. It reads a cell's kit SPICE or CDL netlist and nothing else, finds its function, timing arcs, `when` conditions and supply domains by switch-level analysis, measures leakage per input state and per pg_pin and NLDM timing in ngspice, and writes Liberty that OpenSTA and Yosys read.

## 1. Set-up and use

The two commands below do all the set-up on a fresh machine of the project's kind, from the project's root.

| command | what it does |
|---|---|
| `make lib` | installs the Python packages of `requirements.txt` into the interpreter's environment and characterises the default cells at tt_025C_1v80 into `build/lib/tt_025C_1v80/` |
| `make test` | installs the same packages and runs the tests |

In the CI run of commit 6227124 (`bash .ci/run` on a clean clone, 2 cores, an empty HOME) the tt_025C_1v80 corner of `make sample`, which is the run that `make lib` makes, took 203 s (204 ngspice runs of the cells and 90 decks of the latch constraints), and `make test` ran 1540 tests in 233 s. Before the constraints, on a clean clone of commit 9514639 pinned to 2 cores, `make lib` took 126 s. On a fresh machine the first of them also downloads the packages from PyPI. Both commands end with 0 when they succeed and with a non-zero code otherwise (section 1.1 gives the codes of the tool itself).

The default cells are the six cells of the first release, all of sky130_fd_sc_hd: the five combinational cells lpflow_inputiso1p_1, lpflow_inputiso0n_1, lpflow_isobufsrc_4, lpflow_clkinvkapwr_2 and lpflow_clkbufkapwr_8, and the isolation latch lpflow_inputisolatch_1. `make lib` writes them at tt_025C_1v80 alone. Two more targets serve CI and review.

| command | what it does |
|---|---|
| `make sample` | writes Liberty at the four corners of the CI sample (tt_025C_1v80, tt_100C_1v80, ss_n40C_1v44, ff_100C_1v95), a leakage-only library at tt_025C_1v80 (on which the clean copy of the `when` fault runs its command), and leakage at all sixteen kit corners |
| `make verify` | runs the project's own checks (`verify leakage`, `verify power`, `verify function`, `verify paths`, `verify mapping`) at every written corner, or at the corners of `CORNER` |
| `make study` | runs the three leakage studies (section 6) over the leakage of `make sample`: the rank and shipped-leakage studies at all sixteen corners, which fail on a figure past its bound that `signoff/pending` does not list, and the temperature study at tt |

Without `CORNER`, `make verify` checks every corner that the corner table marks as written, which are the four corners of the CI sample, so it needs the libraries of `make sample` first. After `make lib` alone, name its corner: `make verify CORNER=tt_025C_1v80`. Both `make lib` and `make verify` take `CORNER="C1 C2 ..."` for one or more kit corners, and without it `make lib` writes tt_025C_1v80. The Makefile also takes `JOBS=N` for parallel tool runs and `BUILD=DIR` for another build folder. The tool runs as `python3 -m arc_ledger` from the project's root and is never installed as a package, so a planted fault's copy runs its own code. Its commands are listed below, and `python3 -m arc_ledger COMMAND --help` gives each option.

| command | what it does |
|---|---|
| `lib` | characterises cells and writes one Liberty a corner into `BUILD/lib/CORNER/` |
| `leakage` | leakage of every state at all sixteen corners, one ngspice run a process section |
| `verify leakage\|power\|function\|paths\|constraints\|mapping` | one own check of the written libraries (section 5); each removes its earlier reports of the corners it checks before any work, so a check stopped by an error or an interrupt leaves no report rather than an old verdict |
| `study rank` | ranks the leakage states of every cell by the netlist-only predictors and compares the ranking with the sixteen-corner leakage by Spearman (section 6) |
| `study shipped` | compares the state leakage of the sixteen-corner run, and of a second run with the kit's leakage model sections, with the kit's shipped Liberty (section 6.1) |
| `study constraints` | searches the latch's setup, hold and pulse width at the grid points of the constraint axes and at every slew pair between them that `verify constraints` reads, and gives the error of each table's lookup there against its bound (section 3.1); not run in CI |
| `study temperature` | extracts swing, threshold, DIBL, body effect and gate-induced drain current of every device size at 25 C and 100 C, beside each state's leakage rise (section 6.2) |
| `listed --summary FILE ...` | fails when a measured miss of a summary has no row in `signoff/pending`, or when a row for an accuracy check stands there (`--pending FILE` names another list) |

The options of `lib`, `leakage` and `verify` are these.

| option | commands | meaning | default |
|---|---|---|---|
| `--corner CORNER` | lib, verify | kit corner; repeat for more | lib: tt_025C_1v80; verify: every written corner |
| `--sample` | lib | every corner of the CI sample | off |
| `--leakage-only` | lib, verify | lib: leakage groups and pins only, no timing, written as `sky130_fd_sc_hd_lpflow__CORNER_untimed.lib` with reports `leakage_CORNER_untimed.csv` and `summary_CORNER_untimed.json`, so the timed library and its reports stay; verify: `verify leakage` checks that library | off |
| `--cell CELL` | all three | full kit cell name; repeat for more | lib and leakage: the six default cells; verify: every cell of the library (`verify paths` and `verify mapping` take none) |
| `--path NAME` | verify paths | a path file of `verify/paths/` by its stem; repeat for more. Only the named files are timed, and the library needs only their cells. An unknown name exits 2 | every path file, and every written arc and constraint table must stand on a timed path |
| `--jobs N` | all three | parallel tool runs, 1 or more | the core count |
| `--build DIR` | all three | build folder | `build` |

A narrowed run (`--cell`) replaces that corner's library with one that holds the named cells only.

`study rank` and `study shipped` take `--corner`, `--jobs` and `--build` as above, with every corner of the table as the default, and three options of their own. `--gate` makes them exit 1 when a figure past its bound has no row in the list, or when one of their rows is wrong (section 6). `--leakage CSV` names another leakage report than `BUILD/report/leakage_corners.csv`, and `--pending FILE` another list. `study temperature` takes `--leakage`, `--jobs` and `--build` and refuses the other three. Each exits 2 when the leakage report or a shipped Liberty is missing or garbled, a corner is unknown or an ngspice run fails.

Each ngspice run has its own folder under `build/runs/`. The figures of a run are written to `build/report/`: the leakage CSV of each corner and of the sixteen-corner run, the constraint CSV of each corner with a latch (`constraints_CORNER.csv`, every searched point with its bracket, evaluations and written figure or miss), a JSON summary with run counts and every miss, and the reports of the own checks. A run of `lib` or `leakage` writes its library and reports as partial files and moves them in place together at its end, so a run that stops on an error or an interrupt leaves the files of the previous run as they were. Before its first ngspice run it creates each folder that it writes (`BUILD/lib/CORNER`, `BUILD/report` and `BUILD/runs/RUN`, or for `leakage` the report folder and `BUILD/runs/leakage_corners`) and writes and removes a probe file there, so a folder that cannot be written stops the run at once with exit 1 and its name. On SIGINT (Ctrl-C) or SIGTERM every command starts no new tool run, ends the running ngspice, OpenSTA and Yosys runs with SIGTERM (SIGKILL 2 s later, or at once on a second signal), prints one line and exits with 130 or 143. The moves of a run's final files are finished first, so the files stay consistent.

The tools below come with the machine and are not installed by the project. `.ci/run` fails with the tool's name when one is missing.

| tool | use |
|---|---|
| ngspice | every leakage and timing figure |
| `sta` (OpenSTA) | `verify power`, `verify paths` |
| `yosys` | `verify mapping` |
| `signoff` | the project's sign-off |

The process kit is read from `$PDK_ROOT/sky130A` (sky130_fd_sc_hd, and sky130_fd_sc_hdll beside it). A `PDK_ROOT` that holds no `sky130A` stops every command with an error that names the missing folder.

### 1.1 Errors, misses and exit codes

Only a measured outcome leaves a part out of a library. A lost leakage state leaves its cell out at that corner. An arc that fails its confirmation transient or misses the refinement limit is left out, and so is its cell when no arc of the cell or of one of its inputs is confirmed. A measure that still finds no crossing after its window doublings leaves out its arc, or its cell when it arose in the `max_capacitance` bisection. A setup, hold or pulse width point of the latch whose bracket does not bracket, or that is not resolved in 20 evaluations, leaves out its table (section 3.1). Each such miss is printed, written to `BUILD/report/summary_CORNER.json`, and must stand in `signoff/pending`. Every other error stops the run with a non-zero exit and names the cell and the file and line it arose at: a garbled kit netlist, a pin direction that disagrees with the CDL's `*.PININFO`, a cell whose storage is no latch of one enable and one data input, a failed ngspice run or a figure it did not print. A run in which no cell passes writes no library and leaves the previous file in place. Its summary names no library.

The commands end with the exit codes below.

| code | `lib`, `leakage` | `verify` | `listed` |
|---|---|---|---|
| 0 | the library and reports were written; misses are printed and must stand in `signoff/pending` | every figure lies within its bound | every miss has a row, and no row is an accuracy check |
| 1 | an error stopped the run, or no cell passed | a figure lies outside its bound, a written arc stands on no timed path, a cell or arc is absent from a written library without its miss in the corner's summary, no chain is timed or no design maps at a corner, or a written cell differs from the shipped one or is missing from either library | a miss has no row, or a row is an accuracy check |
| 2 | a bad option, found before any run: from the argument parser, `--jobs` under 1, an unknown corner, `--sample` with `--corner`, or a `--cell` that names no cell of one kit library | the check could not run: a bad option, a missing tool, library or report, a garbled input or a failed run | a bad option, or a list or summary that is missing, cannot be read as text, or is garbled |
| 130, 143 | stopped by SIGINT or SIGTERM | the same | the same |

### 1.2 The written Liberty

Each library is named `sky130_fd_sc_hd_lpflow__CORNER.lib`. Its units, thresholds, operating conditions and voltage map are read from the header of the kit's shipped Liberty of the same corner (`arc_ledger/liberty/header.py`), and no figure of a cell is taken from that file. For the sky130_fd_sc_hd corners the units are those below.

| quantity | unit |
|---|---|
| time (delays, slews, table indices) | 1 ns |
| capacitance (pin capacitance, loads, `max_capacitance`) | 1 pF |
| voltage | 1 V |
| current | 1 mA |
| leakage power (`leakage_power`, `cell_leakage_power`) | 1 nW |
| pulling resistance | 1 kohm |

Delays run from 50% of the input to 50% of the output, and slews are taken from 20% to 80% with `slew_derate_from_library` at 1. Leakage is written per state and per pg_pin, so a tool that reads only the primary_power groups sees part of a cell's leakage (section 5 gives what OpenSTA 3.1.0 leaves out).

A held state of the latch names its stored value through Q (`D&!SLEEP_B&Q`). OpenSTA finds that state only when the stored value is set on the instance's own Q pin by `set_case_analysis`. Without it OpenSTA falls back to a mix of every state of the cell. On the committed tt_025C_1v80 sample, with D and SLEEP_B set by case analysis and no case on Q, OpenSTA 3.1.0 reported 0.394 pW for each of the four held states, and with the case on `cell0/Q` 0.250 pW (D at 0, Q at 0), 0.533 pW (D 0, Q 1), 0.299 pW (D 1, Q 0) and 0.529 pW (D 1, Q 1).

## 2. Sign-off

`signoff run signoff/arc_ledger.toml` is the project's sign-off. It simulates the written Liberty again against the kit netlists at every written corner and compares its tables with the kit's own. It also plants the faults of `tests/faults/` in a copy of the project and requires each to be caught. Only a last line of SIGNOFF PASS is signed off. Every item not yet met, and every part of the plan not yet built, stands in `signoff/pending`, which CI prints. No release is cut while that list holds a row.

## 3. Method

The table below gives the steps of a characterisation.

| step | module | result |
|---|---|---|
| netlist | `arc_ledger/netlist.py` | channel graph with parallel fingers merged |
| stages | `arc_ledger/stages.py` | channel-connected stages, pg_pins and supply domains |
| switch level | `arc_ledger/switch.py` | ternary node values with strength for every input vector, and the stage cycles that store |
| logic | `arc_ledger/logic.py` | function, arcs, senses, `when` product terms, isolation pins, latch group |
| leakage | `arc_ledger/leakage.py`, `decks/leakage.sp` | current per state and pg_pin, every state and corner of a process section in one deck |
| timing | `arc_ledger/timing.py`, `decks/transient.sp` | confirmed arcs, NLDM tables, pin capacitance, `max_capacitance` |
| Liberty | `arc_ledger/liberty/header.py`, `writer.py`, `reader.py` | one library per corner, in a fixed order |

Leakage is written per state and per pg_pin that reaches a device (primary_power, backup_power and nwell). Each state is solved at gmin 1e-15 S and again at 1e-16 S. Because gmin stands across every reverse-biased junction, the current is linear in gmin, and the written current is the gmin-free value I(1e-15) - (10/9)(I(1e-15) - I(1e-16)). In the CI run of commit 9514639 (`bash .ci/run` on a clean clone, 2 cores) the gmin term was a median 12.5% of the measured current on the primary_power and backup_power groups that are not written as 0 at ss_n40C_1v44 (12.6% at most), 1.8% at tt_025C_1v80 (7.7% at most), and under 0.1% at tt_100C_1v80 and ff_100C_1v95. At ss_n40C_1v44, 11.44 fA at gmin 1e-15 (lpflow_inputiso0n_1, `!A&!SLEEP_B`, VPWR) falls to 10.14 fA at 1e-16 and is written as 10.00 fA. A gmin-free current under the resolution of the operating point, gmin (1e-15 S) times the pin's rail voltage (1.8 fA at 1.8 V), is written as 0, and the leakage CSV keeps both measured values and the gmin-free one and marks the group `zeroed`. A gmin-free current on such a pin below zero by the resolution or more marks the state lost. The gmin rule's 50 fA is a tolerance on the shift of a channel rail's current between the two gmin values, not a resolution.

A cycle of stages is storage only where switch level finds it bistable: for some input vector, one of its loop nets holds either value that it is seeded with. A cycle that holds no seed, such as a chain of transmission-gate XOR stages whose pass network gates its own inverter, is combinational. For a storage loop each input vector is evaluated from both seeds. It is a hold vector when both seeds stay, and a transparent vector when both settle to one value. The enable is the one input whose level selects the transparent vectors, the data input is the other one, and IQ is the loop net whose transparent value equals the data input (a_629_21# in lpflow_inputisolatch_1, where a_476_47# takes !D). A cell with more loops, more inputs, or transparent vectors that no single input level selects is refused with an error. The table below gives what the latch adds to a cell.

| item | latch rule |
|---|---|
| function | each output over the inputs and IQ, with the vectors that never occur as don't-cares (`IQ` on Q) |
| latch group | `latch ("IQ","IQ_N")` with `enable` (`SLEEP_B`) and `data_in` (`D`); the enable pin carries `clock : true` |
| states | the transparent vectors, and the hold vectors once for each stored value, whose `when` names it through the output (`D&!SLEEP_B&Q`): six states |
| leakage deck | `.nodeset` of every net from the switch-level values of the state, which puts the loop in its stored value; the held-state rule then holds it there |
| arcs | D to Q `combinational`, `positive_unate`, `when` the transparent level; SLEEP_B to Q `rising_edge`, `non_unate`, whose `cell_rise` comes from a stored 0 and D at 1, and `cell_fall` from a stored 1 and D at 0 |
| transients of an enable arc or of D in hold | the latch opens with D at the stored value, closes after a 50 ps edge, D moves after 0.5 ns, and the measured edge starts 0.5 ns later; measures skip the crossings before it |
| confirmation | the enable edge must move Q rail to rail, and D moving in hold must leave Q within 10% of its stored rail |
| setup, hold and pulse width | `setup_falling` and `hold_falling` on D and `min_pulse_width` on SLEEP_B, found by search in ngspice (section 3.1) |

Pin capacitance is the charge that the input source delivers over the whole rail-to-rail swing divided by VDD, with the side inputs at a confirmed arc's sensitising state and every output loaded with 0.5 fF. A latch enable's opening edge is integrated from the start of the measured edge after the hold phase, and its closing edge from the transparent state with D low. Over the whole swing the charge is a function of the end states alone, so `rise_capacitance` and `fall_capacitance` come out within about 1% of each other. Every table of the same grid shares one `lu_table_template`, which carries that grid's `index_1` and `index_2`, as ABC requires.

### 3.1 Setup, hold and pulse width of the latch

The latch closes on the falling edge of SLEEP_B. Pin D carries a `setup_falling` and a `hold_falling` group with `related_pin : "SLEEP_B"`, each with a `rise_constraint` (D rising) and a `fall_constraint` (D falling) table, and SLEEP_B carries a `min_pulse_width` group whose `rise_constraint` is the shortest high pulse that still stores D, the longer of the two D edges. The tables follow the kit's template form. `index_1` is the SLEEP_B slew (`related_pin_transition`) and `index_2` the D slew (`constrained_pin_transition`). Each axis is the index of the corner's delay tables without its second slew, the SLEEP_B axis from the SLEEP_B-to-Q tables and the D axis from the D-to-Q tables, so that d is a written figure at every D slew of the grid. At tt_025C_1v80 both axes are 10, 41.9, 85.6, 175.2, 358.4, 733.2 and 1500 ps. The pulse width has the SLEEP_B axis alone. Setup, hold and pulse width bend over the upper slews of the index, where a straight line between neighbouring index slews can miss them by more than the bound below, so every upper slew stays. From the first slew to the third they are nearly straight in slew, and the second slew alone is left out. `arc_ledger/constraints.py` finds each figure with the deck template `decks/constraint.sp`.

Every setup and hold point starts from a latch at rest: SLEEP_B is high from the start and D at the old value, so the transient starts from the operating point of the transparent latch, and the close is the only edge of SLEEP_B. An isolation latch is normally transparent for a long time before it closes. A latch opened a few ns before the close still holds charge from that write on the internal nets of its feedback stage, and its D-to-Q delay near the close goes on growing for 100 ns and more, so it needs less setup of D falling at slow SLEEP_B edges than a latch at rest. A pulse width point starts closed: a first pulse stores the old value, D moves, and the measured pulse follows. The decks set ngspice's gmin, at the operating point and in the transient, to 1e-16 S (`GMIN`), against its default of 1e-12 S. In a probe outside CI on the code of commit 9fba73d, the product's search with its stop narrowed to 0.02 ps, at 28 points a corner (every figure at the first and last SLEEP_B slew and the first, fourth and last D slew of the axes), moved no figure by more than 0.016 of its bound at any of the four sample corners when gmin went from 1e-16 to 1e-17 S. At 1e-13, 1e-14, 1e-15 and 1e-16 S the setup of D falling at SLEEP_B 1.5 ns and D 10 ps at tt_025C_1v80 was 38.52, 38.89, 39.02 and 39.01 ps. `tests/test_constraints.py::test_a_tenfold_lower_gmin_moves_the_setup_by_under_a_tenth_of_its_bound` holds that point in CI: at GMIN / 10 the criterion passes a tenth of the bound above the figure searched at GMIN and fails a tenth below it, and at 1e-13 S it passes at both.

Each point has its own bracket and criterion, given in the table below. Here r_D and r_S are the full ramps of D and SLEEP_B (slew / 0.6), d is the written D-to-Q delay at the point's D slew and the smallest load of that table (the first D slew for the pulse width), and Q drives that smallest load. Offsets are taken between 50% points, and negative setup and hold are allowed.

| figure | bracket | passes when | continuous measure |
|---|---|---|---|
| setup | -(r_D + r_S + 2d) to +(r_D + r_S + 2d) | D moves to the new value the offset before SLEEP_B falls, Q crosses 50% within 1.1 d of D, and Q stays within 10% of the swing of its rail while D returns to the old value, 2 d after the later of the two edges has ended | Q delay less 1.1 d, taken as 1.2 d where Q does not cross, does not hold or has not settled |
| hold | the same | D moves away from the stored value the offset after SLEEP_B falls, and Q stays within 10% of the swing of its stored rail | Q's largest excursion less 10% of the swing, cut off at 20% |
| pulse width | 0 to r_S + 4d | SLEEP_B is high for the offset with D already at the new value, and Q reaches the new value and stays there | Q's largest distance from the new rail from the settle time on, less 10% of the swing, cut off at 20% |

At every point both loop nets (a_476_47# and a_629_21#) and Q must lie within 10% of the swing of their rails at the settle time, 3 (r_S + d) after the close, or the point fails whatever its measure. The search is `scipy.optimize.brentq` on the measure. It stops once the narrowest interval between a failing and a passing offset is within max(1 ps, 1% of the passing offset), and the passing end is written. A point gets at most 20 evaluations, the two bracket ends included. Because a stored value resolves to one rail or the other, each measure is nearly two-valued, and it is cut off as far above its limit as a passing point lies below it so that a secant step lands near the middle of the interval. A bracket whose failing end passes or whose passing end fails, or a point that is not resolved in 20 evaluations, is a measured miss. Its table is left out of the library and listed under `constraint:CORNER:CELL:TIMING_TYPE:PIN:TABLE` with the bracket figures. No bracket is widened and no default is written.

The points of a corner (each written setup and hold table at every slew pair of its grid, 49 at tt_025C_1v80, and the pulse width at every SLEEP_B slew and both D edges) are searched in lockstep. Each step gathers the evaluation that every open search waits for, sorted by point, into decks of six latch instances side by side, and runs them through the same worker pool as the timing runs. The bracket ends of every point run together in the first step. The summary of a corner gives the constraint transients (latch instances), decks, core-seconds and the most evaluations that one point took.

`verify constraints` (section 5) holds every written table to the specification's bound, max(5%, 2 ps), between its grid points in CI. The criterion, in the check's own deck with each setup and hold case starting from a latch at rest, must pass at the lookup plus the bound and fail at the lookup less it, at the middle of every interval of each axis and at every slew of the delay index that the axis leaves out, with the other axis on and between its grid points. `study constraints` gives the size of each error. It runs the product's search, unchanged, at every grid point and at every one of those pairs, for every table, and compares the lookup of the grid figures with the search. It does not run in CI, because it takes 5173 to 5881 core-seconds a corner in the run below, where the four corners ran at once with two workers each on this machine's 8 cores. A table that misses is left out of the library at that corner by `LEFT_OUT` in `arc_ledger/constraints.py`, is not searched there, and stands in `signoff/pending` under `constraint:CORNER:CELL:TIMING_TYPE:PIN:TABLE` with its measured error. The study run on the code of commit 9fba73d, outside CI on a `lib --sample` build of the same code, gave the worst error of each table below, as a multiple of its bound, with the count of pairs over it.

| corner | axes (SLEEP_B, D) | setup, D rise | setup, D fall | hold, D rise | hold, D fall | pulse width |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | 7, 7 slews, 10 ps to 1.5 ns | 2.55 (10 of 147), left out | 0.74 | 2.58 (13 of 147), left out | 0.93 | 0.73 |
| tt_100C_1v80 | 7, 7 slews, 10 ps to 1.5 ns | 2.27 (11 of 147), left out | 0.62 | 2.11 (12 of 147), left out | 0.68 | 0.72 |
| ss_n40C_1v44 | 7, 7 slews, 10 ps to 5 ns | 10.70 (6 of 147), left out | 21.22 (16 of 147), left out | 4.55 (15 of 147), left out | 4.32 (8 of 147), left out | 1.08 (1 of 7), left out |
| ff_100C_1v95 | 7, 8 slews, 10 ps to 1.5 ns | 1.29 (4 of 168), left out | 1.36 (6 of 168), left out | 1.28 (7 of 168), left out | 0.47 | left out, no bracket |

The setup and hold of D rising run through zero across the table, where the bound is its 2 ps floor, and bend by more than that between neighbouring index slews (at tt_025C_1v80 the setup at SLEEP_B 358.4 ps and D 1116.6 ps is 22.4 ps against a lookup of 17.3 ps). At ss_n40C_1v44 the index slews lie 2.4 times apart, and above a SLEEP_B slew of 2 ns the setup of D falling is far from straight in the D slew (-34.9 ps at SLEEP_B 5 ns and D 1452.4 ps against a lookup of 573.6 ps), so every table misses there. At ff_100C_1v95 a 0 ps pulse already stores D rising at a SLEEP_B slew of 733.2 ps and both D edges at 1.5 ns, so the pulse width has no failing bracket end and is left out as a measured miss of the search.

The CI run of commit 9fba73d (`bash .ci/run` on a clean clone, 2 cores) gave the figures below at SLEEP_B and D slews of 358.4 ps (846.9 ps at ss_n40C_1v44), where a table is written, with the searches, transients and core-seconds of each corner. In its `verify constraints` no pair of a written table lay outside the bound (147 pairs of each table of D falling and 7 pulse widths at tt_025C_1v80 and at tt_100C_1v80, 168 pairs of the hold of D falling at ff_100C_1v95, and no written table at ss_n40C_1v44).

| corner | setup, D fall | hold, D fall | pulse width | searches | transients | core-seconds |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | 209.0 ps | -173.3 ps | 154.4 ps | 112 | 1400 | 695 |
| tt_100C_1v80 | 195.9 ps | -158.4 ps | 161.3 ps | 112 | 1381 | 751 |
| ss_n40C_1v44 | left out | left out | left out | 0 | 0 | 0 |
| ff_100C_1v95 | left out | -104.2 ps | left out | 70 | 779 | 429 |

Sign-off's faults check plants `tests/faults/constraint_axis_three_slews.patch`, which keeps the first, the middle and the last slew of the index on each axis, in a copy of the project, builds the latch alone at tt_025C_1v80 and runs `verify constraints` there, which must fail. In the faults check of the CI run of commit 9fba73d, 70 of the 189 pairs of the three tables that the patched copy wrote lay outside the bound. `tests/test_verify_constraint_tables.py` fails the setup of D rising of the three-slew tables of commit 7a61294 (`tests/cases/verify_constraints/latch_3x3_tt_025C_1v80.lib`) at SLEEP_B 358.4 ps and D 733.2 ps. It fails the setup of D falling of the 7 x 7 tables of commit db69864, whose search opened each latch from closed a few ns before the close (`tests/cases/verify_constraints/latch_7x7_tt_025C_1v80.lib`), at SLEEP_B 1.5 ns and D 25.9 ps, where 2 ps above the lookup of 37.5 ps Q crosses 239.7 ps after D against 1.1 d = 238.0 ps. It also holds the check's own deck to the product's search at the grid point SLEEP_B 1.5 ns, D 10 ps of the committed sample's setup of D falling.

A test holds one written figure against a plain bisection over ngspice runs of a deck of its own, which checks Q's crossing, its level after D returns and the settle time with its own measures (`tests/test_constraints.py::test_setup_against_a_hand_bisection`). On the setup of D rising at 10 ps slews with d taken as 90 ps at tt_025C_1v80, both with the latch at rest, the search wrote 6.20 ps after 12 evaluations, and the bisection ended between 5.86 and 6.15 ps.

`lib/sky130_fd_sc_hd_lpflow__tt_025C_1v80.lib` is a committed sample made by `make lib`. Its first comment names the command, and sign-off's `[[rebuilt]]` entry holds it equal to a fresh build.

## 4. Corners

`arc_ledger/corners.py` holds the sixteen corners of the kit's sky130_fd_sc_hd Liberty set with their process section, temperature and supply. CI writes Liberty at a sample of four: tt_025C_1v80, tt_100C_1v80, ss_n40C_1v44 and ff_100C_1v95. Leakage runs at all sixteen. A corner whose timing misses sign-off's kit median (25% for plain netlists) is marked left out in the table with its measured median and the run that measured it. No Liberty is written for it, and it stands in `signoff/pending` as `arc_ledger:liberty:CORNER/present`. In the CI run of commit 9514639 (`bash .ci/run` on a clean clone, 2 cores), with the six cells, sign-off's kit medians were 12.4% at tt_025C_1v80, 12.8% at tt_100C_1v80, 21.3% at ss_n40C_1v44 and 10.0% at ff_100C_1v95, so no corner of the sample is left out. The five combinational cells alone had given 11.8%, 12.4%, 20.6% and 9.7% in the CI run of commit 507ae46.

## 5. Own checks

The project checks its leakage figures itself, because sign-off compares leakage only within a factor of 1.35. It also compares each written cell's function and attributes with the kit's shipped cell, times whole paths of the written cells against ngspice and maps a design with each written library. Each check runs at every written corner in CI, and a miss fails CI.

| command | figure | bound |
|---|---|---|
| `verify leakage` | every leakage_power group against a fresh ngspice operating point at gmin 1e-16 S of one cell instance in one state, with the inputs taken from the group's `when`, a latch's stored value written through its pins, and no switch-level values | 5% or 0.5 pA, whichever is larger |
| `verify power` | OpenSTA's `report_power` of one instance of each cell, each state set by `set_case_analysis` (`sta/leakage_power.tcl`) and a latch's stored value on the instance's Q pin, against the Liberty's primary_power groups of that state | 0.1% |
| `verify function` | each output's function by truth table over every input vector (for a latch, with both stored values), the latch group's `enable` and `data_in` by truth table, `is_isolation_cell`, `isolation_cell_enable_pin`, `isolation_cell_data_pin`, `always_on`, the signal pins with their directions and the pg_pins with their `pg_type`, against the same cell of the kit's shipped Liberty of the corner | every vector and every attribute equal |
| `verify paths` | the delay of each chain of `verify/paths/*.v` from its launch port to its capture port, for a rising and a falling launch (for a rising and a falling output of the first stage where a latch enable launches the chain), timed by OpenSTA with the written Liberty (`sta/time_paths.tcl`) against ngspice on the kit netlists of the same chain (`decks/path.sp`) | 10% |
| `verify paths` (constraint paths) | the latch's setup and hold of D rising and falling at two unequal slew pairs off the grid (`verify/paths/inputisolatch_setup.v`), with the data arrival set so that OpenSTA reports a slack of +20% and -20% of the constraint it applies (5 ps at least), simulated in ngspice on the kit netlist (`decks/constraint_path.sp`) | the criterion of section 3.1 passes at +20% and fails at -20% |
| `verify constraints` | each written setup, hold and pulse width table of the latch at the slew pairs between its grid points: the middle of every interval of each axis and every slew of the delay index that the axis leaves out, with the other axis on and between its grid points, the last interval included (`arc_ledger/verify/constraints.py`); the written figure w is the table's bilinear lookup, and the criterion of section 3.1, in the check's own deck (`arc_ledger/verify/constraint_deck.py`, `decks/constraint_path.sp`) on the kit netlist, each setup and hold case from a latch at rest, must pass at w + b and fail at w - b, b = max(5% of \|w\|, 2 ps); a table that the library lacks needs its miss in the corner's summary | every pair of every written table |
| `verify mapping` | Yosys synthesises each design of `verify/designs/*.v`, maps its latches with `dfflibmap -liberty` and its logic with `abc -liberty` (`verify/mapping.ys`, `verify/abc.script`); the mapped netlist is proved equivalent to the design by SAT with temporal induction, with the gates taken from the kit's Verilog models and primitive tables | every cell mapped, proof decided and passed, no warning |

The checks judge the written files with their own parsing and import nothing of the product's analysis (`logic`, `flow`), which `tests/test_verify_imports.py` holds for every module of `arc_ledger/verify/`. A `when` or function string is read by `arc_ledger/verify/expression.py` in any spelling that names exactly one state (`A&!SLEEP`, `A*!SLEEP` and `!(!A|SLEEP)` name the same one). A cell's arcs come from the written Liberty, its ports from the kit subckt, and its pin directions, pg_pin types and whether it stores from the kit's shipped Liberty of the corner, which gives names and kinds but no value. `tests/test_verify_paths.py::test_arc_dropped_by_the_analysis_still_timed` applies a deliberate test bug (`tests/cases/verify_paths/isobufsrc_sleep_arc_dropped.patch`) that makes the product's analysis drop the SLEEP arc of lpflow_isobufsrc_4 in a copy of the project, and the copy's `verify paths` still times that arc on the clean sample.

`verify leakage` takes from the product's leakage code its gmin values, its rail share and its balance, gmin-shift and resolution rules, but not the gmin extrapolation or the pin set. The pg_pins of each cell are taken by name and `pg_type` from the kit's shipped Liberty of the corner (no value is read there), and the written cell must hold the same set. Which of them need a group comes from the check's own scan of the kit subckt: a primary_power, backup_power or nwell port that is a terminal of some device needs a group in every state, and one that is a terminal of none (VPWR of the two KAPWR cells) must have none. Ground and pwell ports carry no group and are held by the balance of the fresh currents. The fresh point at gmin 1e-16 S lies a tenth of the gmin term above the written gmin-free value. The check also extrapolates its own two points to gmin 0, reports that figure beside each group, and marks a state lost where it lies below zero by the resolution or more. A comparison whose 5% bound lies under the 0.5 pA floor, that is one whose fresh current is under 10 pA, passes on the floor alone, so a written 0 passes there too. Each corner's line therefore gives, beside its verdict, how many comparisons lie under the floor and the largest relative error among them, |written - fresh| / |fresh|, and the JSON report holds both under `floor`. A group that the product writes as 0 by its resolution rule, and whose extrapolated current in the check also lies within gmin times its rail, is counted apart and left out of that largest error, because it would otherwise give 100% at every corner. In the CI run of commit a9a1442, 43 of the 44 comparisons lay under the floor at tt_025C_1v80 (largest relative error 0.83%), 27 of 44 at tt_100C_1v80 (0.21%), all 44 at ss_n40C_1v44 (1.44%) and 14 of 44 at ff_100C_1v95 (0.07%), beside one, one, three and one group written as 0 within the resolution.

The states of a latch are taken from its Liberty alone. Each input vector on which the latch group's `enable` is true is one transparent state, and its `when` names the inputs only. Each other vector is two held states, one for each stored value, and their `when` names that value through the output whose function is IQ or IQ_N (with IQ_N, Q means a stored 0). The cell must hold groups for exactly these states. A held state takes two runs, because a `.nodeset` on Q does not reach the loop (a_476_47# and a_629_21# of lpflow_inputisolatch_1). The first run (`decks/verify_leakage_write.sp`) is a transient that opens the latch with the data input at the stored value, closes it and then sets the data input to the state's value, holding each step for 5 ns. The final voltage of every node of the cell instance seeds the `op` of the second run by `.nodeset`. The output must sit on the rail that its function gives for the state, at the end of the write and at both gmin values, or the state is lost. With a `.nodeset` on Q alone, ngspice at tt_025C_1v80 puts the loop at D's value in every held state, so the two held states whose stored value differs from D would be measured in the wrong state. The latch's currents are small at the cool corners. All twelve of its groups lie under the floor at ss_n40C_1v44 (VPWR 0.03 to 0.05 pA, VPB 0.25 to 0.29 pA) and at tt_025C_1v80 (VPWR 0.13 to 0.30 pA, VPB 3.8 to 4.4 pA), the six VPB groups at tt_100C_1v80, and three VPB groups at ff_100C_1v95. At those groups a wrong value, 0 included, passes the comparison, and only the lost-state rule guards the latch there: the output on the rail of its state after the write and at both gmin values, and the sign, gmin-shift and balance rules. `tests/test_verify_leakage_latch.py::test_zeroed_latch_groups` holds this on copies of the product's latch libraries (`tests/cases/verify_leakage/latch_CORNER.lib`). All twelve groups at 0 pass at ss_n40C_1v44 at 0.579 of the limit, the six VPWR groups at 0 pass at tt_025C_1v80 at 0.594, and the same six at 0 fail at tt_100C_1v80, at 20 times the limit.

`verify function` reads the written library with the project's reader and the shipped one with liberty-parser, parsing only the cell groups it compares, and takes no value from the shipped file. A function is read by the parser that `verify leakage` also uses (`arc_ledger/verify/expression.py`). It takes `!`, `'`, `&`, `*`, a space, `|`, `+`, `^`, parentheses and the constants 0 and 1, so `(!SLEEP&A)` and the shipped `(A&!SLEEP)` compare equal. The first name of a latch group is the stored value and the second its inverse, and a latch cell's output function is compared over every input vector with both stored values (8 vectors for lpflow_inputisolatch_1). A cell fails on any difference, on a cell missing from either library, on a function that cannot be parsed and on an output without a function. Where the signal pins or their directions differ, neither the functions nor the latch group are compared and the cell fails, and the check names each latch part whose text differs (a written `enable` of `SLEEP_B` against a shipped `GATE`, for instance). A shipped latch group with an attribute other than `enable` and `data_in` (a `clear`, for instance) stops the check, because the written library's reader keeps only those two. `clock` and `power_down_function` are not compared. The check runs no tool, so `--jobs` has no effect on it. `build/report/verify_function_CORNER.json` gives both texts of every function and latch attribute with its count of differing vectors. On the committed sample all six cells agree with the kit's tt_025C_1v80 Liberty, the latch group and the function `IQ` of lpflow_inputisolatch_1 included.

The timed paths are chains of three or more cells, each side input tied to the value that its arc's `when` names or held at that value through a port. Every written arc has a chain of three copies of its own cell (named after the cell and pin, such as `verify/paths/inputiso1p_sleep_chain.v`), each output driving the same pin of the next copy, with the latch's enable arc as the one exception given below. Four mixed chains (`data_chain.v`, `sleep_chain.v`, `slow_chain.v`, `latch_chain.v`) run beside them and between them use every written arc as well. A chain through a cell or an arc that the corner's library does not hold is reported as not timed only where its miss stands in the corner's summary (`BUILD/report/summary_CORNER.json`, keys `arc_ledger:liberty:CELL/CORNER/present` and `arc:CORNER:CELL:IN-OUT@CONDITION`). An absent cell or arc without its miss fails the check, and so do a corner at which no chain is timed and a written arc that stands on no timed path. The report lists such chains under `without_miss`. A path file is still read in full against the kit netlists at such a corner, so a garbled chain stops the check wherever its cells are. The launch is a straight ramp whose 20 to 80% time, over the Liberty's slew derate, is the slew that OpenSTA gets, and both sides drive the same end capacitor. Delays run from the Liberty's input threshold at the launch port to its output threshold at the capture port, and the ngspice deck takes the simulator options of the delay decks. A path also fails when the capture edge in ngspice differs from OpenSTA's, or when OpenSTA's delay is off the sum of its stages' table delays by more than 1%. That sum is looked up with the project's bilinear function (`arc_ledger/table.py`) at the slews and loads that OpenSTA reports, so it catches a swapped edge or a unit slip in the script or the parse. Per-stage figures of both sides are written to `build/report/verify_paths_CORNER.json`. In the CI run of commit 9514639 (`bash .ci/run` on a clean clone, 2 cores) all 14 chains were timed at every corner (112 launches). The largest path error was +6.2% (clkinvkapwr_a_chain, rising launch, tt_025C_1v80), the largest on a chain through the latch +2.1% (latch_chain, Q falling, ff_100C_1v95), and every OpenSTA delay lay within 0.004% of its table sum.

The latch's setup and hold are timed on `verify/paths/inputisolatch_setup.v`, which holds the latch alone with D and SLEEP_B on ports, so a run narrowed to it with `--path inputisolatch_setup` needs no other cell. Its comment lines `// constraint: setup_falling hold_falling` and `// clock: sleep_b` name the checks and the clock port. For each written table of the two groups the check takes two slew pairs off the grid, the geometric means of neighbouring index points, one with a short D edge and a long SLEEP_B edge (the last SLEEP_B interval with the first D interval) and one the other way round, so a table written with its axes swapped shows. `sta/time_paths.tcl` puts a 10 ns clock on the SLEEP_B port, rising at 0 and falling at 5 ns, propagated so that the port's input transition reaches the pin. Setup data is launched from the rising edge and hold data from the falling edge. A first OpenSTA run reads the constraint that OpenSTA applies at the pair, and a second one sets the data arrival for a slack of +20% and -20% of its size (5 ps at least) and must report that slack within 0.01 ps. While data arrives in the transparent phase, OpenSTA 3.1.0 reports a latch's setup slack as 0 and borrows time instead. The check therefore takes the setup slack as OpenSTA's slack plus its max time borrow less its actual time borrow, all three read from the `full_clock_expanded` report, which equals the close less the setup less the arrival whether the data borrows or violates. ngspice then simulates the latch at both arrivals with the SLEEP_B close and D's 50% point timed as OpenSTA has them, each latch at rest, open from its operating point with D at the old value, as in the product's decks. The criterion is that of section 3.1, judged by the check's own code, with the loop nets found in the kit subckt as the one pair of internal nets that invert each other. A case passes only when ngspice passes at +20% and fails at -20%. A table that the corner's summary lists as a miss leaves its cases not timed, and a latch whose groups are absent without a miss fails the check.

A path file is one Verilog module with one output port, one launch input and the comment lines of the table below. Every other input port is held or prepared.

| comment line | meaning |
|---|---|
| `// launch slew: 50 ps` | slew of the launch ramp |
| `// end load: 10 fF` | capacitor on the capture port, or a share of the last cell's `max_capacitance` (`0.9 max_capacitance` in `sleep_chain.v`) |
| `// held: PORT 1` | an input port held at 0 or 1 by `set_case_analysis` in OpenSTA and on a rail in ngspice, one line for each port |
| `// prepared: PORT` | the data input of a latch whose enable launches the path, written by the ngspice deck before the launch |

The latch lpflow_inputisolatch_1 is timed on two chains of its own and in `latch_chain.v`. `inputisolatch_d_chain.v` passes the launch through D of three latches whose SLEEP_B is held at 1, so each latch is transparent. `inputisolatch_sleep_b_chain.v` launches on SLEEP_B of the first latch, with its D on the prepared port, and Q then passes through D of two transparent latches. Its enable arc therefore needs the D arc too, and `latch_chain.v` times the enable arc into lpflow_inputiso1p_1 and lpflow_clkinvkapwr_2 without it. A path launched on an enable edge is compared for both output edges of its first stage (Q rise and Q fall), each on the rising edge of SLEEP_B. For each, the ngspice deck opens the latch with D at the stored value, closes it, moves D while the latch holds, and opens it again as the launch. Each step is given the measured window to settle (4 times OpenSTA's arrival plus its end transition). The written latch group and the function of Q give the stored and the new value of D. Crossings before the launch are passed over, and the capture net must still hold the stored value when the launch begins, so a latch that does not hold stops the check with an error. An enable edge is timed only in the first stage of a path, and a prepared port must drive the data pin of that stage alone.

OpenSTA 3.1.0 times the latch arcs only in some settings. The table below gives what `report_checks -unconstrained` reported for chains of three latches, on a library holding the latch cell in its written form.

| setting | OpenSTA 3.1.0 |
|---|---|
| D launched from an unclocked input port, SLEEP_B tied or held at 1 | no path past the first D pin, which ends the path as a latch data endpoint |
| D launched with an input delay on a virtual clock, SLEEP_B tied to 1'b1 in the netlist | a path through all three latches, but Q gets a slew of 0 and the second and third latches a delay of 0 |
| D launched with an input delay on a virtual clock, SLEEP_B on a port held at 1 by `set_case_analysis` | the D arc's table delay at every latch |
| SLEEP_B on an ideal clock | the enable arc's delay at a slew of 0 |
| SLEEP_B on a propagated clock from the launch port, reported from the enable pin through Q rising or falling | the enable arc's table delay at the launch slew |

The script therefore clocks every data launch on a virtual clock that no check uses, which left every figure of the other chains unchanged, and launches an enable edge on a propagated clock. A latch pin tied to 1'b0 or 1'b1 in a path file is refused, and the pin is held through a port instead. The slew that OpenSTA gives Q of a transparent latch comes from the transition table of the SLEEP_B arc at the held port's zero slew, not from that of the D arc. Both arcs drive Q through the same output stage, and the table sum is looked up at the reported slews, so it covers the latch stages as it does the others.

The mapping designs are split by the written cells that they need, which each names in a `// needs:` comment line. ABC needs an inverter, a buffer and a two-input AND or OR form in the library, so every design needs lpflow_clkinvkapwr_2 and lpflow_clkbufkapwr_8. `bus_low.v` adds lpflow_inputiso0n_1, `bus_high.v` lpflow_inputiso1p_1, and `handshake.v` both. `bus_hold.v` holds a four-bit bus in latches while its `sleep_b` input is low and needs lpflow_inputisolatch_1 and lpflow_inputiso0n_1. A design that needs a cell the corner's library does not hold is reported as not mapped only where the cell's miss (`arc_ledger:liberty:CELL/CORNER/present`) stands in the corner's summary, and every other design must map and prove. An absent cell without its miss fails the check, and so does a corner at which no design maps, even where every design there was left out for listed misses. `verify mapping` writes the library cells that Yosys placed in each design, with their counts, to `build/report/verify_mapping_CORNER.json`. In the CI run of commit 9514639 every design mapped and proved at all four corners (72 library cells placed), and all six cells were used: lpflow_isobufsrc_4 four times in `bus_low.v`, lpflow_inputiso1p_1 four times in `bus_high.v`, and lpflow_inputisolatch_1 four times in `bus_hold.v`.

The designs are read with Yosys's built-in slang frontend, because `read_verilog` warns on every latch it infers and every warning fails the check. Latches are mapped onto the library's latch group with `dfflibmap` before ABC maps the logic around them. Yosys reads no UDP, so the check writes the kit's primitive tables (`verilog/primitives.v`) as two-valued models into each run folder. A level-sensitive table becomes a Yosys latch with its enable and data functions, and a combinational table becomes an assignment. A table with an edge, an x output or a toggle is left out with a comment, so a cell whose model uses one stops the check at Yosys's hierarchy check. In the proof the latches of both sides become registers behind a multiplexer (`async2sync`) and start at 0, and `sat -tempinduct` proves the outputs equal for every input sequence from that start. A proof that reaches 8 induction steps without a result stops the check, and a design without a latch is proved at length 1. In the CI run of commit 9514639 `bus_hold.v` took four lpflow_inputisolatch_1 and one lpflow_inputiso0n_1 at every corner. A run on the first build that held the latch, outside CI, proved it at induction length 1, and copies of the tt_025C_1v80 library with the latch's enable written as `!SLEEP_B`, or its `data_in` as `!D`, failed the proof of `bus_hold.v`.

OpenSTA 3.1.0 counts only the leakage_power groups of primary_power pins and falls back to `cell_leakage_power` where a cell has none. What it leaves out therefore depends on the kind of cell, as the table below gives.

| cells | groups written per state | OpenSTA reports per state | left out |
|---|---|---|---|
| lpflow_inputiso1p_1, lpflow_inputiso0n_1, lpflow_isobufsrc_4 | VPWR (primary_power), VPB (nwell) | the VPWR group | the VPB group |
| lpflow_clkinvkapwr_2, lpflow_clkbufkapwr_8 | KAPWR (backup_power), VPB (nwell); VPWR reaches no device | the flat `cell_leakage_power`, the mean over the states of the sum of the KAPWR and VPB groups | the difference between states, because every state gets the same figure |
| lpflow_inputisolatch_1 | VPWR (primary_power), VPB (nwell), in two transparent and four held states | the VPWR group of the state, with a held state's stored value set on the instance's Q pin | the VPB group |

OpenSTA takes a state's group alone only where its `when` is 1 on the pin values that case analysis propagates. The latch's output (function `IQ`) is unknown to that propagation, so `verify power` sets the stored value of a held state (`D&!SLEEP_B&Q`) on the instance's own Q pin. A case on the output port does not reach the pin, because values propagate from a driver to its loads. Without the case on Q, OpenSTA gives every held state the mean of all six groups at its default duty of 0.5 a pin, which `tests/test_verify_power.py` holds on a case latch. A transparent state (`D&SLEEP_B`) names the inputs only, and OpenSTA takes its group exactly. In the CI run of commit 9514639 OpenSTA's figure of each of the latch's six states lay within 0.00001% of its VPWR group at all four corners. The VPB group that it leaves out reached 3.3% of a state's total at ff_100C_1v95 and 97.1% at tt_025C_1v80.

`verify power` holds the three isolation gates and the latch to their VPWR groups and the two KAPWR cells to their `cell_leakage_power` within 0.1%, and reports what OpenSTA leaves out with its size per cell and corner in `build/report/verify_power_CORNER.json`. Each such part is listed by name in `signoff/pending` under `power:dropped:`. The Liberty stays as the format defines it.

An accuracy check never stands in `signoff/pending`, so `listed` fails on a row for one. Such a row has a key holding `verify:leakage`, `verify:paths` or `verify:constraints`, a key whose first part is `paths`, a key of sign-off's `reference` or `arcs` check, or a `kit_median` goal. A row with a wildcard is one too when its pattern covers a key of the fixed list of accuracy items in `arc_ledger/pending.py`, filled in at all sixteen corners of the corner table, written or not, for every cell of the plan (so `*`, `arc_ledger:*` and `arc_ledger:goals:kit*` are refused). A cell, arc or corner that is left out for a measured miss stands under its own key (`arc_ledger:liberty:CELL/CORNER/present`, `arc:CORNER:CELL:ARC`).

## 6. Leakage studies

A predictor ranks the leakage states of each cell from its netlist alone (`arc_ledger/predict.py`), and `study rank` compares that ranking with ngspice (`arc_ledger/rank.py`, `arc_ledger/study.py`). The predictor reads the merged channel graph and the switch-level value of every net in the state, and nothing from a cell simulation. Nets joined by on devices form one part. A part that holds a power rail is a driven 1, one that holds a ground rail a driven 0, and any other part is undriven. A leaking path runs through off devices only from a driven 1 to a driven 0, and every part inside it is undriven. A net that an nfet passes from the supply therefore counts as a driven 1 (the inner net of a NAND stack with its upper input high), and a path may cross a floating pair of nets joined by an on device. Each path carries the current below, and a state's figure is the sum over its paths.

    I = W_eff / L * I0 / F^(n - 1)

Here n is the number of off devices in series, W_eff the smallest merged width on the path, and I0 (off current per square) and F (stack factor) belong to the narrowest device. The second predictor adds, for every off device and every channel end that sits at a strong level opposite to its gate, the gate-induced drain current per width of that device times its width. Both predictors are reported.

The device figures come from `arc_ledger/devices.py` and `decks/device.sp`, one ngspice run a process section, in which every finger size of the six cells and every corner of the section is measured side by side. A finger size is a model with its finger width and length. sky130 bins its models by size, and at tt_025C_1v80 the gate-induced drain current of pfet_01v8_hvt is 5.35 pA/um at 0.42 um and 1.50 pA/um at 1.0 um, so each size gets its own figures. Each size has a single off device and a stack of two, with the gate, source and bulk at the off level and the drain at the other rail. The figures are the BSIM4 device currents, read as `@m.X.MODEL[id]` and `[igidl]`, because the current of a voltage source also carries the junctions and rounds off near 1e-18 A. At the -40 C corners of the ss section the off current of pfet_01v8_hvt is about 6e-21 A. The stack current is taken at the device at the end away from the off level. At low temperature the inner node's junction current (about 10 fA) far exceeds the channel current, so the inner node sits at its bulk's level and that device takes the whole drop, and its current reaches a raised pin through the junction. F is therefore the ratio that the supplies see, 2.5 for nfet_01v8 at 0.42 um at tt_025C_1v80 and 9.1 at tt_100C_1v80. Both currents are taken at gmin 1e-15 and 1e-16 S and extrapolated to 0 as in leakage. A channel current that is not positive stops the study, and a gate-induced drain current of exactly 0 is a measured figure (nfet_01v8 and special_nfet_01v8 have none in these models).

The ngspice figure of a state is the gmin-free current drawn from every primary_power, backup_power and nwell pin of the sixteen-corner leakage report. Spearman's figure with average ranks for ties (`scipy.stats.spearmanr`, rounded to 12 digits so that 0.8 from ranks stays 0.8) is taken per cell and corner and pooled over the 22 states of the six cells at each corner, for both predictors. The two KAPWR cells have two states, so their figure is the sign of one comparison. A figure where either side is constant is undefined. A cell with a lost state is left out at that corner with an undefined figure naming the state, and its states are left out of the pool. The bound is the table below.

| figure | bound | on a miss |
|---|---|---|
| Spearman per cell, corner and predictor | 0.8 or more | listed in `signoff/pending` as `rank:CORNER:CELL:PREDICTOR` with its figure; CI does not fail |
| the same, undefined | never a pass | listed the same way |
| pooled over the 22 states, per corner and predictor | 0.8 or more | listed as `rank:CORNER:pooled:PREDICTOR` |

Under `--gate` the study fails on a miss that no row covers, on a rank row that covers a passing figure, and, in a run of every corner, on a rank row that covers no figure. A row may use `*` only where every figure it covers misses. `build/study/` holds `rank.csv` (every figure with its state count), `rank_states.csv` (each state's ngspice current, both predictions, its paths with their devices in series and its GIDL terms) and `devices.csv` (the device figures).

The CI run of commit 347927f (`bash .ci/run` on a clean clone, 2 cores) gave the pooled figures and counts of cells under 0.8 below.

| corner | pooled, stack | pooled, gidl | cells under 0.8, stack | cells under 0.8, gidl |
|---|---|---|---|---|
| tt_025C_1v80 | 0.40 | 0.99 | 5 | 0 |
| tt_100C_1v80 | 0.97 | 0.99 | 1 | 0 |
| ff_100C_1v65, ff_100C_1v95 | 0.99 | 0.99 | 0 | 0 |
| ff_n40C_1v56 .. ff_n40C_1v95 | 0.37 to 0.38 | 0.98 | 4 to 5 | 0 to 1 |
| ss_n40C_1v28 | 0.32 | 0.57 | 6 | 3 |
| ss_n40C_1v35 .. ss_n40C_1v76 | 0.41 to 0.51 | 0.74 to 0.97 | 4 to 6 | 1 to 2 |
| ss_100C_1v40, ss_100C_1v60 | 0.99 to 1.00 | 1.00 | 1 | 0 |

The stack count misses wherever the nwell current of the off pfet_01v8_hvt devices with a drain at 0 carries most of a state's current. That is the gate-induced drain current, which hardly changes with temperature and so dominates at 25 C and below (at tt_025C_1v80 VPB carries 2.26 pA of the 2.38 pA of lpflow_inputiso1p_1 with A high). The second predictor brings most of these figures to 0.80 or more. Its own misses lie at the -40 C corners, where the drain junctions' default current (about 10 fA a reverse-biased junction, 80 fA on the eight output fingers of lpflow_isobufsrc_4 with X high) is as large as the gate-induced drain current at low supplies, and in the latch, whose six states fall into two groups equal within 1% in ngspice and are ordered inside each group by differences that neither count resolves. Neither predictor counts junctions. Several figures are exactly 0.80, from one swap of neighbours among four states (lpflow_isobufsrc_4 at ff_100C_1v65), and pass.

Two tests hold the predictor's figures against a count and a second simulation. `tests/test_predict.py::test_kit_two_stack_against_hand_count` takes the two-stack of lpflow_inputiso1p_1 in state `A&SLEEP` (pfet_01v8_hvt, 0.42 um) at tt_025C_1v80 and holds its predicted current to 0.42 / 0.15 * I0 / F within 1%. It came out equal, 2.067 fA with I0 = 0.843 fA a square and F = 1.142. `tests/test_devices.py::test_stack_factor_against_own_run` runs a deck of its own with a single off nfet_01v8 and a stack of two at 0.42 um at tt_100C_1v80, reads voltage-source currents rather than the BSIM4 currents, and holds F within 10% of the product's. It gave 8.81 against 9.08 (-3.0%). The bound allows for the upper device's drain junction, about 14 fA or 4% of the stack current, which the source also carries, and a factor of 2 lies far outside it.

Sign-off's faults check plants `tests/faults/stack_count.patch`, which counts every stack one off device short, in a copy of the project and runs `study rank --gate` at tt_025C_1v80. In the faults check of that CI run, lpflow_inputiso0n_1 of the patched copy fell from 0.949 to 0.775 for both predictors and the latch from 0.829 to 0.794 for the second, none of them listed.

### 6.1 Shipped leakage

`study shipped` holds the written state leakage against the kit's shipped Liberty of each corner (`arc_ledger/shipped.py`). The figure of a corner is the median over the 22 states of |ngspice - shipped| / shipped, where the ngspice value is the supply times the current drawn from every primary_power, backup_power and nwell pin. The kit spells some states its own way (`!SLEEP_B&A`, or a transparent latch state that names Q), so each shipped `when` is evaluated on the state's inputs and the switch-level value of its outputs, and exactly one group must hold for each state. A shipped state that is missing, matched twice or garbled stops the study with exit 2.

The bound is 50% on the written library. A corner over it stands in `signoff/pending` as `shipped:CORNER` with its median, its worst cells and in how many states the shipped value is higher, and `--gate` fails on such a corner without a row and on a row that covers a corner under the bound. It holds the release back, because a script that loads the combined library cannot bring it in, and the release waits on a decision by the owner of the specification. The shipped leakage was made with the kit's leakage model sections, so the study runs the same states a second time with them (`arc_ledger/study_models.py`, `arc_ledger/geometry.py`): `tt_leak` at the tt corners and `leak` at every ss and ff corner, each included directly with `.param mc_mm_switch=0 mc_pr_switch=0` ahead of it, and with diffusion geometry derived from the unmerged netlist. Each finger gets `ad = as = 0.265 W` and `pd = ps = 2 (W + 0.265)` from the CDL's diffusion extension, and `sa`, `sb` from its place in an Euler trail of the fingers of its polarity and bulk, with the CDL's 0.28 um between neighbouring gates. The written library keeps the combined models and the kit netlist as they are.

In the CI run of commit 7a8f93c the written library missed the bound at nine corners, from 50.1% (ff_n40C_1v65) to 99.9% (ss_100C_1v40 and ss_100C_1v60), with the shipped value higher in every state at the 100 C corners and lower in all but one or two at the -40 C corners of the ff section. The study run came within 0.3 to 19.4% at all sixteen. `build/study/` holds both runs' state errors, the medians and an error histogram of each corner. Section 3 of the report arc-ledger leakage studies (`doc/leakage_study.md`) gives every corner.

### 6.2 Temperature

`study temperature` (`arc_ledger/temperature.py`, `decks/sweep.sp`) sweeps the gate of every finger size of the six cells in 5 mV steps with the combined tt models at 25 C and 100 C, reading the BSIM4 drain current. The threshold is the gate voltage where the current reaches 100 nA W / L, the swing the least slope below it in mV a decade, DIBL the threshold at a drain bias of 0.05 V less that at 1.8 V, and the body effect the threshold shift with 0.5 V of source-to-body reverse bias. Beside them it gives each state's leakage rise from tt_025C_1v80 to tt_100C_1v80 and the nwell pin's share at both. An extraction whose current never reaches the threshold current, or that has fewer than 10 points below it, stops the study. In the CI run of commit 7a8f93c the swing of pfet_01v8_hvt rose from 77.5 to 77.6 mV/dec at 25 C to 97.4 to 97.8 mV/dec at 100 C over its four sizes, and that of nfet_01v8 at 0.42 um from 85.0 to 106.4 mV/dec at 1.8 V drain bias. The gate-induced drain current of pfet_01v8_hvt was the same at both temperatures, so the states that it dominates (90% or more on nwell at 25 C) rose only 2.9 to 13.5 times, against 30 to 76 times for the three states where it does not. Section 4 of the same report gives every figure.

## 7. Packages

The Python packages are numpy, scipy, networkx, liberty-parser, sympy, matplotlib, tqdm and pytest, all taken from PyPI under their own names.
