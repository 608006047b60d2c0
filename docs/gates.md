# Gates and their probes

Every check with a limit or a verdict, where it is checked, and the named
tests that probe it: a planted case just past the limit that must fail
(on each side where the limit has two, and for each term where it has
two: an absolute and a relative one), the same just inside that must
pass, and where the check runs over several items (cells, corners, pins,
layers, vectors) one item past while every other passes.  A verdict (DRC
clean, LVS match, a function right) is probed by a damaged copy that must
fail it.  The numbers are the specification's (`docs/specification.md`)
or the kit's; this table only says where they are checked and probed.

`tests/test_gates.py` reads the table: every listed probe must be a test
in its file, and a gate without one (or without a stated limit) is a row
of `reports/shortfalls.md` (`zadiab.shortfalls.gate_probes`), so the list
there shows what is not yet probed.  Probes are comma-separated, each
`file::test` (a parametrised test by its function name).

| gate | limit | checked in | probes |
| --- | --- | --- | --- |
| CSSAL NED, typ 1 MHz | <= 0.02 | `zadiab/shortfalls.py` | `tests/test_shortfalls.py::test_one_cell_just_past_one_security_limit_alone_is_listed` |
| CSSAL NED, typ 10 MHz | <= 0.02 | `zadiab/shortfalls.py` | `tests/test_shortfalls.py::test_one_cell_just_past_one_security_limit_alone_is_listed`, `tests/test_shortfalls.py::test_a_cell_above_the_ned_target_is_listed` |
| CSSAL NED, slow 10 MHz | <= 0.03 | `zadiab/shortfalls.py` | `tests/test_shortfalls.py::test_one_cell_just_past_one_security_limit_alone_is_listed`, `tests/test_shortfalls.py::test_the_slow_corner_holds_its_own_looser_ned_limit` |
| CSSAL NSD, typ 1 MHz | <= 0.005 | `zadiab/shortfalls.py` | `tests/test_shortfalls.py::test_one_cell_just_past_one_security_limit_alone_is_listed` |
| CSSAL NSD, typ 10 MHz | <= 0.005 | `zadiab/shortfalls.py` | `tests/test_shortfalls.py::test_one_cell_just_past_one_security_limit_alone_is_listed` |
| CSSAL schematic NED, ideal inputs | <= 0.01 | `zadiab/shortfalls.py` | `tests/test_shortfalls.py::test_one_cell_just_past_the_schematic_ned_limit_alone_is_listed`, `tests/test_schematic.py::test_the_ned_limit_fails_just_past_it` |
| SyAL NED below ECRL's | >= 4 x | `zadiab/shortfalls.py` | `tests/test_shortfalls.py::test_syal_just_under_its_factor_below_ecrl_is_listed`, `tests/test_shortfalls.py::test_syal_just_past_its_factor_below_ecrl_is_not_listed`, `tests/test_shortfalls.py::test_syal_just_under_its_factor_at_one_point_alone_is_listed` |
| twin coupling, absolute | 0.05 fF | `zadiab/char/coupling.py` | `tests/test_coupling.py::test_limit_on_each_side_and_each_term`, `tests/test_coupling.py::test_one_pair_off_while_every_other_passes`, `tests/test_coupling.py::test_an_unshared_diffusion_fails_on_its_junction` |
| twin coupling, relative | 5 % | `zadiab/char/coupling.py` | `tests/test_coupling.py::test_limit_on_each_side_and_each_term` |
| re-simulated arcs against the table | 10 % | `zadiab/char/liberty.py` | `tests/test_char.py::test_one_arc_just_past_the_arc_tolerance_fails`, `tests/test_char.py::test_one_corner_of_one_cell_off_fails_there_alone`, `tests/test_char.py::test_a_halved_table_entry_fails_the_arc_check`, `tests/test_char.py::test_one_arc_for_both_edges_fails_the_arc_check` |
| verification: delays | 10 % | `zadiab/verify/compare.py` | `tests/test_verify.py::test_a_liberty_value_just_past_its_tolerance_fails`, `tests/test_verify.py::test_only_the_slow_corner_of_one_cell_off_fails_there_alone`, `tests/test_verify.py::test_each_tolerance_term_just_past_fails` |
| verification: transitions | 10 % | `zadiab/verify/compare.py` | `tests/test_verify.py::test_a_liberty_value_just_past_its_tolerance_fails`, `tests/test_verify.py::test_each_tolerance_term_just_past_fails` |
| verification: internal power | 10 % | `zadiab/verify/compare.py` | `tests/test_verify.py::test_a_liberty_value_just_past_its_tolerance_fails`, `tests/test_verify.py::test_each_tolerance_term_just_past_fails` |
| verification: pin capacitances | 10 % | `zadiab/verify/compare.py` | `tests/test_verify.py::test_a_liberty_value_just_past_its_tolerance_fails`, `tests/test_verify.py::test_each_tolerance_term_just_past_fails` |
| verification: energies | 10 % | `zadiab/verify/compare.py` | `tests/test_verify.py::test_a_security_figure_just_past_its_tolerance_fails`, `tests/test_verify.py::test_min_and_max_energy_exchanged_fail`, `tests/test_verify.py::test_each_tolerance_term_just_past_fails` |
| verification: peak VPC current | 10 % | `zadiab/verify/compare.py` | `tests/test_verify.py::test_a_security_figure_just_past_its_tolerance_fails`, `tests/test_verify.py::test_each_tolerance_term_just_past_fails` |
| verification: per-transition energies | 10 % | `zadiab/verify/compare.py` | `tests/test_verify.py::test_a_per_transition_figure_just_past_its_tolerance_fails_alone`, `tests/test_verify.py::test_a_per_transition_figure_doubled_fails_alone`, `tests/test_verify.py::test_an_inputs_0_to_1_and_1_to_0_exchanged_fail`, `tests/test_verify.py::test_one_inputs_figures_given_for_anothers_fail`, `tests/test_verify.py::test_each_tolerance_term_just_past_fails` |
| verification: per-transition peak VPC current | 10 % | `zadiab/verify/compare.py` | `tests/test_verify.py::test_a_per_transition_figure_just_past_its_tolerance_fails_alone`, `tests/test_verify.py::test_a_per_transition_figure_doubled_fails_alone`, `tests/test_verify.py::test_each_tolerance_term_just_past_fails` |
| verification: NED, relative | 25 % | `zadiab/verify/compare.py` | `tests/test_verify.py::test_a_security_figure_just_past_its_tolerance_fails`, `tests/test_verify.py::test_each_tolerance_term_just_past_fails` |
| verification: NED, absolute | 0.003 | `zadiab/verify/compare.py` | `tests/test_verify.py::test_ned_within_its_absolute_tolerance_passes`, `tests/test_verify.py::test_each_tolerance_term_just_past_fails` |
| verification: NSD, relative | 25 % | `zadiab/verify/compare.py` | `tests/test_verify.py::test_a_security_figure_just_past_its_tolerance_fails`, `tests/test_verify.py::test_each_tolerance_term_just_past_fails` |
| verification: NSD, absolute | 0.001 | `zadiab/verify/compare.py` | `tests/test_verify.py::test_ned_within_its_absolute_tolerance_passes`, `tests/test_verify.py::test_each_tolerance_term_just_past_fails` |
| the timing view's parts (load tables, return-to-zero arc, max_capacitance, leakage in every corner's Liberty; antenna areas in the LEF) | present | `zadiab/shortfalls.py` | `tests/test_shortfalls.py::test_each_part_of_the_timing_view_alone_missing_is_listed`, `tests/test_shortfalls.py::test_one_corner_without_a_part_is_listed_by_name` |
| committed Liberty regenerated from the table | exact | `zadiab/char/liberty.py` | `tests/test_liberty.py::test_a_halved_delay_fails_the_regeneration_check`, `tests/test_liberty.py::test_one_figure_for_both_edges_fails_the_arc_check` |
| committed Verilog views regenerated from the Liberty, every style | exact | `zadiab/verilog.py` | `tests/test_verilog.py::test_a_view_with_one_delay_off_is_stale` |
| datasheet against the committed views | exact: every figure equal to the committed one (Liberty, `reports/security.csv`, `reports/cells.md`) at the page's printed precision, which is the committed figure's (one step in the last digit off, or rounded further, fails), none missing or unknown; the cell's style line; the Liberty's function | `zadiab/char/datasheet.py` | `tests/test_datasheet.py::test_a_figure_off_by_a_factor_of_two_fails_alone`, `tests/test_datasheet.py::test_y_cell_rise_shown_for_y_n_fails`, `tests/test_datasheet.py::test_another_corners_value_fails`, `tests/test_datasheet.py::test_one_step_in_the_last_printed_digit_fails`, `tests/test_datasheet.py::test_a_missing_corner_or_pin_fails`, `tests/test_datasheet.py::test_a_relabelled_column_fails`, `tests/test_datasheet.py::test_a_figure_where_the_liberty_has_none_fails`, `tests/test_datasheet.py::test_the_old_cssal_style_line_fails_on_another_style`, `tests/test_datasheet.py::test_a_wrong_function_table_fails`, `tests/test_datasheet.py::test_a_page_that_fails_is_not_written` |
| cell function after extraction | true rail > 0.9 VDD, complement < 0.1 VDD | `zadiab/char/analyze.py` | `tests/test_char.py::test_crossed_input_rails_fail_the_function_check`, `tests/test_char.py::test_each_damage_at_the_slow_corner_alone_fails_there` |
| extracted cell against its Verilog model | every cycle equal | `zadiab/char/equiv.py` | `tests/test_char.py::test_exchanged_inputs_of_an_asymmetric_cell_disagree_with_the_model`, `tests/test_char.py::test_each_damage_at_the_slow_corner_alone_fails_there` |
| latch hold against a kick | held | `zadiab/char/analyze.py` | `tests/test_char.py::test_cut_latch_gate_fails_the_hold_check`, `tests/test_char.py::test_each_damage_at_the_slow_corner_alone_fails_there` |
| every bench makes every ordered pair of vectors | all pairs | `zadiab/char/bench.py` | `tests/test_char.py::test_a_sequence_without_its_closing_pair_fails_the_pair_check` |
| cell netlist computes its function | every vector | `zadiab/functions.py` | `tests/test_functions.py::test_and2_with_a_rails_swapped_fails` |
| netlist balance (falling gates, pull-downs per pattern) | equal in every pattern | `zadiab/balance.py` | `tests/test_balance.py::test_one_falling_gate_more_in_one_pattern_fails`, `tests/test_balance.py::test_one_falling_gate_fewer_in_one_pattern_fails`, `tests/test_balance.py::test_one_pulldown_more_in_some_patterns_fails`, `tests/test_balance.py::test_one_pulldown_fewer_in_some_patterns_fails` |
| Monte Carlo samples per cell | >= `SAMPLES` | `zadiab/shortfalls.py` | `tests/test_shortfalls.py::test_a_short_monte_carlo_run_is_listed` |
| library synthesis work | <= 1315000 steps (`BUILD_MAX_STEPS`) | `zadiab/shortfalls.py` | `tests/test_shortfalls.py::test_a_build_one_step_over_the_limit_is_listed`, `tests/test_shortfalls.py::test_a_build_at_the_limit_is_not_listed`, `tests/test_shortfalls.py::test_a_build_without_the_step_count_is_not_measured`, `tests/test_synth.py::test_failures_that_lose_their_steps_fall_short` |
| QA ring.n (closed ptap ring round every NMOS gate) | closed | `zadiab/qa.py` | `tests/test_qa.py::test_damaged_copy_fails`, `tests/test_qa.py::test_ptap_ring_open_by_one_step_fails_ring_n` |
| QA ring.p (closed ntap ring round every PMOS gate) | closed | `zadiab/qa.py` | `tests/test_qa.py::test_ntap_ring_open_by_one_step_fails_ring_p` |
| QA ring.width | exactly ring_w | `zadiab/qa.py` | `tests/test_qa.py::test_ring_one_step_thin_fails_ring_width`, `tests/test_qa.py::test_ring_one_step_wide_fails_ring_width` |
| QA ring.gate | >= ring_gate from the ring | `zadiab/qa.py` | `tests/test_qa.py::test_ring_one_step_too_close_to_one_gate_fails_ring_gate` |
| QA sym.gate | mirror halves alike | `zadiab/qa.py` | `tests/test_qa.py::test_one_gate_one_step_long_fails_sym_gate` |
| QA sym.activ | mirror halves alike | `zadiab/qa.py` | `tests/test_qa.py::test_one_activ_one_step_long_fails_sym_activ` |
| QA sym.metal1 | mirror halves alike | `zadiab/qa.py` | `tests/test_qa.py::test_damaged_copy_fails` |
| QA gate.rect | rectangles | `zadiab/qa.py` | `tests/test_qa.py::test_damaged_copy_fails` |
| QA track.clock | each clock rail edge to edge on its tracks | `zadiab/qa.py` | `tests/test_qa.py::test_damaged_copy_fails` |
| QA rail.net | VSS and VNW only | `zadiab/qa.py` | `tests/test_qa.py::test_damaged_copy_fails` |
| QA track.quiet | no input along a quiet track | `zadiab/qa.py` | `tests/test_qa.py::test_damaged_copy_fails`, `tests/test_qa.py::test_input_run_one_step_long_fails_track_quiet` |
| LEF site size | the architecture's site | `zadiab/lef.py` | `tests/test_lef.py::test_a_site_one_step_off_its_size_fails_lef_check` |
| LEF macros on the site grid | whole sites | `zadiab/lef.py` | `tests/test_lef.py::test_a_cell_off_the_site_grid_fails_the_placement_check` |
| LEF power pins on their rails, no other pin on a rail | on the rail | `zadiab/lef.py` | `tests/test_lef.py::test_dischg_on_vss_rail_fails_lef_check`, `tests/test_lef.py::test_one_rail_on_the_vss_rail_fails_lef_check` |
| LEF clock rails | a Metal2 rail on its tracks | `zadiab/lef.py` | `tests/test_lef.py::test_one_rail_one_step_off_its_track_fails_lef_check`, `tests/test_lef.py::test_one_rail_on_the_vss_rail_fails_lef_check` |
| LEF against the GDS | every shape and pin | `zadiab/lef.py` | `tests/test_lef.py::test_a_hidden_shape_fails_the_truth_test`, `tests/test_lef.py::test_a_pin_moved_off_its_shape_fails_the_truth_test`, `tests/test_lef.py::test_a_pin_one_step_past_its_metal_fails_the_truth_test`, `tests/test_lef.py::test_a_pin_moved_one_step_fails_the_truth_test` |
| LEF antenna areas against the layout | equal to the layout's by net to the grid (under half a grid square), ANTENNAGATEAREA under ANTENNAMODEL OXIDE1, on each layer of the pin and no other; none where the net reaches no gate or diffusion, none on a supply | `zadiab/lef.py` | `tests/test_lef.py::test_a_halved_gate_area_fails_alone`, `tests/test_lef.py::test_one_gate_left_out_of_a_pins_sum_fails_alone`, `tests/test_lef.py::test_a_gate_area_a_grid_square_off_fails`, `tests/test_lef.py::test_a_pin_with_diffusion_and_no_antennadiffarea_fails`, `tests/test_lef.py::test_a_diffusion_area_where_the_layout_has_none_fails`, `tests/test_lef.py::test_a_gate_area_outside_the_kits_form_fails`, `tests/test_lef.py::test_antenna_data_on_a_supply_fails` |
| layout antenna areas against the sized CDL | equal to the grid (under half a grid square), gate and diffusion, every pin | `zadiab/antenna.py` | `tests/test_antenna.py::test_a_gate_cut_off_its_net_fails_the_cdl_cross_check`, `tests/test_antenna.py::test_one_finger_one_step_off_in_the_cdl_fails_alone`, `tests/test_antenna.py::test_a_difference_under_half_a_grid_square_passes` |
| kit DRC of every cell | clean | `zadiab/drc.py` | `tests/test_drc.py::test_nwell_damage_fails_nw_e1`, `tests/test_drc.py::test_ring_without_contacts_fails_latchup`, `tests/test_drc.py::test_metal1_space_cut_below_the_rule_fails` |
| kit LVS of every cell | match | `zadiab/lvs.py` | `tests/test_lvs.py::test_a_fill_that_shorts_two_rails_fails`, `tests/test_lvs.py::test_wrong_w_in_cdl_fails`, `tests/test_lvs.py::test_swapped_input_labels_fail`, `tests/test_lvs.py::test_swapped_inputs_of_an_asymmetric_cell_fail`, `tests/test_lvs.py::test_the_only_contact_of_a_drain_removed_fails`, `tests/test_lvs.py::test_an_inner_node_cut_fails` |
| no copy of a kit cell | none | `zadiab/kitxor.py` | `tests/test_kitxor.py::test_rotated_copy_found` |
| block ERC | no error | `zadiab/block/erc.py` | `tests/test_block_erc.py::test_damaged_netlist_is_refused` |
| block function check | every vector, both rails | `zadiab/block/logic.py` | `tests/test_block_logic.py::test_a_swapped_cell_fails_the_reference`, `tests/test_block_logic.py::test_swapped_output_rails_fail_the_reference`, `tests/test_block_logic.py::test_a_broken_pair_fails_the_consistency_check`, `tests/test_block_logic.py::test_both_rails_high_is_caught`, `tests/test_block_logic.py::test_an_unbalanced_path_fails`, `tests/test_block_logic.py::test_a_cell_on_the_wrong_phase_fails` |
| block kit DRC | clean | `zadiab/drc.py` | `tests/test_block.py::test_a_damaged_block_fails_drc` |
| block kit LVS | match | `zadiab/lvs.py` | `tests/test_block.py::test_a_miswired_block_fails_lvs` |
| block router violations | 0 | `zadiab/block/pnr.py` | `tests/test_block.py::test_router_violation_count_and_verdict` |
| block cells on the site grid | whole sites | `zadiab/block/flow.py` | `tests/test_block.py::test_block_cells_sit_on_the_row_sites` |
| feedthrough columns where the floorplan put them | in place | `zadiab/block/floorplan.py` | `tests/test_block.py::test_a_moved_feedthrough_fails_the_placement_check` |
| S-box network against its table | S[p xor k] for all 256 (p, k) | `zadiab/sbox.py` | `tests/test_sbox.py::test_one_gate_changed_fails_the_table` |
| S-box netlist in Icarus over its sequence | every vector, both rails | `zadiab/block/logic.py` | `tests/test_sbox.py::test_one_output_rails_swapped_fails_in_icarus` |
| S-box after extraction, each style and corner | every ordered pair of values right (true rail > 0.9 VDD, complement < 0.1 VDD), the damaged bench failing | `zadiab/block/sboxsim.py` | `tests/test_sbox.py::test_a_report_row_passes_only_whole`, `tests/test_sbox.py::test_the_committed_report_is_listed_unless_whole`, `tests/test_sbox.py::test_the_runs_make_every_pair_and_one_run_short_does_not`, `tests/test_block_sim.py::test_crossed_input_rails_fail_the_sbox_check` |
| routed FA after extraction | true rail > 0.9 VDD, complement < 0.1 VDD, every vector | `zadiab/block/sim.py` | `tests/test_block_sim.py::test_one_wrong_vector_alone_fails_the_fa_check`, `tests/test_block_sim.py::test_one_level_just_past_its_limit_alone_fails_the_fa_check`, `tests/test_block_sim.py::test_crossed_input_rails_fail_the_fa_check` |
| gallery covers every row cell beside every cell | all pairs | `zadiab/gallery.py` | `tests/test_gallery.py::test_a_plan_short_of_a_row_fails_the_coverage_check` |
| gallery kit DRC | clean | `zadiab/gallery.py` | `tests/test_gallery.py::test_feedthrough_with_vias_on_the_row_edge_fails_when_staggered` |
| shuttle density per layer | the kit deck's Min and Max of each layer | `zadiab/block/shuttle.py` | `tests/test_shuttle.py::test_one_layer_just_past_one_limit_fails_alone` |
| shuttle kit DRC (full deck) | clean | `zadiab/block/shuttle.py` | `tests/test_shuttle.py::test_a_metal1_wire_one_step_narrow_fails_the_full_deck` |
| VPC rail IR drop | <= 1 % of VDD | `zadiab/shortfalls.py` | `tests/test_shortfalls.py::test_a_rail_drop_just_past_its_limit_is_listed`, `tests/test_shortfalls.py::test_a_rail_drop_at_its_limit_is_not_listed`, `tests/test_shortfalls.py::test_the_budget_row_just_past_the_drop_limit_is_listed` |
| CI on 2 cores | 60 minutes | `.ci/run` | `tests/test_house.py::test_ci_past_its_limit_fails` |
