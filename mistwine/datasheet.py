"""Datasheet tables and plots"""

import argparse
import csv
import dataclasses
import json
import math
import pathlib
import re
import sys
import tomllib

import numpy as np

from mistwine import rf

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "mistwine.toml"
PENDING = ROOT / "signoff" / "pending"
CORE_CONFIG = ROOT / "signoff" / "lna_core.toml"
DEFAULT_RUNS = [ROOT / "build" / "signoff" / "mistwine", ROOT / "build" / "signoff" / "lna_core"]
TEMPLATE = ROOT / "doc" / "datasheet_template.md"
DATASHEET = ROOT / "doc" / "datasheet.md"
FIGURES = ROOT / "doc" / "datasheet"

HEADER = ["row", "where", "value", "unit", "netlist"]
NETLISTS = ("configured", "schematic", "layout")
F0 = 6e9
MODEL_PARAMETERS = "model_parameters.json"
AREA_FIGURE = "lna_core.area_um2"
PIXELS = (600, 400)

# Figures printed by the benches at every corner: description, gain mode, unit, BENCH.NAME
GAIN_MODES = [
    ("Sdd21 at 6 GHz", "high", "dB", "sparam.s21_db"),
    ("Sdd21 at 6 GHz", "low", "dB", "sparam.s21_low_db"),
    ("step in Sdd21", "high to low", "dB", "sparam.step_db"),
    ("Sdd11 at 6 GHz", "high", "dB", "sparam.s11_db"),
    ("Sdd11 at 6 GHz", "low", "dB", "sparam.s11_low_db"),
    ("NF at 6 GHz", "high", "dB", "noise.nf_db"),
    ("NF at 6 GHz", "low", "dB", "noise.nf_low_db"),
    ("IIP3", "high", "dBm", "iip3.iip3_dbm"),
    ("IIP3", "low", "dBm", "iip3.iip3_low_dbm"),
    ("step into the mixer gates", "high to low", "dB", "iip3.step_mixer_db"),
]
PORT_FIGURES = [
    ("Sdd12 at 6 GHz", "high", "dB", "sparam.s12_db"),
    ("Scd21 at 6 GHz", "high", "dB", "sparam.scd21_db"),
    ("Scc21 at 6 GHz", "high", "dB", "sparam.scc21_db"),
    ("output DC level", "high", "V", "sparam.out_dc_v"),
    ("output DC level", "low", "V", "sparam.out_dc_low_v"),
]


class DatasheetError(RuntimeError):
    pass


# Configuration

@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str
    cap: str
    coil_metal_r: float


@dataclasses.dataclass(frozen=True)
class Row:
    name: str
    figure: str
    about: str
    unit: str
    low: float | None
    high: float | None
    stretch: bool
    corners: tuple
    samples: int

    @property
    def bench(self):
        return self.figure.split(".", 1)[0]

    @property
    def sense(self):
        if self.low is not None and self.high is None:
            return "min"
        if self.high is not None and self.low is None:
            return "max"
        return None

    def limit_text(self):
        unit = f" {self.unit}" if self.unit else ""
        parts = []
        if self.low is not None:
            parts.append(f"at least {self.low:g}{unit}")
        if self.high is not None:
            parts.append(f"at most {self.high:g}{unit}")
        return " and ".join(parts) or "none"

    def within(self, value):
        return ((self.low is None or value >= self.low)
                and (self.high is None or value <= self.high))


@dataclasses.dataclass(frozen=True)
class Config:
    path: pathlib.Path
    corners: tuple
    rows: tuple
    extracted: bool

    @property
    def name(self):
        return self.path.stem

    def corner_names(self):
        return [corner.name for corner in self.corners]


def read_toml(path):
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except FileNotFoundError as error:
        raise DatasheetError(f"configuration not found: {path}") from error
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"configuration {path} is garbled: {error}") from error


def load_config(path=CONFIG):
    """Corners and spec rows of a sign-off configuration and the files it includes."""
    path = pathlib.Path(path)
    main = read_toml(path)
    included = main.get("include", [])
    tables = [read_toml(ROOT / name) for name in ([included] if isinstance(included, str) else included)]
    tables.append(main)

    corners, rows = [], []
    for table in tables:
        for entry in table.get("corner", []):
            params = entry.get("params", {})
            corners.append(Corner(entry["name"], entry["process"], float(entry["vdd"]),
                                  float(entry["temp"]), entry.get("res", "typ"), entry.get("cap", "typ"),
                                  float(params.get("coil_metal_r", 1.0))))
        for entry in table.get("spec", []):
            rows.append(Row(entry["name"], entry["figure"], entry.get("about", entry["name"]),
                            entry.get("unit", ""), entry.get("min"), entry.get("max"),
                            bool(entry.get("stretch", False)), tuple(entry.get("corners", ())),
                            int(entry.get("samples", 0))))
    if not corners or not rows:
        raise DatasheetError(f"{path} and its includes hold no corners or no spec rows")
    extracted = bool(main.get("library", {}).get("layout"))
    return Config(path, tuple(corners), tuple(rows), extracted)


