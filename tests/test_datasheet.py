# ==============================================================================
# test_datasheet.py : datasheet parsing, tables and spectrum
# ==============================================================================
import importlib.util
import math
import pathlib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "datasheet"
CORNERS = ["tt", "ss_cold", "ff_hot"]

spec = importlib.util.spec_from_file_location("datasheet", ROOT / "scripts" / "datasheet.py")
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)
DatasheetError = datasheet.DatasheetError


@pytest.fixture(scope="module")
def rows():
    found, _ = datasheet.load_rows(ROOT / "signoff" / "haalo.toml", "haalo")
    return {row.name: row for row in found}


@pytest.fixture(scope="module")
def values():
    return datasheet.read_values(CASES / "values.csv", CORNERS)


# ------------------------------------------------------------------------------
# values.csv
# ------------------------------------------------------------------------------
def test_known_rows_give_their_cells(rows, values):
    assert datasheet.cells(rows["dnl"], values["dnl"], CORNERS) == ["0.115", "0.125", "0.375"]
    assert datasheet.cells(rows["kickback"], values["kickback"], CORNERS) == \
        ["6.19", "not run", "7.95"]
    assert datasheet.cells(rows["dnl_250"], values["dnl_250"], CORNERS) == ["0.133", "", ""]
    assert datasheet.cells(rows["offset_sigma"], values["offset_sigma"], CORNERS) == \
        ["4.69", "not run", "not run"]


def test_absent_row_reads_not_run_never_zero(rows, values):
    assert datasheet.cells(rows["model_check"], values.get("model_check", []), CORNERS) == \
        ["not run", "", ""]
    assert datasheet.state(rows["model_check"], [], "the model is not built yet") == \
        "not run, pending (the model is not built yet)"


def test_where_cells_give_corner_and_detail(values):
    assert [(value.corner, value.detail) for value in values["offset_sigma"]] == \
        [("tt", "sigma of 30 samples")]
    assert values["dnl_250"][0].detail == "fs_mhz=250"
    assert datasheet.corner_of("ss_cold_sample_3", CORNERS) == ("ss_cold", "sample_3")


def test_samples_show_their_worst_against_a_lower_limit(rows, values):
    assert datasheet.cells(rows["sndr"], values["sndr"], CORNERS)[0] == "21.3"
    assert datasheet.state(rows["sndr"], values["sndr"], None) == \
        "missed, not run at ss_cold and ff_hot"


def test_state_names_met_missed_and_stretch(rows, values):
    assert datasheet.state(rows["dnl"], values["dnl"], None) == "missed"
    assert datasheet.state(rows["dnl"], values["dnl"][:2], None) == "met, not run at ff_hot"
    assert datasheet.state(rows["dnl_250"], values["dnl_250"], None) == "stretch, met"


@pytest.mark.parametrize("name", ["values_bad_header.csv", "values_bad_number.csv",
                                  "values_short_line.csv", "values_unknown_corner.csv",
                                  "values_nan.csv"])
def test_garbled_values_fail(name):
    with pytest.raises(DatasheetError):
        datasheet.read_values(CASES / name, CORNERS)


def test_missing_values_fail_and_say_to_run_make_test():
    with pytest.raises(DatasheetError, match="run make test first"):
        datasheet.read_values(CASES / "absent.csv", CORNERS)


# ------------------------------------------------------------------------------
# Limits and worst values
# ------------------------------------------------------------------------------
def test_worst_against_an_upper_limit_in_both_orders(rows):
    assert datasheet.worst(rows["kickback"], [4.8, 7.9]) == 7.9
    assert datasheet.worst(rows["kickback"], [7.9, 4.8]) == 7.9


def test_worst_against_a_lower_limit_in_both_orders(rows):
    assert datasheet.worst(rows["sndr"], [21.25, 24.0]) == 21.25
    assert datasheet.worst(rows["sndr"], [24.0, 21.25]) == 21.25


def test_worst_of_a_two_sided_row_takes_either_sign():
    row = datasheet.Row("offset_systematic", "core_offset.offset_mv", -4.7, 4.7, "mV", CORNERS)
    assert datasheet.worst(row, [-0.936, 0.316]) == -0.936
    assert datasheet.worst(row, [0.316, -0.936]) == -0.936
    assert datasheet.worst(row, [-0.3, 0.9]) == 0.9
    assert datasheet.within(row, -4.7) and not datasheet.within(row, -4.8)
    assert datasheet.limit_text(row) == "-4.7 to 4.7 mV"


def test_rows_without_words_borrow_their_twins(rows):
    assert rows["offset_sigma_stretch"].about == rows["offset_sigma"].about
    assert rows["dnl_250"].about == "as dnl, at fs_mhz = 250"


@pytest.mark.parametrize("value, text", [(6.185, "6.19"), (-0.3101, "-0.310"), (0.0, "0"),
                                         (58.198, "58.2"), (6034.6, "6035"), (3.0, "3"),
                                         (0.08, "0.08")])
