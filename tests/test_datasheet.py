import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "doc"))
import datasheet  # noqa: E402

CASES = os.path.join(HERE, "cases", "datasheet")


def test_cycles_known_answer():
    cycles = datasheet.read_cycles(os.path.join(CASES, "post_good.log"))
    assert len(cycles) == 3
    assert cycles[0] == (-2.0, -2.01508, 107.26, 147.55, 105.64)
    assert cycles[2][:2] == (50.0, 49.9973)


def test_cycles_with_a_missing_figure_fail():
    with pytest.raises(datasheet.DatasheetError, match="2 cycle lines but 2 inputs and 1 outputs"):
        datasheet.read_cycles(os.path.join(CASES, "post_short.log"))


def test_cycles_garbled_line_fails():
    with pytest.raises(datasheet.DatasheetError, match="unparsed"):
        datasheet.read_cycles(os.path.join(CASES, "post_garbled.log"))


def test_cycles_missing_file_fails():
    with pytest.raises(datasheet.DatasheetError, match="no such file"):
        datasheet.read_cycles(os.path.join(CASES, "absent.log"))


def test_values_known_answer():
    values = datasheet.read_values(os.path.join(CASES, "values.csv"))
    assert values["conversion"] == [("tt", 0.0301643, "schematic"), ("ss_cold", 0.022404, "schematic")]


def test_values_garbled_fails():
    with pytest.raises(datasheet.DatasheetError, match="no number"):
        datasheet.read_values(os.path.join(CASES, "values_garbled.csv"))


def test_worst_of_a_max_row_in_both_orders():
    values = datasheet.read_values(os.path.join(CASES, "values.csv"))
    spec = {"name": "startup", "max": 3}
    # tt lists the larger value first, ss_cold last
    assert datasheet.row_cells(spec, values["startup"], ["tt", "ss_cold", "ff_hot"]) == ["2.36", "2.383", ""]


def test_worst_of_a_min_row_in_both_orders():
    values = datasheet.read_values(os.path.join(CASES, "values.csv"))
    spec = {"name": "phase_margin", "min": 55}
    # tt lists the smaller value first, ff_hot last
    assert datasheet.row_cells(spec, values["phase_margin"], ["tt", "ff_hot"]) == ["89.99", "89.91"]


def test_worst_needs_a_limit_and_a_value():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.worst([1.0], {"name": "free"})
    with pytest.raises(datasheet.DatasheetError):
        datasheet.worst([], {"name": "empty", "max": 1})


def test_corner_of_places():
    assert datasheet.corner_of("tt sample 3") == "tt"
    assert datasheet.corner_of("ss_cold dvdd=1.08 vdd=3.6") == "ss_cold"


def test_figures_known_answer():
    figures = datasheet.read_figures(os.path.join(CASES, "flow_good.log"), ["setup_slack_ns", "hold_slack_ns"])
    assert figures == {"setup_slack_ns": 59.626, "hold_slack_ns": 0.1875}


def test_figures_garbled_or_missing_fail():
    with pytest.raises(datasheet.DatasheetError, match="unparsed"):
        datasheet.read_figures(os.path.join(CASES, "flow_garbled.log"), ["setup_slack_ns"])
    with pytest.raises(datasheet.DatasheetError, match="no figure die_area_um2"):
        datasheet.read_figures(os.path.join(CASES, "flow_good.log"), ["cells", "die_area_um2"])


def test_segment_choice_must_agree():
    same = {"tt": {"segment_periods": 4, "cycles": 26}, "ff_hot": {"segment_periods": 4, "cycles": 26}}
    assert datasheet.segment_choice(same) == (4, 26)
    differ = {"tt": {"segment_periods": 4, "cycles": 26}, "ff_hot": {"segment_periods": 4, "cycles": 27}}
    with pytest.raises(datasheet.DatasheetError, match="different P and K"):
        datasheet.segment_choice(differ)


def test_columns_missing_file_or_column_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no such file"):
        datasheet.read_columns(str(tmp_path / "absent.txt"), ["frequency"])
    table = tmp_path / "loop.txt"
    table.write_text(" frequency loop_db\n 1e3 40.0\n 2e3 34.0\n")
    assert list(datasheet.read_columns(str(table), ["frequency", "loop_db"])["loop_db"]) == [40.0, 34.0]
    with pytest.raises(datasheet.DatasheetError, match="no column loop_deg"):
        datasheet.read_columns(str(table), ["frequency", "loop_deg"])