def read_pending(path=PENDING, config_name="mistwine"):
    """Names of the spec rows that stand on the pending list."""
    if not pathlib.Path(path).is_file():
        return set()
    prefix = f"{config_name}:spec:"
    return {line.split()[0][len(prefix):] for line in pathlib.Path(path).read_text().splitlines()
            if line.startswith(prefix)}


# Sign-off values

@dataclasses.dataclass(frozen=True)
class Run:
    folder: pathlib.Path
    command: str
    label: str

    def bench_folder(self, bench, where):
        return self.folder / "spec" / bench / re.sub(r"\s+", "_", where.strip())


@dataclasses.dataclass(frozen=True)
class Value:
    row: str
    where: str
    value: float
    unit: str
    netlist: str
    run: Run | None = None


def read_values(path):
    """Values of a spec/values.csv; a missing, empty or garbled file raises DatasheetError."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise DatasheetError(f"sign-off values not found: {path}")
    try:
        with open(path, newline="") as stream:
            lines = list(csv.reader(stream))
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise DatasheetError(f"sign-off values {path} cannot be read: {error}") from error

    if not lines:
        raise DatasheetError(f"sign-off values {path} are empty")
    if [word.strip() for word in lines[0]] != HEADER:
        raise DatasheetError(f"sign-off values {path} are garbled: the header is {lines[0]}, "
                             f"not {HEADER}")

    values, seen = [], set()
    for line_number, fields in enumerate(lines[1:], start=2):
        if not any(field.strip() for field in fields):
            continue
        where = f"{path}, line {line_number}"
        if len(fields) != len(HEADER):
            raise DatasheetError(f"{where} is garbled: {len(fields)} fields, not {len(HEADER)}")
        row, place, text, unit, netlist = (field.strip() for field in fields)
        if not row or not place:
            raise DatasheetError(f"{where} is garbled: it names no row or no corner")
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{where} is garbled: the value {text!r} is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{where} holds the value {text}, which is not a finite number")
        if netlist not in NETLISTS:
            raise DatasheetError(f"{where} is garbled: unknown netlist {netlist!r}")
        if (row, place) in seen:
            raise DatasheetError(f"{where} gives row {row} at {place} a second time")
        seen.add((row, place))
        values.append(Value(row, place, value, unit, netlist))
    if not values:
        raise DatasheetError(f"sign-off values {path} hold no figures")
    return values


def identify_run(folder, config):
    """The command that made a sign-off folder, from the folder's name and contents."""
    folder = pathlib.Path(folder)
    name = folder.resolve().name
    relative = display(config.path)
    if name == config.name:
        return f"signoff run {relative}", "signoff run"
    match = re.fullmatch(re.escape(config.name) + r"\.sim\.(.+)", name)
    if not match:
        raise DatasheetError(f"{folder} is neither the folder of `signoff run {relative}` nor that "
                             f"of a `signoff sim {relative} BENCH`")
    benches = match.group(1).split("+")
    sampled = any("_sample_" in run.name for bench in benches
                  for run in (folder / "spec" / bench).glob("*"))
    command = f"signoff sim {relative} {' '.join(benches)}" + " --samples 0" * (not sampled)
    return command, f"signoff sim {' '.join(benches)}"


def load_runs(folders, config):
    """Every value of the given sign-off folders, each tagged with its run."""
    values, origin = [], {}
    for folder in folders:
        folder = pathlib.Path(folder)
        if not folder.is_dir():
            raise DatasheetError(f"sign-off folder not found: {folder} (run `signoff run "
                                 f"{display(config.path)}` first, or name another folder)")
        command, label = identify_run(folder, config)
        run = Run(folder, command, label)
        print(f"datasheet: reading {folder / 'spec' / 'values.csv'}", file=sys.stderr)
        for value in read_values(folder / "spec" / "values.csv"):
            key = (value.row, value.where)
            if key in origin:
                raise DatasheetError(f"row {value.row} at {value.where} is in both {origin[key]} "
                                     f"and {folder}; give each bench once")
            origin[key] = folder
            values.append(dataclasses.replace(value, run=run))
    return values


def sample_label(where):
    return re.fullmatch(r"\S+ sample \d+", where) is not None


