# arc-ledger leakage studies

arc-ledger writes the leakage of every state of a cell per pg_pin, measured in ngspice with the combined sky130 models on the kit's SPICE netlist. Three studies look at those figures from outside. `study rank` ranks the states of each cell from the netlist alone and compares the ranking with ngspice. `study shipped` compares the written state leakage with the kit's shipped Liberty, and runs the same states a second time with the kit's leakage model sections to show where the gap comes from. `study temperature` extracts the subthreshold figures of every device size at 25 C and 100 C and sets them beside each state's rise in leakage. Every figure below comes from the CI run of commit 7a8f93c (`bash .ci/run` on a clean clone, 2 cores), which runs the three studies through `make study` over the sixteen-corner leakage of `make sample`.

## 1. Runs

The studies read and write the files below. Each takes `--build` and `--jobs`, and `rank` and `shipped` also take `--corner`, `--gate` and `--pending`.

| command | reads | ngspice runs | writes under `build/study/` |
|---|---|---|---|
| `python3 -m arc_ledger study rank --gate` | `build/report/leakage_corners.csv`, `signoff/pending` | one device deck a process section | `rank.csv`, `rank_states.csv`, `devices.csv` |
| `python3 -m arc_ledger study shipped --gate` | the same, and the kit's shipped Liberty of each corner | one leakage deck with `tt_leak` (tt corners) and one with `leak` (ss and ff corners) | `leakage_study.csv`, `shipped_states.csv`, `shipped_medians.csv`, `shipped_CORNER.png` |
| `python3 -m arc_ledger study temperature` | `build/report/leakage_corners.csv` | one sweep deck and one device deck at tt_025C_1v80 and tt_100C_1v80 | `temperature_devices.csv`, `temperature_states.csv`, `temperature_curves.png`, `temperature_states.png` |

The state's ngspice figure in every study is the gmin-free current drawn from every primary_power, backup_power and nwell pin. `study shipped` multiplies it by the corner's supply to compare with the shipped `leakage_power` value of the same state, which the kit gives as one figure a state. The kit spells some states its own way (`!SLEEP_B&A`, or a transparent latch state that also names Q), so each shipped `when` is evaluated on the state's inputs and outputs, and exactly one group must hold for each state.

## 2. Rank of the leakage states

The predictor adds up, for each state, the off current of every path of off devices from a driven 1 to a driven 0, `W_eff / L * I0 / F^(n - 1)`, with I0 and F taken from single devices and two-device stacks of the same finger size at the same corner. The second predictor adds the gate-induced drain current of every off device with the full supply between its gate and a channel end. The README, section 6, gives the method. Spearman's figure with average ranks is given below for each cell and corner as stack count / with gate-induced drain current, with the number of states in brackets. The bound is 0.8, and each figure under it stands in `signoff/pending` under `rank:` with its mechanism.

