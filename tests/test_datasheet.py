"""Tests for the datasheet generator"""
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))
import datasheet  # noqa: E402


@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    monkeypatch.chdir(ROOT)


def case_args(tmp_path, **changes):
    """Arguments of one generator run on the synthetic cases, output in tmp_path."""
    (tmp_path / "model_sweeps.png").write_bytes(b"")
    args = {
        "--config": CASES / "datasheet_config.toml",
        "--values": CASES / "datasheet_values.csv",
        "--run": CASES / "datasheet_run.txt",
        "--pending": CASES / "datasheet_pending",
        "--template": CASES / "datasheet_template.rst.in",
        "--model": CASES / "datasheet_model",
        "--model-plot": tmp_path / "model_sweeps.png",
        "--out": tmp_path / "sheet.rst",
    }
    args.update(changes)
    return [str(item) for pair in args.items() for item in pair]


def generate(tmp_path, **changes):
    print(f"generate with {sorted(changes)} changed", flush=True)
    code = datasheet.main(case_args(tmp_path, **changes))
    text = (tmp_path / "sheet.rst").read_text() if code == 0 else ""
    return code, text


def table_row(text, name):
    """Cells of the list-table row whose first cell names the row."""
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if f"(``{name}``)" in line and "* -" in line)
    cells = [lines[start].split("* - ", 1)[1]]
    for line in lines[start + 1:]:
        if not line.startswith("     - ") and line != "     -":
            break
        cells.append(line[7:])
    return cells


def write_values(path, lines):
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{line}\n" for line in lines))
    return path


def test_min_typ_max(tmp_path):
    code, text = generate(tmp_path)
    assert code == 0
    loss = table_row(text, "loss")
    assert loss[2:5] == ["0.430", "0.440", "0.540"]
    assert loss[5] == "at most 1.5"
    iso = table_row(text, "iso")
    assert iso[2:5] == ["32.8", "35.7", "35.7"]
    rail = table_row(text, "rail")
    assert rail[2:5] == ["-1.000", "-0.950", "-0.900"]
    assert "The loss is at most 0.540 dB." in text


@pytest.mark.parametrize("order", [1, -1])
def test_typical_is_worst_at_tt_in_either_order(tmp_path, order):
    lines = (CASES / "datasheet_values.csv").read_text().splitlines()[1:]
    loss = [line for line in lines if line.startswith("loss,")]
    others = [line for line in lines if not line.startswith("loss,")]
    loss = [line.replace("tt vneg=-1.0,0.43", "tt vneg=-1.0,0.47") for line in loss][::order]
    values = write_values(tmp_path / "values.csv", loss + others)
    code, text = generate(tmp_path, **{"--values": values})
    assert code == 0
    assert table_row(text, "loss")[2:5] == ["0.440", "0.470", "0.540"]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_a_minimum_row_in_either_order(tmp_path, order):
    lines = (CASES / "datasheet_values.csv").read_text().splitlines()[1:]
    iso = [line for line in lines if line.startswith("iso,")][::order]
    others = [line for line in lines if not line.startswith("iso,")]
    values = write_values(tmp_path / "values.csv", iso + others)
    code, text = generate(tmp_path, **{"--values": values})
    assert code == 0
    assert table_row(text, "iso")[2:5] == ["32.8", "35.7", "35.7"]


def test_a_row_note_follows_its_conditions():
    note = datasheet.Sheet.condition_text(None, {"name": "idd_boost", "corners": ["tt"]})
    assert note == ("tt only; the standard cells of ctrl are simulated without junction areas or wiring, "
                    "so the logic's share reads low")
    assert datasheet.Sheet.condition_text(None, {"name": "loss"}) == "every corner"


def test_source_comes_from_the_layout_keys(tmp_path):
    code, text = generate(tmp_path)
    assert code == 0
    source = table_row(text, "loss")[8]
    assert source == "extracted sw and esd, schematic arm (drv, lvl)"
    assert table_row(text, "agreement")[8] == "model, from block simulations of extracted sw, schematic drv"
    assert table_row(text, "logic_bench")[8] == "RTL and gate netlist of ctrl"


