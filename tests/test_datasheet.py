import contextlib
import importlib.util
import io
import json
import shutil
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

SPEC = importlib.util.spec_from_file_location("doc_datasheet", ROOT / "doc" / "datasheet.py")
datasheet = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(datasheet)

NOMINAL = {"temp": 27.0, "vdd": 1.2}


# HELPERS

def case_rows():
    entries = datasheet.read_values(CASES / "datasheet_values.csv")
    config = datasheet.load_config(ROOT / "signoff" / "preamp.toml")
    return entries, config, datasheet.group_rows(entries, config)


def write_wrdata(path, names, freq, value):
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = ["".join(f" {name:<15}" for name in names)]
    lines += [f"{f: .10e} {v: .10e} " for f, v in zip(freq, value)]
    path.write_text("\n".join(lines) + "\n")


def make_run(folder):
    """A run folder with the files that the datasheet reads, from the case values and known curves."""
    spec = folder / "spec"
    spec.mkdir(parents=True)
    shutil.copyfile(CASES / "datasheet_values.csv", spec / "values.csv")
    freq = np.geomspace(1e-6, 1e4, 101)
    for corner, gain in (("tt", 9.6), ("slow_cold", 9.1), ("fast_hot", 10.0)):
        for level, offset in (("high", 0.0), ("low", -9.6)):
            ratio = freq / 0.03
            value = gain + offset + 10 * np.log10(ratio**2 / (1 + ratio**2))
            write_wrdata(spec / "highpass" / f"{corner}_temp_27" / f"highpass_{level}.txt",
                         ["frequency", "gain_db"], freq, value)
        noise = np.geomspace(20, 20e3, 151)
        write_wrdata(spec / "noise" / corner / "noise_density.txt", ["frequency", "inoise_spectrum"],
                     noise, 1e-7 * np.sqrt(1 + 1e3 / noise))
    report = {"name": "preamp", "verdict": "OPEN",
              "checks": {"spec": {"items": [{"name": "gain_high", "status": "pass"},
                                            {"name": "model_gain", "status": "fail"}]}}}
    (folder / "report.json").write_text(json.dumps(report))
    return folder


def make_stage_run(folder):
    """A run folder of the drawn input stage's own configuration."""
    spec = folder / "spec"
    spec.mkdir(parents=True)
    (spec / "values.csv").write_text("row,where,value,unit,netlist\n"
                                     "gain_extracted,tt,0.14,dB,layout\n"
                                     "gain_extracted,slow_cold,0.19,dB,layout\n"
                                     "gain_extracted,fast_hot,0.17,dB,layout\n")
    report = {"name": "inamp", "verdict": "PASS",
              "checks": {"spec": {"items": [{"name": "gain_extracted", "status": "pass"}]}}}
    (folder / "report.json").write_text(json.dumps(report))
    return folder


def run_main(*args):
    out, err = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        code = datasheet.main([str(arg) for arg in args])
    return code, out.getvalue(), err.getvalue()


# PLACES

def test_where_corner_alone():
    where = datasheet.parse_where("slow_cold")
    assert (where.corner, where.conditions, where.sample) == ("slow_cold", (), None)


def test_where_conditions_and_sample():
    where = datasheet.parse_where("fast_hot temp=-40 vdd=1.32 sample 17")
    assert where.corner == "fast_hot"
    assert where.condition("temp") == -40.0
    assert where.condition("vdd") == 1.32
    assert where.sample == 17


def test_where_nominal():
    assert datasheet.parse_where("tt temp=27 vdd=1.2").at(NOMINAL)
    assert datasheet.parse_where("tt sample 3").at(NOMINAL)
    assert not datasheet.parse_where("tt temp=85").at(NOMINAL)
    assert not datasheet.parse_where("tt temp=27 vdd=1.08").at(NOMINAL)


@pytest.mark.parametrize("text", ["", "tt ", "tt sample", "tt sample 0", "tt sample two", "tt temp=",
                                  "tt temp=hot", "tt  temp=27", "tt temp=27 temp=85", "sample 3"])