| corner | inputiso1p_1 (4) | inputiso0n_1 (4) | isobufsrc_4 (4) | clkinvkapwr_2 (2) | clkbufkapwr_8 (2) | inputisolatch_1 (6) | pooled (22) |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.11 / 1.00 | 0.95 / 0.95 | 0.40 / 1.00 | -1.00 / 1.00 | -1.00 / 1.00 | -0.71 / 0.83 | 0.40 / 0.99 |
| tt_100C_1v80 | 0.63 / 1.00 | 0.95 / 0.95 | 1.00 / 1.00 | 1.00 / 1.00 | 1.00 / 1.00 | 1.00 / 0.94 | 0.97 / 0.99 |
| ff_100C_1v65 | 0.95 / 1.00 | 0.95 / 0.95 | 0.80 / 0.80 | 1.00 / 1.00 | 1.00 / 1.00 | 1.00 / 1.00 | 0.99 / 0.99 |
| ff_100C_1v95 | 0.95 / 1.00 | 0.95 / 0.95 | 0.80 / 0.80 | 1.00 / 1.00 | 1.00 / 1.00 | 1.00 / 1.00 | 0.99 / 0.99 |
| ff_n40C_1v56 | -0.95 / 0.80 | 0.95 / 0.95 | -0.20 / 0.80 | -1.00 / 1.00 | -1.00 / 1.00 | 0.77 / 0.77 | 0.37 / 0.98 |
| ff_n40C_1v65 | -0.63 / 1.00 | 0.95 / 0.95 | -0.20 / 0.80 | -1.00 / 1.00 | -1.00 / 1.00 | 0.83 / 0.83 | 0.38 / 0.98 |
| ff_n40C_1v76 | -0.63 / 1.00 | 0.95 / 0.95 | -0.20 / 0.80 | -1.00 / 1.00 | -1.00 / 1.00 | 0.83 / 0.83 | 0.38 / 0.98 |
| ff_n40C_1v95 | -0.95 / 0.80 | 0.95 / 0.95 | -0.20 / 0.80 | -1.00 / 1.00 | -1.00 / 1.00 | 0.77 / 0.77 | 0.37 / 0.98 |
| ss_n40C_1v28 | 0.32 / 0.80 | 0.63 / 0.63 | -0.40 / -1.00 | -1.00 / 1.00 | -1.00 / 1.00 | 0.77 / 0.77 | 0.32 / 0.57 |
| ss_n40C_1v35 | 0.63 / 1.00 | 0.83 / 0.83 | -1.00 / -0.40 | -1.00 / 1.00 | -1.00 / 1.00 | 0.83 / 0.83 | 0.41 / 0.74 |
| ss_n40C_1v40 | 0.11 / 1.00 | 0.95 / 0.95 | -0.40 / 0.60 | -1.00 / 1.00 | -1.00 / 1.00 | 0.83 / 0.83 | 0.46 / 0.85 |
| ss_n40C_1v44 | 0.11 / 1.00 | 0.95 / 0.95 | -0.40 / 0.60 | -1.00 / 1.00 | -1.00 / 1.00 | 0.83 / 0.83 | 0.46 / 0.89 |
| ss_n40C_1v60 | -0.21 / 0.80 | 0.95 / 0.95 | -0.20 / 0.80 | -1.00 / 1.00 | -1.00 / 1.00 | 0.77 / 0.77 | 0.51 / 0.96 |
| ss_n40C_1v76 | 0.32 / 0.80 | 0.63 / 0.63 | -0.20 / 0.80 | -1.00 / 1.00 | -1.00 / 1.00 | 0.60 / 0.60 | 0.50 / 0.97 |
| ss_100C_1v40 | 0.63 / 1.00 | 0.95 / 0.95 | 1.00 / 1.00 | 1.00 / 1.00 | 1.00 / 1.00 | 1.00 / 1.00 | 1.00 / 1.00 |
| ss_100C_1v60 | 0.63 / 1.00 | 0.95 / 0.95 | 1.00 / 1.00 | 1.00 / 1.00 | 1.00 / 1.00 | 1.00 / 1.00 | 0.99 / 1.00 |

Three mechanisms account for every figure under 0.8, 66 of the stack count and 13 of the second predictor, counting the pooled figures.

| mechanism | where | figures under 0.8 |
|---|---|---|
| the nwell current of off pfet_01v8_hvt devices with a drain at 0, which is gate-induced drain current (1.50 pA/um at 1.0 um and 5.35 pA/um at 0.42 um at tt_025C_1v80, the same at 100 C), carries most of the state's current, and the stack count leaves it out | the stack count at tt_025C_1v80 and at the ten -40 C corners | 50 of the stack count, each at 0.80 or more with the second predictor |
| two states tie in the stack count (lpflow_inputiso1p_1 `!A&SLEEP` and `A&!SLEEP`, one 0.42 um pfet and one 0.65 um nfet off each) and the gate-induced drain current splits them | the stack count of lpflow_inputiso1p_1 at tt_100C_1v80, ss_100C_1v40 and ss_100C_1v60 | 3 of the stack count, each 0.63, and 1.00 with the second predictor |
| the drain junctions' default current, about 10 fA a reverse-biased junction, is as large as the gate-induced drain current at the lowest supplies, and neither predictor counts junctions; in the latch the six states fall into two groups equal within 1% in ngspice, ordered inside by differences that neither count resolves | lpflow_isobufsrc_4, lpflow_inputiso0n_1 and the latch at -40 C, and the pool at ss_n40C_1v28 and ss_n40C_1v35 | 13 of each predictor, down to -1.00 (lpflow_isobufsrc_4, ss_n40C_1v28, second predictor) |

