# arc-ledger

arc-ledger characterises sky130 low-power standard cells from their transistor netlists. It reads a cell's kit SPICE or CDL netlist and nothing else, finds its function, timing arcs, `when` conditions and supply domains by switch-level analysis, measures leakage per input state and per pg_pin and NLDM timing in ngspice, and writes Liberty that OpenSTA and Yosys read.

## 1. Set-up and use

The two commands below do all the set-up on a fresh machine of the project's kind, from the project's root.

| command | what it does |
|---|---|
| `make lib` | installs the Python packages of `requirements.txt` into the interpreter's environment and characterises the default cells at tt_025C_1v80 into `build/lib/tt_025C_1v80/` |
| `make test` | installs the same packages and runs the tests |

The default cells are the five combinational cells of sky130_fd_sc_hd: lpflow_inputiso1p_1, lpflow_inputiso0n_1, lpflow_isobufsrc_4, lpflow_clkinvkapwr_2 and lpflow_clkbufkapwr_8. Two more targets serve CI and review.

| command | what it does |
|---|---|
| `make sample` | writes Liberty at every corner of the CI sample and runs leakage at all sixteen kit corners |
| `make verify` | runs the project's own leakage checks (`verify leakage`, `verify power`) at every written corner |

The tool runs as `python3 -m arc_ledger` from the project's root and is never installed as a package, so a planted fault's copy runs its own code. The commands below narrow or widen a run.

| command | what it does |
|---|---|
| `python3 -m arc_ledger lib --corner CORNER --cell CELL --jobs N` | one corner (repeat `--corner` for more); a narrowed run replaces that corner's library |
| `python3 -m arc_ledger lib --sample` | every corner of the CI sample |
| `python3 -m arc_ledger lib --leakage-only ...` | leakage groups only, no timing; the first comment of the file says so |
| `python3 -m arc_ledger leakage` | leakage of every state at all sixteen corners, one ngspice run a process section |
| `python3 -m arc_ledger verify leakage\|power --corner CORNER --cell CELL` | one own check, narrowed |
| `python3 -m arc_ledger listed --summary FILE ...` | fails when a measured miss of a summary has no row in `signoff/pending` |

Each ngspice run has its own folder under `build/runs/`. The figures of a run are written to `build/report/`: the leakage CSV of each corner and of the sixteen-corner run, a JSON summary with run counts and every miss, and the reports of the own checks.

The tools below come with the machine and are not installed by the project. `.ci/run` fails with the tool's name when one is missing.

| tool | use |
|---|---|
| ngspice | every leakage and timing figure |
| `sta` (OpenSTA) | reads the written Liberty; `verify power` |
| `yosys` | reads the written Liberty |
| `signoff` | the project's sign-off |

The process kit is read from `$PDK_ROOT` (sky130A with sky130_fd_sc_hd, and sky130_fd_sc_hdll beside it).

## 2. Sign-off

`signoff run signoff/arc_ledger.toml` is the project's sign-off. It simulates the written Liberty again against the kit netlists at every written corner and compares its tables with the kit's own. It also plants the faults of `tests/faults/` in a copy of the project and requires each to be caught. Only a last line of SIGNOFF PASS is signed off. Every item not yet met, and every part of the plan not yet built, stands in `signoff/pending`, which CI prints. No release is cut while that list holds a row.

## 3. Method

The table below gives the steps of a characterisation.

| step | module | result |
|---|---|---|
| netlist | `arc_ledger/netlist.py` | channel graph with parallel fingers merged |
| stages | `arc_ledger/stages.py` | channel-connected stages, pg_pins and supply domains |
| switch level | `arc_ledger/switch.py` | ternary node values with strength for every input vector |
| logic | `arc_ledger/logic.py` | function, arcs, senses, `when` product terms, isolation pins |
| leakage | `arc_ledger/leakage.py`, `decks/leakage.sp` | current per state and pg_pin, every state and corner of a process section in one deck |
| timing | `arc_ledger/timing.py`, `decks/transient.sp` | confirmed arcs, NLDM tables, pin capacitance, `max_capacitance` |
| Liberty | `arc_ledger/liberty.py` | one library per corner, in a fixed order |

`lib/sky130_fd_sc_hd_lpflow__tt_025C_1v80.lib` is a committed sample made by `make lib`. Its first comment names the command, and sign-off's `[[rebuilt]]` entry holds it equal to a fresh build.

## 4. Corners

`arc_ledger/corners.py` holds the sixteen corners of the kit's sky130_fd_sc_hd Liberty set with their process section, temperature and supply. CI writes Liberty at a sample of four: tt_025C_1v80, tt_100C_1v80, ss_n40C_1v44 and ff_100C_1v95. Leakage runs at all sixteen. A corner whose timing misses sign-off's kit median (25% for plain netlists) is marked left out in the table with its measured median and the run that measured it. No Liberty is written for it, and it stands in `signoff/pending` as `arc_ledger:liberty:CORNER/present`. In the CI run of the five-cell change (`bash .ci/run` on a clean clone, 2 cores) sign-off's kit medians were 11.8% at tt_025C_1v80, 12.4% at tt_100C_1v80, 20.6% at ss_n40C_1v44 and 9.7% at ff_100C_1v95, so no corner of the sample is left out.

## 5. Own leakage checks

The project checks its leakage figures itself, because sign-off compares leakage only within a factor of 1.35.

| command | figure | bound |
|---|---|---|
| `verify leakage` | every leakage_power group against a fresh ngspice run of one cell instance in one state, with the inputs taken from the group's `when` and no switch-level values | 5% or 0.5 pA, whichever is larger |
| `verify power` | OpenSTA's `report_power` of one instance of each cell, each state set by `set_case_analysis` (`sta/leakage_power.tcl`), against the Liberty's primary_power groups of that state | 0.1% |

OpenSTA 3.1.0 counts only the leakage_power groups of primary_power pins and falls back to `cell_leakage_power` where a cell has none. It therefore leaves out the nwell (VPB) share of every cell, and every backup_power (KAPWR) group of lpflow_clkinvkapwr_2 and lpflow_clkbufkapwr_8, for which it reports the flat `cell_leakage_power` in every state. `verify power` holds those two cells to that fallback within 0.1%, and reports what OpenSTA leaves out with its size per cell and corner in `build/report/verify_power_CORNER.json`. Each such part is listed by name in `signoff/pending` under `power:dropped:`. The Liberty stays as the format defines it.

## 6. Packages

The Python packages are numpy, scipy, networkx, liberty-parser, sympy, matplotlib, tqdm and pytest, all taken from PyPI under their own names.