def test_where_garbled(text):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.parse_where(text)


# ROW FIGURES

def test_row_least_typical_greatest():
    _, config, grouped = case_rows()
    summary = datasheet.summarize(grouped["gain_high"], datasheet.nominal(config))
    assert (summary.least, summary.typical, summary.greatest, summary.count) == (9.54, (9.58, 9.60), 9.64, 4)
    summary = datasheet.summarize(grouped["gain_low"], datasheet.nominal(config))
    assert (summary.least, summary.typical, summary.greatest) == (-0.20, (0.10, 0.12), 0.30)


def test_row_figures_do_not_follow_file_order():
    _, config, grouped = case_rows()
    for row in ("gain_high", "gain_low", "psrr", "output_offset", "highpass_high"):
        forward = datasheet.summarize(grouped[row], NOMINAL)
        backward = datasheet.summarize(grouped[row][::-1], NOMINAL)
        assert forward == backward


def test_typical_at_nominal_temperature_and_supply():
    _, _, grouped = case_rows()
    assert datasheet.summarize(grouped["supply_current"], NOMINAL).typical == (14.15, 14.15)
    highpass = datasheet.summarize(grouped["highpass_high"], NOMINAL)
    assert (highpass.least, highpass.typical, highpass.greatest) == (0.0009, (0.034, 0.034), 3.93)


def test_typical_of_a_row_away_from_nominal_is_the_tt_range():
    _, _, grouped = case_rows()
    assert datasheet.summarize(grouped["gate_offset"], NOMINAL).typical == (1.36, 3.65)


def test_typical_text():
    assert datasheet.typical_text((9.58, 9.6)) == "9.58 to 9.6"
    assert datasheet.typical_text((146.43, 146.43)) == "146.4"
    assert datasheet.typical_text(None) == ""


def test_mismatch_pairs_by_sample():
    entries, _, _ = case_rows()
    pairs = datasheet.mismatch_pairs(entries)
    assert pairs == {("fast_hot", 1): (50.7, 5.84), ("fast_hot", 2): (66.7, 0.53),
                     ("tt", 1): (58.0, 0.08), ("tt", 2): (53.5, 5.30)}


def test_mismatch_pairs_need_both_rows_at_every_sample():
    entries, _, _ = case_rows()
    entries = [entry for entry in entries if not (entry.row == "output_offset" and entry.where.sample == 2)]
    with pytest.raises(datasheet.DatasheetError, match="same samples"):
        datasheet.mismatch_pairs(entries)


def test_a_weighted_density():
    # IEC 61672 table values: -19.1 dB at 100 Hz, 0 at 1 kHz, -2.5 dB at 10 kHz
    weighted = datasheet.weighted_density([100.0, 1e3, 1e4], [2e-8, 2e-8, 2e-8])
    assert 20 * np.log10(weighted / 2e-8) == pytest.approx([-19.1, 0.0, -2.5], abs=0.1)


# NETLIST OF EACH ROW

@pytest.mark.parametrize("row, source", [
    ("noise", "extracted core"), ("supply_current", "extracted core"), ("startup", "extracted core"),
    ("bias_loop_phase_margin", "extracted core"), ("bias_startup", "extracted core"),
    ("function", "extracted core"),
    ("cmfb_linearity", "schematic"), ("gate_offset", "schematic"), ("rf_shift", "schematic"),
    ("model_gain", "model and extracted core"), ("logic_bench", "RTL in Icarus"),
    ("logic_slack", "routed layout (OpenROAD)"),
])
def test_row_source_from_the_decks(row, source):
    config = datasheet.load_config(ROOT / "signoff" / "preamp.toml")
    spec = next(spec for spec in config.specs if spec.name == row)
    assert datasheet.row_source(spec, config) == source