The stack count ranks well where the channel current dominates, at 100 C (pooled 0.97 to 1.00). The second predictor's pooled figure is 0.96 or more at every corner but ss_n40C_1v28 (0.57), ss_n40C_1v35 (0.74), ss_n40C_1v40 (0.85) and ss_n40C_1v44 (0.89).

## 3. Shipped leakage

The written library keeps the combined tt, ss and ff model sections, because sign-off simulates them and the timing uses them. The shipped leakage was made with other models, so the written values miss it. The study run takes the same states with the kit's leakage model sections, `tt_leak` (`libs.tech/ngspice/corners/tt/leak.spice`) at the tt corners and the worst-case `leak` (`libs.tech/ngspice/corners/leak.spice`) at every ss and ff corner. They are no section of either kit model library, and the deck includes each file directly with `.param mc_mm_switch=0 mc_pr_switch=0` ahead of it, without which ngspice stops on an undefined parameter. In these files `special_nfet_01v8` is a wrapper on `nfet_01v8`, not the latch's dedicated model. The study run also gives each finger diffusion geometry derived from the netlist (`arc_ledger/geometry.py`), and the written library keeps the kit SPICE netlist as it is.

| parameter | value | source |
|---|---|---|
| `ad`, `as` | 0.265 W | the CDL's diffusion extension, `sa = sb = 0.265` um on every device |
| `pd`, `ps` | 2 (W + 0.265) | the same |
| `sa`, `sb` | 0.265 + k (L + 0.28) and 0.265 + (n - 1 - k)(L + 0.28) for the k-th of n fingers in a strip | the CDL's `sd = 0.28` um between neighbouring gates, taken for contacted and uncontacted gaps alike |

The strips are Euler trails over the unmerged fingers of one polarity and bulk, with the diffusion nets as nodes, split at the fewest nets. Merging would lose the finger order (the four SLEEP fingers of lpflow_isobufsrc_4). Under the models' `.option scale=1u` ngspice scales `sa`, `sb`, `ad`, `as`, `pd` and `ps` like `w` and `l`, so they are written in um. Written in metres they came out a million times too small in a probe deck.

The median over the 22 states of |ngspice - shipped| / shipped is given below for both runs. The 50% bound applies to the written library. A corner over it stands in `signoff/pending` under `shipped:` and holds the release back, because a script that loads the combined library cannot bring it in, so the release waits on a decision by the owner of the specification. The error histograms of both runs are `build/study/shipped_CORNER.png`.

