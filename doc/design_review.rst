=====================================
arc-ledger design review: findings
=====================================

1. Scope
========

The tables below hold the findings DR-01 to DR-19 of the design review of the arc-ledger architecture, the findings DR-20 to DR-26 of the review of the five cells, the cases of the second review of the plan, the repairs at the review of the latch, its constraint findings DR-27 to DR-32 with the repairs DR-37 and DR-38, and the findings DR-33 to DR-36 made while the leakage rank predictor was built. Each row gives the failing case, its severity, the fix in the design, and the test or run that covers it in this repository. A row marked *open* is not covered yet, and its item stands in ``signoff/pending`` under the key given. No accuracy check stands there (leakage against fresh ngspice, whole timed paths, the kit median, delay and slew on and between grid points, constraint tables between grid points): each is built, runs in CI and fails it on a miss, and ``python3 -m arc_ledger listed`` fails on a row for one.

2. Findings
===========

The findings are listed below in the order of the review.

.. list-table::
   :header-rows: 1
   :widths: 6 30 6 28 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR-01
     - Switch-level values without strength lost the weak nodes (a_145_75# of lpflow_inputiso0n_1 at about 1.48 V, a_150_297# of lpflow_inputiso1p_1 at about 0.41 V) in the 10% rail test.
     - high
     - Node values carry strength. Strong nets must lie within 10% of their rail, weak nets on their side of VDD/2.
     - ``tests/test_switch.py`` (hand-made stacks in ``tests/cases/switch/stacks.spice``, both kit weak nodes); ``tests/test_leakage.py::test_every_state_held`` holds every state of four cells at tt_025C_1v80 and ss_n40C_1v44, and ``tests/test_corners.py::test_every_state_held_at_every_corner`` all 22 states of the six cells at all sixteen corners, the latch's four held states seeded by ``.nodeset`` from switch level.
   * - DR-02
     - The gmin test on all rails marked correct states of wide cells lost, and a lost state left a hole in the cell.
     - high
     - The gmin test reads channel rails only, with 1% plus 50 fA. Bulk pins report their gmin term in a column of the leakage report. A lost state leaves the whole cell out at that corner.
     - ``tests/test_leakage.py``: ``test_gmin_moved_limits``, ``test_lost_state_leaves_cell_out``, lpflow_clkbufkapwr_8 held in both states, and ``test_bulk_gmin``, which holds the gmin column of both bulks of lpflow_clkinvkapwr_2 and lpflow_clkbufkapwr_8 to the count of reverse-biased junctions times gmin times V (8 output pfets on VPB in state ``!A``) and to ngspice's own shift between the two gmin values. lpflow_clkbufkapwr_8 is written at the four sample corners.
   * - DR-03
     - The isolation rule took A as an enable in AND and OR forms and made both KAPWR cells isolation cells.
     - high
     - The enable is the SLEEP or SLEEP_B port of a cell of two or more inputs, held against the function. A name whose polarity disagrees is an error.
     - ``tests/test_logic.py`` (enable and data pins of the three cells, swapped polarity case that must fail). ``python3 -m arc_ledger verify function`` holds ``is_isolation_cell`` and both pin flags of every written cell to the kit's shipped cell at every written corner in CI, and ``tests/test_verify_function.py`` makes each flag differ on either side.
   * - DR-04
     - OpenSTA 3.1.0 counts only primary_power leakage groups, so KAPWR cells read as a flat figure or 0 W.
     - high
     - No group for a pg_pin that reaches no device. ``verify power`` holds OpenSTA to the primary_power groups and lists what it drops.
     - Groups: ``tests/test_leakage.py::test_inverter_vpwr_reaches_no_device``. ``python3 -m arc_ledger verify power`` runs at every written corner in CI and holds OpenSTA to the primary_power groups, or to ``cell_leakage_power`` for the KAPWR cells, within 0.1%. What OpenSTA drops is reported per cell and corner and listed as ``power:dropped:*``. ``tests/test_verify_power.py::test_opensta_counts_primary_power_only`` measures the behaviour on a hand-written cell with VPWR, VPB and KAPWR groups.
   * - DR-05
     - An installed tool would run unpatched code in a fault's copy.
     - high
     - The tool runs as ``python3 -m arc_ledger`` from the root and is never installed.
     - The Makefile installs only ``requirements.txt``. Sign-off's faults check plants ``tests/faults/kapwr_to_vpwr.patch``, ``tests/faults/when_side_inverted.patch``, ``tests/faults/setup_from_opening.patch`` and ``tests/faults/stack_count.patch`` in copies that run their own code.
   * - DR-06
     - The rank fault was not reliably caught because of ties and small cells.
     - high
     - Average ranks, a pooled figure over the 22 states, and a gate on figures that fall below 0.8 or become undefined.
     - ``python3 -m arc_ledger study rank --gate`` runs at all sixteen corners in CI (``make study``). Figures under 0.8 stand in ``signoff/pending`` under ``rank:``, and the gate also fails on a rank row that covers a passing figure, so a wildcard row cannot hide a corner that passes. Sign-off's faults check plants ``tests/faults/stack_count.patch`` and runs the gate at tt_025C_1v80, where the copy's lpflow_inputiso0n_1 falls from 0.949 to 0.775 for both predictors, unlisted. ``tests/test_rank.py`` holds the figure just under and just over 0.8 (one swap of neighbours among four states gives exactly 0.8, which passes), ties, a constant side, the gate and the rows. Built.
   * - DR-07
     - SPICE draws fingers as devices where CDL gives one device with ``m``, so SPICE and CDL graphs differed.
     - medium
     - Parallel fingers are merged into one edge of summed width, and graphs are compared by isomorphism with ports fixed.
     - ``tests/test_netlist.py``: all six cells of sky130_fd_sc_hd, SPICE against CDL. The nine hdll cells are open (``plan:hdll``).
   * - DR-08
     - A ``.nodeset`` on Q does not reach the latch's storage loop, so one state of each hold pair was measured wrongly.
     - medium
     - The verify deck writes the stored value through D and SLEEP_B in a transient and seeds the operating point from it.
     - ``verify leakage`` writes a held state's stored value in a transient (``decks/verify_leakage_write.sp``) and seeds its operating point with the final node voltages, at every written corner in CI. ``tests/test_verify_leakage_latch.py`` holds Q, a_629_21# and a_476_47# of each held state at the rail its ``when`` names, after the write and at both gmin values, at tt_025C_1v80 and ss_n40C_1v44, and shows that a ``.nodeset`` on Q alone loses at least one held state. ``tests/test_verify_leakage.py::test_product_latch_passes_with_every_held_state`` checks the product's latch at both corners. The value comparison does not guard every held state: all twelve latch groups lie under the 0.5 pA floor at ss_n40C_1v44 and tt_025C_1v80, the six VPB groups at tt_100C_1v80 and three VPB groups at ff_100C_1v95, and there only the lost-state rule binds. ``tests/test_verify_leakage_latch.py::test_zeroed_latch_groups`` shows that copies with the latch's groups at 0 pass at ss_n40C_1v44 (all twelve, 0.579 of the limit) and tt_025C_1v80 (six VPWR, 0.594) and fail at tt_100C_1v80 (six VPWR). ``verify leakage`` reports the count under the floor at each corner.
   * - DR-09
     - A window of three times slew plus delay never settled at heavy loads, and serial model loads broke the budget.
     - high
     - The window is the ramp plus twice the delay and transition of the nearest measured point, doubled at most three times when a measure finds no crossing. Points of one round share a deck.
     - ``tests/test_timing.py`` (nearest point, doublings, failure after three). CI prints its wall time. The core-seconds benchmark is open (``plan:benchmark``).
   * - DR-10
     - The next release would not fit 60 minutes with sixteen corners in CI.
     - high
     - CI characterises a sample of four corners. Setup and hold are bisected in lockstep.
     - CI characterises the four-corner sample with ``make sample`` and prints its wall time and core count. Setup and hold and the hdll cells are open (``plan:setup-hold``, ``plan:hdll``).
   * - DR-11
     - The leakage faults checked all sixteen corners, and the ``when`` fault rebuilt timing.
     - medium
     - Each catching command is narrowed to the cell and corner its build touched.
     - The KAPWR fault's build rewrites the tt_025C_1v80 library in the fault's copy of the project with lpflow_clkinvkapwr_2 alone (``lib --corner tt_025C_1v80 --cell sky130_fd_sc_hd__lpflow_clkinvkapwr_2``, timed, about 20 s on 2 cores), and its command is ``verify leakage`` narrowed to that cell and corner. The clean copy runs the same command on the full library of the CI build. The ``when`` fault rebuilds leakage only: its build writes the copy's leakage-only tt_025C_1v80 library with lpflow_isobufsrc_4 alone (``lib --leakage-only``, one ngspice run), and its command is ``verify leakage --leakage-only`` narrowed to that cell and corner. ``make sample`` writes the full leakage-only library at tt_025C_1v80, on which the clean copy runs the command.
   * - DR-12
     - Corners that miss the kit median kept their Liberty and were no longer checked.
     - medium
     - A missed corner is marked left out with its measured median and run, no Liberty is written, and checks run over written corners.
     - ``arc_ledger/corners.py`` marks a corner left out with its median and run. ``tests/test_corners.py::test_left_out_corner_writes_no_liberty`` shows that no Liberty is written for it, a stale one is removed, and the miss is keyed ``arc_ledger:liberty:CORNER/present``. No corner of the CI sample misses now. ``make release`` is open (``plan:release``).

   * - DR-13
     - The 50% bound on the shipped-leakage median cannot be met by the written library, whose combined model sections miss the kit's leakage sections (``tt_leak``, ``leak``) by 68 to 99.9%.
     - high
     - The bound stays on the written library. Each corner that misses it is listed with its median, worst cells and direction, and holds the release back. ``study shipped`` also runs the leakage sections with geometry from the netlist.
     - ``python3 -m arc_ledger study shipped --gate`` runs at all sixteen corners in CI (``make study``). The written library misses the bound at nine corners (67.8% at tt_025C_1v80 to 99.9% at ss_100C_1v60), each listed under ``shipped:CORNER`` with its median, worst cells and direction, and the study run with the leakage sections and derived geometry comes within 0.3 to 19.4% (arc-ledger leakage studies, section 3). ``tests/test_shipped.py`` holds the median just under and just over 50%, a missing and a garbled shipped state, the worst cells in both orders, three states of the kit against a count read with its own parsing, and the gate. Built.
   * - DR-14
     - Every stage cycle was taken as storage, so a cell of transmission-gate XOR stages was refused.
     - medium
     - A cycle is storage only where some input vector holds either seeded value.
     - ``tests/test_switch.py``: ``test_cross_coupled_pair_is_storage`` and ``test_xor_chain_cycles_are_not_storage`` on ``tests/cases/switch/storage.spice``, where each stage of a chain of two transmission-gate XOR stages gates itself and holds no seed. ``tests/test_logic.py::test_xor_chain_is_combinational`` gives its function and non_unate arcs. A cell whose storage is no latch of one enable and one data input is refused (``test_storage_that_is_no_simple_latch``, and ``tests/test_flow.py::test_unsupported_cell_stops_the_run`` on sky130_fd_sc_hd__dfxtp_1).
   * - DR-15
     - A device with zero junction areas still carries the model's default junction current, about 10 fA reverse-biased, beside gmin times V.
     - low
     - The bulk-pin rule and the study text name this current.
     - The leakage CSV holds the gmin term of each bulk pin (``bulk_gmin_A``) but not the default junction current. The report arc-ledger leakage studies (sections 2 and 4) names this current as the mechanism of the rank figures under 0.8 at -40 C. Built.
   * - DR-16
     - The leakage sections belong to neither kit model library, and ``corners/tt/leak.spice`` loaded alone stops ngspice on an undefined ``mc_mm_switch``.
     - medium
     - The two files are named, with ``.param mc_mm_switch=0 mc_pr_switch=0`` ahead of them.
     - ``kit.leakage_model_lines`` writes the parameter line ahead of each file. ``tests/test_study_models.py::test_section_loads_every_state`` runs every state of the six cells with ``tt_leak`` at tt_025C_1v80 and with ``leak`` at ss_100C_1v60, none lost and nothing on stderr, and ``test_missing_section_file`` fails on a missing file. Built.
   * - DR-17
     - In the latch's loop a_476_47# takes !D on transparent vectors, so taking it as the storage net gives ``data_in`` "!D" and ``IQ_N``, against the shipped cell.
     - medium
     - IQ is the loop net whose transparent value equals the data input.
     - ``tests/test_logic.py::test_iq_is_the_loop_net_that_follows_data`` takes a_629_21# as IQ and shows a_476_47# at !D on both transparent vectors; ``test_latch_group_from_switch_level`` gives enable SLEEP_B, ``data_in`` D and function IQ. ``verify function`` compares the latch group with the shipped cell at every written corner.
   * - DR-18
     - Merged fingers lose their order, so the diffusion-length estimate cannot place the four SLEEP fingers of lpflow_isobufsrc_4, and perimeters from a merged width are wrong (8.53 um against 10.12 um).
     - medium
     - The study reads the unmerged devices.
     - ``netlist.read_devices`` reads one entry a finger line in file order, and ``arc_ledger/geometry.py`` places each finger in an Euler trail of its polarity and bulk. ``tests/test_geometry.py``: ``test_isobufsrc_strips`` and ``test_isobufsrc_sa_sb_from_places`` hold both strips of lpflow_isobufsrc_4 and the ``sa`` and ``sb`` of all 18 fingers to positions counted from the netlist, the four SLEEP pfet fingers at 0, 3, 4 and 7 of 9. Built.
   * - DR-19
     - Holding the release for every missed corner could block it for good at ss 1.60 V.
     - medium
     - The rule stands, and the medians of the six cells decide. Sign-off's ``wider`` is not used, because it would ease the arcs gate.
     - Open (``plan:release``, and the rows of the two corners). The five cells measured 21.5% at ss_n40C_1v60 and 23.0% at ss_100C_1v60 against the 25% bound (section 4). The latch is written now, and with it the medians of the four sample corners rose by 0.4 to 0.7 points to 12.4%, 12.8%, 21.3% and 10.0% (CI run of commit 9514639). The six-cell medians at the two ss 1.60 V corners are not measured yet.

3. Findings at the review of the five cells
===========================================

The findings below came from the review of the five-cell work. DR-22 is open. Each other row names the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 6 28 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR-20
     - ``verify leakage`` took the pins that need a group from the product's stage analysis, so a product that marked KAPWR as reaching no device would write no KAPWR group and still pass.
     - high
     - The check takes pg_pin names and ``pg_type`` from the shipped Liberty (no value), requires the written cell to hold the same set, and scans the kit subckt itself. A power, backup or nwell port on a device terminal needs a group in every state, one on none has none. Ground and pwell ports are held by the balance.
     - ``tests/test_verify_leakage.py``: ``test_copy_with_kapwr_on_no_device_fails`` builds a copy patched with ``tests/cases/verify_leakage/kapwr_no_device.patch`` and requires the two KAPWR failures; ``test_port_on_bulk_terminal_only_needs_groups``; ``test_subckt_scan_of_kit_inverter``; the pg_pin set rows of ``test_garbled_library_stops_the_check`` (kind changed, renamed, missing, extra). Sign-off's faults check runs ``kapwr_to_vpwr``.
   * - DR-21
     - With a cell left out at one corner, ``verify paths`` stopped, a sound arc could stand on no timed path, and the one mapping design failed where a cell it needs was left out.
     - medium
     - Every written arc has a chain of three copies of its own cell beside the mixed chains. A chain through a left-out cell or arc is reported as not timed only where its miss stands in the corner's summary, and the check fails where a written arc stands on no timed path, where a cell or arc is absent without its miss, and where no chain is timed. The mapping designs are split by the cells that they need (``bus_low.v``, ``bus_high.v``, ``handshake.v``, and ``bus_hold.v`` for the latch), and a design that needs an absent cell is reported as not mapped only where the cell's miss stands in the summary. A corner at which no design maps fails. Every report of a run is cleared before any work.
     - ``tests/test_verify_paths.py``: ``test_left_out_cell_leaves_every_other_arc_timed`` (lpflow_inputiso0n_1 removed from a copy of the tt sample), ``test_left_out_arc_keeps_its_cell_timed`` (the SLEEP arc of lpflow_inputiso1p_1 removed), ``test_written_arc_on_no_timed_path_fails``. ``tests/test_verify_mapping.py``: ``test_left_out_cell_leaves_only_its_designs_unmapped``. The clearing of old reports is tested for paths, power and mapping.
   * - DR-22
     - Sixteen corners with the own checks and sign-off come to about 56 minutes on 2 cores.
     - high
     - One pool for every corner and cell, the bisection as a sweep, and a benchmark rebuilt from measured runs.
     - Open (``plan:benchmark``, ``plan:release``).
   * - DR-23
     - A check that shared the product's gmin extrapolation would pass a swapped pair of operating points.
     - medium
     - ``verify leakage`` holds each written gmin-free value against its own plain operating point at gmin 1e-16 S and reports its own extrapolation beside it. It does not import the product's formula.
     - ``tests/test_verify_leakage.py``: ``test_own_extrapolation_by_hand``, ``test_held_against_gmin_fine_point`` (just inside and past 5% in both orders), ``test_negative_extrapolation_loses_state``. ``tests/test_leakage.py::test_gmin_free_by_hand`` holds the product's formula to a hand calculation that a factor of 1 against 10/9 or a swapped pair misses by far.
   * - DR-24
     - A measure on a misnamed vector was read as a measure without a crossing, so a deck fault left an arc out with exit 0.
     - high
     - Only ``Error: measure NAME ...(TRIG|TARG|WHEN) : out of interval`` is tolerated, and the echo and print of that measure alone are passed over. Every other ngspice error line stops the run.
     - ``tests/test_spice_parse.py::test_run_measure_on_misnamed_node_fails`` runs ngspice on ``tests/cases/spice/measure.sp`` with a misnamed node; ``tests/test_timing.py::test_misnamed_node_in_delay_measure_stops_the_run`` does the same through the delay measures of lpflow_clkinvkapwr_2, and ``test_unreached_level_in_delay_measure_is_a_measured_miss`` keeps the real miss.
   * - DR-25
     - The accuracy guard of ``listed`` compared key segments literally, so wildcard rows such as ``arc_ledger:*`` passed.
     - high
     - A row is also an accuracy row when its pattern covers a key of a fixed list of accuracy item keys, filled in at all sixteen corners of the corner table, written or not, for every cell of the plan.
     - ``tests/test_pending.py``: ``*``, ``arc_ledger:*``, ``arc_ledger:goals:*``, ``arc_ledger:goals:kit*`` and ``arc_ledger:arcs*`` fail, six wildcard forms fail at every corner of the table, and ``test_wildcard_at_a_corner_not_written_fails`` refuses ``arc_ledger:goals:*ss_n40C_1v60*``, ``arc_ledger:*:*/ss_100C_1v60/*`` and ``verify:*:ss_100C_1v60``.
   * - DR-26
     - The written currents carried the simulator's gmin conductances.
     - medium
     - The written current is ``I(1e-15) - (10/9)(I(1e-15) - I(1e-16))``. The resolution and sign rules apply to it, and the leakage CSV keeps both measured values beside it.
     - ``tests/test_leakage.py``: ``test_gmin_free_by_hand``, ``test_written_group_is_gmin_free_by_hand``, ``test_zeroed_groups_lie_under_resolution``, ``test_sign_rule_on_gmin_free_current``. The figures of the CI run are in the README.

4. Cases of the second review
=============================

The case below came from a second reading of the plan. Its status follows the shortest runs that could show it.

.. list-table::
   :header-rows: 1
   :widths: 6 40 54

   * - case
     - failing case
     - status
   * - 1
     - Rows that might never clear (the ss 1.60 V corners against the 25% kit median, the shipped-leakage median against 50%) would keep the list from emptying, so no release could be cut.
     - Open and listed as ``plan:release-scope``. The five written cells were characterised at ss_n40C_1v60 and ss_100C_1v60 with ``python3 -m arc_ledger lib --corner ss_n40C_1v60 --corner ss_100C_1v60 --build build/probe``, and ``signoff run signoff/probe_ss_1v60.toml --only reference`` compared them with the kit's tables. The kit medians were 21.5% (2,916 entries) and 23.0% (2,824 entries), inside the 25% bound, so for these five cells the ss 1.60 V rows can clear. The six-cell medians need the latch, and the shipped-leakage median needs ``study shipped``. Neither is measured yet.

5. Repairs at the review of the latch
=====================================

The review of the latch also found checks that passed with nothing checked, a list guard that covered four corners, checks that read ``when`` with the product's code, interrupts that waited for every cell, and gaps in set-up and bad input. DR-27 to DR-32, the constraint findings of the same review, are given in section 6. The table below gives each repair and the tests that cover it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - item
     - failing case
     - repair
     - covered by
   * - 1
     - ``verify mapping`` on a library that held the latch alone mapped 0 of 4 designs and passed, and ``verify paths`` reported chains through an absent cell as not timed whether or not a miss stood for it.
     - A design or chain is reported as not mapped or not timed only for a cell or arc whose miss stands in the corner's summary. An absent cell or arc without its miss fails the check, and so does a corner at which no design maps or no chain is timed.
     - ``tests/test_verify_mapping.py``: ``test_inverter_or_buffer_left_out_without_miss_fails`` (no inverter, no buffer, latch alone), ``test_left_out_cell_without_its_miss_fails``, ``test_left_out_cell_with_miss_at_another_corner_fails``, ``test_corner_where_no_design_maps_fails``, ``test_corner_where_one_design_maps_passes``. ``tests/test_verify_paths.py``: ``test_left_out_cell_without_miss_fails``, ``test_left_out_arc_without_its_miss_fails``, ``test_arc_miss_by_pins_and_condition``, ``test_corner_with_no_chain_timed_fails``.
   * - 2
     - ``listed`` filled its accuracy item keys in at the written corners only, so ``verify:*:ss_100C_1v60`` could stand in the list.
     - The keys are filled in at all sixteen corners of the corner table.
     - ``tests/test_pending.py``: ``test_wildcard_at_a_corner_not_written_fails`` and ``test_wildcard_at_a_name_outside_the_table_may_stand``.
   * - 3
     - ``verify leakage``, ``verify power`` and ``verify paths`` read ``when`` with ``logic.assignment`` and ``logic.product_term``, and ``verify paths`` took a cell's arcs from ``flow.analyse``, so a fault there was read the same way on both sides.
     - The checks parse ``when`` and function strings with ``verify/expression.py`` and print state labels with it, take arcs from the written Liberty, ports from the kit subckt and pin kinds from the shipped Liberty, and import nothing of ``logic`` or ``flow``.
     - ``tests/test_verify_imports.py``; ``tests/test_verify_paths.py::test_arc_dropped_by_the_analysis_still_timed`` with the deliberate test bug ``tests/cases/verify_paths/isobufsrc_sleep_arc_dropped.patch``; ``test_state_labels_hold_in_copy_with_inverted_when_printer`` (``tests/test_verify_leakage.py``) and ``test_missing_state_named_right_in_copy_with_inverted_when_printer`` (``tests/test_verify_power.py``) on copies with the ``when_side_inverted`` fault; the ``when`` spelling tests of both files.
   * - 4
     - Copies with the latch's groups at 0 passed ``verify leakage`` on the 0.5 pA floor alone, at 0.579 of the limit (ss_n40C_1v44) and 0.594 (tt_025C_1v80). The bound stays.
     - Each corner reports how many comparisons lie under the floor and the largest relative error among them, beside its verdict and in its JSON report.
     - ``tests/test_verify_leakage_latch.py::test_zeroed_latch_groups`` (the two passing copies and a failing one at tt_100C_1v80); ``tests/test_verify_leakage.py``: ``test_under_floor``, ``test_floor_largest_in_either_order``, ``test_floor_count_in_cell``, ``test_zero_within_resolution_counted_apart``.
   * - 5
     - A SIGINT sent to ``lib`` ended it 73 s later, after every cell had finished.
     - Every tool run goes through one tracker. On SIGINT or SIGTERM no new run starts, running ones get SIGTERM and then SIGKILL, and the command exits with 130 or 143. The final files are moved together or not at all.
     - ``tests/test_interrupt.py``: a real SIGINT and SIGTERM to ``python3 -m arc_ledger lib`` in timing and in its leakage run, a SIGINT to ``leakage`` and to ``verify mapping``, each with the earlier outputs held by checksum and no tool process of the run left. ``tests/test_flow.py::test_interrupt_in_commit_waits_until_every_file_is_in_place``.
   * - 6
     - ``make verify`` after ``make lib`` stopped on a missing corner, bad options exited 1, ``listed`` on a binary file gave a traceback, a read-only folder failed after all runs, a ``PDK_ROOT`` without ``sky130A`` named the wrong folder, and ``verify function`` said "no latch" for a renamed latch.
     - ``make verify`` takes ``CORNER=``. Bad options exit 2 before any run. ``listed`` exits 2 on a file that cannot be read. Every output folder is written with a probe file before the first run. The kit error names ``$PDK_ROOT/sky130A``. ``verify function`` names the latch parts that differ.
     - ``tests/test_cli.py``: ``test_make_verify_takes_corner``, ``test_verify_after_one_corner_needs_that_corner_named``, ``test_bad_option_exits_2``, ``test_listed_on_a_binary_file_exits_2``, ``test_kit_root_without_sky130a_is_named``. ``tests/test_flow.py``: ``test_unwritable_output_folder_stops_lib_before_any_ngspice_run``, ``test_unwritable_report_folder_stops_leakage_before_any_ngspice_run``. ``tests/test_verify_function.py``: ``test_latch_renamed_to_another_kit_latch_names_what_differs``.

6. Setup, hold and pulse width of the latch
===========================================

The constraint findings of the review of the latch are built. DR-31 keeps a measured gap to the plan's estimate, which stands under ``plan:benchmark`` with the rest of the budget. The table below gives each finding, its fix and what covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 6 28 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR-27
     - With no setup or hold in the written latch, OpenSTA timed data that reached D 2.2 ns after SLEEP_B fell as met.
     - high
     - D carries ``setup_falling`` and ``hold_falling`` with ``rise_constraint`` and ``fall_constraint``, and SLEEP_B a ``min_pulse_width`` group, at every written corner (``arc_ledger/constraints.py``, ``decks/constraint.sp``).
     - Sign-off's arcs check simulates each figure at one grid point of every corner and finds the cell working at it and disturbed 30% short of it. ``verify paths`` times the latch's setup and hold paths (``verify/paths/inputisolatch_setup.v``) at every corner. Built.
   * - DR-28
     - Fixed brackets did not bracket at the ends of the slew axes.
     - high
     - Each point's bracket comes from its own ramps and the written D-to-Q delay d, -(r_D + r_S + 2d) to +(r_D + r_S + 2d) for setup and hold and 0 to r_S + 4d for the pulse width. Negative values are allowed. A bracket whose ends do not give one pass and one fail is a measured miss, and its table is left out and listed with the bracket figures.
     - ``tests/test_constraints.py``: ``test_bracket_from_the_point_ramps_at_both_ends_of_the_axes``, ``test_bracket_that_does_not_bracket_is_a_miss`` (both ends passing, both failing), ``test_reversed_bracket_is_a_miss``, ``test_a_missed_point_leaves_its_table_out_and_names_it``. The run at ss_n40C_1v44 brackets every point. At ff_100C_1v95 a 0 ps pulse at a 1.5 ns SLEEP_B slew already stores D, so that pulse width table is left out and listed. Built.
   * - DR-29
     - Bisection to 0.5 ps landed in the metastable band.
     - high
     - Every point needs Q and both loop nets within 10% of the swing of their rails at the settle time, 3 (r_S + d) after the close. The search is ``scipy.optimize.brentq`` on a continuous measure and stops at max(1 ps, 1% of the value) with the passing end written.
     - ``tests/test_constraints.py``: ``test_unsettled_point_fails`` (setup, hold and pulse width, just inside and just past 10%), ``test_search_finds_a_known_root_on_its_passing_side``, ``test_point_one_evaluation_short_of_the_count_is_a_miss``, ``test_setup_against_a_hand_bisection`` (a plain bisection over ngspice runs of the test's own deck, to 2 ps). Built.
   * - DR-30
     - The constraint fault's catching path needed other cells, so any patch was caught on a build of the latch alone.
     - high
     - ``verify/paths/inputisolatch_setup.v`` drives D and SLEEP_B from ports, and ``verify paths --path inputisolatch_setup`` needs only the latch. The fault ``setup_from_opening`` measures the setup from the time from which the latch is open instead of from the close.
     - Sign-off's faults check runs ``setup_from_opening`` on a build of the latch alone and the same command on the clean copy. ``tests/test_constraints.py::test_setup_fault_takes_the_open_time``. Built.
   * - DR-31
     - One deck of sixty instances a step would cost about 11,000 core-seconds at sixteen corners.
     - high
     - The searches run in lockstep, six instances a deck, through the flow's one worker pool, with both bracket ends in the first step.
     - ``tests/test_constraints.py``: ``test_lockstep_gathers_each_step_into_decks_in_key_order``, ``test_lockstep_stops_every_search_on_a_deck_error``. The measures are nearly two-valued, because a stored value resolves to one rail, so Brent's method takes about as many evaluations as bisection, 12.0 to 12.9 on the mean point against the plan's 10. In the CI run of commit 6227124 the 42 points of a corner took 504 to 543 transients in 90 to 93 decks, 20 evaluations at most (ss_n40C_1v44), and 182 to 213 core-seconds a corner on 2 cores, against the plan's 105. The budget stays open under ``plan:benchmark``.
   * - DR-32
     - A single pulse width could not hold the range of SLEEP_B slews, and the plan's axis order was the reverse of the kit's.
     - medium
     - The pulse width is a ``min_pulse_width`` group over ``related_pin_transition``. The constraint templates put ``related_pin_transition`` (SLEEP_B) first and ``constrained_pin_transition`` (D) second, as the kit does. Each axis is the delay index without its second slew. A table that misses max(5%, 2 ps) between its grid points is left out at that corner and listed with its error from ``study constraints`` (README, section 3.1).
     - ``tests/test_liberty_constraints.py``: ``test_opensta_figures_match_hand_interpolation`` reads a hand-made table whose entries all differ back through OpenSTA at slew pairs off the grid in both axes and in the last interval, and ``test_opensta_figures_of_a_swapped_table_miss`` finds the swapped axes and edges. ``verify constraints`` holds every written table to max(5%, 2 ps) between its grid points at every written corner in CI, and ``tests/test_verify_constraint_tables.py::test_three_slew_setup_table_misses_between_its_points`` fails the three-slew tables of commit 7a61294. ``verify paths`` times the setup and hold paths at two unequal slew pairs off the grid at every corner. Built.

   * - DR-37
     - Three-slew constraint axes missed by up to 17 ps between grid points, and no check held constraints to max(5%, 2 ps).
     - high
     - Denser axes, the ``verify constraints`` gate, misses left out and listed.
     - ``tests/test_verify_constraint_tables.py``, ``tests/test_offgrid.py``. Built.
   * - DR-38
     - Searches opened each latch just before the close; at rest, setup of D falling at SLEEP_B 1.5 ns needed up to 5 ps more.
     - high
     - Setup and hold start at rest; gmin 1e-16 S.
     - ``tests/test_verify_constraint_tables.py``, ``tests/test_constraints.py``. Built.

7. The leakage rank predictor
=============================

The predictor and the rank study of section 11 of the plan are built (README, section 6). Building them brought the findings below, each of which changed the method as shown.

.. list-table::
   :header-rows: 1
   :widths: 6 30 6 28 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR-33
     - The current of a voltage source rounds off near 1e-18 A, so the off current of pfet_01v8_hvt at ss_n40C_1v28 read as exactly 0 A, even at a multiplier of 1000, and its stack current as negative.
     - high
     - The device deck reads the BSIM4 currents themselves, ``@m.X.MODEL[id]`` and ``[igidl]``. A channel current that is not positive stops the study, and a gate-induced drain current of exactly 0 (nfet_01v8 and special_nfet_01v8 have none in these models) is a measured figure.
     - ``tests/test_devices.py``. The off current of pfet_01v8_hvt at 1.0 um is 6.0e-21 A at ss_n40C_1v28.
   * - DR-34
     - At 25 C and below the inner node of a two-device stack sits near its bulk's level, because its junction current (about 10 fA) exceeds the channel current, so the device at the off level's end carries far less than the supplies deliver. A run of the device deck that read both devices gave, for nfet_01v8 at 0.42 um at tt_025C_1v80, 1.3 fA at the off level's end, 12.1 fA at the other end and 30.2 fA for the single device.
     - high
     - The stack current is taken at the device at the end away from the off level, whose current the raised pins deliver, so F is 2.5 there and 9.1 at tt_100C_1v80.
     - ``tests/test_devices.py`` holds F of nfet_01v8 at 0.42 um against a deck of the test's own at tt_100C_1v80 that reads voltage-source currents.
   * - DR-35
     - One figure a model missed sky130's size bins. The gate-induced drain current of pfet_01v8_hvt is 5.35 pA/um at 0.42 um and 1.50 pA/um at 1.0 um at tt_025C_1v80.
     - medium
     - Every finger size (model, finger width, length) of the cells is measured, and a path takes the figures of its narrowest device's size.
     - ``tests/test_devices.py`` and ``tests/test_predict.py``, with the second figure: the predicted current of the two-stack of lpflow_inputiso1p_1 in state ``A&SLEEP`` against a count from I0 and F within 1%.
   * - DR-36
     - Read as strong in the switch-level sense, "from a strong 1" would drop the leak of a net that an nfet passes from the supply (the inner net of the NAND stack of lpflow_inputiso0n_1 in state ``A&!SLEEP_B``, whose off SLEEP_B device leaks to ground).
     - medium
     - Nets joined by on devices form one part, and a part that holds a rail is driven. A path runs between a part at 1 and a part at 0 through undriven parts only, so it may also cross a floating pair of nets joined by an on device.
     - ``tests/test_predict.py`` (NAND stacks, parallel and floating paths, a part that joins both rails).