def test_largest_term_in_either_order():
    terms = {"kt_c": 2.3, "ota": 1.3, "comparator": 1.4, "pump_white": 1.4, "pump_flicker": 1.6, "quantisation": 2.0}
    assert datasheet.largest_term({"noise_uv": terms}).startswith("kT/C")
    terms.update(kt_c=2.0, quantisation=2.3)
    assert datasheet.largest_term({"noise_uv": terms}).startswith("count quantisation")


def test_pending_text_names_the_pending_rows():
    assert datasheet.pending_text({("readout", "noise"): "met"}) == "No row is pending."
    text = datasheet.pending_text({("readout", "noise"): "pending", ("readout", "flow_hold"): "pending",
                                   ("core", "phase_margin"): "met"})
    assert "flow_hold, noise" in text


def power_down_values(wake_tt=2.0):
    rows = {"pd_current": [("tt", 20.0, "s"), ("ss_cold", 10.0, "s"), ("ff_hot", 40.0, "s")],
            "dvdd_loss_current": [("tt", 18.0, "s"), ("ss_cold", 9.0, "s"), ("ff_hot", 30.0, "s")],
            "wake": [("tt", wake_tt, "s"), ("ss_cold", 2.3, "s"), ("ff_hot", 2.1, "s")],
            "supply_current": [("tt", 50.0, "s")]}
    models = {"tt": {"parameters": {"avdd": 3.3}, "measurement_s": 0.08,
                     "model_period_check_s": {"offset": 80e-6}}}
    return rows, models


def test_power_down_energy_of_hand_numbers():
    # 3.3 V * 50 uA * 80 ms = 13.2 uJ; the wake, 2 periods of 80 us, 3.3 V * 50 uA * 160 us = 26 nJ
    rows, models = power_down_values()
    text = datasheet.power_down_text(rows, models)
    assert "takes 13.2 µJ" in text and "160 µs, 26 nJ" in text
    assert "| ff_hot | 40.0 nA | 30.0 nA | 2.10 periods |" in text
    assert "draws 20 nA" in text


def test_power_down_text_fails_on_a_missing_corner():
    rows, models = power_down_values()
    rows["wake"] = rows["wake"][:2]
    with pytest.raises(datasheet.DatasheetError, match="ff_hot"):
        datasheet.power_down_text(rows, models)
    del rows["pd_current"]
    with pytest.raises(datasheet.DatasheetError, match="pd_current"):
        datasheet.power_down_text(rows, models)


def test_only_the_datasheet_outputs_are_its_own():
    assert datasheet.is_output("doc/datasheet.md")
    assert datasheet.is_output("doc/curve_noise.png")
    assert not datasheet.is_output("doc/datasheet.md.in")
    assert not datasheet.is_output("doc/ota_layout.png")
    assert not datasheet.is_output("spice/ota.sp")
    assert not datasheet.is_output("curve_noise.png")


def test_source_follows_the_netlists():
    spec = {"name": "conversion", "figure": "convert.error_pct_fs"}
    assert datasheet.source_of(spec, {"configured"}) == "extracted blocks"
    assert datasheet.source_of(spec, {"layout"}) == "extracted layout"
    assert datasheet.source_of(spec, {"schematic", "configured"}) == "transistors, some blocks from their schematic"
    assert datasheet.source_of({"name": "noise", "figure": "model.noise_uv"}, {"configured"}).startswith("model")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.source_of(spec, {"nokit"})


def test_cell_table_lists_every_drawn_cell_with_its_checks():
    report = {"figures": {"ota.area_um2": 6270.3, "ota.wiring_fF": 760.6, "bias.area_um2": 44335.0,
                         "bias.wiring_fF": 2923.4},
              "checks": {"lvs": {"items": [{"name": "ota", "status": "pass"}, {"name": "bias", "status": "fail"}]},
                         "drc": {"items": [{"name": "ota", "status": "pass"}, {"name": "bias", "status": "pass"}]}}}
    table = datasheet.cell_table(report)
    assert "| ota | 6270 µm² | 761 fF | 0 errors | match |" in table
    assert "| bias | 44335 µm² | 2923 fF | 0 errors | no match |" in table
    assert "| all cells | 50605 µm² |" in table
    assert datasheet.cell_pictures(report) == "![bias layout](bias_layout.png)"
    del report["figures"]["bias.wiring_fF"]
    with pytest.raises(datasheet.DatasheetError):
        datasheet.cell_table(report)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.cell_table({"figures": {}, "checks": {}})