@dataclasses.dataclass
class Result:
    row: Row
    values: list

    @property
    def measured(self):
        return bool(self.values)

    def worst(self):
        """(where, value) of the value nearest its limit, or the largest for a row without one."""
        numbers = {value.where: value.value for value in self.values}
        row = self.row
        if row.sense:
            return rf.worst(numbers, row.sense)
        if row.low is None and row.high is None:
            return max(numbers.items(), key=lambda item: abs(item[1]))
        return min(numbers.items(), key=lambda item: min(item[1] - row.low, row.high - item[1]))

    def within(self):
        return all(self.row.within(value.value) for value in self.values)


def gather(config, values, model=True):
    """Results of every spec row; a row without its full set of values raises.

    Model rows may stand unmeasured when the model is left out.
    """
    corners = config.corner_names()
    by_row = {}
    for value in values:
        by_row.setdefault(value.row, []).append(value)
    known = {row.name for row in config.rows}
    if unknown := sorted(set(by_row) - known):
        raise DatasheetError(f"the sign-off values hold rows that {config.path.name} does not "
                             f"have: {listing(unknown)}")

    results = []
    for row in config.rows:
        found = by_row.get(row.name, [])
        if row.bench == "model" and not model and not found:
            results.append(Result(row, []))
            continue
        if not found:
            hint = ("give a `signoff run` folder, or a `signoff sim` folder run without "
                    "--samples 0" if row.samples else f"give a folder of the {row.bench} bench")
            if row.bench == "model":
                hint = "the model bench has not been run (pass --no-model to leave the model out)"
            raise DatasheetError(f"no value of row {row.name} ({row.figure}) in the sign-off "
                                 f"values: {hint}")

        if row.samples:
            samples = [value for value in found if sample_label(value.where)]
            if len(samples) != len(found) or len(samples) != row.samples:
                raise DatasheetError(f"row {row.name} has {len(found)} values, not the "
                                     f"{row.samples} mismatch samples that it holds")
        else:
            expected = list(row.corners) or corners
            places = [value.where for value in found]
            if sorted(places) != sorted(expected):
                missing = [name for name in expected if name not in places]
                extra = [name for name in places if name not in expected]
                raise DatasheetError(f"row {row.name} is not at exactly its corners: "
                                     f"missing {missing or 'none'}, unexpected {extra or 'none'}")
            found = sorted(found, key=lambda value: expected.index(value.where))

        units = {value.unit for value in found}
        netlists = {value.netlist for value in found}
        if units != {row.unit} or len(netlists) != 1:
            raise DatasheetError(f"row {row.name} mixes units {sorted(units)} or netlists "
                                 f"{sorted(netlists)}, where it should have {row.unit!r} and one")
        results.append(Result(row, found))
    return results


def judged_on(result, config):
    if result.row.bench == "model":
        return "model"
    netlist = result.values[0].netlist
    if netlist == "schematic" or (netlist == "configured" and not config.extracted):
        return "schematic"
    return "extracted core"


# Run folders

def printed_figure(folder, name):
    """A figure that a bench run printed once as "name = number" in one of its logs: ngspice's,
    its own command's or its post script's."""
    folder = pathlib.Path(folder)
    logs = [folder / log for log in ("run.log", "command.log", "post.log") if (folder / log).is_file()]
    if not logs:
        raise DatasheetError(f"run log not found: no run.log, command.log or post.log in {folder}")
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", re.M)
    found = [(log, text) for log in logs for text in pattern.findall(log.read_text(errors="replace"))]
    where = " and ".join(str(log) for log in logs)
    if len(found) != 1:
        raise DatasheetError(f"{where} print {name} {len(found)} times, not once")
    log, text = found[0]
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{log} prints {name} = {text}, which is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{log} prints {name} = {text}")
    return value


def bench_run(results, bench):
    """The run that holds a bench's corner rows."""
    runs = {value.run for result in results if result.row.bench == bench and not result.row.samples
            for value in result.values}
    if len(runs) != 1:
        raise DatasheetError(f"the {bench} bench's corner rows come from {len(runs)} runs, not one")
    return runs.pop()


def mixed_mode_curves(run, corner):
    """Frequency, Sdd21 and Sdd11 in dB from a sparam run."""
    network = rf.read_touchstone(run.bench_folder("sparam", corner) / "sparam.s4p")
    sdd = rf.mixed_mode(network.s)["sdd"]
    return network.f, decibels(sdd[:, 1, 0]), decibels(sdd[:, 0, 0])


def sdd21_curve(run, corner, name):
    """Frequency and Sdd21 in dB from one of the sparam bench's wrdata files."""
    path = run.bench_folder("sparam", corner) / name
    try:
        freqs, s = rf.read_wrdata_sparams(path, ports=4)
    except FileNotFoundError as error:
        raise DatasheetError(f"{error.strerror}: the sparam bench writes sparam.data in high gain "
                             f"and sparam_low.data in low gain") from error
    except ValueError as error:
        raise DatasheetError(str(error)) from error
    return freqs, decibels(rf.mixed_mode(s)["sdd"][:, 1, 0])


