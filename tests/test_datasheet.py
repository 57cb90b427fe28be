"""Datasheet generator tests"""

import json
import pathlib
import shutil
import sys
import types

import numpy as np
import pytest

import mistwine
from mistwine import datasheet, rf

CASES = pathlib.Path(__file__).resolve().parent / "cases"
CONFIG = CASES / "datasheet.toml"


@pytest.fixture
def config():
    return datasheet.load_config(CONFIG)


def run_folder(tmp_path, values=CASES / "datasheet_values.csv"):
    """A folder laid out as `signoff run` leaves it, named after the test configuration."""
    folder = tmp_path / CONFIG.stem
    (folder / "spec").mkdir(parents=True)
    shutil.copy(values, folder / "spec" / "values.csv")
    return folder


def table_rows(text):
    return [line for line in text.splitlines() if line.startswith("| `")]


# Reading values.csv

def test_small_run_gives_its_table_rows(tmp_path, config):
    values = datasheet.load_runs([run_folder(tmp_path)], config)
    results = datasheet.gather(config, values, model=False)
    text = datasheet.specification_table(results, config, pending=set())
    for line in table_rows(text):
        print(line)

    # Worst of a min row is the second value, of a max row the first
    assert table_rows(text) == [
        "| `s21` | Sdd21 at 6 GHz, every corner | at least 10 dB | 10.50 dB | ss_cold | met "
        "| extracted core | signoff run |",
        "| `s11` | Sdd11 at 6 GHz, every corner | at most -8 dB | -8.50 dB | tt | met "
        "| extracted core | signoff run |",
        "| `nf_typical_stretch` | NF at 6 GHz, typical (stretch) | at most 3 dB | 3.20 dB | tt "
        "| unmet (stretch) | extracted core | signoff run |",
        "| `iip3` | IIP3, every corner | at least -10 dBm | -5.50 dBm | tt | met "
        "| extracted core | signoff run |",
        "| `p1db_stretch` | input P1dB at 6 GHz, from the model (stretch) | at least -18 dBm |  |  "
        "| not measured, the model bench has not been run (stretch) | model |  |",
    ]
    assert values[0].run.command == "signoff run tests/cases/datasheet.toml"


def test_values_in_the_other_order_give_the_same_worst(tmp_path, config):
    lines = (CASES / "datasheet_values.csv").read_text().splitlines()
    reordered = tmp_path / "values.csv"
    reordered.write_text("\n".join([lines[0]] + lines[1:][::-1]) + "\n")
    values = datasheet.load_runs([run_folder(tmp_path, reordered)], config)
    results = datasheet.gather(config, values, model=False)
    worst = {result.row.name: result.worst() for result in results if result.measured}
    print(worst)
    assert worst["s21"] == ("ss_cold", 10.5)
    assert worst["s11"] == ("tt", -8.5)


def test_command_of_a_sim_folder(tmp_path, config):
    folder = tmp_path / f"{CONFIG.stem}.sim.sparam"
    (folder / "spec").mkdir(parents=True)
    command, label = datasheet.identify_run(folder, config)
    print(command)
    assert command == "signoff sim tests/cases/datasheet.toml sparam --samples 0"
    assert label == "signoff sim sparam"


def test_garbled_values_fail(tmp_path, config):
    with pytest.raises(datasheet.DatasheetError, match=r"line 3 is garbled: the value 'twelve'"):
        datasheet.read_values(CASES / "datasheet_garbled_values.csv")

    wrong_header = tmp_path / "header.csv"
    wrong_header.write_text("row,value\ns21,12.3\n")
    with pytest.raises(datasheet.DatasheetError, match="the header is"):
        datasheet.read_values(wrong_header)

    empty = tmp_path / "empty.csv"
    empty.write_text("")
    with pytest.raises(datasheet.DatasheetError, match="empty"):
        datasheet.read_values(empty)

    not_finite = tmp_path / "nan.csv"
    not_finite.write_text("row,where,value,unit,netlist\ns21,tt,nan,dB,configured\n")
    with pytest.raises(datasheet.DatasheetError, match="not a finite number"):
        datasheet.read_values(not_finite)


def test_missing_values_fail(tmp_path, config, capsys):
    with pytest.raises(datasheet.DatasheetError, match="sign-off values not found"):
        datasheet.read_values(tmp_path / "values.csv")

    # Run the command line on an empty folder named as the macro's sign-off run
    folder = tmp_path / "mistwine"
    (folder / "spec").mkdir(parents=True)
    code = datasheet.main([str(folder), "--no-model"])
    message = capsys.readouterr().err
    print(message)
    assert code == 1
    assert "datasheet: error: sign-off values not found" in message