def test_row_source_without_the_layout_is_schematic():
    config = datasheet.load_config(ROOT / "signoff" / "preamp.toml")
    config.drawn.discard("inamp")
    spec = next(spec for spec in config.specs if spec.name == "noise")
    assert datasheet.row_source(spec, config) == "schematic"


def test_row_source_of_a_command_without_cells_fails():
    config = datasheet.load_config(ROOT / "signoff" / "preamp.toml")
    del config.benches["system"]["cell"]
    spec = next(spec for spec in config.specs if spec.name == "function")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.row_source(spec, config)


def test_model_figures_other_than_the_agreement_are_model():
    spec = datasheet.Spec("model_noise", "model.noise_uv", None, 20, "uVrms", False, "")
    assert datasheet.row_source(spec, datasheet.load_config(ROOT / "signoff" / "preamp.toml")) == "model"


# MISSING AND GARBLED INPUTS

def test_values_missing(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no such file"):
        datasheet.read_values(tmp_path / "values.csv")


def test_values_garbled_place():
    with pytest.raises(datasheet.DatasheetError, match=r"datasheet_garbled\.csv: line 3"):
        datasheet.read_values(CASES / "datasheet_garbled.csv")


@pytest.mark.parametrize("text", [
    "",
    "row,where,value,unit\ngain_high,tt,9.6,dB\n",
    "row,where,value,unit,netlist\ngain_high,tt,9.6,dB\n",
    "row,where,value,unit,netlist\ngain_high,tt,nine,dB,schematic\n",
    "row,where,value,unit,netlist\ngain_high,tt,nan,dB,schematic\n",
    "row,where,value,unit,netlist\n",
    "row,where,value,unit,netlist\ngain_high,tt,9.6,dB,schematic\n\n",
])
def test_values_garbled(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(datasheet.DatasheetError, match="values.csv"):
        datasheet.read_values(path)


def test_values_row_or_unit_unknown_to_the_configuration(tmp_path):
    config = datasheet.load_config(ROOT / "signoff" / "preamp.toml")
    lines = ("gain_middle,tt,9.6,dB,schematic", "gain_high,tt,9.6,V,schematic", "gain_high,hot,9.6,dB,schematic")
    for line in lines:
        path = tmp_path / "values.csv"
        path.write_text("row,where,value,unit,netlist\n" + line + "\n")
        with pytest.raises(datasheet.DatasheetError):
            datasheet.group_rows(datasheet.read_values(path), config)


def test_thd_sweep_sorted_by_level():
    sweep = datasheet.read_thd_sweep(CASES / "datasheet_thd.csv")
    assert sorted(sweep) == [("fast_hot", "high"), ("tt", "high"), ("tt", "low")]
    assert sweep[("tt", "high")].tolist() == [[50, 0.02], [250, 0.43], [500, 3.1]]


def test_thd_sweep_missing_is_not_run(tmp_path):
    assert datasheet.read_thd_sweep(tmp_path / "thd_sweep.csv") is None


@pytest.mark.parametrize("line", ["tt,middle,250,0.4", "tt,high,-250,0.4", "tt,high,250,", "tt,high,250"])
def test_thd_sweep_garbled(tmp_path, line):
    path = tmp_path / "thd_sweep.csv"
    path.write_text("corner,range,output_mvrms,thd_pct\n" + line + "\n")
    with pytest.raises(datasheet.DatasheetError, match="thd_sweep.csv"):
        datasheet.read_thd_sweep(path)


def test_wrdata_garbled(tmp_path):
    path = tmp_path / "highpass_high.txt"
    path.write_text(" frequency gain_db\n 1.0e+00 9.6\n 1.0e+01 x\n")
    with pytest.raises(datasheet.DatasheetError, match="highpass_high.txt: line 3"):
        datasheet.read_wrdata(path)


# WHOLE DATASHEET

@pytest.fixture
def workspace(tmp_path):
    run = make_run(tmp_path / "run")
    doc = tmp_path / "doc"
    doc.mkdir()
    shutil.copyfile(ROOT / "doc" / "datasheet.md", doc / "datasheet.md")
    shutil.copyfile(ROOT / "doc" / "inamp.png", doc / "inamp.png")
    args = ["--run", run, "--doc", doc / "datasheet.md", "--thd", tmp_path / "thd_sweep.csv",
            "--commit", "0123abc", "--date", "2026-01-02", "--config", ROOT / "signoff" / "preamp.toml",
            "--stage-run", make_stage_run(tmp_path / "stage"),
            "--stage-config", ROOT / "signoff" / "inamp.toml"]
    return run, doc, args


def test_datasheet_written(workspace):
    _, doc, args = workspace
    code, out, err = run_main(*args)
    assert code == 0, err
    text = (doc / "datasheet.md").read_text()
    assert "commit 0123abc on 2026-01-02" in text
    assert "| 9.1 to 10.1 | 9.54 | 9.58 to 9.6 | 9.64 | dB | 4 | extracted core |" in text
    assert "| at most 0.3 |  | not in this run |  | dB | 0 | model and extracted core |" in text
    assert "had not been run" in text
    assert "Its verdict was SIGNOFF PASS." in text
    assert "| at most 0.5 | 0.14 | 0.14 | 0.19 | dB | 3 | extracted core |" in text
    assert not (doc / "datasheet_thd.png").exists()
    for name in ("datasheet_gain.png", "datasheet_noise.png", "datasheet_mismatch.png"):
        assert datasheet.png_size(doc / name) == (600, 380)
        assert (doc / name).stat().st_size < 100_000


def test_datasheet_with_thd_sweep(workspace):
    _, doc, args = workspace
    shutil.copyfile(CASES / "datasheet_thd.csv", Path(args[5]))
    code, _, err = run_main(*args)
    assert code == 0, err
    assert datasheet.png_size(doc / "datasheet_thd.png") == (600, 380)
    assert "(datasheet_thd.png)" in (doc / "datasheet.md").read_text()


def test_datasheet_fails_on_a_missing_curve(workspace):
    run, doc, args = workspace
    before = (doc / "datasheet.md").read_text()
    missing = run / "spec" / "noise" / "fast_hot" / "noise_density.txt"
    missing.unlink()
    code, out, err = run_main(*args)
    assert code == 1
    assert str(missing) in err
    assert (doc / "datasheet.md").read_text() == before
    assert not (doc / "datasheet_gain.png").exists()


def test_readme_gets_the_locked_rows_alone(workspace, tmp_path):
    _, doc, args = workspace
    readme = tmp_path / "README.md"
    readme.write_text("# Project\n\n<!-- BEGIN results: written by `make datasheet` (doc/datasheet.py),"
                      " do not edit -->\nPREVIOUS TABLE\n<!-- END results -->\n\nAfter.\n")
    code, _, err = run_main(*args, "--readme", readme)
    assert code == 0, err
    text = readme.read_text()
    assert "PREVIOUS TABLE" not in text and text.endswith("After.\n")
    assert "| 9.1 to 10.1 | 9.54 | 9.58 to 9.6 | 9.64 | dB | 4 | extracted core |" in text
    assert "`model_gain`" in text
    assert "`output_offset`" not in text and "`model_gain_low`" not in text
    assert text.count("commit 0123abc on 2026-01-02") == 1


def test_datasheet_fails_on_a_stage_report_of_another_block(workspace, tmp_path):
    _, doc, args = workspace
    stage = make_stage_run(tmp_path / "other")
    report = json.loads((stage / "report.json").read_text())
    report["name"] = "preamp"
    (stage / "report.json").write_text(json.dumps(report))
    args[args.index("--stage-run") + 1] = stage
    code, _, err = run_main(*args)
    assert code == 1
    assert "not of inamp" in err


def test_datasheet_fails_without_its_blocks(workspace):
    _, doc, args = workspace
    (doc / "datasheet.md").write_text("# Datasheet\n")
    code, _, err = run_main(*args)
    assert code == 1
    assert "BEGIN results" in err
