"""Tests of the datasheet script: its tables, the marker blocks and its failures."""

import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(CASES))

import datasheet  # noqa: E402
import make_cases  # noqa: E402
from model import figures as fig  # noqa: E402

TABLE = CASES / "datasheet"
COLUMNS = ("label", "unit", "limit", "min", "typical", "max", "worst", "view", "run")


@pytest.fixture(scope="module")
def table():
    corners, specs = datasheet.read_config(TABLE / "config.toml")
    values = datasheet.read_values(TABLE / "values.csv")
    rows = datasheet.key_rows(values, specs, corners)
    return {name: dict(zip(COLUMNS, row)) for name, row in zip(specs, rows)}


# Key-parameter table

def test_config_takes_corners_and_rows_of_both_files():
    corners, specs = datasheet.read_config(TABLE / "config.toml")
    assert corners == ["tt", "ss_cold", "ff_hot"]
    assert specs["gain_range"]["locked"] and not specs["step_error_mismatch"]["locked"]


def test_min_typical_max_when_least_comes_second(table):
    row = table["gain_range"]
    assert (row["min"], row["typical"], row["max"]) == ("9.50", "11.00", "12.50")
    assert row["worst"] == "9.50 at ss_cold"
    assert row["limit"] == "at least 8"


def test_min_typical_max_when_greatest_comes_second(table):
    row = table["max_gain"]
    assert (row["min"], row["typical"], row["max"]) == ("10.00", "12.00", "14.00")
    assert row["worst"] == "10.00 at ff_hot"


def test_worst_is_nearest_either_bar(table):
    row = table["range_step"]
    assert row["worst"] == "6.90 at ss_cold"
    assert row["limit"] == "5 to 7"


def test_samples_give_their_spread_and_worst_sample(table):
    row = table["step_error_mismatch"]
    assert (row["min"], row["typical"], row["max"]) == ("0.1", "n/a", "0.45")
    assert row["worst"] == "0.45 at tt sample 2"
    assert row["run"] == "ac, 3 mismatch samples at tt"
    assert row["limit"] == "at most 0.5 (project)"


def test_row_missing_from_the_run_says_so(table):
    row = table["ip1db"]
    assert row["min"] == row["typical"] == row["max"] == "not in this run"


def test_one_corner_row(table):
    row = table["phase_variation_typical"]
    assert (row["min"], row["typical"], row["max"]) == ("tt only", "0.8", "tt only")
    assert row["run"] == "ac, tt"
    assert row["limit"] == "at most 1 at tt (stretch)"


def test_row_of_one_corner_is_judged_there_alone(table):
    row = table["power"]
    assert (row["min"], row["typical"], row["max"]) == ("7.90", "7.90", "8.60")
    assert row["worst"] == "7.90 at tt"
    assert row["run"] == "tran, 2 corners"


def test_lacking_corners_are_named(table):
    assert table["noise_figure"]["run"] == "noise, 2 corners, ss_cold not in this run"
    assert table["noise_figure"]["limit"] == "at most 10 (stretch)"
    assert table["model_agreement"]["run"] == "model, 2 corners, ff_hot not in this run"


def test_model_rows_have_the_model_view(table):
    assert table["model_agreement"]["view"] == "model"
    assert table["gain_range"]["view"] == "extracted core, DAC and bias"


def test_extra_rows_follow():
    extra = [("Output resonance", "GHz", "none", {"ss_cold": 2.58, "tt": 2.70}, "extracted core", "x")]
    rows = datasheet.key_rows({}, {}, ["tt", "ss_cold"], extra)
    assert rows == [["Output resonance", "GHz", "none", "2.580", "2.700", "2.700", "", "extracted core", "x, 2 corners"]]


@pytest.mark.parametrize("found", [{"tt": 0.12, "ss_cold": 0.27, "ff_hot": 0.03},
                                   {"ss_cold": 0.27, "tt": 0.12, "ff_hot": 0.03}])
def test_extra_row_with_bounds_names_its_worst(found):
    extra = [datasheet.Extra("Range gap", "deg", "aim under 0.3 (project)", found, "extracted core", "ac",
                             {"max": 0.3})]
    rows = datasheet.key_rows({}, {}, ["tt", "ss_cold", "ff_hot"], extra)
    assert rows == [["Range gap", "deg", "aim under 0.3 (project)", "0.03", "0.12", "0.27", "0.27 at ss_cold",
                     "extracted core", "ac, 3 corners"]]


