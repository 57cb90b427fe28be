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


# Gain modes

GAIN_CONFIG = CASES / "datasheet_gain.toml"
TEMPLATE = pathlib.Path(__file__).resolve().parent.parent / "doc" / "datasheet_template.md"
THROUGH_DB = {("tt", "sparam.data"): 12.3, ("tt", "sparam_low.data"): 2.1,
              ("ss_cold", "sparam.data"): 10.5, ("ss_cold", "sparam_low.data"): 1.3}


def write_wrdata(path, freqs, columns):
    """A wrdata table with wr_singlescale and wr_vecnames, complex columns as two."""
    names, table = ["frequency"], [freqs]
    for name, column in columns.items():
        if np.iscomplexobj(column):
            names += [name, name]
            table += [column.real, column.imag]
        else:
            names.append(name)
            table.append(column)
    rows = [" ".join(f"{value:.9e}" for value in row) for row in np.column_stack(table)]
    path.write_text(" ".join(names) + "\n" + "\n".join(rows) + "\n")


def through(gain_db, freqs):
    """Four-port S data of a plain through of the given gain on each side."""
    s = np.zeros((freqs.size, 4, 4), dtype=complex)
    s[:, 2, 0] = s[:, 3, 1] = 10 ** (gain_db / 20)
    s[:, 0, 0] = s[:, 1, 1] = 0.3
    return s


def gain_run(tmp_path):
    """A small `signoff run` folder of the gain-step case, and the core's run beside it."""
    folder = tmp_path / GAIN_CONFIG.stem
    (folder / "spec").mkdir(parents=True)
    shutil.copy(CASES / "datasheet_gain_values.csv", folder / "spec" / "values.csv")

    # Print each bench's figures into the log that prints them in a real run: ngspice's own
    # (noise, startup and the sparam bench's DC levels), the run script's (iip3) or the post
    # script's (the rest of sparam)
    logs = {}
    for line in (CASES / "datasheet_gain_printed.csv").read_text().splitlines()[1:]:
        bench, where, name, value = line.split(",")
        log = "run.log"
        if bench == "iip3":
            log = "command.log"
        elif bench == "sparam" and not name.startswith("out_dc"):
            log = "post.log"
        logs.setdefault((bench, where, log), []).append(f"{name} = {value}")
    for (bench, where, log), lines in logs.items():
        run = folder / "spec" / bench / where
        run.mkdir(parents=True, exist_ok=True)
        (run / log).write_text("\n".join(lines) + "\n")

    # Write the sparam and noise bench's data
    freqs = np.linspace(0.5e9, 20e9, 40)
    for (corner, name), gain in THROUGH_DB.items():
        s = through(gain, freqs)
        sparam = folder / "spec" / "sparam" / corner
        columns = {f"S_{i + 1}_{j + 1}": s[:, i, j] for i in range(4) for j in range(4)}
        write_wrdata(sparam / name, freqs, columns)
        if name == "sparam.data":
            rf.write_touchstone(sparam / "sparam.s4p", freqs, s)
        band = np.linspace(4e9, 8e9, 9)
        write_wrdata(folder / "spec" / "noise" / corner / "noise_sweep.data", band,
                     {"nf_coupled_db": 1.5 + 0.0 * band, "nf_plain_db": 1.6 + 0.0 * band})

    core = tmp_path / "lna_core"
    core.mkdir()
    shutil.copy(CASES / "datasheet_core_report.json", core / "report.json")
    return folder, core


@pytest.fixture
def gain_case(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "FIGURES", tmp_path / "figures")
    (tmp_path / "figures").mkdir()
    folder, core = gain_run(tmp_path)
    config = datasheet.load_config(GAIN_CONFIG)
    results = datasheet.gather(config, datasheet.load_runs([folder], config), model=False)
    return types.SimpleNamespace(folder=folder, core=core, config=config, results=results,
                                 figures=tmp_path / "figures")


def test_both_gain_modes_at_every_corner(gain_case):
    text = datasheet.printed_table(gain_case.results, gain_case.config, datasheet.GAIN_MODES)
    print(text)
    lines = text.splitlines()
    assert lines[0] == "| Figure | Description | Gain | Unit | tt | ss_cold |"
    assert lines[-1] == ("Figures of the extracted core, from the logs of "
                         "`signoff run tests/cases/datasheet_gain.toml`.")
    assert lines[2:-2] == [
        "| `sparam.s21_db` | Sdd21 at 6 GHz | high | dB | 12.30 | 10.50 |",
        "| `sparam.s21_low_db` | Sdd21 at 6 GHz | low | dB | 2.10 | 1.30 |",
        "| `sparam.step_db` | step in Sdd21 | high to low | dB | 10.20 | 9.20 |",
        "| `sparam.s11_db` | Sdd11 at 6 GHz | high | dB | -8.50 | -10.20 |",
        "| `sparam.s11_low_db` | Sdd11 at 6 GHz | low | dB | -9.10 | -10.60 |",
        "| `noise.nf_db` | NF at 6 GHz | high | dB | 1.60 | 1.50 |",
        "| `noise.nf_low_db` | NF at 6 GHz | low | dB | 3.80 | 4.40 |",
        "| `iip3.iip3_dbm` | IIP3 | high | dBm | -5.50 | -4.20 |",
        "| `iip3.iip3_low_dbm` | IIP3 | low | dBm | -1.20 | 0.30 |",
        "| `iip3.step_mixer_db` | step into the mixer gates | high to low | dB | 10.00 | 9.10 |",
    ]