| corner | written library | study run | shipped higher, written | worst cells of the written library |
|---|---|---|---|---|
| tt_025C_1v80 | 67.8% (over) | 19.4% | 12 of 22 | isobufsrc_4 2209%, inputiso1p_1 1136%, inputiso0n_1 467% |
| tt_100C_1v80 | 96.4% (over) | 16.7% | 22 of 22 | isobufsrc_4 99%, inputiso0n_1 99%, clkinvkapwr_2 99% |
| ff_100C_1v65 | 94.0% (over) | 14.3% | 22 of 22 | inputiso1p_1 97%, inputiso0n_1 97%, inputisolatch_1 97% |
| ff_100C_1v95 | 94.2% (over) | 14.8% | 22 of 22 | inputiso1p_1 98%, inputiso0n_1 97%, inputisolatch_1 97% |
| ff_n40C_1v56 | 48.6% | 2.0% | 2 of 22 | inputiso0n_1 4648%, inputiso1p_1 3689%, inputisolatch_1 81% |
| ff_n40C_1v65 | 50.1% (over) | 1.1% | 1 of 22 | inputiso0n_1 8453%, inputiso1p_1 6796%, inputisolatch_1 84% |
| ff_n40C_1v76 | 53.6% (over) | 0.6% | 1 of 22 | inputiso0n_1 16203%, inputiso1p_1 13322%, inputisolatch_1 90% |
| ff_n40C_1v95 | 59.5% (over) | 0.3% | 1 of 22 | inputiso0n_1 41485%, inputiso1p_1 35824%, inputisolatch_1 100% |
| ss_n40C_1v28 | 39.2% | 10.0% | 4 of 22 | inputiso0n_1 720%, inputiso1p_1 590%, isobufsrc_4 293% |
| ss_n40C_1v35 | 30.1% | 7.7% | 7 of 22 | inputiso0n_1 1232%, inputiso1p_1 977%, isobufsrc_4 170% |
| ss_n40C_1v40 | 30.5% | 6.0% | 10 of 22 | inputiso0n_1 1847%, inputiso1p_1 1449%, inputisolatch_1 140% |
| ss_n40C_1v44 | 30.0% | 4.5% | 14 of 22 | inputiso0n_1 2544%, inputiso1p_1 1990%, inputisolatch_1 143% |
| ss_n40C_1v60 | 19.7% | 1.7% | 15 of 22 | inputiso0n_1 8276%, inputiso1p_1 6572%, inputisolatch_1 163% |
| ss_n40C_1v76 | 18.4% | 0.6% | 15 of 22 | inputiso0n_1 22065%, inputiso1p_1 18115%, inputisolatch_1 181% |
| ss_100C_1v40 | 99.9% (over) | 13.7% | 22 of 22 | inputiso1p_1 100%, inputisolatch_1 100%, inputiso0n_1 100% |
| ss_100C_1v60 | 99.9% (over) | 14.2% | 22 of 22 | inputiso1p_1 100%, inputisolatch_1 100%, clkinvkapwr_2 100% |

The written library misses at nine corners. At every 100 C corner the shipped value is higher in every state, where the leakage sections give many times the channel current of the combined ones. At the -40 C corners of the ff section the written value is higher in all but one or two states, by up to 415 times on lpflow_inputiso0n_1 at ff_n40C_1v95 (18.6 pW against 0.045 pW, in state `A&SLEEP_B`). There the combined models' gate-induced drain current of pfet_01v8_hvt (9.54 pA on VPB) has no counterpart in the leakage sections (0.17 fA). The study run comes within 0.3 to 19.4% at all sixteen corners. The review's probe with the layout's geometry came within 0.1 to 5.6%, so the strip estimate leaves most of 10 to 20% at the hot corners, where lpflow_isobufsrc_4 (`A&SLEEP`, 63% under the shipped value at tt_025C_1v80) and the six latch states (22 to 31% under) miss most.

A run outside CI on the branch that built the study run (commit db5805d) compared the geometry of the study run with three others, with the same states, sections and median. The table below gives its medians at four corners.

| corner | strip sa, sb | uniform sa = sb = 0.265 | junctions only | none |
|---|---|---|---|---|
| tt_025C_1v80 | 19.4% | 136.4% | 53.7% | 60.1% |
| tt_100C_1v80 | 16.7% | 94.8% | 49.1% | 48.8% |
| ss_n40C_1v28 | 10.0% | 21.4% | 14.6% | 110.1% |
| ff_100C_1v95 | 14.8% | 68.9% | 42.3% | 42.3% |

## 4. Temperature

The review of leakage mechanisms by Roy, Mukhopadhyay and Mahmoodi-Meimand (section II.B) names the subthreshold swing, drain-induced barrier lowering, the body effect and temperature as the terms of subthreshold leakage. `study temperature` measures each for every finger size of the six cells with the combined tt models at 1.8 V. The drain current is the BSIM4 current of the device, swept over the gate in 5 mV steps from the off level. The threshold is the gate voltage where the current reaches 100 nA W / L, interpolated in log current. The swing is the least slope, in mV a decade, between neighbouring points below that current, which the models give at the foot of the sweep. DIBL is the threshold at a drain bias of 0.05 V less that at 1.8 V, and the body effect the threshold shift with 0.5 V of source-to-body reverse bias at 1.8 V. The gate-induced drain current per width comes from the device deck of section 2. The figures are given below, at a drain bias of 0.05 V and 1.8 V where two are given.