def test_a_cell_without_layout_key_is_schematic(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text((CASES / "datasheet_config.toml").read_text().replace('layout = "build/layout/sw.mag"',
                                                                            'schematic = "build/spice/sw.spice"'))
    code, text = generate(tmp_path, **{"--config": config})
    assert code == 0
    assert table_row(text, "loss")[8] == "extracted esd, schematic front (sw), arm (drv, lvl)"


def test_pending_rows(tmp_path):
    code, text = generate(tmp_path)
    assert code == 0
    excess = table_row(text, "excess")
    assert excess[7] == "not met, because the body follows too little of the drain swing at 13 dBm"
    route = table_row(text, "route")
    assert route[2:5] == ["not built"] * 3
    assert route[7] == "not built, because the flow script is not written yet"
    assert "``esd-sidewall``" in text


def test_run_is_named(tmp_path):
    code, text = generate(tmp_path)
    assert code == 0
    assert "at commit 1234abc on 2026-01-02 (a clean-clone CI run)" in text
    assert table_row(text, "loss")[9] == "1234abc, 2026-01-02"
    assert text.startswith(".. Generated by tools/datasheet.py")


def test_model_sweeps_worst_in_band(tmp_path):
    code, text = generate(tmp_path)
    assert code == 0
    lines = text.splitlines()
    start = lines.index("   * - tt", lines.index("     - RX noise figure (dB)"))
    assert lines[start + 1:start + 9] == ["     - 0", "     - 0.470", "     - 0.480", "     - 35.0", "     - 35.5",
                                          "     - -24.0", "     - -24.1", "     - 0.470"]


def test_missing_model_file_fails(tmp_path, capsys):
    model = tmp_path / "model"
    shutil.copytree(CASES / "datasheet_model", model)
    (model / "rating.csv").unlink()
    code, _ = generate(tmp_path, **{"--model": model})
    assert code == 1
    assert "rating.csv" in capsys.readouterr().err


def test_missing_values_file_fails(tmp_path, capsys):
    code, _ = generate(tmp_path, **{"--values": tmp_path / "none.csv"})
    assert code == 1
    assert "none.csv" in capsys.readouterr().err


@pytest.mark.parametrize("garble", ["loss,tt vneg=0.0,abc,dB,schematic", "loss,tt vneg=0.0,0.44,dB",
                                    "loss,tt vneg=zero,0.44,dB,schematic", "loss,hot vneg=0.0,0.44,dB,schematic"])
def test_garbled_values_file_fails(tmp_path, capsys, garble):
    lines = (CASES / "datasheet_values.csv").read_text().splitlines()[1:]
    lines[0] = garble
    code, _ = generate(tmp_path, **{"--values": write_values(tmp_path / "values.csv", lines)})
    assert code == 1
    assert capsys.readouterr().err.startswith("datasheet failed")


def test_wrong_header_fails(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text((CASES / "datasheet_values.csv").read_text().replace("row,where", "name,where", 1))
    code, _ = generate(tmp_path, **{"--values": values})
    assert code == 1


@pytest.mark.parametrize("row", ["iso,", "loss,ss_hot vneg=-1.0", "rail,tt sample 3", "agreement,"])
def test_missing_row_or_point_fails(tmp_path, capsys, row):
    lines = [line for line in (CASES / "datasheet_values.csv").read_text().splitlines()[1:]
             if not line.startswith(row)]
    code, _ = generate(tmp_path, **{"--values": write_values(tmp_path / "values.csv", lines)})
    assert code == 1
    assert row.split(",")[0] in capsys.readouterr().err


def test_missed_row_that_is_not_pending_fails(tmp_path, capsys):
    lines = (CASES / "datasheet_values.csv").read_text().splitlines()[1:]
    lines = [line.replace("iso,ss_hot,32.8", "iso,ss_hot,18.0") for line in lines]
    code, _ = generate(tmp_path, **{"--values": write_values(tmp_path / "values.csv", lines)})
    assert code == 1
    assert "iso misses" in capsys.readouterr().err


def test_garbled_run_note_fails(tmp_path):
    run = tmp_path / "run.txt"
    run.write_text("command: signoff run signoff/domas.toml\ncommit: 1234abc\nci: maybe\n")
    code, _ = generate(tmp_path, **{"--run": run})
    assert code == 1


def test_check_finds_a_stale_sheet(tmp_path, capsys):
    code, text = generate(tmp_path)
    assert code == 0
    assert datasheet.main(case_args(tmp_path) + ["--check"]) == 0
    (tmp_path / "sheet.rst").write_text(text.replace("0.540", "0.541", 1))
    assert datasheet.main(case_args(tmp_path) + ["--check"]) == 1
    assert "run make datasheet" in capsys.readouterr().err


def test_committed_datasheet_is_fresh():
    print("regenerate doc/datasheet.rst from the committed inputs and compare", flush=True)
    assert datasheet.main(["--check"]) == 0, "doc/datasheet.rst is stale: run make datasheet"


@pytest.mark.parametrize("rising", [True, False])
def test_touchstone_figures_are_the_worst_in_band(tmp_path, rising):
    import numpy as np

    import touchstone

    folder = tmp_path / "touchstone"
    folder.mkdir()
    frequency = np.array([2.0e9, 2.36e9, 2.42e9, 2.48e9, 3.0e9])
    loss_db = np.array([3.0, 0.4, 0.5, 0.6, 3.0]) if rising else np.array([3.0, 0.6, 0.5, 0.4, 3.0])
    sparams = np.zeros((5, 3, 3), dtype=complex)
    sparams[:, 2, 0] = sparams[:, 0, 2] = 10 ** (-loss_db / 20)
    sparams[:, 1, 0] = sparams[:, 0, 1] = 10 ** (-np.array([10, 40, 35, 30, 10]) / 20)
    sparams[:, 0, 0] = 10 ** (np.array([-5, -25, -22, -20, -5]) / 20)
    config = datasheet.load_config("bench/blocks.toml")
    source = datasheet.bench_source(config, "touchstone")
    touchstone.write(str(folder / "domas_tt_receive_boosted.s3p"), frequency, sparams,
                     touchstone.header("tt", 0, -1.0, 1.8, 27, source, "1234abc"))
    template = tmp_path / "template.rst.in"
    template.write_text("{{touchstone}}\n")
    code, text = generate(tmp_path, **{"--touchstone": folder, "--template": template})
    assert code == 0
    lines = text.splitlines()
    start = lines.index("   * - ``domas_tt_receive_boosted.s3p``")
    assert lines[start + 1:start + 8] == ["     - tt", "     - receive", "     - -1.0", "     - 0.600",
                                          "     - -20.0", "     - 30.0", "     - 1234abc"]


def test_missing_touchstone_files_fail(tmp_path, capsys):
    template = tmp_path / "template.rst.in"
    template.write_text("{{touchstone}}\n")
    code, _ = generate(tmp_path, **{"--touchstone": tmp_path / "none", "--template": template})
    assert code == 1
    assert "no Touchstone files" in capsys.readouterr().err


def take_folder(tmp_path, verdict):
    run = tmp_path / "run"
    (run / "spec").mkdir(parents=True)
    (run / "report.json").write_text(f'{{"verdict": "{verdict}"}}')
    shutil.copyfile(CASES / "datasheet_values.csv", run / "spec" / "values.csv")
    return run


def test_take_copies_a_newer_whole_run(tmp_path):
    run = take_folder(tmp_path, "OPEN")
    spec = tmp_path / "spec"
    print(f"take {run} into {spec}", flush=True)
    datasheet.take_run(str(run), str(spec), ci=True)
    assert (spec / "values.csv").read_text() == (CASES / "datasheet_values.csv").read_text()
    note = datasheet.read_run(str(spec / "run.txt"))
    assert note["command"] == "signoff run signoff/domas.toml"
    assert note["ci"] == "yes"


def test_take_keeps_the_committed_copy_when_not_newer(tmp_path):
    import os

    run = take_folder(tmp_path, "OPEN")
    spec = tmp_path / "spec"
    spec.mkdir()
    (spec / "values.csv").write_text("kept\n")
    os.utime(run / "spec" / "values.csv", (1, 1))
    datasheet.take_run(str(run), str(spec), ci=False)
    assert (spec / "values.csv").read_text() == "kept\n"


def test_take_refuses_a_partial_run(tmp_path):
    run = take_folder(tmp_path, "PARTIAL")
    with pytest.raises(datasheet.DatasheetError, match="PARTIAL"):
        datasheet.take_run(str(run), str(tmp_path / "spec"), ci=False)