def test_row_outside_the_configuration_fails():
    corners, specs = datasheet.read_config(TABLE / "config.toml")
    with pytest.raises(datasheet.DatasheetError, match="lacks: gain_error"):
        datasheet.key_rows({"gain_error": [("tt", 1.0, "dB")]}, specs, corners)


@pytest.mark.parametrize("text, message", [
    ("", "header"),
    ("row,where,value\n", "header"),
    ("row,where,value,unit,netlist\ngain_range,tt,eleven,dB,schematic\n", "unparsable"),
    ("row,where,value,unit,netlist\ngain_range,tt,nan,dB,schematic\n", "finite"),
    ("row,where,value,unit,netlist\ngain_range,tt,11\n", "3 fields"),
])
def test_garbled_values_fail(tmp_path, text, message):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.read_values(path)


def test_missing_values_fail(tmp_path):
    with pytest.raises(fig.FigureError, match="missing"):
        datasheet.read_values(tmp_path / "values.csv")


# Reference current table

@pytest.fixture
def reference_run(tmp_path):
    folder = tmp_path / "reference"
    shutil.copytree(TABLE / "reference", folder / "spec")
    return folder


@pytest.fixture
def reference_table(reference_run):
    _, specs = datasheet.read_config(TABLE / "config.toml")
    values = datasheet.read_values(TABLE / "values.csv")
    nominal = datasheet.nominal_figures(values, {"tt": {"range_gap_deg": 0.2}})
    rows = datasheet.reference_rows(datasheet.read_reference(reference_run), nominal, specs)
    return {(row[0], row[1]): row[2:] for row in rows}


def test_reference_rows_in_corner_order(reference_table):
    corners = [corner for corner, _ in reference_table]
    assert corners == ["tt"] * 7 + ["ss_hot"] * 6 + ["ff_cold"] * 8


def test_reference_least_margin_at_the_low_end(reference_table):
    row = reference_table["tt", datasheet.LABELS["gain_range"]]
    assert row == ["dB", "at least 8", "10.80", "11.00", "11.20", "2.80"]


def test_reference_least_margin_at_the_high_end(reference_table):
    row = reference_table["tt", datasheet.LABELS["max_gain"]]
    assert row == ["dB", "at least 8", "12.30", "12.00", "11.90", "3.90"]


def test_reference_least_margin_to_the_nearer_bar(reference_table):
    assert reference_table["tt", datasheet.LABELS["range_step"]][-1] == "0.95"
    assert reference_table["ss_hot", datasheet.LABELS["range_step"]][-1] == "0.96"


def test_reference_range_gap_against_its_aim(reference_table):
    row = reference_table["tt", datasheet.LABELS["range_gap"]]
    assert row == ["deg", "aim under 0.3 (project)", "0.21", "0.2", "0.25", "0.05"]


def test_reference_rows_at_one_corner(reference_table):
    assert reference_table["tt", datasheet.LABELS["power"]] == ["mW", "at most 9", "7.20", "7.90", "8.60", "0.4"]
    assert reference_table["ff_cold", datasheet.LABELS["ip1db"]] == [
        "dBm", "at least -15", "-13.50", "not in this run", "-13.00", "1.50"]
    assert reference_table["ff_cold", datasheet.LABELS["quad_voltage"]] == [
        "V", "at most 1.95 (stretch, project)", "1.900", "not in this run", "1.930", "0.020"]


def test_reference_nominal_missing_from_the_main_run(reference_table):
    assert reference_table["tt", datasheet.LABELS["step_error"]][3] == "not in this run"
    assert reference_table["ss_hot", datasheet.LABELS["phase_variation"]][2:] == [
        "0.2", "not in this run", "0.1", "2.80"]


def test_reference_row_outside_the_configuration_has_no_limit(reference_run):
    values = datasheet.read_values(TABLE / "values.csv")
    rows = datasheet.reference_rows(datasheet.read_reference(reference_run), datasheet.nominal_figures(values, {}), {})
    assert rows[0][3:] == ["none", "10.80", "11.00", "11.20", ""]


def edit_values(run, old, new):
    path = run / "spec" / "values.csv"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