def is_core_run(folder):
    return pathlib.Path(folder).resolve().name == CORE_CONFIG.stem


def core_area(folders):
    """The drawn core's area in um2 and its run, from the report of `signoff run` on the core."""
    command = f"signoff run {display(CORE_CONFIG)}"
    found = [pathlib.Path(folder) for folder in folders if is_core_run(folder)]
    if len(found) != 1:
        raise DatasheetError(f"the core's area needs the folder of `{command}` (build/signoff/"
                             f"{CORE_CONFIG.stem}) among the runs, and {len(found)} were given")
    path = found[0] / "report.json"
    if not path.is_file():
        raise DatasheetError(f"sign-off report not found: {path} (run `{command}` first)")
    print(f"datasheet: reading {path}", file=sys.stderr)
    try:
        report = json.loads(path.read_text())
        value = report["figures"][AREA_FIGURE]
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise DatasheetError(f"sign-off report {path} is garbled: {error}") from error
    except (KeyError, TypeError):
        raise DatasheetError(f"sign-off report {path} holds no figure {AREA_FIGURE}, which the "
                             f"lvs check gives") from None
    if report.get("name") != CORE_CONFIG.stem:
        raise DatasheetError(f"{path} is the report of {report.get('name')!r}, not {CORE_CONFIG.stem}")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
            or value <= 0:
        raise DatasheetError(f"sign-off report {path} gives {AREA_FIGURE} = {value!r}, not an area")
    return float(value), Run(found[0], command, f"signoff run {CORE_CONFIG.stem}")


def noise_curves(run, corner):
    """Frequency and NF in dB with coupled and with plain gate coils from a noise run."""
    path = run.bench_folder("noise", corner) / "noise_sweep.data"
    try:
        freqs, columns = rf.read_wrdata(path)
    except FileNotFoundError as error:
        raise DatasheetError(f"{error.strerror}: the noise bench writes it from 4 to 8 GHz") from error
    except ValueError as error:
        raise DatasheetError(str(error)) from error
    for name in ("nf_coupled_db", "nf_plain_db"):
        if name not in columns:
            raise DatasheetError(f"{path} has no column {name}")
    return freqs, np.real(columns["nf_coupled_db"]), np.real(columns["nf_plain_db"])


def decibels(values):
    magnitude = np.abs(np.asarray(values, dtype=complex))
    if np.any(magnitude == 0):
        raise DatasheetError("a curve is zero somewhere, so it has no value in dB")
    return 20.0 * np.log10(magnitude)


# Formatting

def number(value):
    if value != 0 and abs(value) < 0.1:
        return f"{value:.2g}"
    return f"{value:.2f}"


def with_unit(value, unit):
    return f"{number(value)} {unit}".strip()


def listing(names):
    names = list(names)
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def table(header, lines):
    text = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    text += ["| " + " | ".join(cell.replace("|", r"\|") for cell in line) + " |" for line in lines]
    return "\n".join(text)


def status(result, pending):
    row = result.row
    if not result.measured:
        words = "not measured, the model bench has not been run"
    elif row.low is None and row.high is None:
        words = "reported"
    elif result.within():
        words = "met"
    else:
        words = "unmet, pending" if row.name in pending else "unmet"
    return words + " (stretch)" * row.stretch


# Tables

def corners_table(config):
    lines = [[corner.name, corner.process, f"{corner.vdd:.2f} V", f"{corner.temp:g} C",
              corner.res, corner.cap, f"{corner.coil_metal_r:g}"] for corner in config.corners]
    return table(["Corner", "Process", "Supply", "Temperature", "Resistors", "Capacitors",
                  "Coil metal R"], lines)


def runs_text(runs):
    lines = [f"- {run.label}: `{run.command}`, in {display(run.folder)}" for run in runs]
    return "\n".join(lines)


def display(path):
    path = pathlib.Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def specification_table(results, config, pending):
    lines = []
    for result in results:
        row = result.row
        if result.measured:
            where, value = result.worst()
            worst = with_unit(value, row.unit)
            basis, label = judged_on(result, config), result.values[0].run.label
        else:
            where = worst = label = ""
            basis = "model"
        lines.append([f"`{row.name}`", row.about, row.limit_text(), worst, where,
                      status(result, pending), basis, label])
    return table(["Row", "Description", "Limit", "Worst", "Where", "Status", "Judged on", "Run"],
                 lines)