| model | W/L um | T | swing mV/dec | Vth V | DIBL mV (mV/V) | body effect mV | GIDL pA/um |
|---|---|---|---|---|---|---|---|
| nfet_01v8 | 0.42/0.15 | 25 C | 81.1 / 85.0 | 0.701 / 0.608 | 93.7 (53.5) | 85.7 | 0 |
| nfet_01v8 | 0.42/0.15 | 100 C | 101.6 / 106.4 | 0.644 / 0.542 | 102.1 (58.3) | 88.1 | 0 |
| nfet_01v8 | 0.65/0.15 | 25 C | 84.7 / 88.6 | 0.694 / 0.598 | 95.7 (54.7) | 72.7 | 0 |
| nfet_01v8 | 0.65/0.15 | 100 C | 106.1 / 111.0 | 0.642 / 0.537 | 105.6 (60.3) | 74.9 | 0 |
| special_nfet_01v8 | 0.36/0.15 | 25 C | 79.0 / 82.9 | 0.667 / 0.576 | 91.3 (52.2) | 87.2 | 0 |
| special_nfet_01v8 | 0.36/0.15 | 100 C | 98.9 / 103.8 | 0.607 / 0.508 | 99.0 (56.6) | 89.6 | 0 |
| pfet_01v8_hvt | 0.42/0.15 | 25 C | 77.5 / 77.6 | 0.870 / 0.783 | 87.2 (49.8) | 90.1 | 5.354 |
| pfet_01v8_hvt | 0.42/0.15 | 100 C | 97.5 / 97.6 | 0.740 / 0.635 | 104.8 (59.9) | 93.4 | 5.354 |
| pfet_01v8_hvt | 0.55/0.15 | 25 C | 77.6 / 77.6 | 0.861 / 0.761 | 99.6 (56.9) | 83.3 | 2.570 |
| pfet_01v8_hvt | 0.55/0.15 | 100 C | 97.6 / 97.8 | 0.720 / 0.601 | 118.8 (67.9) | 86.4 | 2.570 |
| pfet_01v8_hvt | 0.64/0.15 | 25 C | 77.5 / 77.6 | 0.868 / 0.759 | 109.2 (62.4) | 81.1 | 2.232 |
| pfet_01v8_hvt | 0.64/0.15 | 100 C | 97.6 / 97.7 | 0.724 / 0.596 | 128.3 (73.3) | 84.9 | 2.232 |
| pfet_01v8_hvt | 1.0/0.15 | 25 C | 77.5 / 77.5 | 0.897 / 0.769 | 127.6 (72.9) | 81.0 | 1.499 |
| pfet_01v8_hvt | 1.0/0.15 | 100 C | 97.4 / 97.5 | 0.747 / 0.601 | 146.2 (83.5) | 86.3 | 1.499 |

The swing grows with temperature as kT/q does (77.5 to 97.5 mV/dec for pfet_01v8_hvt, a ratio of 1.26 against 373/298 = 1.25), and the threshold falls by 52 to 66 mV (nfet_01v8) and 130 to 168 mV (pfet_01v8_hvt). The gate-induced drain current of pfet_01v8_hvt is the same at 25 C and 100 C to four digits at every size, and nfet_01v8 and special_nfet_01v8 have none in these models. The leakage of each state at tt from 25 C to 100 C is given below with the nwell pin's share of it.

