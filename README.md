# arc-ledger

arc-ledger characterises sky130 low-power standard cells from their transistor netlists. It reads a cell's kit SPICE or CDL netlist and nothing else, finds its function, timing arcs, `when` conditions and supply domains by switch-level analysis, measures leakage per input state and per pg_pin and NLDM timing in ngspice, and writes Liberty that OpenSTA and Yosys read.

## 1. Set-up and use

The two commands below do all the set-up on a fresh machine of the project's kind, from the project's root.

| command | what it does |
|---|---|
| `make lib` | installs the Python packages of `requirements.txt` into the interpreter's environment and characterises the default cells at tt_025C_1v80 into `build/lib/tt_025C_1v80/` |
| `make test` | installs the same packages and runs the tests |

The tool runs as `python3 -m arc_ledger` from the project's root and is never installed as a package, so a planted fault's copy runs its own code. `python3 -m arc_ledger lib --corner CORNER --cell CELL --jobs N` narrows a run. Each ngspice run has its own folder under `build/runs/`, and the figures of a run are written to `build/report/` (leakage CSV and a JSON summary with run counts and every miss).

The tools below come with the machine and are not installed by the project. `.ci/run` fails with the tool's name when one is missing.

| tool | use |
|---|---|
| ngspice | every leakage and timing figure |
| `sta` (OpenSTA) | reads the written Liberty |
| `yosys` | reads the written Liberty |
| `signoff` | the project's sign-off |

The process kit is read from `$PDK_ROOT` (sky130A with sky130_fd_sc_hd, and sky130_fd_sc_hdll beside it).

## 2. Sign-off

`signoff run signoff/arc_ledger.toml` is the project's sign-off. It simulates the written Liberty again against the kit netlists and compares its tables with the kit's own. Only a last line of SIGNOFF PASS is signed off. Every item not yet met, and every part of the plan not yet built, stands in `signoff/pending`, which CI prints. No release is cut while that list holds a row.

## 3. Method

| step | module | result |
|---|---|---|
| netlist | `arc_ledger/netlist.py` | channel graph with parallel fingers merged |
| stages | `arc_ledger/stages.py` | channel-connected stages, pg_pins and supply domains |
| switch level | `arc_ledger/switch.py` | ternary node values with strength for every input vector |
| logic | `arc_ledger/logic.py` | function, arcs, senses, `when` product terms, isolation pins |
| leakage | `arc_ledger/leakage.py`, `decks/leakage.sp` | current per state and pg_pin, every state in one deck |
| timing | `arc_ledger/timing.py`, `decks/delay.sp`, `decks/capacitance.sp` | confirmed arcs, NLDM tables, pin capacitance, `max_capacitance` |
| Liberty | `arc_ledger/liberty.py` | one library per corner, in a fixed order |

`lib/sky130_fd_sc_hd_lpflow__tt_025C_1v80.lib` is a committed sample made by `make lib`. Its first comment names the command, and sign-off's `[[rebuilt]]` entry holds it equal to a fresh build.

## 4. Packages

The Python packages are numpy, scipy, networkx, liberty-parser, sympy, matplotlib, tqdm and pytest, all taken from PyPI under their own names.