def printed_table(results, config, figures):
    """Figures that the benches print, at every corner, from the logs of their runs."""
    corners = config.corner_names()
    lines, commands, bases = [], {}, set()
    for about, gain, unit, figure in figures:
        bench, name = figure.split(".")
        run = bench_run(results, bench)
        commands[run.command] = None
        bases.update(judged_on(result, config) for result in results
                     if result.row.bench == bench and result.measured and not result.row.samples)
        cells = [number(printed_figure(run.bench_folder(bench, corner), name))
                 for corner in corners]
        lines.append([f"`{figure}`", about, gain, unit] + cells)
    sources = listing(f"`{command}`" for command in commands)
    return "\n".join([table(["Figure", "Description", "Gain", "Unit"] + corners, lines), "",
                      f"Figures of the {listing(sorted(bases))}, from the logs of {sources}."])


def corner_table(results, config):
    """Every other corner figure beside its corners, with power and the plain-coil NF from the logs."""
    corners = config.corner_names()
    lines = []
    done = {figure for _, _, _, figure in GAIN_MODES + PORT_FIGURES}
    for result in results:
        row = result.row
        if row.samples or not result.measured or row.corners or row.figure in done:
            continue
        done.add(row.figure)
        numbers = {value.where: value.value for value in result.values}
        lines.append([f"`{row.name}`", row.unit] + [number(numbers[name]) for name in corners])

    for bench, figure, unit in (("noise", "nf_plain_db", "dB"), ("startup", "power_mw", "mW")):
        run = bench_run(results, bench)
        cells = [number(printed_figure(run.bench_folder(bench, name), figure))
                 for name in corners]
        lines.append([f"`{bench}.{figure}`", unit] + cells)
    return table(["Row or figure", "Unit"] + corners, lines)


def mismatch_table(results):
    lines = []
    for result in results:
        if not result.row.samples:
            continue
        numbers = [value.value for value in result.values]
        lines.append([f"`{result.row.name}`", result.row.limit_text(), str(len(numbers)),
                      with_unit(min(numbers), result.row.unit), with_unit(max(numbers), result.row.unit)])
    return table(["Row", "Limit", "Samples", "Least", "Greatest"], lines)


# Plots

def new_figure():
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    figure, axes = pyplot.subplots(figsize=(PIXELS[0] / 100, PIXELS[1] / 100), dpi=100)
    axes.grid(True, alpha=0.3)
    return figure, axes


def save_figure(figure, name, source):
    from matplotlib import pyplot
    path = FIGURES / name
    figure.tight_layout()
    figure.savefig(path, dpi=100, metadata={
        "Comment": f"Generated by mistwine/datasheet.py from {source}; do not edit",
        "Software": None})
    pyplot.close(figure)
    print(f"datasheet: wrote {display(path)}", file=sys.stderr)
    return path


def mark_limit(axes, limit):
    axes.hlines(limit, F0 / 1e9 - 0.5, F0 / 1e9 + 0.5, color="black", linewidth=2.0,
                label="limit at 6 GHz")


def colour(corner, config):
    return f"C{config.corner_names().index(corner) % 10}"


def extreme_corners(result):
    """tt, then the corners of the least and the greatest value of a row."""
    numbers = {value.where: value.value for value in result.values}
    least = min(numbers, key=numbers.get)
    greatest = max(numbers, key=numbers.get)
    return list(dict.fromkeys(["tt", least, greatest]))


def find_result(results, name):
    for result in results:
        if result.row.name == name:
            return result
    raise DatasheetError(f"no spec row named {name}")


def sparameter_plots(results, config):
    gain = find_result(results, "s21")
    match = find_result(results, "s11")
    run = bench_run(results, "sparam")
    corners = list(dict.fromkeys(extreme_corners(gain) + [match.worst()[0]]))
    curves = {corner: mixed_mode_curves(run, corner) for corner in corners}

    written = []
    for index, (name, title, limit) in enumerate((
            ("sdd21.png", "Sdd21, extracted core", gain.row.low),
            ("sdd11.png", "Sdd11, extracted core", match.row.high)), start=1):
        figure, axes = new_figure()
        for corner, data in curves.items():
            axes.plot(data[0] / 1e9, data[index], color=colour(corner, config), label=corner)
        axes.axvline(F0 / 1e9, color="grey", linestyle=":")
        mark_limit(axes, limit)
        axes.set_xlabel("Frequency (GHz)")
        axes.set_ylabel(f"{title.split(',')[0]} (dB)")
        axes.set_title(title)
        axes.legend(fontsize="small")
        written.append(save_figure(figure, name, display(run.folder)))

    caption = (f"Sdd21 and Sdd11 of the extracted core from 0.5 to 20 GHz at {listing(corners)} "
               f"(the typical corner, the least and greatest Sdd21 and the worst Sdd11), from "
               f"`{run.command}`.")
    return written, caption