@pytest.mark.parametrize("old, new, message", [
    ("power,tt_iref55,8.6,mW,schematic\n", "", "no power at tt_iref55"),
    ("ip1db,ff_cold_iref45,-13.5,dBm,schematic\n", "ip1db,ff_cold_iref45,-13.5,dBm,schematic\n" * 2,
     "more than one ip1db at ff_cold_iref45"),
    ("row,where,value,unit,netlist", "row,where,value", "header"),
    ("max_gain,ss_hot_iref45,9.4,", "max_gain,ss_hot_iref45,nine,", "unparsable"),
])
def test_garbled_reference_values_fail(reference_run, old, new, message):
    edit_values(reference_run, old, new)
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.read_reference(reference_run)


def test_reference_log_without_the_range_gap_fails(reference_run):
    log = reference_run / "spec" / "ac" / "ss_hot_iref55" / "post.log"
    log.write_text(log.read_text().replace("range_gap_deg = 0.03\n", ""))
    with pytest.raises(datasheet.DatasheetError, match="ss_hot_iref55/post.log: no range_gap_deg"):
        datasheet.read_reference(reference_run)


def test_garbled_reference_log_fails(reference_run):
    log = reference_run / "spec" / "ac" / "tt_iref45" / "post.log"
    log.write_text(log.read_text().replace("= 0.21", "= nan0.21"))
    with pytest.raises(datasheet.DatasheetError, match="unparsable line 'range_gap_deg = nan0.21'"):
        datasheet.read_reference(reference_run)


def test_missing_reference_corner_fails(reference_run):
    shutil.rmtree(reference_run / "spec" / "ac" / "ff_cold_iref45")
    with pytest.raises(datasheet.DatasheetError, match="no ac bench at ff_cold_iref45"):
        datasheet.read_reference(reference_run)


def test_missing_reference_log_fails(reference_run):
    (reference_run / "spec" / "ac" / "tt_iref55" / "post.log").unlink()
    with pytest.raises(fig.FigureError, match="post.log: missing"):
        datasheet.read_reference(reference_run)


# Marker block

# Grid and README tables

GRID_NAMES = ("gain_range", "max_gain", "range_step")


def write_grid(path, entries):
    lines = ["row,where,value,unit,netlist"]
    lines += [f"{name},{where},{value},dB,schematic" for name, where, value in entries]
    path.write_text("\n".join(lines) + "\n")
    return datasheet.read_values(path)


@pytest.mark.parametrize("order", [1, -1])
def test_grid_worst_of_each_row_in_either_order(tmp_path, order):
    corners, specs = datasheet.read_config(TABLE / "config.toml")
    values = datasheet.read_values(TABLE / "values.csv")
    entries = [("gain_range", "tt_1v7_hot", 10.2), ("gain_range", "ss_1v7_hot", 8.4),
               ("max_gain", "ff_1v9_cold", 15.0), ("max_gain", "ss_1v7_hot", 8.9),
               ("range_step", "sf_1v9_cold", 6.95), ("range_step", "fs_1v7_hot", 5.2)]
    grid = write_grid(tmp_path / "values.csv", entries[::order])
    rows = {row[0]: row for row in datasheet.grid_rows(values, grid, specs, corners, GRID_NAMES)}
    assert rows[datasheet.LABELS["gain_range"]][3:] == ["9.50 at ss_cold", "8.40 at ss_1v7_hot"]
    assert rows[datasheet.LABELS["max_gain"]][4] == "8.90 at ss_1v7_hot"
    assert rows[datasheet.LABELS["range_step"]][4] == "6.95 at sf_1v9_cold"


def test_grid_without_a_row_fails(tmp_path):
    corners, specs = datasheet.read_config(TABLE / "config.toml")
    values = datasheet.read_values(TABLE / "values.csv")
    grid = write_grid(tmp_path / "values.csv", [("gain_range", "tt_1v7_hot", 10.2)])
    with pytest.raises(datasheet.DatasheetError):
        datasheet.grid_rows(values, grid, specs, corners, GRID_NAMES)


def test_readme_table_takes_limit_typical_worst_and_view(table):
    corners, specs = datasheet.read_config(TABLE / "config.toml")
    values = datasheet.read_values(TABLE / "values.csv")
    rows = datasheet.key_rows(values, specs, corners)
    lines = datasheet.readme_table(rows, "values.csv").splitlines()
    assert lines[2] == "| Parameter | Unit | Limit | Typ (tt) | Worst | View |"
    gain = next(line for line in lines if line.startswith(f"| {datasheet.LABELS['gain_range']} |"))
    assert gain.split(" | ")[1:] == ["dB", "at least 8", "11.00", "9.50 at ss_cold", f"{datasheet.VIEW} |"]


