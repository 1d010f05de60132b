"""The list of unmet figures: every items.toml ID not yet built, and every figure not yet met.

An ID counts as built only when the tests named for it in BUILT exist (tests/test_unmet.py checks
that each named test is defined). Accuracy gates are never on this list: they fail CI when missed.
Figures to reach (gate=False in build/figures.json) stand here with their measured value until met.
"""
from __future__ import annotations

from ribboncap.acceptance import figures
from ribboncap.inputs import config

# item ID -> tests that build and prove it (file::function).
BUILT: dict[str, list[str]] = {
    "method.single_wire": ["tests/test_methods.py::test_coefficients_as_printed",
                           "tests/test_methods.py::test_hand_eval_unit_ratios",
                           "tests/test_methods.py::test_hand_eval_off_unit_ratios",
                           "tests/test_methods.py::test_missing_formula_line_fails"],
    "method.two_wire": ["tests/test_methods.py::test_coefficients_as_printed",
                        "tests/test_methods.py::test_hand_eval_unit_ratios",
                        "tests/test_methods.py::test_hand_eval_off_unit_ratios",
                        "tests/test_methods.py::test_missing_formula_line_fails"],
    "corner.delay": ["tests/test_geometry.py::test_each_pick_independent_of_order",
                     "tests/test_geometry.py::test_min_max_not_exchanged",
                     "tests/test_geometry.py::test_corners_from_config",
                     "tests/test_geometry.py::test_derived_values_equal_limits",
                     "tests/test_geometry.py::test_pitch_kept"],
    "corner.race": ["tests/test_geometry.py::test_each_pick_independent_of_order",
                    "tests/test_geometry.py::test_min_max_not_exchanged",
                    "tests/test_geometry.py::test_corners_from_config",
                    "tests/test_geometry.py::test_derived_values_equal_limits",
                    "tests/test_geometry.py::test_pitch_kept"],
    "analysis.setup": ["tests/test_config_vs_spec.py::test_corner_rc_pairs_equal_spec",
                       "tests/test_sta.py::test_table_says_what_was_run_and_what_was_not"],
    "analysis.hold": ["tests/test_config_vs_spec.py::test_corner_rc_pairs_equal_spec",
                      "tests/test_sta.py::test_table_says_what_was_run_and_what_was_not"],
    "analysis.typical": ["tests/test_config_vs_spec.py::test_corner_rc_pairs_equal_spec",
                         "tests/test_bench.py::test_deck_takes_config_header_and_kit"],
    "structure.Metal2.substrate": ["tests/test_layout.py::test_redraw_matches_committed_bytes",
                                   "tests/test_layout.py::test_geometry_grid_and_labels",
                                   "tests/test_layout.py::test_structure_set_matches_spec",
                                   "tests/test_extract.py::test_all_lengths_extracted",
                                   "tests/test_extract.py::test_against_magic_tech_rule",
                                   "tests/test_extract.py::test_garbled_gds_fails",
                                   "tests/test_extract.py::test_missing_label_fails",
                                   "tests/test_extract.py::test_missing_magic_fails"],
    "bench.sg13g2_dfrbp_1.D.sg13g2_buf_4": ["tests/test_bench.py::test_deck_takes_config_header_and_kit",
                                           "tests/test_bench.py::test_edge_senses_in_deck",
                                           "tests/test_bench.py::test_senses_of_pushout_and_glitch",
                                           "tests/test_bench.py::test_independent_simulation_agrees",
                                           "tests/test_bench.py::test_truncated_ngspice_output_fails",
                                           "tests/test_bench.py::test_run_spine_frame"],
    "accuracy.xt_unseen": ["tests/test_xtmodel.py::test_accuracy_gates_on_magic_caps",
                           "tests/test_xtmodel.py::test_fit_given_judged_rows_raises",
                           "tests/test_xtmodel.py::test_fit_ignores_judged_rows",
                           "tests/test_xtmodel.py::test_delay_gate_relative_term",
                           "tests/test_xtmodel.py::test_delay_gate_absolute_term"],
    "accuracy.glitch": ["tests/test_xtmodel.py::test_accuracy_gates_on_magic_caps",
                        "tests/test_xtmodel.py::test_glitch_gate_absolute"],
    "accuracy.header": ["tests/test_liberty_io.py::test_kit_header",
                        "tests/test_liberty_io.py::test_header_values_follow_the_file",
                        "tests/test_liberty_writer.py::test_units_follow_the_header",
                        "tests/test_bench.py::test_deck_takes_config_header_and_kit"],
    "accuracy.interpolation": ["tests/test_interp.py::test_first_cell_off_grid_in_both_axes",
                               "tests/test_interp.py::test_last_interval_of_both_axes",
                               "tests/test_interp.py::test_axes_are_not_swapped",
                               "tests/test_xtmodel.py::test_curve_off_grid_inside_and_beyond"],
    "fault.cm_to_ground": ["tests/test_faults.py::test_patch_header_states_deliberate_bug",
                           "tests/test_faults.py::test_cm_to_ground_caught_by_pushout"],
    "format.spef_read": ["tests/test_sta.py::test_opensta_holds_the_spef_caps_grounded_at_1x",
                         "tests/test_sta.py::test_spef_without_cap_fails_in_the_opensta_run",
                         "tests/test_sta.py::test_opensta_reading_an_empty_spef_raises"],
    "format.sdf_read": ["tests/test_sta.py::test_sdf_written_and_read_back_gives_the_same_paths"],
    "pvt.typ": ["tests/test_characterise.py::test_decks_are_filled_and_use_the_corner",
                "tests/test_characterise.py::test_corners_are_ordered_slow_typ_fast",
                "tests/test_libcompare.py::test_kit_median_gate_passes",
                "tests/test_libcompare.py::test_direct_gate_passes",
                "tests/test_liberty_writer.py::test_written_spine_liberty_round_trip"],
    "pvt.slow": ["tests/test_characterise.py::test_decks_are_filled_and_use_the_corner",
                 "tests/test_characterise.py::test_corners_are_ordered_slow_typ_fast",
                 "tests/test_libcompare.py::test_kit_median_gate_passes",
                 "tests/test_libcompare.py::test_direct_gate_passes",
                 "tests/test_libcompare.py::test_swapped_corner_is_caught",
                 "tests/test_liberty_writer.py::test_written_spine_liberty_round_trip"],
    "pvt.fast": ["tests/test_characterise.py::test_decks_are_filled_and_use_the_corner",
                 "tests/test_characterise.py::test_corners_are_ordered_slow_typ_fast",
                 "tests/test_libcompare.py::test_kit_median_gate_passes",
                 "tests/test_libcompare.py::test_direct_gate_passes",
                 "tests/test_libcompare.py::test_swapped_corner_is_caught",
                 "tests/test_liberty_writer.py::test_written_spine_liberty_round_trip"],
    "liberty.sg13g2_inv_1": ["tests/test_characterise.py::test_tables_grow_with_load_and_are_positive",
                             "tests/test_characterise.py::test_pin_caps_all_pins_positive",
                             "tests/test_pincap.py::test_charge_and_ac_agree",
                             "tests/test_libcompare.py::test_kit_median_gate_passes",
                             "tests/test_libcompare.py::test_direct_gate_passes",
                             "tests/test_libcompare.py::test_edges_and_responses_agree"],
    "liberty.sg13g2_buf_4": ["tests/test_characterise.py::test_tables_grow_with_load_and_are_positive",
                             "tests/test_characterise.py::test_pin_caps_all_pins_positive",
                             "tests/test_pincap.py::test_charge_and_ac_agree",
                             "tests/test_libcompare.py::test_kit_median_gate_passes",
                             "tests/test_libcompare.py::test_direct_gate_passes",
                             "tests/test_libcompare.py::test_edges_and_responses_agree"],
    "format.liberty_read": ["tests/test_yosys_map.py::test_opensta_reads_the_liberty",
                            "tests/test_yosys_map.py::test_yosys_maps_with_the_liberty",
                            "tests/test_yosys_map.py::test_truncated_liberty_fails_both_tools",
                            "tests/test_yosys_map.py::test_liberty_without_ff_group_fails_mapping"],
    "accuracy.lib_direct_worst": ["tests/test_libcompare.py::test_direct_gate_passes",
                                  "tests/test_libcompare.py::test_direct_gate_relative_term",
                                  "tests/test_libcompare.py::test_direct_gate_absolute_term",
                                  "tests/test_libcompare.py::test_direct_points_rules",
                                  "tests/test_characterise.py::test_gate_points_from_the_index_by_hand"],
    "accuracy.paths": ["tests/test_sta.py::test_sta_path_delay_against_coupled_ngspice",
                       "tests/test_sta.py::test_path_gate_just_inside_and_just_past",
                       "tests/test_sta.py::test_path_gate_names_the_single_failing_item_both_orders",
                       "tests/test_sta.py::test_a_swapped_edge_would_fail_the_gate"],
    "report.run_and_not_run": ["tests/test_report.py::test_report_says_what_was_not_run",
                               "tests/test_sta.py::test_table_says_what_was_run_and_what_was_not"],
    "ci.sample": ["tests/test_characterise.py::test_tables_grow_with_load_and_are_positive",
                  "tests/test_liberty_writer.py::test_written_spine_liberty_round_trip",
                  "tests/test_bench.py::test_run_spine_frame",
                  "tests/test_xtmodel.py::test_accuracy_gates_on_magic_caps"],
    "ci.time": ["tests/test_ci.py::test_ci_time_limit_is_the_specifications",
                "tests/test_ci.py::test_ci_runs_the_readme_test_command"],
    "spef.two_wire": ["tests/test_spef.py::test_round_trip_totals",
                      "tests/test_spef.py::test_each_coupling_cap_in_both_nets",
                      "tests/test_sta.py::test_table_says_what_was_run_and_what_was_not"],
}