def gain_mode_plot(results, config):
    gain = find_result(results, "s21")
    run = bench_run(results, "sparam")
    basis = judged_on(gain, config)
    corners = extreme_corners(gain)

    figure, axes = new_figure()
    for corner in corners:
        for name, mode, style in (("sparam.data", "high", "-"), ("sparam_low.data", "low", "--")):
            freqs, sdd21 = sdd21_curve(run, corner, name)
            axes.plot(freqs / 1e9, sdd21, color=colour(corner, config), linestyle=style,
                      label=f"{corner}, {mode} gain")
    axes.axvline(F0 / 1e9, color="grey", linestyle=":")
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("Sdd21 (dB)")
    axes.set_title(f"Sdd21 in both gain modes, {basis}")
    axes.legend(fontsize="small", ncol=2)
    path = save_figure(figure, "sdd21_modes.png", display(run.folder))

    caption = (f"Sdd21 of the {basis} from 0.5 to 20 GHz in high gain (solid) and in low gain "
               f"(dashed, gain_low high) at {listing(corners)}, from `{run.command}`.")
    return [path], caption


def noise_plot(results, config):
    nf = find_result(results, "nf")
    run = bench_run(results, "noise")
    corners = extreme_corners(nf)

    figure, axes = new_figure()
    for corner in corners:
        freqs, coupled, plain = noise_curves(run, corner)
        axes.plot(freqs / 1e9, coupled, color=colour(corner, config), label=f"{corner}, coupled")
        axes.plot(freqs / 1e9, plain, color=colour(corner, config), linestyle="--",
                  label=f"{corner}, plain")
    mark_limit(axes, nf.row.high)
    axes.axvline(F0 / 1e9, color="grey", linestyle=":")
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("NF (dB)")
    axes.set_title("NF, extracted core, 290 K source")
    axes.legend(fontsize="small", ncol=2)
    path = save_figure(figure, "nf.png", display(run.folder))

    caption = (f"NF of the extracted core from 4 to 8 GHz at {listing(corners)}, with the coupled "
               f"gate coils (solid) and with plain coils of the same differential inductance "
               f"(dashed), from `{run.command}`.")
    return [path], caption


# Behavioural model

def model_folders(runs, config):
    """The model bench's parameter file at every corner; raises when the bench has not run."""
    found = {}
    for run in runs:
        for corner in config.corner_names():
            path = run.bench_folder("model", corner) / MODEL_PARAMETERS
            if path.is_file():
                found.setdefault(corner, (run, path))
    if missing := [name for name in config.corner_names() if name not in found]:
        folders = ", ".join(display(run.folder) for run in runs)
        raise DatasheetError(f"the model bench has not been run: no spec/model/CORNER/"
                             f"{MODEL_PARAMETERS} in {folders} for {listing(missing)} "
                             f"(pass --no-model to leave the model's plots out)")
    return found


def checked(values, name, shape):
    array = np.asarray(values, dtype=float)
    if array.shape != shape or not np.all(np.isfinite(array)):
        raise DatasheetError(f"model.{name} gave values of shape {array.shape} or not finite, "
                             f"where {shape} finite values were expected")
    return array


