Design review findings
======================

The plan was reviewed before the first build (DR-1 to DR-11), read again later (the second review, cases R2-1 to R2-4), and its changed form was reviewed once more (R3-1 to R3-5). The leakage flow as built was then reviewed on a clean clone (cases 1 to 16), and the whole flow a second time (cases S2-1 to S2-13). The plan of the timed paths, the mapping and the own energy, disable and capacitance checks was reviewed in turn (R4-1 to R4-3 and R4-7, with two cases found while building them). The fourth review (R5-1 to R5-7), the review of the deck change (R6-1 and R6-2) and the cases of the fourth review's probe (P4-1 to P4-12) are in the last two sections. Each design-review row gives the failing case in short, its severity, the fix that is in the code, and the test or run that covers it. A row marked pending belongs to a part that is not built yet and stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - finding
     - failing case
     - severity
     - fix
     - test or run
   * - DR-1
     - ``reset`` after ``alterparam`` puts temperature, sources and options set by ``option`` back to the netlist's values, so a point reads 27 C and 1.8 V.
     - serious
     - gmin and abstol are ``.option`` cards. Since R5-7 the decks use no ``reset``: k is carried by copies of the cell, and per VDD and temperature the session sets ``option temp`` and ``alter``\ s every source. Each op echoes temperature and node voltages, and the parser refuses a mismatch.
     - ``tests/test_leakage.py``: a second point that changes k and temperature together equals a session of that point alone; a log with a wrong echoed temperature, a missing current and an empty log are refused.
   * - DR-2
     - One or two temperature bands miss 5% or 1 pA on the svt twin (up to 32% at ss, 1.95 V, -40 C).
     - serious
     - Four temperature bands and k from 1.0 to 1.0667, a log-quadratic per rail.
     - The unseen-point check (``make check``) on both NAND3 cells at tt and ss in CI, and at ff in a development run. Results in ``reports/unseen.md``.
   * - DR-3
     - A rail of round-off values (wrong sign, 2^-58 A) makes the log NaN, and ``error > bound`` is false for NaN.
     - serious
     - Rail currents are floored at 1 fA before the log and counted. A non-finite coefficient or prediction raises, and every comparison is written so that NaN fails.
     - ``tests/test_surface.py``: a fit fed one negative and one zero value; NaN input; a non-finite prediction; ``tests/test_checks.py``: each bound check fed NaN.
   * - DR-4
     - The length factor overwrote every device's length, so the doubled-length fault on X0 never reached leakage.
     - serious
     - k multiplies each device's own drawn length. Since R5-7 each k level is a copy of the cell whose lengths are written as numbers (``cells.length_copy``).
     - ``tests/test_leakage.py``: a device drawn at 0.30 um is simulated at 0.315 um with k = 1.05 (read back from ngspice). Fault ``svt_x0_double_length`` is caught by rebuilt on the A&B&C leakage of ufl_nand3_svt_1 (1.52481 against 1.01668 nW at tt).
   * - DR-5
     - The VT-and-swing prediction of the flavours' leakage ratio cannot meet a factor of 2 on correct models.
     - serious
     - The gated cross-check compares the cells' ratio with single-device source currents at the same bias.
     - ``make check``, check ``vt cross-check ufl_nand3_svt_1 against sky130_fd_sc_hd__nand3_1``: cells 61,009 against devices 61,012 at tt, 25 C and 1.8 V (-0.004%, first ``make vt`` run). ``tests/test_vt.py`` (``test_cross_check_five_percent_both_ways``, ``test_vt_order_follows_the_leakage_ratio``), and fault ``svt_x0_double_length_vt`` in ``signoff/ufleak.toml``.
   * - DR-6
     - ngspice's default gmin and abstol hide or inflate femtoampere leakage, in signoff's decks too.
     - serious
     - gmin 1e-18 and abstol 1e-16 in every deck and in ``[spice] options`` of both signoff configurations.
     - ``tests/test_leakage.py`` prints one state at both gmin values (!A&!B&!C at tt, 25 C: 30.99 fA against 32.95 fA, +6.3%). signoff's arcs check converged with these options at both CI corners.
   * - DR-7
     - CI did not fit 60 minutes on 2 cores.
     - serious
     - CI signs off every cell at tt and a named hot sample at ss, and never refines grids. Run folders keep no rawfile.
     - ``.ci/run`` prints each step's time.
   * - DR-8
     - Faults rebuilt the whole library, and the NAND3 swap among output-high states was invisible at tt.
     - serious
     - Decks name no project file, the cache key leaves out the project's root, and each fault's build remakes only its step. The swap fault takes !A&!B&!C and A&B&!C at ss_100C_1v60.
     - The signoff faults check (``swap_nand3_whens`` in ``signoff/ufleak_hot.toml``). The plan's figures for the swap (16 pA against 380 pA) were not reproduced: the state re-simulation of ``make check CORNERS="tt_025C_1v80 ss_100C_1v60"`` gives 0.223 pA against 2.11 pA for both NAND3 cells at ss_100C_1v60, still apart by more than the 1 pA floor.
   * - DR-9
     - Grid refinement had no margin and looked at one axis only.
     - serious
     - ``make grids`` checks the committed grids at grid-cell centres and refines to half signoff's bound (2.5% or 1 ps) there, off the grid in both axes, for at most three passes a run (six since the release corners), and records every check and what still misses in ``cells/grids/``.
     - ``tests/test_interpolate.py``: lookup off the grid in both axes and in the last interval on tables whose corners all differ, the miss rule just inside and just past 2.5% and 1 ps, the axis choice in both orders. ``reports/grids.md`` gives each check of the committed grids.
   * - DR-10
     - The MUX2 as described inverted its output.
     - minor
     - One output inverter after the transmission gates.
     - pending (ufl_mux2_tg_1 is not built yet).
   * - DR-11
     - A ground rail on a node named gnd is node 0, and its current reads zero.
     - minor
     - The cell's ground rail is a source on its own node, and a cell port named gnd or 0 is refused.
     - ``tests/test_leakage.py``: the cell's VGND tied to a node named gnd reads zero and fails the supply balance. ngspice 45 refuses the plan's exact case (a source from gnd to 0) as a shorted source, so that form fails the run instead.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - case
     - failing case
     - severity
     - fix
     - test or run
   * - R2-1
     - A high-impedance state with Z floating hides the leakage that a driven bus pushes through the off output stage.
     - serious
     - Rule for ufl_ebuf_1: each high-impedance state is simulated with Z held at 0 and at VDD by its own source, whose current enters the power and the balance, and the greater value is written (``high_z_output = "held"`` in ``cells/cells.toml``).
     - pending (ufl_ebuf_1 is not built yet).
   * - R2-2
     - ``make release`` ran only signoff, whose leakage comparison is rough, so a wrong surface at a release corner outside CI could ship.
     - serious
     - ``make release`` first runs ``make check`` at all six release corners and stops on any miss.
     - ``Makefile``. The release configuration itself is pending.
   * - R2-3
     - A corner or sweep point outside the fitted supply range (ss_100C_1v40) was accepted and extrapolated.
     - serious
     - Corners and sweep points outside 1.60 to 1.95 V, -40 to 125 C or k 1.0 to 1.0667 are refused with the limit named.
     - ``tests/test_corners.py`` (1.59, 1.96 and 1.40 V), ``tests/test_flow.py`` (sweep), ``tests/test_leakage.py`` (deck points).
   * - R2-4
     - No output gave leakage over channel length.
     - moderate
     - ``ufleak sweep`` takes a length-factor grid (``--k``), limited to 1.0 to 1.0667.
     - ``tests/test_flow.py``: ufl_nand3_svt_1 at 1.8 V, 25 C and k = 1.05 from the surface against ngspice, every state within 5% or 1 pA.