def test_reverse_gain_mode_conversion_and_output_level(gain_case):
    text = datasheet.printed_table(gain_case.results, gain_case.config, datasheet.PORT_FIGURES)
    print(text)
    assert text.splitlines()[2:-2] == [
        "| `sparam.s12_db` | Sdd12 at 6 GHz | high | dB | -35.20 | -37.90 |",
        "| `sparam.scd21_db` | Scd21 at 6 GHz | high | dB | -41.00 | -44.30 |",
        "| `sparam.scc21_db` | Scc21 at 6 GHz | high | dB | -18.40 | -20.70 |",
        "| `sparam.out_dc_v` | output DC level | high | V | 1.18 | 1.06 |",
        "| `sparam.out_dc_low_v` | output DC level | low | V | 1.19 | 1.07 |",
    ]


def test_corner_table_leaves_the_gain_figures_to_their_own_table(gain_case):
    text = datasheet.corner_table(gain_case.results, gain_case.config)
    print(text)
    assert text.splitlines()[2:] == [
        "| `k_differential` |  | 4.20 | 5.00 |",
        "| `noise.nf_plain_db` | dB | 1.70 | 1.55 |",
        "| `startup.power_mw` | mW | 19.30 | 12.10 |",
    ]


def test_missing_low_gain_figure_fails(gain_case):
    log = gain_case.folder / "spec" / "noise" / "ss_cold" / "run.log"
    log.write_text(log.read_text().replace("nf_low_db = 4.4\n", ""))
    with pytest.raises(datasheet.DatasheetError, match=r"ss_cold/run.log print nf_low_db 0 times"):
        datasheet.printed_table(gain_case.results, gain_case.config, datasheet.GAIN_MODES)


def test_figure_printed_in_two_logs_fails(gain_case):
    run = gain_case.folder / "spec" / "sparam" / "tt"
    (run / "run.log").write_text((run / "run.log").read_text() + "s21_db = 12.0\n")
    with pytest.raises(datasheet.DatasheetError, match=r"print s21_db 2 times, not once"):
        datasheet.printed_table(gain_case.results, gain_case.config, datasheet.GAIN_MODES)


def test_sdd21_of_both_modes(gain_case):
    run = datasheet.bench_run(gain_case.results, "sparam")
    for (corner, name), gain in THROUGH_DB.items():
        freqs, sdd21 = datasheet.sdd21_curve(run, corner, name)
        print(corner, name, sdd21[freqs.size // 2])
        assert sdd21 == pytest.approx(gain, abs=1e-6)

    paths, caption = datasheet.gain_mode_plot(gain_case.results, gain_case.config)
    print(caption)
    assert [path.name for path in paths] == ["sdd21_modes.png"]
    assert paths[0].stat().st_size > 1000
    assert "at tt and ss_cold, from `signoff run tests/cases/datasheet_gain.toml`" in caption


def test_missing_low_gain_data_fails(gain_case):
    (gain_case.folder / "spec" / "sparam" / "ss_cold" / "sparam_low.data").unlink()
    with pytest.raises(datasheet.DatasheetError, match=r"not found: .*ss_cold/sparam_low.data.* low gain"):
        datasheet.gain_mode_plot(gain_case.results, gain_case.config)


def test_garbled_low_gain_data_fails(gain_case):
    path = gain_case.folder / "spec" / "sparam" / "tt" / "sparam_low.data"
    path.write_text(path.read_text().replace("e+00", "e+0x", 1))
    with pytest.raises(datasheet.DatasheetError, match="not numbers"):
        datasheet.gain_mode_plot(gain_case.results, gain_case.config)


def test_core_area(gain_case):
    area, run = datasheet.core_area([gain_case.folder, gain_case.core])
    print(area, run.command)
    assert area == 40552.0
    assert run.command == "signoff run signoff/lna_core.toml"


def test_core_area_needs_its_run(gain_case):
    with pytest.raises(datasheet.DatasheetError, match=r"needs the folder of .*, and 0 were given"):
        datasheet.core_area([gain_case.folder])

    (gain_case.core / "report.json").unlink()
    with pytest.raises(datasheet.DatasheetError, match="sign-off report not found"):
        datasheet.core_area([gain_case.core])


@pytest.mark.parametrize("text, message", [
    ('{"name": "lna_core", "figures": {', "is garbled"),
    ('{"name": "lna_core", "figures": {}}', "holds no figure lna_core.area_um2"),
    ('{"name": "lna_core", "figures": {"lna_core.area_um2": "big"}}', "not an area"),
    ('{"name": "mistwine", "figures": {"lna_core.area_um2": 40552.0}}', "report of 'mistwine'"),
])
def test_garbled_core_report_fails(gain_case, text, message):
    (gain_case.core / "report.json").write_text(text)
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.core_area([gain_case.core])


def test_whole_datasheet_of_the_gain_case(gain_case, tmp_path):
    output = datasheet.build([gain_case.folder, gain_case.core], model=False, config_path=GAIN_CONFIG,
                             template_path=TEMPLATE, output=tmp_path / "datasheet.md")
    text = output.read_text()
    print(text)
    assert "{{" not in text
    assert "| gain_low | input | low-gain mode, active high, CMOS levels, no state |" in text
    assert "The drawn core covers 40,552 µm²" in text
    assert "| `sparam.s21_low_db` | Sdd21 at 6 GHz | low | dB | 2.10 | 1.30 |" in text
    assert "| `sparam.out_dc_low_v` | output DC level | low | V | 1.19 | 1.07 |" in text
    assert "![Sdd21 in both gain modes](datasheet/sdd21_modes.png)" in text
    assert "- signoff run lna_core: `signoff run signoff/lna_core.toml`" in text
    assert sorted(path.name for path in gain_case.figures.glob("*.png")) == [
        "nf.png", "sdd11.png", "sdd21.png", "sdd21_modes.png"]