def test_numbers_keep_three_digits(value, text):
    assert datasheet.number(value) == text


# ------------------------------------------------------------------------------
# Logs, pending list and sources
# ------------------------------------------------------------------------------
def test_figure_reads_one_name_value_line():
    assert datasheet.figure(CASES / "run.log", "offset_mv") == 12.9681
    assert datasheet.figure(CASES / "run.log", "read_ns") == 3


def test_figure_printed_twice_or_never_fails():
    with pytest.raises(DatasheetError, match="2 times"):
        datasheet.figure(CASES / "run.log", "decided")
    with pytest.raises(DatasheetError, match="0 times"):
        datasheet.figure(CASES / "run.log", "sndr_db")
    with pytest.raises(DatasheetError):
        datasheet.figure(CASES / "absent.log", "offset_mv")


def test_absent_run_folder_is_not_run_but_an_empty_one_fails(tmp_path):
    assert datasheet.figure_or_not_run(CASES / "no_such_run", "sndr_db") is None
    with pytest.raises(DatasheetError, match="no run.log"):
        datasheet.figure_or_not_run(tmp_path, "sndr_db")


def test_pending_rows_match_with_wildcards():
    pending = datasheet.read_pending(CASES / "pending")
    assert datasheet.pending_reason(pending, "haalo", "flow_setup_slow") is not None
    assert datasheet.pending_reason(pending, "haalo", "dnl") is None
    assert datasheet.pending_reason(pending, "core", "sndr") is None


def test_source_follows_the_run_folders(rows):
    netlist = [datasheet.Value("tt", "", 0.1, "LSB", "schematic")]
    spec = CASES / "spec"
    assert datasheet.source(rows["dnl"], netlist, spec) == "extracted core"
    assert datasheet.source(rows["kickback"], netlist, spec) == "schematic"
    assert datasheet.source(rows["sndr"], [], spec) == "model"
    assert datasheet.source(rows["logic_bench"], [], spec) == "RTL"
    assert datasheet.source(rows["flow_hold_fast"], [], spec) == "flow"
    layout = [datasheet.Value("tt", "", -0.3, "mV", "layout")]
    assert datasheet.source(rows["dnl"], layout, spec) == "extracted layout"


def test_codes_are_read_whole_and_counted():
    assert list(datasheet.read_codes(CASES / "codes.txt", 8)) == [5, 11, 3, 12, 2, 13, 1, 14]
    with pytest.raises(DatasheetError):
        datasheet.read_codes(CASES / "codes.txt", 64)
    with pytest.raises(DatasheetError):
        datasheet.read_codes(CASES / "codes_garbled.txt")


# ------------------------------------------------------------------------------
# README table and spectrum
# ------------------------------------------------------------------------------
def test_readme_table_is_replaced_between_its_markers():
    text = datasheet.replace_readme_table(CASES / "readme.md", "| new | table |")
    assert "| old | table |" not in text
    assert "| new | table |" in text
    assert text.startswith("# Title\n\nText above.\n") and text.endswith("Text below.\n")


def test_readme_without_markers_fails():
    with pytest.raises(DatasheetError, match="marker"):
        datasheet.replace_readme_table(CASES / "codes.txt", "| new |")


def test_table_cells_escape_the_bar():
    assert "largest \\|DNL\\|" in datasheet.markdown_table(["row"], [["largest |DNL|"]])


def test_full_scale_sine_reads_zero_dbfs_at_its_bin():
    n = np.arange(64)
    spectrum = datasheet.spectrum_dbfs(7.5 + 8 * np.cos(2 * math.pi * 31 / 64 * n))
    assert spectrum[31] == pytest.approx(0, abs=0.01)
    assert np.max(np.delete(spectrum, 31)) < -100


def test_half_scale_sine_reads_six_db_down():
    n = np.arange(1024)
    spectrum = datasheet.spectrum_dbfs(7.5 + 4 * np.sin(2 * math.pi * 497 / 1024 * n))
    assert spectrum[497] == pytest.approx(-6.02, abs=0.01)
    with pytest.raises(DatasheetError):
        datasheet.spectrum_dbfs([1, 2, 3])


def test_agreement_names_each_corner_on_its_side():
    sines = {"tt": {"sndr": 24.4, "model_record": 26.1}, "ss_cold": {"sndr": 25.1, "model_record": 26.0},
             "ff_hot": {"sndr": 25.7, "model_record": 24.5}}
    text = datasheet.agreement(sines, [("model_sine_tt", "over at tt")])
    assert "within 1 dB of the transistors at ss_cold, and differs by +1.7 dB at tt, -1.2 dB at ff_hot" in text
    assert "model_sine_tt" in text
    assert datasheet.agreement({"tt": {"sndr": 24.4, "model_record": None}}, []) == (
        f"The comparison was {datasheet.NOT_RUN}.")