def test_row_missing_a_corner_fails(tmp_path, config):
    lines = (CASES / "datasheet_values.csv").read_text().splitlines()
    short = tmp_path / "short.csv"
    short.write_text("\n".join(line for line in lines if not line.startswith("s11,ss_cold")) + "\n")
    values = datasheet.load_runs([run_folder(tmp_path, short)], config)
    with pytest.raises(datasheet.DatasheetError, match=r"row s11 is not at exactly its corners: "
                                                       r"missing \['ss_cold'\]"):
        datasheet.gather(config, values, model=False)


def test_model_rows_are_needed_unless_left_out(tmp_path, config):
    values = datasheet.load_runs([run_folder(tmp_path)], config)
    with pytest.raises(datasheet.DatasheetError, match="the model bench has not been run"):
        datasheet.gather(config, values, model=True)


def test_model_plots_fail_without_the_model_bench(tmp_path, config, monkeypatch):
    values = datasheet.load_runs([run_folder(tmp_path)], config)
    results = datasheet.gather(config, values, model=False)
    monkeypatch.setitem(sys.modules, "mistwine.model", types.ModuleType("mistwine.model"))
    monkeypatch.setattr(mistwine, "model", sys.modules["mistwine.model"], raising=False)
    runs = [values[0].run]
    with pytest.raises(datasheet.DatasheetError, match="the model bench has not been run"):
        datasheet.model_section(results, runs, config)


# Model plots from a stand-in model

def stand_in_model():
    model = types.ModuleType("mistwine.model")
    model.load_parameters = lambda path: json.loads(pathlib.Path(path).read_text())
    model.sdd21_db = lambda params, f: params["gain_db"] - ((f - 6e9) / 2e9) ** 2
    model.mixer_gain_db = lambda params, f: params["gain_db"] + 16.0 - ((f - 6e9) / 2e9) ** 2
    model.nf_against_q = lambda params, q: (1.5 + 5.0 / q, 1.6 + 6.0 / q)
    model.iip3_dbm = lambda params, f: -5.0 + 0.0 * f
    model.compression = lambda params, pin: 28.0 - 1.0 / (1.0 + np.exp(-(pin + 15.0)))
    model.p1db_dbm = lambda params: -15.0
    model.desense_db = lambda params, blocker, offset: 10 ** ((blocker + 10.0) / 10.0) * 1e8 / offset
    model.nf_shares = lambda params, f: {"gate coils": 0.05, "input pair": 0.3, "load": 0.1}
    return model


def test_model_section_from_a_stand_in(tmp_path, config, monkeypatch):
    folder = run_folder(tmp_path)
    freqs = np.linspace(0.5e9, 20e9, 40)
    for corner, gain in (("tt", 12.3), ("ss_cold", 10.5)):
        # Write a plain through of the chosen gain for each corner
        s = np.zeros((freqs.size, 4, 4), dtype=complex)
        s[:, 2, 0] = s[:, 3, 1] = 10 ** (gain / 20)
        s[:, 0, 0] = s[:, 1, 1] = 0.3
        sparam = folder / "spec" / "sparam" / corner
        sparam.mkdir(parents=True)
        rf.write_touchstone(sparam / "sparam.s4p", freqs, s)
        parameters = folder / "spec" / "model" / corner
        parameters.mkdir(parents=True)
        (parameters / datasheet.MODEL_PARAMETERS).write_text(json.dumps({"gain_db": gain}))

    model = stand_in_model()
    monkeypatch.setitem(sys.modules, "mistwine.model", model)
    monkeypatch.setattr(mistwine, "model", model, raising=False)
    monkeypatch.setattr(datasheet, "FIGURES", tmp_path / "figures")
    (tmp_path / "figures").mkdir()

    values = datasheet.load_runs([folder], config)
    results = datasheet.gather(config, values, model=False)
    text, names = datasheet.model_section(results, [values[0].run], config)
    print(text)
    assert sorted(names) == ["model_compression.png", "model_desense.png", "model_iip3.png",
                             "model_nf_q.png", "model_sdd21.png"]
    for name in names:
        assert (tmp_path / "figures" / name).stat().st_size > 1000
        assert f"](datasheet/{name})" in text
    assert "| tt | 0.05 | 0.30 | 0.10 |" in text