| cell | state | 25 C pA | 100 C pA | rise | nwell share 25 C | nwell share 100 C |
|---|---|---|---|---|---|---|
| lpflow_inputiso1p_1 | !A&!SLEEP | 1.594 | 13.3 | 8.4 | 94.7% | 11.3% |
| lpflow_inputiso1p_1 | !A&SLEEP | 0.231 | 10.0 | 43.3 | 46.0% | 2.3% |
| lpflow_inputiso1p_1 | A&!SLEEP | 2.384 | 12.3 | 5.2 | 94.7% | 18.4% |
| lpflow_inputiso1p_1 | A&SLEEP | 2.384 | 11.1 | 4.7 | 94.8% | 20.4% |
| lpflow_inputiso0n_1 | !A&!SLEEP_B | 1.536 | 7.5 | 4.9 | 98.3% | 20.1% |
| lpflow_inputiso0n_1 | !A&SLEEP_B | 1.554 | 10.2 | 6.6 | 97.1% | 14.7% |
| lpflow_inputiso0n_1 | A&!SLEEP_B | 1.566 | 9.6 | 6.1 | 96.4% | 15.8% |
| lpflow_inputiso0n_1 | A&SLEEP_B | 4.645 | 16.1 | 3.5 | 97.2% | 28.0% |
| lpflow_clkinvkapwr_2 | !A | 0.080 | 6.1 | 76.4 | 0.1% | 0.0% |
| lpflow_clkinvkapwr_2 | A | 4.541 | 21.5 | 4.7 | 99.7% | 21.1% |
| lpflow_isobufsrc_4 | !A&!SLEEP | 6.177 | 37.1 | 6.0 | 97.7% | 16.3% |
| lpflow_isobufsrc_4 | !A&SLEEP | 6.173 | 17.8 | 2.9 | 98.0% | 34.3% |
| lpflow_isobufsrc_4 | A&!SLEEP | 2.499 | 74.9 | 30.0 | 60.4% | 2.0% |
| lpflow_isobufsrc_4 | A&SLEEP | 1.895 | 25.5 | 13.5 | 99.1% | 8.4% |
| lpflow_clkbufkapwr_8 | !A | 12.189 | 63.5 | 5.2 | 99.0% | 19.0% |
| lpflow_clkbufkapwr_8 | A | 3.349 | 38.9 | 11.6 | 90.1% | 7.8% |
| lpflow_inputisolatch_1 | !D&!SLEEP_B&!Q | 4.580 | 27.0 | 5.9 | 97.0% | 16.4% |
| lpflow_inputisolatch_1 | !D&!SLEEP_B&Q | 4.084 | 31.5 | 7.7 | 92.7% | 12.4% |
| lpflow_inputisolatch_1 | !D&SLEEP_B | 4.573 | 26.4 | 5.8 | 97.1% | 16.8% |
| lpflow_inputisolatch_1 | D&!SLEEP_B&!Q | 4.607 | 30.8 | 6.7 | 96.4% | 14.4% |
| lpflow_inputisolatch_1 | D&!SLEEP_B&Q | 4.084 | 30.6 | 7.5 | 92.8% | 12.8% |
| lpflow_inputisolatch_1 | D&SLEEP_B | 4.062 | 33.1 | 8.1 | 92.7% | 11.5% |

Because the gate-induced drain current does not rise with temperature, it damps the rise of the states that it dominates. The states whose nwell share is 90% or more at 25 C rise 2.9 to 13.5 times, while the three states where it is under 61% rise 30 to 76 times, close to the 75 to 101 times of the nfet channel current. In the 20 states with an off pfet_01v8_hvt at a drain of 0 the nwell current rises by 14% at most from 25 C to 100 C, and by 100 C the channel current dominates every state. Junction leakage (section II.A of the review) appears only as the models' default junction current of about 10 fA a junction, because the kit netlists carry no junction areas, and the input sources carry no current, so gate-oxide tunnelling (section II.C) is absent from these models.

## 5. What was not run

The layout is no input of the tool, so the study run's `sa` and `sb` are estimated from the netlist. A layout-based run, which the review's probe made, is not part of the project. The studies cover the six cells of sky130_fd_sc_hd. The nine hdll cells are not characterised (`plan:hdll`). The leakage sections have no sf or fs counterpart in use, and no corner of the kit uses those sections. The temperature study runs at tt at 1.8 V only, and the device figures of the ss and ff sections are given by `study rank` (`build/study/devices.csv`) without swing, DIBL or body effect. The plots are checked only to be written. The swing's region starts at the foot of the sweep, so its lower end is set by the sweep's start at the off level.