def model_section(results, runs, config):
    try:
        from mistwine import model
    except ImportError as error:
        raise DatasheetError(f"the behavioural model cannot be imported: {error}") from error

    files = model_folders(runs, config)
    params = {}
    for corner, (run, path) in files.items():
        print(f"datasheet: reading {path}", file=sys.stderr)
        try:
            params[corner] = model.load_parameters(path)
        except (OSError, ValueError, KeyError, json.JSONDecodeError) as error:
            raise DatasheetError(f"model parameters {path} cannot be read: {error}") from error
    model_run = files["tt"][0]
    source = display(model_run.folder)
    gain = find_result(results, "s21")
    sparam_run = bench_run(results, "sparam")
    corners = extreme_corners(gain)
    blocks = []

    # Compare the model's Sdd21 with the transistors'
    figure, axes = new_figure()
    for corner in corners:
        freqs, sdd21, _ = mixed_mode_curves(sparam_run, corner)
        band = (freqs >= 4e9) & (freqs <= 8e9)
        axes.plot(freqs[band] / 1e9, sdd21[band], color=colour(corner, config),
                  label=f"{corner}, extracted")
        modelled = checked(model.sdd21_db(params[corner], freqs[band]), "sdd21_db", (band.sum(),))
        axes.plot(freqs[band] / 1e9, modelled, color=colour(corner, config), linestyle="--",
                  label=f"{corner}, model")
    freqs = np.linspace(4e9, 8e9, 81)
    mixer = checked(model.mixer_gain_db(params["tt"], freqs), "mixer_gain_db", freqs.shape)
    axes.plot(freqs / 1e9, mixer, color="black", linestyle=":", label="tt, model, into the mixer gates")
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("Gain (dB)")
    axes.set_title("Sdd21, model against extracted core")
    axes.legend(fontsize="small")
    save_figure(figure, "model_sdd21.png", source)
    blocks.append(("model_sdd21.png", "Sdd21 of the model and the extracted core",
                   f"Sdd21 of the model (dashed) beside the extracted core (solid) at "
                   f"{listing(corners)}, and the model's gain into the mixer gates at tt. The "
                   f"extracted curves are from `{sparam_run.command}`."))

    # Sweep NF against the gate coils' Q
    quality = np.linspace(5.0, 30.0, 51)
    coupled, plain = model.nf_against_q(params["tt"], quality)
    coupled = checked(coupled, "nf_against_q", quality.shape)
    plain = checked(plain, "nf_against_q", quality.shape)
    figure, axes = new_figure()
    axes.plot(quality, coupled, label="coupled gate coils")
    axes.plot(quality, plain, linestyle="--", label="plain gate coils")
    axes.set_xlabel("Q of one gate coil at 6 GHz")
    axes.set_ylabel("NF at 6 GHz (dB)")
    axes.set_title("NF against gate coil Q, model, tt")
    axes.legend(fontsize="small")
    save_figure(figure, "model_nf_q.png", source)
    blocks.append(("model_nf_q.png", "NF against gate coil Q, model",
                   "NF at 6 GHz against the Q of the gate coils, coupled and plain, from the model "
                   "at tt."))

    # Sweep IIP3 across the band
    iip3 = find_result(results, "iip3")
    freqs = np.linspace(5.5e9, 6.5e9, 41)
    figure, axes = new_figure()
    iip3_corners = extreme_corners(iip3)
    for corner in iip3_corners:
        values = checked(model.iip3_dbm(params[corner], freqs), "iip3_dbm", freqs.shape)
        axes.plot(freqs / 1e9, values, color=colour(corner, config), label=corner)
    axes.axhline(iip3.row.low, color="red", linestyle="--", linewidth=0.8, label="limit")
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("IIP3 (dBm)")
    axes.set_title("IIP3, model")
    axes.legend(fontsize="small")
    save_figure(figure, "model_iip3.png", source)
    blocks.append(("model_iip3.png", "IIP3 across the band, model",
                   f"IIP3 from 5.5 to 6.5 GHz from the model at {listing(iip3_corners)}."))

    # Draw the compression curve
    pin = np.linspace(-40.0, -5.0, 71)
    compression = checked(model.compression(params["tt"], pin), "compression", pin.shape)
    p1db = float(checked(model.p1db_dbm(params["tt"]), "p1db_dbm", ()))
    stretch = find_result(results, "p1db_stretch").row.low
    figure, axes = new_figure()
    axes.plot(pin, compression, label="gain into the mixer gates")
    axes.axvline(p1db, color="black", linestyle=":", label=f"P1dB {p1db:.1f} dBm")
    axes.axvline(stretch, color="red", linestyle="--", linewidth=0.8, label="stretch limit")
    axes.set_xlabel("Input power (dBm)")
    axes.set_ylabel("Gain (dB)")
    axes.set_title("Compression at 6 GHz, model, tt")
    axes.legend(fontsize="small")
    save_figure(figure, "model_compression.png", source)
    blocks.append(("model_compression.png", "Compression at 6 GHz, model",
                   "Gain into the mixer gates against input power at 6 GHz, from the model at tt."))

    # Draw the blocker desense
    blocker = np.linspace(-40.0, 0.0, 81)
    figure, axes = new_figure()
    for offset in (100e6, 500e6):
        values = checked(model.desense_db(params["tt"], blocker, offset), "desense_db", blocker.shape)
        axes.plot(blocker, values, label=f"blocker {offset / 1e6:.0f} MHz away")
    axes.set_xlabel("Blocker power (dBm)")
    axes.set_ylabel("Gain lost at 6 GHz (dB)")
    axes.set_title("Blocker desense, model, tt")
    axes.legend(fontsize="small")
    save_figure(figure, "model_desense.png", source)
    blocks.append(("model_desense.png", "Blocker desense, model",
                   "Gain lost by a small wanted tone at 6 GHz against the power of a blocker 100 MHz "
                   "and 500 MHz away, from the model at tt."))

    # Tabulate the noise shares
    shares = {corner: model.nf_shares(params[corner], F0) for corner in config.corner_names()}
    names = list(shares["tt"])
    lines = []
    for corner, share in shares.items():
        if list(share) != names:
            raise DatasheetError(f"model.nf_shares names {list(share)} at {corner}, {names} at tt")
        lines.append([corner] + [number(float(share[name])) for name in names])

    text = [f"The model's figures are from `{model_run.command}`, in {source}, with the "
            f"parameters of the model bench at each corner."]
    for name, alternative, caption in blocks:
        text += ["", f"![{alternative}](datasheet/{name})", "", caption]
    text += ["", "The shares of F - 1 at 6 GHz, from the model at every corner:", "",
             table(["Corner"] + names, lines)]
    return "\n".join(text), [name for name, _, _ in blocks]