# Why an item is not built yet, where the reason is more than "a later issue".
NOT_BUILT: dict[str, str] = {
    "method.hand_eval": "built for single_wire and two_wire only; the three-conductor module does not exist yet",
    "structure.Metal1.substrate": "only Metal2 over substrate is drawn and extracted in the spine",
    "spef.magic": "written at nominal drawn geometry only: Magic extracts the drawn layout, so it can't give "
                  "the delay or race geometry (corner widths are off the 5 nm grid; thickness is the tech's)",
    "sta.shift_register": "two flops of sg13g2_dfrbp_1 only; the other victim cells are not in the design",
    "sta.slack": "slacks from the Magic and two-wire SPEFs timed with the kit's Liberty only (the project's "
                 "Liberty has no setup or hold arc yet, so its runs give data-path delays and no slack); "
                 "area_perimeter, single_wire and three_conductor SPEFs are not written",
    "sta.vs_ngspice": "path delays compared with coupled ngspice; slacks are not (setup and hold are not "
                      "measured in ngspice yet)",
    "accuracy.cap_histograms": "two of four methods (single_wire, two_wire), Metal2 over substrate only",
    "accuracy.lib_kit_median": "plain netlists only; no extracted cell views are characterised",
    "report.histograms": "histogram of two of four methods only",
    "liberty.sg13g2_dfrbp_1": "clk-to-q, clear arcs and pin capacitances built; setup and hold arcs are not",
    "bench.sg13g2_dfrbp_1.D.sg13g2_inv_1": "the spine drives the victim with sg13g2_buf_4 only",
    "capture.sg13g2_dfrbp_1": "the capture check is not built",
}

# Figures to reach that every full build measures; a build that did not measure one lists it.
EXPECTED_FIGURES: list[str] = [
    "cap.median.single_wire.Metal2.substrate",
    "cap.median.two_wire.Metal2.substrate",
    "accuracy.xt_unseen_slew",
    "sta.paths_kit_liberty",
] + [f"liberty.direct_cell_sample.{pvt}" for pvt in ("typ", "slow", "fast")]


def rows() -> list[str]:
    out = []
    for item in config.items():
        iid = item["id"]
        if iid not in BUILT:
            out.append(f"not built  {iid}: {NOT_BUILT.get(iid, item['text'])}")
    measured = figures.load()
    for fid in EXPECTED_FIGURES:
        if fid not in measured:
            out.append(f"not measured  {fid}: no value in build/figures.json (run the tests or `ribboncap run`)")
    for fid, f in sorted(measured.items()):
        if not f["gate"] and not f["passed"]:
            out.append(f"unmet figure  {fid}: {f['text']} [made by: {f['command']}]")
    return out


def text() -> str:
    r = rows()
    head = f"ribboncap unmet list: {len(r)} row(s)"
    return "\n".join([head] + ["  " + x for x in r])