Review of the changed plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - case
     - failing case
     - severity
     - fix
     - test or run
   * - R3-1
     - ufl_ebuf_1 state !TE&!A at ff_n40C_1v95 with Z held at 0: VPWR+VPB 5.098 pA against VGND+VNB 0.023 pA, so a balance without the hold source fails, and a floating output understates what a bus driver leaks. At tt and 63 C the greater held variant changes between 1.60 and 1.775 V, so a fit of the greater would have a kink.
     - serious
     - Each high-impedance state is simulated with Z held through its own source at 0 and at VDD (``cells.variants``, ``ufleak/decks/leakage_hold.sp``), and each held variant has its own surfaces. A state's power is the sum of terminal voltage times current, so a variant held at VDD adds the hold source's current. The balance counts that current, the written value is the greater of the two predictions at the written corner (``fit.written_value``), the unseen-point check covers both variants, and the state re-simulation compares each written high-impedance value with the greater simulated variant and lists the free value beside the two held ones (build/reports/held.md).
     - ``tests/test_held.py`` (``test_held_output_counts_in_the_balance`` on the case's figures, ``test_written_value_is_the_greater_and_nan_fails``, ``test_resimulation_compares_the_greater_held_variant``, ``test_parsed_currents_match_a_hand_written_deck``), the ``held_smaller`` fault of ``signoff/ufleak_hot.toml``, which writes the smaller held value and must fail ``resim ufl_ebuf_1 ss_100C_1v60``, and ``make check`` at both CI corners.
   * - R3-2
     - pfet_01v8_lvt (W 1 um, L 0.35 um, tt, 25 C): peak-gm VT 0.484 V against BSIM4's 0.287 V, so a 0.1 V bound between them fails on correct models.
     - serious
     - BSIM4's threshold is listed beside the VT as a reference only. The second simulation of the peak-gm VT is the tangent intercept from an op at the peak gate voltage, within 5 mV. The model's own ``@m[gm]`` turned out to be intrinsic, 3 to 9% above the terminal gm because the kit's sheet-resistance source and drain resistors lie outside it, and its tangent misses the sweep's by 6 to 64 mV. So the op's gm is the terminal one, from a 1 Hz AC run (``ufleak/decks/vt_ac.sp``).
     - ``make check``, checks ``vt tt``, ``vt ss`` and ``vt ff`` (every device, temperature and VDS). ``tests/test_vt.py`` (``test_peak_tangent_five_millivolts_both_ways``, ``test_peak_gm_meets_the_tangent_worked_out_from_the_formula``). The first ``make vt`` run gave 0.4841 V against BSIM4's 0.2871 V for this device.
   * - R3-3
     - The plan read the kit's nand3_1 entry 0.0003124 (unit 1nW) as 312 pW instead of 0.31 pW.
     - serious
     - The kit's value is read in its own header's ``leakage_power_unit`` (``kitlib.cell_leakage``), and every state of each kit-topology cell must lie within a factor of 10 of it (``ufleak/kitleakage.py``, build/reports/kit_leakage.md).
     - ``tests/test_kitleakage.py`` (``test_kit_nand3_all_high_reads_as_picowatts``: A&B&C is 7.21 pW; ``test_factor_ten_either_way``; garbled units and values name their line), and ``make check`` at tt_025C_1v80, checks ``kit leakage CELL``.
   * - R3-4
     - The cells' ratio was 61,009 against the devices' 61,021, so a factor-2 gate passed the doubled-length fault (1.5 times). Beta, theta and the swing had no second simulation, and the constant-current check reused its own target.
     - moderate
     - The gate is 5%. Beta and theta are checked by an op at VGS = 1.8 V (20%, then 10% after the fourth review, case P4-9), the swing by two ops one swing apart (ten times within 20%), and the constant-current VT by an op whose target comes from the W and L that ngspice reports for the device (2%).
     - Fault ``svt_x0_double_length_vt`` in ``signoff/ufleak.toml`` must print ``FAIL  vt cross-check ufl_nand3_svt_1``. ``tests/test_vt.py`` (``test_constant_current_two_percent_both_ways``, ``test_swing_decade_twenty_percent_both_ways``, ``test_linear_current_ten_percent_both_ways``), and checks ``vt tt``, ``vt ss``, ``vt ff`` of ``make check``.
   * - R3-5
     - After a full ``make lib``, the ss library holds every built cell while ``signoff/ufleak_hot.toml`` lists fewer, so signoff's liberty check fails. ``make lib CELLS=ufl_nand3_svt_1`` rewrote the merged corner library with that one cell (first review of the leakage flow, case 4).
     - moderate
     - ``conditions/libraries.toml`` names one merged library per signoff configuration, built from the per-cell files for exactly its cell list (``build/lib/ufleak_hot__ss_100C_1v60.lib``). A narrowed ``make lib`` merges every set from the per-cell files on disk, refuses a stale one, and leaves out a set with a member outside the selection that has no file yet, naming the members and the command that builds them, so it never shrinks a set.
     - ``tests/test_records.py`` (``test_narrowed_merge_keeps_every_member_of_each_set``, ``test_narrowed_merge_leaves_out_a_set_with_an_unbuilt_member_and_says_how_to_build_it``), ``tests/test_flow.py`` (library sets, refusals) and the hot configuration's liberty check in CI, which reads the three-cell ``ufleak_hot`` library while six cells are built. CI builds that set alone at ss_100C_1v60 (``make lib SETS=ufleak_hot``), which merges only the named set and so leaves ``ufleak__ss_100C_1v60`` untouched.

Review of the leakage flow
--------------------------

The leakage flow was run on a clean clone and with bad inputs, and each fault found is listed here with the test that fails without its fix.

.. list-table::
   :header-rows: 1
   :widths: 4 32 32 32

   * - case
     - failing case
     - fix
     - test
   * - 1
     - A library built from old inputs (a changed probability, or an old fit after ``make leakage`` failed on a changed netlist) was checked and signed off.
     - Every result and Liberty file records the SHA-256 of its sources and of each file it read. A step refuses a file whose record no longer matches, ``make lib`` first removes stale libraries, ``make check`` fails ``record CORNER``, and each signoff configuration bounds ``ufleak records`` to ``stale = 0``.
     - ``tests/test_records.py`` (``test_changed_netlist_refuses_the_old_fit``, ``test_changed_probability_refuses_and_removes_every_library_holding_the_cell``, ``test_records_figure_counts_stale_and_missing_libraries``)
   * - 2
     - An empty ``conditions/corners.txt`` gave "0 of 0 checks pass" and exit 0.
     - A corner file naming no corner is refused, and a check step that runs nothing fails.
     - ``tests/test_records.py`` (``test_empty_corner_list_fails``, ``test_a_check_that_runs_nothing_fails``)
   * - 3
     - A probability section naming no cell was ignored, and ``A = true`` was read as 1.0.
     - Every section is checked against the whole cell list, and a bool, a string or a table in place of a probability is refused with the file, cell and line.
     - ``tests/test_cells.py`` (``test_section_for_no_cell_is_refused``, ``test_bad_input_probability_names_its_line``, ``test_state_value_of_wrong_type_is_refused``)
   * - 4
     - ``make lib CELLS=ufl_nand3_svt_1`` rewrote the merged library with one cell.
     - R3-5 above.
     - R3-5 above.
   * - 5
     - A NaN in a validation result left the cell out as a miss of the fit.
     - A current or prediction that is not finite is refused with its file, state and point.
     - ``tests/test_records.py`` (``test_nan_in_a_validation_result_names_file_state_and_point``)
   * - 6
     - ngspice's own error was hidden behind "exited with 1 before the first analysis".
     - The message quotes the first error line of the log and the deck line it names. ngspice runs under ``stdbuf -oL``, so its errors and the echoed markers reach the log in order.
     - ``tests/test_spice.py`` (``test_unknown_subckt_names_its_deck_line``, ``test_undefined_parameter_names_its_deck_line_after_the_kit_library``)
   * - 7
     - A corrupt cache entry gave a bare EOFError or KeyError.
     - The entry is dropped with a line naming the job, and the deck is run again.
     - ``tests/test_spice.py`` (``test_corrupt_output_is_a_cache_miss``)
   * - 8
     - A failed run left its deck and log beside a later run's result.
     - The run folder is emptied before each run and before a cache hit is written out.
     - ``tests/test_spice.py`` (``test_run_folder_emptied_before_a_run``, ``test_failed_run_then_cache_hit_read_as_one_run``)
   * - 9
     - A pin both input and output, a garbled device line and an unknown model passed ``make cells``.
     - Each is refused with the netlist or cell-list file and line. Model names come from the kit's model library, section tt.
     - ``tests/test_cells.py`` (``test_bad_pin_lists_name_the_cell_list_line``, ``test_garbled_device_names_netlist_line``, ``test_unknown_model_after_continuations_names_its_first_line``)
   * - 10
     - The installed package looked for ``cells/cells.toml`` in site-packages.
     - The project folder is the current directory or ``--root``, which also becomes the current directory so pool workers share it.
     - ``tests/test_cli.py`` (``test_installed_package_uses_the_current_folder_or_root``, ``test_root_is_also_the_folder_of_pool_workers``)
   * - 11
     - The README's sweep command failed, because argparse took ``-40,25,125`` for an option.
     - The sweep grid options are joined to their values before parsing.
     - ``tests/test_cli.py`` (``test_readme_sweep_command_goes_through_the_parser``)
   * - 12
     - The sweep plot drew 32 series under one legend.
     - One panel per state, with the supply as colour and the length factor as dash style.
     - ``tests/test_cli.py`` (``test_sweep_plot_has_a_panel_per_state``)
   * - 13
     - Leakage, validation and capacitance decks were built line by line in Python.
     - SPICE deck templates in ``ufleak/decks/``, giving decks identical to the old ones byte for byte (84 decks compared once when the change was made).
     - ``tests/test_leakage.py`` (``test_leakage_templates_hold_title_and_end``, ``test_missing_placeholder_names_the_template_and_line``), ``tests/test_capacitance.py`` (``test_capacitance_templates_hold_title_and_end``)
   * - 14
     - The cells module had two import names.
     - ``cellmod`` everywhere.
     - ``tests/test_cli.py`` (``test_cells_module_has_one_import_name``)
   * - 15
     - The model-file walk behind the cache key matched an include's section word across the line end, so the second of two adjacent ``.include`` lines (``models_fet.spice`` among them) was never hashed.
     - The section word is matched within its own line.
     - ``tests/test_spice.py`` (``test_adjacent_includes_are_both_walked``)
   * - 16
     - Every timing transient drove its input one way and back, so the second edge started where the first had left the internal nodes. In sky130_fd_sc_hd__o22ai_1, B2 falling with A1 high and A2, B1 low, the node between the A1 and A2 pull-ups started at 0.81 V instead of its DC 0.39 V, and rise_transition at 10 ps and 0.5 fF read 58.52 ps against 63.81 ps from a single-edge deck (the runs reported in issue 15). signoff's between-point of that arc (16.53 ps, 2.264 fF) read 96.18 ps against ngspice's 101.17 ps, 0.986 of its bound, in CI's ``signoff run signoff/ufleak.toml`` on commit 75753fd.
     - Two transients a point, one per input edge, each from the DC operating point of its initial levels. The enable and disable transients keep their holds from the DC point on. Pin capacitance runs one transient per edge too. In CI on commit 82e09c8 the same between-point reads 101.11 ps against 101.17 ps (0.011 of its bound), and the written entry at 10 ps and 0.5 fF is 63.82 ps against 63.80 ps from the single-edge reference deck.
     - ``tests/test_timing.py`` (``test_o22ai_b2_written_entry_agrees_with_a_single_edge_reference_deck``, ``test_no_edge_of_a_timing_deck_follows_another``, ``test_deck_shape_check_finds_a_second_edge_and_a_missing_reset``), ``tests/test_capacitance.py`` (``test_each_run_starts_from_the_dc_point_and_moves_one_source_once``)

Second review of the flow
-------------------------

The package was read whole, and 22 bad inputs were tried, each on its own clone. Each case below has a test that fails without its fix.

.. list-table::
   :header-rows: 1
   :widths: 6 32 32 30

   * - case
     - failing case
     - fix
     - test
   * - S2-1
     - ``flow.py`` held every step's run function, result paths, JSON reading and writing, the sweep, refinement, library sets, the state re-simulation and the own checks. ``records.py`` imported ``library_sets`` from it, so flow, liberty and records imported each other.
     - One module per step (cells, leakage, validate, fit, timing, refine, vt, lib, check, sweep) over shared modules that import no step. Result paths and files are in ``records``, file writing in ``paths``, grid files in ``grids``, deck templates in ``deck``, the Box-Behnken design in ``surface``, library sets in ``corners``. ``cli`` only dispatches. ``make lib`` from the cache gives libraries byte-identical to ``lib/``.
     - ``tests/test_layout.py`` (``test_no_modules_import_each_other``, ``test_shared_modules_import_no_step``, ``test_cycle_finder_finds_a_circle_in_either_order``, and ``test_every_planted_fault_still_applies``, because after the move two fault patches of signoff's faults check no longer applied)
   * - S2-2
     - ``status = "biult"`` dropped the cell from every library with no message.
     - A status other than ``built`` or ``planned`` is refused with its file and line, and so is a missing one where the build selects by status.
     - ``tests/test_cells.py`` (``test_unknown_status_is_refused``, ``test_cell_with_no_status_loads_by_name``)
   * - S2-3
     - A library set with ``corners = ["tt_025C_1V80"]`` built nothing and exited 0.
     - A set's corners must be corners of ``conditions/corners.txt``, named once. Its cells are named once too. Each refusal names the file and line.
     - ``tests/test_flow.py`` (``test_set_corners_and_garbled_sets_are_refused_with_their_line``)
   * - S2-4
     - ``side_states = "Split"`` gave o22ai_1 4 timing groups instead of 12 with no message.
     - Every key of a cell's section must be one the flow reads, and each key with a fixed set of values or a type is checked (``side_states``, ``high_z_output``, ``status``, ``kit_reference``, the notes, ``disable_resistor``).
     - ``tests/test_cells.py`` (``test_cell_list_keys_and_values_are_refused_with_their_line``)
   * - S2-5
     - A state table that left out a reachable state weighted it 0. ufl_nand3_svt_1's ``cell_leakage_power`` fell from 0.137 to 0.000105 nW, and the weighted check passed.
     - A state table must list every reachable state. The missing state is named with the file and line.
     - ``tests/test_cells.py`` (``test_state_table_lists_every_state``, ``test_committed_probability_file_loads``)
   * - S2-6
     - A syntax error in ``conditions/libraries.toml`` gave "Unclosed array (at end of document)" with no file, at the lib step.
     - The message names the file. The command line reads the library sets before any step runs.
     - ``tests/test_flow.py`` (``test_set_corners_and_garbled_sets_are_refused_with_their_line``), ``tests/test_cli.py`` (``test_a_bad_library_set_stops_the_first_step``)
   * - S2-7
     - A corner listed twice ran timing twice and then failed with "two combinational arcs from A".
     - A corner named twice, in ``conditions/corners.txt`` or in ``CORNERS``, is refused before anything runs.
     - ``tests/test_flow.py`` (``test_a_corner_named_twice_is_refused``)
   * - S2-8
     - A ``three_state`` expression on a cell with no enable failed after 54 s with a voltage-echo mismatch.
     - A ``three_state`` expression must name only inputs and be true for some vector and false for another. Expressions are read with Liberty's precedence (``!``, ``^``, ``&``, ``|``), because the former reading took ``A^B^C`` as a chained comparison.
     - ``tests/test_cells.py`` (``test_three_state_needs_an_enable_input``, ``test_expressions_take_liberty_precedence``)
   * - S2-9
     - An output tied to a rail in the netlist failed after 92 s with ngspice "out of interval", and ``pareto.md`` showed "nan%" shares.
     - An output that no device drain or source reaches, or that an always-on device joins to a rail, is refused at its netlist line.
     - ``tests/test_cells.py`` (``test_output_tied_to_a_rail_is_refused``, ``test_output_on_no_drain_or_source_is_refused``)
   * - S2-10
     - A function naming a pin that is not an input was refused after 78 s.
     - It is refused when the cell list is read.
     - ``tests/test_cells.py`` (``test_function_names_only_inputs``)
   * - S2-11
     - ``make lib CELLS=ufl_nand3_svt_1 CORNERS=tt_025C_1v80`` on a fresh clone wrote the cell's Liberty and then exited non-zero, because the merged sets had unbuilt members.
     - It exits 0. Each set that is not merged is named, with its unbuilt members and the command that builds them.
     - ``tests/test_records.py`` (``test_narrowed_merge_leaves_out_a_set_with_an_unbuilt_member_and_says_how_to_build_it``)
   * - S2-12
     - A corner in range with no committed grid (``tt_050C_1v80``) stopped at timing with "no usable grid". The README said that a new corner needs no new model load.
     - The message names ``make grids CORNERS=... CELLS=...``. The README limits that claim to leakage.
     - ``tests/test_timing.py`` (``test_missing_grid_file_names_the_step``, ``test_grid_round_trip_and_garbled_grids``)
   * - S2-13
     - Every step printed the same global help, and Ctrl-C ended in a traceback. The README gave no run time.
     - ``python3 -m ufleak STEP --help`` describes the step and its own options. Ctrl-C ends with one line and exit 130. The README gives the time of ``make lib`` per corner on 2 and 8 cores and suggests ``CORNERS=tt_025C_1v80`` for a first run.
     - ``tests/test_cli.py`` (``test_each_step_has_its_own_help``, ``test_step_list_gives_each_description``, ``test_command_forms_in_use_parse_as_before``, ``test_interrupted_step_ends_with_one_line``, ``test_interrupted_run_exits_130_without_traceback``)

Review of the paths, mapping and own checks plan
------------------------------------------------

R4-4 to R4-6 belong to the release and the bench, which are not built yet. P-1 and P-2 were found by the path check itself while it was built.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - case
     - failing case
     - severity
     - fix
     - test or run
   * - R4-1
     - chain_tt on the tt library, 50 ps input and 5 fF load, read 443.7 and 401.3 ps from Liberty but 442.0 and 394.0 ps after ``read_sdf``. The o22ai_1 and MUX2 arcs carried ``when`` without ``sdf_cond``, so OpenSTA wrote one unconditional IOPATH per state and the readers kept the last. iverilog rejects OpenSTA's COND syntax and then runs on the models' own delays.
     - serious
     - Every timing arc written with a ``when`` carries the same string as ``sdf_cond`` (``liberty.timing_groups``). OpenSTA writes each case's SDF with ``-digits 4 -include_typ``. The iverilog simulation runs chain_hot, whose arcs carry no ``when``, and any vvp SDF message but the two about the header's VOLTAGE and TEMPERATURE fails. The Verilog models' timescale is 1 ns / 10 fs, because at 1 ps iverilog rounded each of chain_hot's six IOPATH and INTERCONNECT values and the rise came out 1.0 ps early.
     - ``tests/test_liberty.py`` (``test_every_when_of_a_written_timing_arc_has_its_sdf_cond``, ``test_a_when_without_its_sdf_cond_is_found``), ``tests/test_paths.py`` (``test_one_picosecond_gate_just_inside_and_past``, ``test_sdf_header_messages_pass``, ``test_other_sdf_messages_are_kept``), and checks ``path SDF`` and ``path iverilog`` of ``make check`` at both CI corners (chain_tt 711.8 against 711.9 ps from Liberty, chain_hot in iverilog 515.8 against OpenSTA's 515.3 ps).
   * - R4-2
     - One wired ngspice deck served both the SPEF and the no-SPEF figure, so with long routes the no-SPEF figure missed on correct models, and with short ones a SPEF that OpenSTA ignored still passed.
     - serious
     - ngspice runs each path with the wires and without them from one template (``ufleak/decks/path.sp``), and each OpenSTA figure is compared with the run of the same wiring. The wires move every run by 28.9 to 68.8% in ngspice, and OpenSTA's two figures must differ by at least half of ngspice's difference.
     - ``tests/test_paths.py`` (``test_ngspice_wire_move_just_inside_and_past``, ``test_opensta_share_just_inside_and_past_in_both_orders``, ``test_spef_left_unread_fails_the_spef_gate``, ``test_garbled_spef_is_refused``, ``test_planted_spef_fault_is_caught``, which applies ``tests/cases/path_spef_unread.patch`` to a copy), and check ``path SPEF`` of ``make check``.
   * - R4-3
     - The energy, disable and Z-capacitance checks compare the tables with direct runs by the same definitions. C VDD^2 taken on the falling edge instead of the rising one moves inv_8's rise energy up and its fall energy down by 324 fJ at 0.1 pF, with the sum unchanged, so signoff's rise-plus-fall comparison and a direct run both pass. Swapped disable tables and a Z capacitance taken with the driver on pass the same way.
     - serious
     - ``make check`` compares every disable delay, arc and toggle energy and pin capacitance with a deck of its own (``ufleak/decks/rough.sp``, ``ufleak/rough.py``) at seeded points off the grid. One point of each figure is taken by another route, as a test of the written library.
     - ``tests/test_second_route.py``: ``test_inv8_rise_energy_from_vpwr_less_the_load`` (39.41 against 39.39 fJ written, VPB counted beside VPWR), ``test_inv8_fall_energy_from_the_charge_into_vgnd`` (-13.00 against -13.10 fJ through VGND and VNB, bound 16.2 fJ, while the wrong edge would be 324 fJ away), ``test_disable_slope_over_load_is_the_resistor_time_constant`` (21.06 and 20.95 ps/fF against 21.00), ``test_z_leaving_1_is_slower_than_z_leaving_0_at_the_least_load``, ``test_z_charge_with_te_high_is_several_times_the_te_low_capacitance`` (38.4 fF at least against 1.62 fF at most) and ``test_written_pin_capacitance_agrees_with_an_ac_run``; checks ``rough ...`` of ``make check`` at both CI corners.
   * - R4-7
     - Yosys's ``synth`` before ``tribuf`` turns the z output into plain logic with no message.
     - minor
     - ``yosys/map.tcl`` runs ``tribuf`` before ``synth``. The exhaustive iverilog simulation compares z as z.
     - ``tests/test_mapping.py`` (``test_tribuf_after_synth_fails``, which swaps the two passes in a copy of the script, and ``test_wrong_netlists_fail_their_proofs``)
   * - P-1
     - OpenSTA adds an output pin's own capacitance to the net it drives (rise_capacitance for a rising output, fall_capacitance for a falling one). ufl_ebuf_1's tables already hold Z's capacitance, because the drains on Z are in the simulated netlist, so with it written OpenSTA put select_tt 10.8 to 18.3% above ngspice and chain_hot 10.0%. Writing the tables' loads shifted by Z's capacitance made the paths agree, but signoff simulates index_2 as the load outside the cell and failed ufl_ebuf_1's arcs by up to 29%.
     - serious
     - Z's capacitance is measured and kept in the timing result but not written (``liberty.write_cell``). It stands in ``signoff/pending`` as ``plan:liberty:ufl_ebuf_1/Z/capacitance``, because a disabled ufl_ebuf_1 on a net with another driver now adds no load in STA. ``make check`` fails a three-state output written without its capacitance unless that row stands.
     - ``tests/test_liberty.py`` (``test_three_state_output_capacitance_is_left_out_and_inputs_keep_theirs``), ``tests/test_checks.py`` (``test_three_state_output_left_without_capacitance_must_be_listed``), and check ``path`` of ``make check``: select_tt now lies within 1.2% of ngspice.
   * - P-2
     - OpenSTA 3.1.0 writes TE to Z of ufl_ebuf_1 as a two-value IOPATH, and its own ``read_sdf`` annotates neither TE arc from it, so select_tt's enable runs read 133.5 and 54.3 ps from the SDF against 193.9 and 76.0 ps from Liberty with the SPEF.
     - moderate
     - The SDF check lists every arc of the run's path that ``report_annotated_delay`` leaves unannotated and fails it. The two runs stand in ``signoff/pending`` (``plan:check:sdf:select_tt/te-out_p/...``) as listed misses.
     - Check ``path SDF select_tt`` of ``make check``.

Fourth review and the deck change
---------------------------------

R5-7 was found by a seeded score of the leakage surfaces against plain decks, and R6-1 and R6-2 by the review of the deck change that fixed it. D-1 was found while that change was built. The other rows of the fourth review (R5-1 to R5-6) are in the next section.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - case
     - failing case
     - severity
     - fix
     - test or run
   * - R5-7
     - The leakage, validation and state re-simulation decks wrote each length as ``l={150000u*lscale}``. A brace sends the line through ngspice's parameter code, which puts a 1 um sky130 device in the width bin below the one that the plain ``w=1e+06u`` selects: nand3_1 in A&B&C at ff_100C_1v95 reads 0.569 nA as written and 0.732 nA braced, and equal at tt. Every project check of leakage shared the braced writer, so none could see it.
     - serious
     - No deck gives W or L as anything but a plain number: ``make cells`` refuses a braced netlist and ``spice.Job`` refuses such a deck before it runs. k is carried by copies of the cell with plain lengths (``cells.length_copy``), and the k = 1 copy is the netlist's own text. The state re-simulation has its own deck and parser (``ufleak/resimulation.py``) and simulates the netlist text as written.
     - ``tests/test_plain_sizes.py`` (``test_every_device_line_at_k1_is_the_netlists_own_line``, ``test_a_size_that_ngspice_evaluates_is_refused``, ``test_resimulation_reads_the_netlist_as_written_at_ff_hot``, and ``test_planted_braced_writer_fails_the_resimulation``, which applies ``tests/cases/resimulation_braced_lengths.patch`` to a copy and reads 0.7316 nA). The surfaces of the braced writer scored against the plain validation decks missed at none of 3,888 state-points at tt, 36 of 3,888 at ss and 282 of 3,936 at ff, worst 5.74 of the bound (a development run at tt, ss and ff, every cell). The rebuilt surfaces miss at none, worst 0.885 of the bound (ufl_nand3_svt_1 at ff).
   * - R6-1
     - 25 copies of o22ai_1 in one op at tt, -24 C and 1.8 V fail Newton, gmin stepping and source stepping together, and ngspice takes a transient op and exits 0 with currents that fail the supply balance.
     - serious
     - Sessions hold three copies (design) or six (validation, whose interior points take k from 1.011, 1.022, 1.044 and 1.056). A log that shows gmin or source stepping or a transient op is refused in every deck (``spice.STEPPING``), also when it is read from the cache.
     - ``tests/test_plain_sizes.py`` (``test_twenty_five_copies_in_one_op_are_refused``, ``test_stepping_or_a_transient_op_is_refused``, ``test_a_stored_log_with_stepping_is_refused_and_dropped``, and ``test_each_copy_of_a_session_equals_that_copy_alone``, six copies of o22ai_1 and of ufl_ebuf_1 at ff, 1.95 V and -40 C within 4.0e-4 of single-copy decks)
   * - R6-2
     - An ``alter`` after many ops slows with the plots a session keeps (50 copies and 128 ops took 547 s).
     - serious
     - One source per rail and input level feeds every copy, each copy reads its rails through 0 V sources of its own, and ``destroy all`` follows each print.
     - ``tests/test_leakage.py`` (``test_deck_sets_each_condition_without_reset``, ``test_copies_share_the_sources_and_read_their_own_rails``). Session times are in the closing note of the change.
   * - D-1
     - Without ``reset`` each op starts from the last state's solution. In a trial of the design and validation sessions of nand3_1, o22ai_1 and ufl_ebuf_1 at tt, ss and ff, seven of the 18 fell back to gmin stepping at ngspice's default of 100 Newton iterations. A deck of the six validation copies of o22ai_1 at ff, 1.95 V and -40 C alone stepped in its third state.
     - moderate
     - The leakage decks set ``.option itl1=400``. The same trial showed no stepping at 400.
     - Every leakage and validation session of ``make lib``, whose logs are refused on stepping.

Fourth review: SDF arcs, path inputs and probabilities
------------------------------------------------------

The reviewer's rows R5-1 to R5-6 are listed first. R5-2, R5-3, R5-4 and R5-6 belong to the IHP kit and the Monte Carlo sigma, which are not built yet and stand in ``signoff/pending`` as ``plan:kit:ihp_sg13g2``, ``plan:mc:sky130A`` and ``plan:mc:ihp_sg13g2``. P4-1 to P4-12 were found by a bad-input probe on fresh clones and by reading the package, and each has a test that fails without its fix.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - case
     - failing case
     - severity
     - fix
     - test or run
   * - R5-1
     - Z's capacitance is required in every library, but OpenSTA adds the driving pin's own capacitance to its net while Z's tables already hold it. Written under signoff's convention it put select_tt 18.3% above ngspice, and shifted to OpenSTA's convention signoff's arcs missed by up to 29%.
     - serious, no fix
     - No tolerance is widened. Z's capacitance stays out of the written library and ``plan:liberty:ufl_ebuf_1/Z/capacitance`` stands in ``signoff/pending`` with these figures, so no release is cut.
     - ``tests/test_checks.py`` (``test_three_state_output_left_without_capacitance_must_be_listed``), and the check ``output capacitance left out`` of ``make check``.
   * - R5-2
     - A Box-Behnken fit of sg13g2_nand3_1 over 1.08 to 1.65 V missed the unseen-point bound by 11.2%.
     - serious, pending
     - The corner rule reads the kit's fitted voltage range (1.08 to 1.32 V for ihp-sg13g2).
     - Pending with the IHP kit (``plan:kit:ihp_sg13g2``).
   * - R5-3
     - ``setseed`` in the control block runs after the mismatch is drawn, so one deck gave three different currents in three runs.
     - serious, pending
     - setseed, one ``reset``, then states by ``alter`` only.
     - Pending with the Monte Carlo sigma (``plan:mc:sky130A``).
   * - R5-4
     - An IHP transient costs 2.7 times a sky130 one, so an IHP timing sample of three cells would push CI past its budget.
     - serious, pending
     - The IHP CI sample times only sg13g2_nand3_1 and its hv twin.
     - Pending with the IHP kit. The .ci/run step times on 2 cores are in each closing note.
   * - R5-5
     - OpenSTA 3.1.0 writes TE to Z of ufl_ebuf_1 as a two-value IOPATH, and its own ``read_sdf`` looks the enable arcs up in the fourth and sixth values, so neither TE arc was annotated and both enable runs of select_tt stood in ``signoff/pending``. Rewriting every IOPATH into Z as six values would put the enable delays on A to Z while ``report_annotated_delay`` still counts every arc annotated.
     - serious
     - Only the enable pin's IOPATH is rewritten as six values (01, 10, 0Z, Z1, 1Z, Z0): Z1 and Z0 as OpenSTA wrote them, 0Z and 1Z from the disable edges that OpenSTA reports in the same session, 01 and 10 equal to Z1 and Z0 (``ufleak/sdf.py``). The read-back compares every edge that OpenSTA reports from the SDF with the one from Liberty and SPEF within 1 ps, requires no unannotated arc, and then compares the path delays of every run.
     - ``tests/test_paths.py`` (``test_enable_iopath_is_written_in_six_values_and_the_data_iopath_is_left``, ``test_select_tt_sdf_annotates_every_arc_and_each_agrees``, ``test_opensta_own_sdf_leaves_the_enable_arcs_unannotated``, and ``test_planted_rewrite_of_the_data_arc_fails_the_read_back``, which applies ``tests/cases/sdf_data_arc_rewritten.patch`` to a copy). ``make paths`` at commit 125c5b0: all 52 edges of select_tt agree within 0.05 ps and both enable runs read 193.9 and 76.0 ps from the SDF, as from Liberty. The two ``plan:check:sdf:select_tt`` rows are gone.
   * - R5-6
     - No IHP model file names the OSDI binaries, so the cache key's walk of ``.lib`` and ``.include`` never hashes them.
     - minor, pending
     - The OSDI files are hashed into the key.
     - Pending with the IHP kit.
   * - P4-1
     - A case whose corner was misspelt (``tt_25C_1v80``) was dropped without a word, and ``ufleak paths`` printed "6 of 8 checks pass".
     - serious
     - ``pathcase.read_case`` refuses a corner that ``conditions/corners.txt`` does not list, and a library set not built at the case's corner, naming the key's line and value. Every entry under paths/ is read or refused.
     - ``tests/test_path_cases.py`` (``test_case_at_an_unlisted_corner_is_refused_not_dropped``, ``test_case_folder_without_a_case_file_is_refused``, ``test_case_library_not_built_at_its_corner_is_refused``)
   * - P4-2
     - A stage not on its run's path (``u2/X`` in a run from s to out_p) was reported as OpenSTA "none" beside an ngspice figure from the other branch.
     - moderate
     - Each stage must be a cell output reached from the run's source, from which the target is reached, in path order.
     - ``tests/test_path_cases.py`` (``test_stage_off_its_run_path_is_refused``, ``test_stages_out_of_path_order_are_refused``, ``test_run_whose_target_its_source_does_not_reach_is_refused``)
   * - P4-3
     - A refused paths run after a good one left build/reports/paths.md with the old passing tables and build/paths/CASE with the old SPEF and SDF.
     - serious
     - ``make paths`` removes the report and each case's folder first. A case that fails is listed at the head of the new report.
     - ``tests/test_paths.py`` (``test_refused_run_leaves_no_old_report_or_case_files``)
   * - P4-4
     - ``set_input_transition 0`` was refused only by ngspice ("TSTEP is invalid"), and ``window = 3e-10`` only by the output level check after simulation, neither naming the input.
     - moderate
     - A transition must be greater than 0 (``pathcase.read_sdc``). OpenSTA times each case with its SPEF before ngspice runs, and a window shorter than OpenSTA's delay and three output slews is refused at its line of case.toml.
     - ``tests/test_path_cases.py`` (``test_input_transition_must_be_greater_than_zero``), ``tests/test_paths.py`` (``test_window_must_hold_the_delay_and_three_output_slews``, ``test_window_too_short_is_refused_before_ngspice_runs``)
   * - P4-5
     - Messages about case.toml cited the ``[[run]]`` line, counted runs from 0, and in three cases named neither the key nor the value.
     - minor
     - Each message names the key's own line and its value, and runs are counted from 1.
     - ``tests/test_path_cases.py`` (``test_run_fault_names_its_key_line_and_value``, 17 kinds, ``test_held_level_in_a_subtable_names_its_own_line``, ``test_window_not_a_number_names_its_line_and_value``)
   * - P4-6
     - ``--corners`` took any corner name that parses, so a corner not listed in ``conditions/corners.txt`` ran or was told to run ``make lib``.
     - minor
     - Every step refuses a corner that is not listed, before it runs.
     - ``tests/test_path_cases.py`` (``test_unlisted_corner_is_refused_by_the_selection``, ``test_every_step_refuses_an_unlisted_corner``)
   * - P4-7
     - A state table that left out states, probabilities that summed to 0.9 and a negative probability were refused only at the lib or fit step, after the leakage simulation.
     - serious
     - Every step checks the probability file whole before it runs (``cli._run``), ``make cells`` included.
     - ``tests/test_cli.py`` (``test_bad_probabilities_stop_the_cells_step``, ``test_probabilities_just_inside_the_rules_pass_the_cells_step``, ``test_leakage_step_refuses_a_short_state_table_before_any_deck``)
   * - P4-8
     - ``pip install ".[test]"`` built in the project's own build/ and left build/lib/ufleak/*.py beside the Liberty files.
     - minor
     - ``setup.cfg`` moves setuptools' build folder to .setuptools/build, and .ci/run fails if the install writes build/lib or build/bdist.
     - ``tests/test_install.py``, and the install step of .ci/run.
   * - P4-9
     - The beta-and-theta second simulation allowed 20%, so a fit with theta halved (18.4% at ff, pfet_01v8_hvt 0.64/0.15 um, 125 C) passed. The worst error on correct models is 1.43% (pfet_01v8_lvt 1/0.35 um at ss, -40 C), and the halved-theta row reads 18.43%, both from ``python3 -m ufleak vt`` on the inputs of 125c5b0, also run on an empty cache with byte-identical results.
     - moderate
     - The bound is 10%.
     - ``tests/test_vt.py`` (``test_linear_current_ten_percent_both_ways``, ``test_halved_theta_of_a_simulated_row_fails_beta_and_theta``, on the row of ``tests/cases/vt_pfet_01v8_hvt_ff_125C_row.json``)
   * - P4-10
     - ``make check`` printed a listed miss as "FAIL ... (listed in signoff/pending)", and the skip of the kit leakage check in ``check_hot`` was printed but not written to checks.md.
     - minor
     - A listed miss is printed and written as a listed miss, and a skipped check is written under Skipped with its reason.
     - ``tests/test_checks.py`` (``test_listed_miss_printed_as_such_and_counted_apart``, ``test_skip_written_to_the_report_and_leaves_the_exit_status``)
   * - P4-11
     - timedpaths.py had grown to 886 lines holding the case files, the SPEF writer, the deck, the OpenSTA runs and the SDF handling.
     - minor
     - Split into pathcase, spef, pathdeck, pathsta, sdf and the step, timedpaths.
     - ``tests/test_layout.py``
   * - P4-12
     - A long step printed jobs done and the elapsed time with no estimate of the time left, and ``paths`` printed nothing while ngspice ran.
     - minor
     - The progress line gives the time left from the mean time of the jobs done, and ``paths`` prints it.
     - ``tests/test_spice.py`` (``test_time_left_from_the_mean_time_of_the_jobs_done``, ``test_progress_line_gives_the_time_left_until_the_last_job``)

Release corners
---------------

The release corners (ff_n40C_1v95, tt_100C_1v80, ss_n40C_1v60 and ff_100C_1v95, beside the two CI corners) were refined, built and signed off with ``make release``. C-1 to C-3, C-5 and C-6 were found by those runs, and C-4 by a bad-input probe of the release's inputs on copies of the project. Each fixed case has a test that fails without its fix.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - case
     - failing case
     - severity
     - fix
     - test or run
   * - C-1
     - ngspice stopped timing sessions with "Timestep too small" where its time points came within 0.1 fs of a breakpoint of the static hold before the edge: nand3_1's A at ss_n40C_1v60 (53.8 ps slew, 3.86 fF, at 19.99999 ps), ufl_ebuf_1's TE at ff_n40C_1v95 (at 15 ps, the end of the output's hold) and o22ai_1's A1 at ff_100C_1v95 (at 19.99999 ps). ngspice starts a transient at a hundredth of the smaller of a hundredth of the stop time and the print step and doubles the step up to the largest step, so the offset of its time points from the breakpoints was left to chance.
     - serious
     - The largest step divides a quarter of the hold, where the hold's sources change, and the print step equals it (``deck.hold_step``, the timing, path and own-check decks). ngspice's time points then lie 0.28 of a step past the step grid, and half a step past it after each breakpoint.
     - ``tests/test_timing.py`` (``test_points_that_stopped_ngspice_at_a_hold_breakpoint_run``, whose nand3_1 case stops ngspice with the former step, and ``test_points_cover_the_grid_then_hidden_power``, which asks for a whole number of steps in each quarter of the hold).
   * - C-2
     - ``make grids`` wrote the refined grids only after its last pass, so the two refinement runs that C-1 stopped kept nothing of their checks.
     - moderate
     - Each checked grid is written with its checks before it is refined, and the next run goes on from it. A grid whose last check records misses but no ``left`` is an unfinished one, which ``make lib`` and ``ufleak release --plan`` refuse with the ``make grids`` command that finishes it. A cell whose grid still misses after six passes is left out of its corner by ``make lib``.
     - ``tests/test_release.py`` (``test_an_unfinished_or_garbled_grid_is_refused``, ``test_a_finished_grid_leaves_nothing_and_an_exhausted_one_its_centres``, ``test_a_cell_whose_grid_still_misses_is_left_out_of_its_corner``).
   * - C-3
     - The kit leakage reference read only the kit's tt_025C_1v80 Liberty, so the release's other corners had no reference at all. Read at ss_100C_1v60, every state of nand3_1 lies 70 to 2,550 times below the kit's, whose ss table stands about 1,000 times above its own tt table.
     - moderate
     - The check compares each kit-topology cell at every checked corner that the kit ships, keyed by cell and corner, with the off currents of the corner's process beside it. A corner the kit does not ship is written under Skipped. The misses stand in ``signoff/pending`` by cell and corner with their figures.
     - ``tests/test_kitleakage.py`` (the ss entries of nand3_1, read from the kit's file with grep as 8.458211 and 0.6072301 nW), ``tests/test_checks.py`` (``test_kit_leakage_skip_at_every_shipped_corner_in_either_order``, ``test_kit_leakage_skip_where_the_kit_ships_no_liberty``).
   * - C-4
     - Of 69 bad release inputs, 34 were accepted, stopped with a traceback or were refused without their file. Among them: a tt corner of signoff/ufleak_release.toml naming the ss library was accepted and could have been cut; a missing build/reports/paths.json gave "no path case" at corners where paths are timed; another cell's grid file was read as the cell's own.
     - serious
     - ``release.read_config`` refuses a lib other than the corner's own merged library, with its line; the signoff report, the path summary and the grid files are read whole, and a corner with path cases but no path figures stops the collection.
     - ``tests/test_release_inputs.py`` (36 tests, 32 of which fail on the code before the fix).
   * - C-5
     - In the first ``make release`` the timed paths at every corner shared one run folder per case (build/runs/paths/chain_tt), and the check stopped with "No such file or directory" for a deck that another job had removed.
     - serious
     - A case timed away from its own corner runs in build/runs/paths/CASE__CORNER (``pathdeck.job``).
     - ``tests/test_release.py`` (``test_a_case_timed_at_each_corner_runs_in_a_folder_of_its_own``), and ``make check RELEASE=1``: 13 path runs, every path within 4.8% of ngspice.
   * - C-6
     - Internal energy missed 5% or 0.1 fJ where states leak unequally (ufl_nand3_svt_1, Y falling).
     - serious
     - Each state's DC current taken off on its side of the input's 50% point; grids refined on energy.
     - ``tests/test_energy_split.py``