# Datasheet

def fill(template, blocks):
    markers = set(re.findall(r"^\{\{(\w+)\}\}$", template, re.M))
    if markers != set(blocks):
        raise DatasheetError(f"the template's markers {sorted(markers)} do not match the generated "
                             f"blocks {sorted(blocks)}")
    return re.sub(r"^\{\{(\w+)\}\}$", lambda match: blocks[match.group(1)], template, flags=re.M)


def build(folders, model=True, config_path=CONFIG, template_path=TEMPLATE, output=DATASHEET):
    config = load_config(config_path)
    values = load_runs([folder for folder in folders if not is_core_run(folder)], config)
    results = gather(config, values, model=model)
    pending = read_pending(PENDING, config.name)
    runs = list(dict.fromkeys(value.run for value in values))
    area, core_run = core_area(folders)
    if not template_path.is_file():
        raise DatasheetError(f"datasheet template not found: {template_path}")
    FIGURES.mkdir(parents=True, exist_ok=True)

    # Make the tables
    blocks = {
        "corners": corners_table(config),
        "runs": runs_text(runs + [core_run]),
        "core_area": (f"The drawn core covers {area:,.0f} µm², the {AREA_FIGURE} figure that the "
                      f"lvs check of `{core_run.command}` measures on the layout, in "
                      f"{display(core_run.folder)}."),
        "specification": specification_table(results, config, pending),
        "gain_modes": printed_table(results, config, GAIN_MODES),
        "port_figures": printed_table(results, config, PORT_FIGURES),
        "corner_figures": corner_table(results, config),
        "mismatch": mismatch_table(results),
    }

    # Draw the transistor curves
    sparam_paths, sparam_caption = sparameter_plots(results, config)
    noise_paths, noise_caption = noise_plot(results, config)
    mode_paths, mode_caption = gain_mode_plot(results, config)
    blocks["sparam_curves"] = "\n".join([
        "![Sdd21 of the extracted core](datasheet/sdd21.png)", "",
        "![Sdd11 of the extracted core](datasheet/sdd11.png)", "", sparam_caption])
    blocks["noise_curves"] = "\n".join(["![NF of the extracted core](datasheet/nf.png)", "",
                                        noise_caption])
    blocks["gain_mode_curves"] = "\n".join(["![Sdd21 in both gain modes](datasheet/sdd21_modes.png)",
                                            "", mode_caption])
    written = {path.name for path in sparam_paths + noise_paths + mode_paths}

    # Draw the model's curves
    if model:
        blocks["model"], names = model_section(results, runs, config)
        written.update(names)
    else:
        measured = any(result.measured for result in results if result.row.bench == "model")
        blocks["model"] = ("The model's curves are left out of this edition, which was made with "
                           "`--no-model`." + " Its rows above are listed as not measured."
                           * (not measured))

    # Remove the plots of an earlier edition that this one does not draw
    for path in FIGURES.glob("*.png"):
        if path.name not in written:
            path.unlink()
            print(f"datasheet: removed {display(path)}", file=sys.stderr)

    # Write the datasheet
    sources = ", ".join(display(run.folder) for run in runs)
    first = (f"<!-- Generated by mistwine/datasheet.py (make datasheet) from "
             f"{display(template_path)} and {sources}; edit the template, not this file -->")
    text = first + "\n" + fill(template_path.read_text(), blocks)
    output.write_text(text if text.endswith("\n") else text + "\n")
    print(f"datasheet: wrote {display(output)}", file=sys.stderr)
    return output


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mistwine.datasheet",
                                     description="Write doc/datasheet.md and its plots from "
                                                 "sign-off runs of signoff/mistwine.toml.")
    parser.add_argument("runs", nargs="*", type=pathlib.Path, default=DEFAULT_RUNS,
                        metavar="FOLDER",
                        help="a `signoff run` folder, or the `signoff sim` folders of every bench, "
                             f"and the folder of `signoff run {display(CORE_CONFIG)}` "
                             f"(default: {' '.join(display(folder) for folder in DEFAULT_RUNS)})")
    parser.add_argument("--no-model", dest="model", action="store_false",
                        help="leave out the behavioural model's rows and plots, and say so")
    args = parser.parse_args(argv)
    try:
        build(args.runs, model=args.model)
    except (DatasheetError, rf.TouchstoneError, FileNotFoundError) as error:
        print(f"datasheet: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