def test_block_replaced_and_the_rest_unchanged():
    before = "# Sheet\n\nIntro.\n" + datasheet.BEGIN + "\nold\ntable\n" + datasheet.END + "\nAfter.\n"
    after = datasheet.replace_block(before, "new table\n")
    assert after == "# Sheet\n\nIntro.\n" + datasheet.BEGIN + "\nnew table\n" + datasheet.END + "\nAfter.\n"
    assert datasheet.replace_block(after, "old\ntable") == before


@pytest.mark.parametrize("text", [
    "no markers\n",
    datasheet.BEGIN + "\nonly the start\n",
    datasheet.END + "\n" + datasheet.BEGIN + "\n",
    datasheet.BEGIN + "\n" + datasheet.END + "\n" + datasheet.BEGIN + "\n" + datasheet.END + "\n",
])
def test_sheet_without_one_pair_of_markers_fails(text):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.replace_block(text, "table")


# Whole script on a synthetic run

@pytest.fixture(scope="module")
def run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("run")
    spec = folder / "spec"
    corners, _ = datasheet.read_config(TABLE / "config.toml")
    for corner in corners:
        for bench in ("ac", "p1db"):
            shutil.copytree(CASES / bench, spec / bench / corner)
        make_cases.write_noise(spec / "noise" / corner)
        make_cases.write_tran(spec / "tran" / corner)
        (spec / "wake" / corner).mkdir(parents=True)
        make_cases.write_wake(spec / "wake" / corner)
        write_model(spec / "model" / corner)
    shutil.copy(TABLE / "values.csv", spec / "values.csv")
    for corner, lead in LOW_RANGE_LEAD_DEG.items():
        write_low_range_lead(spec / "ac" / corner, lead)
    shutil.copytree(TABLE / "reference", folder / "reference" / "spec")
    return folder


LOW_RANGE_LEAD_DEG = {"tt": 0.1, "ss_cold": -0.2, "ff_hot": 0.05}


def write_low_range_lead(folder, lead_deg):
    """The ac case's low range turned by lead_deg, which gives that range gap."""
    band = make_cases.BAND
    vin = np.full(len(band), make_cases.AC_VIN + 0j)
    for code in range(fig.CODES):
        vout = make_cases.ac_response(0, code) * np.exp(1j * np.radians(lead_deg)) * vin
        make_cases.write_vectors(folder / f"ac_lo_{code:02d}.dat", band, [vout, vin])


MODEL_LOG = {name: 0.5 for name in datasheet.MODEL_FIGURES}
MODEL_LOG.update(phase_var_deg=0.9, phase_var_transistor_deg=0.8, phase_var_error_deg=0.1, nf_db=8.25)


def write_model(folder):
    """A model bench folder: its printed figures, and the ac case's responses 1 % high as the model's."""
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("".join(f"{name} = {value}\n" for name, value in MODEL_LOG.items()))
    h, frequency = fig.read_ac_folder(CASES / "ac")
    columns = [frequency]
    for response in 1.01 * h:
        columns += [response.real, response.imag]
    np.savetxt(folder / "model_ac.dat", np.column_stack(columns))


SHEET = (f"# Sheet\n{datasheet.BEGIN}\n{datasheet.END}\nAfter.\n"
         f"{datasheet.REFERENCE_BEGIN}\n{datasheet.REFERENCE_END}\n"
         f"{datasheet.MODEL_BEGIN}\n{datasheet.MODEL_END}\n")


def build(run, tmp_path, reference=None):
    doc = tmp_path / "doc"
    doc.mkdir()
    sheet = doc / "datasheet.md"
    sheet.write_text(SHEET)
    reference = reference or run / "reference"
    code = datasheet.main([str(run), "--config", str(TABLE / "config.toml"), "--doc", str(doc), "--sheet", str(sheet),
                           "--reference", str(reference)])
    return code, doc, sheet


def test_synthetic_run_gives_plots_and_table(run, tmp_path, capsys):
    code, doc, sheet = build(run, tmp_path)
    assert code == 0, capsys.readouterr().err
    for name in ("gain_code", "phase_code", "phase_variation", "compression", "noise_figure", "tran_settings",
                 "model_transistors", "wake_up"):
        assert 0 < (doc / f"{name}.png").stat().st_size < 60_000
    text = sheet.read_text()
    assert text.startswith("# Sheet\n") and text.endswith(datasheet.MODEL_END + "\n")
    assert datasheet.END + "\nAfter.\n" in text
    assert "| tt | 0.900 / 0.800 | 0.100 |" in text
    assert "| Output resonance, from ac_wide.dat | GHz | none | 2.630 | 2.630 | 2.630 |" in text
    assert "| Input 1 dB compression, available power | dBm | at least -15 | not in this run |" in text
    assert ("| Range gap, same code in both ranges, worst in band | deg | aim under 0.3 (project) | 0.05 | 0.1 | 0.2 "
            "| 0.2 at ss_cold |") in text
    assert "| tt | Supply power, without the mixer load | mW | at most 9 | 7.20 | 7.90 | 8.60 | 0.4 |" in text
    assert "| tt | Range gap, same code in both ranges, worst in band | deg | aim under 0.3 (project) | 0.21 | 0.1 |" in text
    assert text.index(datasheet.END) < text.index(datasheet.REFERENCE_BEGIN) < text.index(datasheet.MODEL_BEGIN)


@pytest.mark.parametrize("damage", ["folder", "values"])
def test_missing_reference_run_fails_before_any_plot(run, tmp_path, capsys, damage):
    broken = tmp_path / "broken"
    shutil.copytree(run / "reference", broken)
    if damage == "folder":
        shutil.rmtree(broken / "spec")
    else:
        (broken / "spec" / "values.csv").write_text("row,where\n")
    code, doc, sheet = build(run, tmp_path, broken)
    assert code == 1
    assert ("REFERENCE=" if damage == "folder" else "values.csv: header") in capsys.readouterr().err
    assert not list(doc.glob("*.png"))
    assert sheet.read_text() == SHEET


def test_missing_corner_folder_fails(run, tmp_path, capsys):
    broken = tmp_path / "broken"
    shutil.copytree(run, broken)
    shutil.rmtree(broken / "spec" / "noise" / "ff_hot")
    code, doc, sheet = build(broken, tmp_path)
    assert code == 1
    assert "noise bench at ff_hot" in capsys.readouterr().err
    assert not list(doc.glob("*.png"))


def test_garbled_data_file_fails(run, tmp_path, capsys):
    broken = tmp_path / "broken"
    shutil.copytree(run, broken)
    (broken / "spec" / "ac" / "ss_cold" / "ac_hi_07.dat").write_text(" 2.4e9 1.0 garbage\n")
    code, doc, sheet = build(broken, tmp_path)
    assert code == 1
    assert "ac_hi_07.dat" in capsys.readouterr().err
    assert sheet.read_text().count("|") == 0


def test_model_log_without_a_figure_fails(run, tmp_path, capsys):
    broken = tmp_path / "broken"
    shutil.copytree(run, broken)
    log = broken / "spec" / "model" / "tt" / "command.log"
    log.write_text(log.read_text().replace("nf_db = 8.25\n", ""))
    code, doc, _ = build(broken, tmp_path)
    assert code == 1
    assert "nf_db" in capsys.readouterr().err
    assert not list(doc.glob("*.png"))


def test_missing_values_file_fails(run, tmp_path, capsys):
    broken = tmp_path / "broken"
    shutil.copytree(run, broken)
    (broken / "spec" / "values.csv").unlink()
    code, _, _ = build(broken, tmp_path)
    assert code == 1
    assert "values.csv: missing" in capsys.readouterr().err


def test_sheet_without_markers_fails_before_any_plot(run, tmp_path, capsys):
    doc = tmp_path / "doc"
    doc.mkdir()
    sheet = doc / "datasheet.md"
    sheet.write_text("# Sheet\nNo table here.\n")
    code = datasheet.main([str(run), "--config", str(TABLE / "config.toml"), "--doc", str(doc), "--sheet", str(sheet),
                           "--reference", str(run / "reference")])
    assert code == 1
    assert "marker" in capsys.readouterr().err
    assert not list(doc.glob("*.png"))
    assert sheet.read_text() == "# Sheet\nNo table here.\n"
