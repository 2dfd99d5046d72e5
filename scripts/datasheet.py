#!/usr/bin/env python3
import argparse
import csv
import json
import math
import os
import re
import shlex
import string
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_ranges  # noqa: E402
import model_run  # noqa: E402
import plot_window_response  # noqa: E402
import sfdr  # noqa: E402
import waveforms  # noqa: E402
from waveforms import MeasurementError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "doc" / "datasheet.template.md"
README = Path("README.md")
CORE_LAYOUT = Path("doc/core_layout.png")
TYPICAL = "typ"
FIGURE_SIZE = (6, 3.5)
DPI = 100

# figures outside the rows
WINDOW_FIGURES = ("ti_supply_ps_per_v",)
BANDWIDTH_FIGURES = ("ti_ps", "t_edge_ps")
POWER_BLOCKS = (
    ("bias", "power_bias_mw"),
    ("clkbuf", "power_clkbuf_mw"),
    ("delay_a", "power_delay_a_mw"),
    ("delay_b", "power_delay_b_mw"),
    ("core", "power_core_mw"),
)
POWER_TOTAL = "power_total_mw"
AGREEMENT_FIGURES = ("gain_6g_channel", "gain_6g_model", "gain_6g_error_db", "window_ti_ps", "window_edge_ps")

# model parameters shown as: key, name in the table, scale, unit
PARAMETER_ROWS = (
    ("gain", "gain", 1.0, "V/V"),
    ("cubic", "cubic coefficient", 1.0, "1/V^2"),
    ("residue", "residue of the previous sample", 100.0, "%"),
    ("offset_v", "output offset", 1e3, "mV"),
    ("droop", "droop, share of the held value", 100.0, "%"),
    ("droop_offset_v", "droop, constant part", 1e3, "mV"),
    ("hold_ps", "hold over which droop is stated", 1.0, "ps"),
    ("noise_v", "input-referred noise", 1e6, "uVrms"),
    ("window_width_ps", "window area over its peak", 1.0, "ps"),
)
LINEARITY_COLUMNS = ("corner", "case", "frequency_ghz", "frequency2_ghz", "level_dbfs", "sfdr_dbc",
                     "sndr_db", "spur_ghz", "spur_dbc", "spur_harmonic", "status")
IM3_COLUMNS = ("im3_2f1_f2_dbc", "im3_2f2_f1_dbc")

# definitions of figures whose rows carry none
FIGURE_TEXT = {
    "channel.power_mw": "power drawn from vcc, averaged over whole periods of the channel bench",
}


# numbers

def parse_number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise MeasurementError(f"{where} has unparsable value '{text}'") from None
    if not math.isfinite(value):
        raise MeasurementError(f"{where} is {text}")
    return value


def number(value, digits=3):
    """Three significant figures, whole numbers from 1000 up."""
    if value == 0:
        return "0"
    exponent = math.floor(math.log10(abs(value)))
    if exponent < -4:
        return f"{value:.{digits - 1}e}"
    return f"{value:.{max(digits - 1 - exponent, 0)}f}"


def with_unit(text, unit):
    return f"{text} {unit}" if unit else text


# limits and margins

def margin(value, low, high):
    """Distance to the nearer limit, negative outside."""
    distances = []
    if low is not None:
        distances.append(value - low)
    if high is not None:
        distances.append(high - value)
    if not distances:
        raise MeasurementError("a row without a limit has no margin")
    return min(distances)


def worst(values, low, high):
    """Corner with the least margin and that margin; the earlier corner wins a tie."""
    if not values:
        raise MeasurementError("no values to judge")
    corner = min(values, key=lambda name: margin(values[name], low, high))
    return corner, margin(values[corner], low, high)


def limit_text(low, high, unit, statistic=None):
    if low is not None and high is not None:
        text = f"{low:g} to {high:g}"
    elif low is not None:
        text = f"at least {low:g}"
    else:
        text = f"at most {high:g}"
    text = with_unit(text, unit)
    return f"{statistic} {text}" if statistic else text


# configurations

@dataclass
class Config:
    path: Path
    name: str
    corners: list
    specs: list
    benches: dict
    drawn: bool
    alone: bool
    cells: tuple = ()


def read_toml(path, what):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: {what} not found")
    try:
        return tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path}: {error}") from None


def read_config(path):
    """A sign-off configuration with its included limits; included paths are taken from the project root."""
    path = Path(path)
    data = read_toml(path, "configuration")
    included = data.get("include", [])
    included = [included] if isinstance(included, str) else included
    parts = [(read_toml(name, f"limits included by {path}"), "specification") for name in included]
    parts.append((data, "project"))

    corners, specs, benches = [], [], {}
    for part, origin in parts:
        corners += part.get("corner", [])
        for spec in part.get("spec", []):
            specs.append({**spec, "origin": origin})
        for bench in part.get("bench", []):
            benches[bench["name"]] = bench
    if not corners:
        raise MeasurementError(f"{path}: no corner is defined")
    for spec in specs:
        if "name" not in spec or "." not in spec.get("figure", ""):
            raise MeasurementError(f"{path}: a [[spec]] row lacks its name or its bench.figure")
        if spec.get("min") is None and spec.get("max") is None:
            raise MeasurementError(f"{path}: row {spec['name']} has no limit")
    library = data.get("library", {})
    drawn_cells = {cell["name"] for cell in data.get("cell", []) if cell.get("layout")}
    drawn = bool(library.get("layout") or drawn_cells)
    alone = bool(library.get("layout")) or set(library.get("cells", [])) <= drawn_cells
    cells = tuple(dict.fromkeys([*library.get("cells", []), *(cell["name"] for cell in data.get("cell", []))]))
    return Config(path, path.stem, corners, specs, benches, drawn, drawn and alone, cells)


def read_pending(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: pending list not found")
    entries = {}
    for line in path.read_text().splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        if not reason.strip():
            raise MeasurementError(f"{path}: entry {key} has no reason")
        entries[key] = reason.strip()
    return entries


# sign-off runs

@dataclass
class Run:
    folder: Path
    name: str
    verdict: str
    version: str
    report: dict
    items: dict
    notes: list
    values: dict
    units: dict


def read_report(folder):
    path = Path(folder) / "report.json"
    if not path.is_file():
        raise MeasurementError(f"{path}: report not found")
    try:
        report = json.loads(path.read_text())
        spec = report["checks"]["spec"]
        items = {item["name"]: item for item in spec["items"]}
        name, verdict, version = report["name"], report["verdict"], report["version"]
    except (json.JSONDecodeError, UnicodeDecodeError):
        raise MeasurementError(f"{path}: not valid JSON") from None
    except (KeyError, TypeError) as error:
        raise MeasurementError(f"{path}: key {error} is missing") from None
    for item in items.values():
        if not isinstance(item.get("status"), str) or not isinstance(item.get("text"), str):
            raise MeasurementError(f"{path}: spec item {item['name']} lacks its status or text")
    return report, name, verdict, version, items, list(spec.get("notes", []))


def read_values(folder):
    """Every row at every corner: {row: {where: value}}, and each row's unit."""
    path = Path(folder) / "spec" / "values.csv"
    if not path.is_file():
        raise MeasurementError(f"{path}: values not found")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    values, units = {}, {}
    for line, row in enumerate(rows, start=2):
        if None in row or any(row.get(key) is None for key in ("row", "where", "value", "unit")):
            raise MeasurementError(f"{path}: line {line} does not have the columns row, where, value, unit")
        value = parse_number(row["value"], f"{path}: line {line}, row {row['row']}")
        values.setdefault(row["row"], {})[row["where"]] = value
        units[row["row"]] = row["unit"]
    return values, units


def read_run(folder):
    folder = Path(folder)
    report, name, verdict, version, items, notes = read_report(folder)
    values, units = read_values(folder)
    return Run(folder, name, verdict, version, report, items, notes, values, units)


# bench logs

@dataclass
class Log:
    path: Path
    views: list
    texts: dict

    def value(self, name):
        if name not in self.texts:
            raise MeasurementError(f"{self.path}: figure '{name}' is missing")
        return parse_number(self.texts[name], f"{self.path}: figure '{name}'")


FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)\s*$")


def read_log(path):
    """Figures printed as `name = value` after the first `# figures from` line; the last line of a name wins."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: log not found")
    views, texts = [], {}
    for line in path.read_text(errors="replace").splitlines():
        if line.startswith("# figures from "):
            views.append(line[len("# figures from "):].strip())
        elif views:
            match = FIGURE_LINE.match(line)
            if match:
                texts[match.group(1)] = match.group(2)
    if not views:
        raise MeasurementError(f"{path}: no '# figures from' line")
    return Log(path, views, texts)


def log_path(run, config, bench, folder_name):
    settings = config.benches.get(bench)
    if settings is None:
        raise MeasurementError(f"{config.path}: no bench named {bench}")
    log = "command.log" if "command" in settings else "post.log"
    return run.folder / "spec" / bench / folder_name / log


def bench_log(run, config, bench, corner):
    return read_log(log_path(run, config, bench, corner))


def expected_view(config, bench):
    """Every bench but the model's simulates the core as drawn, once the configuration has its layout."""
    if bench == "model":
        return "model"
    if not config.drawn:
        return "schematic"
    return "extracted core alone" if config.alone else "extracted core"


def view_of(log, config, bench):
    """What a bench's figures come from, checked against the log's own statement."""
    expected = expected_view(config, bench)
    if expected == "model":
        return expected
    stated = log.views[0]
    if ("extracted" in stated) != expected.startswith("extracted"):
        raise MeasurementError(f"{log.path}: figures from {stated}, but {config.path} simulates the "
                               f"{expected}")
    return expected


def command_options(config, bench, options):
    """Options of a bench's post command, with their defaults."""
    settings = config.benches.get(bench)
    if settings is None:
        raise MeasurementError(f"{config.path}: no bench named {bench}")
    words = shlex.split(settings.get("post", settings.get("command", "")))
    found = dict(options)
    for index, word in enumerate(words[:-1]):
        name = word.lstrip("-").replace("-", "_")
        if word.startswith("--") and name in found:
            found[name] = type(options[name])(parse_number(words[index + 1], f"{config.path}: {bench} {word}"))
    return found


# rows of the specification

@dataclass
class Row:
    name: str
    figure: str
    low: float
    high: float
    unit: str
    origin: str
    stretch: bool
    about: str
    corners: list
    values: dict = field(default_factory=dict)
    view: str = ""
    samples: int = 0
    statistic: str = ""
    judged_alone: str = ""
    place: str = ""
    cornerless: str = ""
    unmeasured: str = ""
    pending: str = ""
    report_text: str = ""

    @property
    def measured(self):
        return bool(self.values)

    @property
    def met(self):
        return self.measured and worst(self.values, self.low, self.high)[1] >= 0

    @property
    def state(self):
        if not self.measured:
            text = "not measured"
        elif self.stretch:
            text = "reached" if self.met else "not reached"
        else:
            text = "met" if self.met else "missed"
        if self.stretch:
            text += ", stretch, gates nothing"
        elif self.pending:
            text += ", open"
        return text

    @property
    def source(self):
        if ".noise" in self.about:
            return f"{self.view}, estimate from .noise"
        return self.view


def sample_statistic(values, statistic, where):
    if statistic == "sigma":
        if len(values) < 2:
            raise MeasurementError(f"{where}: a sigma needs two samples or more")
        return float(np.std(values, ddof=1))
    if statistic == "mean":
        return float(np.mean(values))
    raise MeasurementError(f"{where}: statistic '{statistic}' is not known")


def same(a, b):
    return math.isclose(a, b, rel_tol=1e-4, abs_tol=1e-9)


# figures of a drawn cell that the layout checks report, CELL.NAME, where no bench has the cell's name
LAYOUT_FIGURES = ("area_um2", "width_um", "height_um")


def layout_figure(config, bench, figure):
    return bench in config.cells and bench not in config.benches and figure in LAYOUT_FIGURES


def build_layout_row(row, run, found):
    """A row on the drawn layout, one value for every corner, checked against the report's figure."""
    where = run.folder / "spec" / "values.csv"
    if len(found) != 1:
        raise MeasurementError(f"{where}: row {row.name} has {len(found)} values, a layout figure has one")
    (place, value), = found.items()
    reported = run.report.get("figures", {}).get(row.figure)
    if not isinstance(reported, (int, float)) or not same(reported, value):
        raise MeasurementError(f"{where}: row {row.name} reads {value:g}, {run.folder / 'report.json'} gives "
                               f"{row.figure} as {reported}")
    row.values = {place: value}
    row.place = place
    row.corners = []
    row.view = "drawn layout"
    check_against_report(row, run)
    return row


def build_row(spec, run, config, pending):
    corner_names = [corner["name"] for corner in config.corners]
    row = Row(spec["name"], spec["figure"], spec.get("min"), spec.get("max"), spec.get("unit", ""),
              spec["origin"], bool(spec.get("stretch")), spec.get("about", ""),
              list(spec.get("corners", corner_names)))
    row.pending = pending.get(f"{config.name}:spec:{row.name}", "")
    item = run.items.get(row.name)
    row.report_text = item["text"] if item else ""
    where = run.folder / "spec" / "values.csv"
    bench, figure = row.figure.split(".", 1)
    row.view = "drawn layout" if layout_figure(config, bench, figure) else expected_view(config, bench)
    row.cornerless = config.benches.get(bench, {}).get("no_corners", "")
    if "samples" in spec:
        row.samples = int(spec["samples"])
        row.statistic = spec.get("statistic", "sigma")

    if row.name not in run.values:
        row.unmeasured = unmeasured_reason(row, run)
        return row
    if run.units.get(row.name, "") != row.unit:
        raise MeasurementError(f"{where}: row {row.name} is in '{run.units[row.name]}', {config.path} "
                               f"gives '{row.unit}'")

    found = run.values[row.name]
    if layout_figure(config, bench, figure):
        return build_layout_row(row, run, found)
    if row.samples:
        corners = {place.split(",")[0].strip(): value for place, value in found.items()}
        for corner, value in corners.items():
            if corner not in corner_names:
                raise MeasurementError(f"{where}: row {row.name} names the unknown corner {corner}")
            logs = [bench_log(run, config, bench, f"{corner}_sample_{k}") for k in range(1, row.samples + 1)]
            samples = [log.value(figure) for log in logs]
            computed = sample_statistic(samples, row.statistic, log_path(run, config, bench, corner + "_sample_1"))
            if not same(computed, value):
                raise MeasurementError(f"{where}: row {row.name} reads {value:g} at {corner}, while the "
                                       f"{row.samples} samples give a {row.statistic} of {computed:g}")
            row.view = view_of(logs[0], config, bench)
        row.corners = list(corners)
        row.values = corners
        row.judged_alone = (f"the {row.statistic} of {row.samples} fixed-seed mismatch samples at "
                            f"{', '.join(corners)}")
    else:
        unknown = set(found) - set(corner_names)
        if unknown:
            raise MeasurementError(f"{where}: row {row.name} names the unknown corner {sorted(unknown)[0]}")
        for corner in row.corners:
            if corner not in found:
                raise MeasurementError(f"{where}: row {row.name} has no value at {corner}")
            log = bench_log(run, config, bench, corner)
            if not same(log.value(figure), found[corner]):
                raise MeasurementError(f"{where}: row {row.name} reads {found[corner]:g} at {corner}, "
                                       f"{log.path} gives {log.value(figure):g}")
            row.values[corner] = found[corner]
            row.view = view_of(log, config, bench)
        if "corners" in spec:
            row.judged_alone = spec.get("reason", "")

    check_against_report(row, run)
    return row


def unmeasured_reason(row, run):
    if row.report_text:
        return row.report_text
    pattern = re.compile(rf"^stretch row {re.escape(row.name)}, not measured: (.*)$")
    for note in run.notes:
        match = pattern.match(note)
        if match:
            return match.group(1)
    raise MeasurementError(f"{run.folder / 'report.json'}: row {row.name} has no value and no reason")


def check_against_report(row, run):
    path = run.folder / "report.json"
    item = run.items.get(row.name)
    if item and not row.stretch and item["status"] in ("pass", "fail") and (item["status"] == "pass") != row.met:
        raise MeasurementError(f"{path}: row {row.name} is '{item['status']}', but its values "
                               f"{'meet' if row.met else 'miss'} the limit")
    figure = run.report.get("figures", {}).get(f"spec.{row.name}")
    if isinstance(figure, (int, float)) and not any(same(figure, value) for value in row.values.values()):
        raise MeasurementError(f"{path}: row {row.name} has the figure {figure:g}, which is none of its values")


def build_rows(run, config, pending):
    if run.name != config.name:
        raise MeasurementError(f"{run.folder / 'report.json'}: run of the configuration {run.name}, "
                               f"expected {config.name}")
    names = {spec["name"] for spec in config.specs}
    stray = sorted(set(run.values) - names)
    if stray:
        raise MeasurementError(f"{run.folder / 'spec' / 'values.csv'}: row {stray[0]} is not in {config.path}")
    return [build_row(spec, run, config, pending) for spec in config.specs]


# model parameters

def read_parameters(path):
    """A model parameter file, read with the model's own checks, and the area of its window over the peak."""
    try:
        values = model_run.read_parameters(path)
    except model_run.ModelError as error:
        raise MeasurementError(str(error)) from None
    window = values["window"]
    if np.max(window) <= 0:
        raise MeasurementError(f"{path}: the window is nowhere positive")
    values["window_width_ps"] = model_ranges.window_width_ps(values)
    return values


def parameter_differences(committed, fitted):
    """Keys in which two parameter files differ."""
    def differs(key):
        first, second = committed[key], fitted[key]
        return not same(first, second) if isinstance(first, (int, float)) else first != second

    keys = [key for key in model_run.KEYS if key != "window" and differs(key)]
    if len(committed["window"]) != len(fitted["window"]) or not np.allclose(
            committed["window"], fitted["window"], rtol=1e-4, atol=1e-9):
        keys.append("window")
    return keys


# other inputs

def read_table(path, columns, what):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: {what} not found")
    lines = path.read_text().splitlines()
    comments = [line[1:].strip() for line in lines if line.startswith("#")]
    rows = list(csv.DictReader(line for line in lines if not line.startswith("#")))
    if not rows:
        raise MeasurementError(f"{path}: {what} has no rows")
    missing = [name for name in columns if name not in rows[0]]
    if missing:
        raise MeasurementError(f"{path}: column {missing[0]} is missing")
    return rows, comments


def read_sweep(path):
    rows, _ = read_table(path, ("itune_ua", "ti_ps"), "window sweep")
    sweep = [(parse_number(row["itune_ua"], f"{path}: itune_ua"), parse_number(row["ti_ps"], f"{path}: ti_ps"))
             for row in rows]
    if len(sweep) < 2:
        raise MeasurementError(f"{path}: a sweep needs two points or more")
    return sweep


def read_linearity(path):
    rows, comments = read_table(path, LINEARITY_COLUMNS, "long linearity record")
    commit = next((line.split(":", 1)[1].strip() for line in comments if line.startswith("commit:")), "")
    if not commit:
        raise MeasurementError(f"{path}: no '# commit:' line")
    cases = []
    for index, row in enumerate(rows, start=1):
        where = f"{path}: case {index} ({row['corner']} {row['case']})"
        case = {"corner": row["corner"], "case": row["case"], "status": row["status"]}
        if row["case"] not in ("tone", "two_tone") or not row["status"]:
            raise MeasurementError(f"{where} is garbled")
        case["frequency_ghz"] = parse_number(row["frequency_ghz"], f"{where}, frequency_ghz")
        case["level_dbfs"] = parse_number(row["level_dbfs"], f"{where}, level_dbfs")
        if row["status"] == "ok":
            for name in ("sfdr_dbc", "sndr_db", "spur_ghz", "spur_dbc"):
                case[name] = parse_number(row[name], f"{where}, {name}")
            case["spur_harmonic"] = row["spur_harmonic"]
            if row["case"] == "two_tone":
                case["frequency2_ghz"] = parse_number(row["frequency2_ghz"], f"{where}, frequency2_ghz")
                for name in IM3_COLUMNS:
                    case[name] = parse_number(row.get(name), f"{where}, {name}")
        cases.append(case)
    return cases, commit


def readme_section(text, heading):
    lines = text.splitlines()
    if heading not in lines:
        raise MeasurementError(f"{README}: no section '{heading}'")
    start = lines.index(heading) + 1
    stop = next((i for i in range(start, len(lines)) if lines[i].startswith("## ")), len(lines))
    return lines[start:stop]


def block_diagram(text):
    lines = readme_section(text, "## Block diagram")
    fences = [i for i, line in enumerate(lines) if line.startswith("```")]
    if len(fences) < 2:
        raise MeasurementError(f"{README}: the block diagram is not a fenced block")
    return "\n".join(lines[fences[0]:fences[1] + 1])


def changes_table(text):
    lines = readme_section(text, "## What changed from the published design")
    rows = [line for line in lines if line.startswith("|")]
    if len(rows) < 3:
        raise MeasurementError(f"{README}: the table of changes is missing")
    return "\n".join(rows)


# waveforms at typ

def held_spectrum(plot, frequency, rate, count, skip):
    periods = waveforms.find_periods(plot, skip, minimum=count)[:count]
    held = waveforms.held_samples(plot, periods)
    power = sfdr.one_sided_power(held)
    fundamental = round(frequency / rate * count)
    relative = 10 * np.log10(np.maximum(power, 1e-30) / power[fundamental])
    return np.arange(len(power)) * rate / count, relative, sfdr.spectrum_figures(held, frequency, rate)


def one_period(plot, skip):
    """The first period after the settling ones, and the release that ends its reset."""
    periods = waveforms.find_periods(plot, skip, minimum=2)
    return periods[0], periods[1].release


# the data

@dataclass
class Data:
    holdwin: Run
    core: Run
    holdwin_config: Config
    core_config: Config
    rows: list
    core_rows: list
    pending: dict
    corners: list
    window_logs: dict
    sweeps: dict
    bandwidth_logs: dict
    responses: dict
    power_log: Log
    model_logs: dict
    parameters: dict
    parameter_changes: dict
    linearity: list
    linearity_commit: str
    linearity_png: Path
    spectrum: tuple
    sfdr_settings: dict
    hold_plot: object
    hold_events: tuple
    hold_ps: float
    offsets: list
    offset_row: str
    readme: str
    commit: str


def gather(options):
    holdwin_config = read_config(options.holdwin_config)
    core_config = read_config(options.core_config)
    pending = read_pending(options.pending)
    holdwin = read_run(options.holdwin_run)
    core = read_run(options.core_run)
    rows = build_rows(holdwin, holdwin_config, pending)
    core_rows = build_rows(core, core_config, pending)
    corners = [corner["name"] for corner in holdwin_config.corners]
    if TYPICAL not in corners:
        raise MeasurementError(f"{holdwin_config.path}: no corner named {TYPICAL}")

    def corner_logs(bench, required):
        found = {corner: bench_log(holdwin, holdwin_config, bench, corner) for corner in corners}
        for log in found.values():
            for name in required:
                log.value(name)
        return found

    # figures outside the rows
    window_logs = corner_logs("window", WINDOW_FIGURES)
    bandwidth_logs = corner_logs("bandwidth", BANDWIDTH_FIGURES)
    power_log = bench_log(holdwin, holdwin_config, "power", TYPICAL)
    for name in [name for _, name in POWER_BLOCKS] + [POWER_TOTAL]:
        power_log.value(name)
    model_logs = corner_logs("model", AGREEMENT_FIGURES)
    sweeps = {corner: read_sweep(holdwin.folder / "spec" / "window" / corner / "window_sweep.csv")
              for corner in corners}
    responses = {corner: plot_window_response.read_response(holdwin.folder / "spec" / "bandwidth" / corner
                                                            / "bandwidth.csv")
                 for corner in corners}

    # committed and fitted model parameters
    parameters, parameter_changes = {}, {}
    for corner in corners:
        committed = read_parameters(Path(options.parameters) / f"{corner}.params")
        if committed["corner"] != corner:
            raise MeasurementError(f"{Path(options.parameters) / f'{corner}.params'}: parameters of the "
                                   f"corner {committed['corner']}")
        fitted = read_parameters(holdwin.folder / "spec" / "model" / corner / "model.params")
        parameters[corner] = committed
        parameter_changes[corner] = parameter_differences(committed, fitted)

    # long records and pictures
    linearity, linearity_commit = read_linearity(options.linearity)
    linearity_png = Path(options.linearity).with_suffix(".png")
    for image in (linearity_png, CORE_LAYOUT):
        if not image.is_file():
            raise MeasurementError(f"{image}: picture not found")

    # the spectrum is taken as the sfdr bench takes it, and must give the bench's own figure
    settings = command_options(holdwin_config, "sfdr", {"freq": 0.0, "fs": 4e9, "count": 64, "skip": 0})
    if settings["freq"] <= 0:
        raise MeasurementError(f"{holdwin_config.path}: the sfdr bench names no --freq")
    sfdr_log = bench_log(holdwin, holdwin_config, "sfdr", TYPICAL)
    sfdr_raw = holdwin.folder / "spec" / "sfdr" / TYPICAL / "sfdr.raw"
    spectrum = held_spectrum(waveforms.read_raw(sfdr_raw), settings["freq"], settings["fs"],
                             settings["count"], settings["skip"])
    if abs(spectrum[2]["sfdr_dbc"] - sfdr_log.value("sfdr_dbc")) > 0.01:
        raise MeasurementError(f"{sfdr_raw}: the held samples give {spectrum[2]['sfdr_dbc']:.2f} dBc, "
                               f"{sfdr_log.path} gives {sfdr_log.value('sfdr_dbc'):.2f} dBc")

    # one period at typ
    hold_settings = command_options(holdwin_config, "hold", {"skip": 0})
    hold_plot = waveforms.read_raw(holdwin.folder / "spec" / "hold" / TYPICAL / "hold.raw")
    hold_events = one_period(hold_plot, hold_settings["skip"])
    hold_ps = bench_log(holdwin, holdwin_config, "hold", TYPICAL).value("hold_ps")

    # mismatch samples at typ
    offset_row = next((row for row in rows if row.name == "offset_drawn"), None)
    if offset_row is None or not offset_row.measured or TYPICAL not in offset_row.values:
        raise MeasurementError(f"{holdwin.folder}: no offset_drawn samples at {TYPICAL}")
    bench, figure = offset_row.figure.split(".", 1)
    offsets = [bench_log(holdwin, holdwin_config, bench, f"{TYPICAL}_sample_{k}").value(figure)
               for k in range(1, offset_row.samples + 1)]

    # diagram and changes
    if not README.is_file():
        raise MeasurementError(f"{README}: not found")
    readme = README.read_text()
    block_diagram(readme)
    changes_table(readme)

    return Data(holdwin=holdwin, core=core, holdwin_config=holdwin_config, core_config=core_config, rows=rows,
                core_rows=core_rows, pending=pending, corners=corners, window_logs=window_logs, sweeps=sweeps,
                bandwidth_logs=bandwidth_logs, responses=responses, power_log=power_log, model_logs=model_logs,
                parameters=parameters, parameter_changes=parameter_changes, linearity=linearity,
                linearity_commit=linearity_commit, linearity_png=linearity_png, spectrum=spectrum,
                sfdr_settings=settings, hold_plot=hold_plot, hold_events=hold_events, hold_ps=hold_ps,
                offsets=offsets, offset_row=offset_row.name, readme=readme, commit=waveforms.revision(ROOT))


# tables

def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def names_list(names):
    names = list(names)
    if len(names) < 2:
        return "".join(names)
    return ", ".join(names[:-1]) + " and " + names[-1]


def kind_text(row):
    kind = "specification" if row.origin == "specification" else "project bound"
    return kind + ", stretch" if row.stretch else kind


def row_cells(row, corners):
    cells = []
    for corner in corners:
        value = row.values[row.place] if row.place else row.values.get(corner)
        if value is not None:
            text = number(value)
            cells.append(text if margin(value, row.low, row.high) >= 0 else f"**{text}**")
        elif not row.measured:
            cells.append("not measured")
        else:
            cells.append("not judged")
    if row.measured:
        corner, distance = worst(row.values, row.low, row.high)
        worst_text = f"{with_unit(number(distance), row.unit)} at {corner}"
    else:
        worst_text = "not measured"
    return [row.name, kind_text(row), limit_text(row.low, row.high, row.unit, row.statistic if row.samples else None),
            *cells, worst_text, row.state, row.source]


def characteristics_table(rows, corners):
    header = ["row", "kind", "limit", *corners, "worst margin", "state", "source"]
    return table(header, [row_cells(row, corners) for row in rows])


def summary(rows):
    binding = [row for row in rows if not row.stretch]
    stretch = [row for row in rows if row.stretch]
    met = [row.name for row in binding if row.met]
    missed = [row.name for row in binding if row.measured and not row.met]
    unmeasured = [row.name for row in binding if not row.measured]
    sentences = [f"Of the {len(binding)} rows that gate the sign-off, {len(met)} are met at every corner at "
                 f"which they are judged."]
    if missed:
        sentences.append(f"{names_list(missed)} {'is' if len(missed) == 1 else 'are'} missed.")
    if unmeasured:
        sentences.append(f"{names_list(unmeasured)} {'is' if len(unmeasured) == 1 else 'are'} not measured.")
    if stretch:
        reached = [row.name for row in stretch if row.met]
        short = [row.name for row in stretch if row.measured and not row.met]
        idle = [row.name for row in stretch if not row.measured]
        parts = []
        if reached:
            parts.append(f"{names_list(reached)} {'reaches its goal' if len(reached) == 1 else 'reach their goals'}")
        if short:
            parts.append(f"{names_list(short)} {'falls' if len(short) == 1 else 'fall'} short of "
                         f"{'its goal' if len(short) == 1 else 'their goals'}")
        if idle:
            parts.append(f"{names_list(idle)} {'is' if len(idle) == 1 else 'are'} not measured")
        sentences.append(f"Of the stretch rows, which are goals beyond the specification and gate nothing, "
                         f"{names_list(parts)}.")
    return " ".join(sentences)


def notes(rows):
    paragraphs = []
    layout = [row.name for row in rows if row.place]
    if layout:
        paragraphs.append(f"The {names_list(layout)} {'row is' if len(layout) == 1 else 'rows are'} judged on the "
                          "drawn layout, the same at every corner.")
    reasons = {}
    for row in rows:
        if row.cornerless:
            reasons.setdefault((row.figure.split(".")[0], row.cornerless), []).append(row.name)
    for (bench, reason), names in reasons.items():
        one = len(names) == 1
        paragraphs.append(f"The {names_list(names)} {'row comes' if one else 'rows come'} from the {bench} bench, "
                          f"on which no corner bears ({reason}), so {'its value is' if one else 'their values are'} "
                          "the same at every corner.")
    for row in rows:
        if row.judged_alone:
            if row.samples:
                paragraphs.append(f"The {row.name} row is {row.judged_alone}.")
            else:
                paragraphs.append(f"The {row.name} row is judged at {names_list(row.corners)} alone "
                                  f"({row.judged_alone}).")
    if any(".noise" in row.about for row in rows):
        paragraphs.append("The noise row is an estimate from .noise and not a periodic noise analysis, "
                          "because ngspice has none and its devices are silent in transient.")
    lines = [" ".join(paragraphs)] if paragraphs else []

    open_rows = [row for row in rows if row.pending or not row.measured or (not row.met and not row.stretch)]
    if open_rows:
        lines.append("The rows below are missed, open or not measured, each with its reason from the run's report "
                     "or from the open items of the sign-off.")
        lines.append(table(["row", "state", "reason"], [[row.name, row.state, open_reason(row)] for row in open_rows]))
    return "\n\n".join(lines)


def open_reason(row):
    if row.measured:
        return row.pending or "no open item is recorded"
    reason = f"The run reports that {row.unmeasured}."
    return f"{reason} The open item reads: {row.pending}." if row.pending else reason


def definitions(rows):
    about = {row.figure: row.about for row in rows if row.about}
    entries = [[row.name, row.figure, row.about or about.get(row.figure) or FIGURE_TEXT.get(row.figure)
                 or f"the figure {row.figure}"] for row in rows]
    return table(["row", "figure", "definition"], entries)


def corner_table(config):
    entries = []
    for corner in config.corners:
        entries.append([corner["name"], corner.get("process", "tt"), f"{corner['vdd']:g} V", f"{corner['temp']:g} C",
                        corner.get("res", "typical"), corner.get("cap", "typical"), corner.get("hbt", "typical")])
    return table(["corner", "MOS", "vcc", "temperature", "resistors", "capacitors", "bipolar"], entries)


def core_checks(run):
    entries = []
    for check, name in (("drc", "DRC"), ("lvs", "LVS"), ("pex", "extraction")):
        found = run.report["checks"].get(check)
        if not found:
            raise MeasurementError(f"{run.folder / 'report.json'}: no {check} check")
        texts = "; ".join(item["text"] for item in found.get("items", [])) or "no item"
        entries.append([name, found["status"], texts])
    return ("The same run checks the drawn core against the kit's rules and its schematic.\n\n"
            + table(["check", "status", "result"], entries))


def sweep_table(data):
    points = sorted({itune for sweep in data.sweeps.values() for itune, _ in sweep})
    entries = []
    for itune in points:
        cells = []
        for corner in data.corners:
            found = [ti for current, ti in data.sweeps[corner] if current == itune]
            cells.append(number(found[0]) if found else "not swept")
        entries.append([f"{itune:g}", *cells])
    return table(["itune (uA)", *[f"T_i at {corner} (ps)" for corner in data.corners]], entries)


def window_table(data):
    entries = []
    for corner in data.corners:
        entries.append([corner,
                        number(data.bandwidth_logs[corner].value("ti_ps")),
                        number(data.bandwidth_logs[corner].value("t_edge_ps")),
                        number(data.window_logs[corner].value("ti_supply_ps_per_v")),
                        number(data.parameters[corner]["residue"] * 100)])
    text = ("The supply sensitivity is the change of T_i per volt of vcc, from runs at both ends of the "
            "supply range. T_i and the edge time t_edge are those of the bandwidth bench, whose held-value "
            "gain follows the product of both sincs. The residue is the fraction of the previous held value "
            "that remains in the next one, from the model parameters of the corner.")
    return text + "\n\n" + table(["corner", "T_i (ps)", "t_edge (ps)", "T_i supply sensitivity (ps/V)",
                                  "residue (%)"], entries)


def power_sections(data):
    log = data.power_log
    entries = [[block, number(log.value(name))] for block, name in POWER_BLOCKS]
    entries.append(["total", number(log.value(POWER_TOTAL))])
    text = (f"The power bench of the sign-off run measures the supply power of each block at {TYPICAL} on "
            f"the {view_of(log, data.holdwin_config, 'power')}, with every block on its own supply branch. "
            "delay_a and delay_b are the two instances of the delay cell, and the core is gm, switch and "
            "integrator. The total leaves out the reference currents into iref and itune.")
    return text, table(["block", f"power at {TYPICAL} (mW)"], entries)


def model_sections(data):
    sources = sorted({data.parameters[corner]["source"] for corner in data.corners})
    text = ("The real-number SystemVerilog model of Holdwin weights its input by the window shape taken from the "
            "transistor simulation, applies the gain, the cubic term, droop and the residue of the previous "
            "sample, and adds seeded noise of the estimated rms. The model bench fits its parameters at each "
            f"corner on {names_list(waveforms.VIEWS.get(source, source) for source in sources)}. The table "
            "gives them at every corner with their range.")
    entries = []
    for key, name, scale, unit in PARAMETER_ROWS:
        values = [data.parameters[corner][key] * scale for corner in data.corners]
        entries.append([name, unit, *[number(v) for v in values], number(min(values)), number(max(values))])
    counts = [int(data.parameters[corner]["window_count"]) for corner in data.corners]
    steps = [data.parameters[corner]["window_step_ps"] for corner in data.corners]
    entries.append(["window table", "samples", *[f"{count} at {step:g} ps" for count, step in zip(counts, steps)],
                    str(min(counts)), str(max(counts))])
    parameters = table(["parameter", "unit", *data.corners, "least", "greatest"], entries)

    changed = {corner: keys for corner, keys in data.parameter_changes.items() if keys}
    if changed:
        parameters += "\n\n" + " ".join(
            f"The committed parameters of {corner} differ from those that the sign-off run fitted in "
            f"{names_list(keys)}." for corner, keys in changed.items())
    else:
        parameters += "\n\nThe committed parameters of every corner are those that the sign-off run fitted."

    limit = next((row for row in data.rows if row.figure == "model.gain_6g_error_db"), None)
    limit_sentence = (f" The specification allows {limit_text(limit.low, limit.high, limit.unit)} "
                      f"(row {limit.name})." if limit else "")
    agreement_text = ("The model bench compares the model's held-value gain at 6 GHz with that of the extracted "
                      "core at the same corner, both from a full-scale tone at 1.5 times the sample rate."
                      + limit_sentence)
    entries = []
    for corner in data.corners:
        log = data.model_logs[corner]
        entries.append([corner, number(log.value("gain_6g_channel")), number(log.value("gain_6g_model")),
                        number(log.value("gain_6g_error_db")), number(log.value("window_ti_ps")),
                        number(log.value("window_edge_ps"))])
    agreement = table(["corner", "extracted core gain at 6 GHz", "model gain at 6 GHz", "difference (dB)",
                       "fitted T_i (ps)", "fitted t_edge (ps)"], entries)
    return text, parameters, agreement_text, agreement


def linearity_sections(data):
    cases = data.linearity
    corners = list(dict.fromkeys(case["corner"] for case in cases))
    tones = [case for case in cases if case["case"] == "tone"]
    full = [case for case in tones if case["level_dbfs"] == 0]
    frequencies = sorted({case["frequency_ghz"] for case in full})
    text = (f"The long records run on the model, {len(cases)} cases over the corners {names_list(corners)}, "
            f"made by make linearity-long on commit {data.linearity_commit}. Each single tone is a coherent "
            "record of held samples without a window function. The table gives the SFDR and the SNDR of the "
            "full-scale tones, with the order of the largest spur where it is a harmonic of the tone. "
            "Tones above 2 GHz fold into the first Nyquist zone.")

    # the model's distortion against the transistors' at the sfdr bench's tone
    bench = next((row for row in data.rows if row.figure == "sfdr.sfdr_dbc" and TYPICAL in row.values), None)
    typical = [case for case in full if case["corner"] == TYPICAL and case["status"] == "ok"]
    if bench and typical:
        nearest = min(typical, key=lambda case: abs(case["frequency_ghz"] - data.sfdr_settings["freq"] / 1e9))
        text += (" The model's distortion is its cubic term alone, fitted on a staircase of levels, so it leaves "
                 f"out the higher orders of the transistors. At {TYPICAL} and {nearest['frequency_ghz']:g} GHz the "
                 f"model gives an SFDR of {number(nearest['sfdr_dbc'])} dBc, where the sfdr bench gives "
                 f"{number(bench.values[TYPICAL])} dBc on the extracted core at "
                 f"{data.sfdr_settings['freq'] / 1e9:g} GHz.")

    def cell(corner, frequency):
        found = [case for case in full if case["corner"] == corner and case["frequency_ghz"] == frequency]
        if not found:
            return "not run"
        case = found[0]
        if case["status"] != "ok":
            return "failed"
        harmonic = case["spur_harmonic"]
        spur = f", H{harmonic}" if harmonic.isdigit() else ""
        return f"{number(case['sfdr_dbc'])} / {number(case['sndr_db'])}{spur}"

    entries = [[f"{frequency:g}", *[cell(corner, frequency) for corner in corners]] for frequency in frequencies]
    main = table(["frequency (GHz)", *[f"SFDR / SNDR at {corner} (dBc / dB)" for corner in corners]], entries)

    levels = sorted({case["level_dbfs"] for case in tones}, reverse=True)

    def least_sfdr(corner, level):
        chosen = [c for c in tones if c["corner"] == corner and c["level_dbfs"] == level and c["status"] == "ok"]
        if not chosen:
            return "no case ran"
        least = min(chosen, key=lambda c: c["sfdr_dbc"])
        return f"{number(least['sfdr_dbc'])} at {least['frequency_ghz']:g} GHz"

    def third_order(corner):
        pair = [c for c in cases if c["corner"] == corner and c["case"] == "two_tone" and c["status"] == "ok"]
        if not pair:
            return "no case ran"
        worse = max(pair[0][name] for name in IM3_COLUMNS)
        return f"{number(worse)} at {pair[0]['frequency_ghz']:g} and {pair[0]['frequency2_ghz']:g} GHz"

    lines = ["The next table gives the least SFDR over frequency at each level, and the larger of the two "
             "third-order products of the two-tone case against the smaller tone.",
             table(["corner", *[f"least SFDR at {level:g} dBFS (dBc)" for level in levels], "two-tone IM3 (dBc)"],
                   [[corner, *[least_sfdr(corner, level) for level in levels], third_order(corner)]
                    for corner in corners])]
    failed = [case for case in cases if case["status"] != "ok"]
    if failed:
        lines.append("Cases that failed are recorded as such and are listed below.")
        lines.append(table(["corner", "case", "frequency (GHz)", "level (dBFS)", "status"],
                           [[c["corner"], c["case"], f"{c['frequency_ghz']:g}", f"{c['level_dbfs']:g}", c["status"]]
                            for c in failed]))
    else:
        lines.append("Every case of the record ran.")
    return text, main, "\n\n".join(lines)


# plots

def new_axes():
    figure, axes = plt.subplots(figsize=FIGURE_SIZE, dpi=DPI)
    return figure, axes


def finish(axes, xlabel, ylabel, title, legend=None):
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, **(legend or {}))
    axes.set_title(title, fontsize=9)


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def plot_window_response_typ(data, path):
    frequency, relative = data.responses[TYPICAL]
    log = data.bandwidth_logs[TYPICAL]
    window, edge = log.value("ti_ps"), log.value("t_edge_ps")
    top = max(frequency.max() * 1.05, 1.0)
    grid = np.linspace(0.01, top, 400)
    rectangle = plot_window_response.sinc_db(grid, window * 1e-3)
    figure, axes = new_axes()
    axes.plot(frequency, relative, "o-", markersize=3, label="held-value gain")
    axes.plot(grid, rectangle, "--", label=f"sinc, T_i = {window:.1f} ps")
    axes.plot(grid, rectangle + plot_window_response.sinc_db(grid, edge * 1e-3), ":",
              label=f"times edge sinc, t_edge = {edge:.1f} ps")
    for level in (-1, 1):
        axes.axhline(level, color="grey", linewidth=0.8)
    axes.set_xlim(0, top)
    axes.set_ylim(*plot_window_response.gain_limits(relative))
    finish(axes, "input frequency (GHz)", "gain re 0.75 GHz (dB)",
           f"Window response at {TYPICAL}, {data.holdwin.name} sign-off, bandwidth bench, extracted core",
           legend=dict(loc="lower left"))
    save(figure, path)


def plot_gain_corners(data, path):
    figure, axes = new_axes()
    for corner in data.corners:
        frequency, relative = data.responses[corner]
        axes.plot(frequency, relative, "o-", markersize=3, label=corner)
    for level in (-1, 1):
        axes.axhline(level, color="grey", linewidth=0.8)
    finish(axes, "input frequency (GHz)", "gain re 0.75 GHz (dB)",
           f"Held-value gain, {data.holdwin.name} sign-off, bandwidth bench, extracted core")
    save(figure, path)


def plot_spectrum(data, path):
    frequency, relative, figures = data.spectrum
    figure, axes = new_axes()
    axes.vlines(frequency[1:] / 1e9, -120, relative[1:], linewidth=1.5)
    axes.plot(frequency[1:] / 1e9, relative[1:], "o", markersize=3)
    axes.axhline(-figures["sfdr_dbc"], color="C3", linewidth=0.8, linestyle="--",
                 label=f"SFDR {figures['sfdr_dbc']:.1f} dBc, SNDR {figures['sndr_db']:.1f} dB")
    axes.set_ylim(max(-100.0, float(np.min(relative[1:])) - 5), 5)
    finish(axes, "frequency (GHz)", "power (dBc)",
           f"{data.sfdr_settings['count']} held samples of {data.sfdr_settings['freq'] / 1e9:g} GHz "
           f"at {TYPICAL}, {data.holdwin.name} sign-off, sfdr bench, extracted core",
           legend=dict(loc="upper right"))
    save(figure, path)


def plot_hold_period(data, path):
    plot = data.hold_plot
    period, next_release = data.hold_events
    origin = period.b_off
    start, stop = period.release - 10e-12, next_release + 10e-12
    inside = (plot.time >= start) & (plot.time <= stop)
    time = (plot.time[inside] - origin) * 1e12
    settled = period.a_off + waveforms.HELD_DELAY
    spans = [
        ("integrate", period.b_off, period.a_off, "C1"),
        ("settle", period.a_off, settled, "0.85"),
        ("hold", settled, settled + data.hold_ps * 1e-12, "C2"),
        ("reset", period.reset_on, next_release, "C3"),
    ]
    figure, axes = new_axes()
    for name, begin, end, colour in spans:
        axes.axvspan((begin - origin) * 1e12, (end - origin) * 1e12, color=colour, alpha=0.25, label=name)
    axes.plot(time, plot.vector("out")[inside] * 1e3, color="C0", label="out")
    finish(axes, "time after quad B off (ps)", "held output (mV)",
           f"Held output at {TYPICAL}, {data.holdwin.name} sign-off, hold bench, extracted core",
           legend=dict(ncol=5, loc="lower center"))
    save(figure, path)


def plot_offsets(data, path):
    offsets = np.array(data.offsets)
    figure, axes = new_axes()
    axes.hist(offsets, bins=max(5, len(offsets) // 3), color="C0", alpha=0.8)
    axes.axvline(offsets.mean(), color="C3", linewidth=1,
                 label=f"mean {offsets.mean():.2f} mV, sigma {np.std(offsets, ddof=1):.2f} mV")
    finish(axes, "input-referred offset (mV)", "samples",
           f"{data.offset_row} at {TYPICAL}, {len(offsets)} fixed-seed samples, {data.holdwin.name} "
           "sign-off, extracted core")
    save(figure, path)


def plot_window_tuning(data, path):
    figure, axes = new_axes()
    for corner in data.corners:
        itune, ti = zip(*sorted(data.sweeps[corner]))
        axes.plot(itune, ti, "o-", markersize=3, label=corner)
    for level in (15, 20, 30):
        axes.axhline(level, color="grey", linewidth=0.8, linestyle=":" if level != 20 else "--")
    finish(axes, "itune (uA)", "T_i (ps)",
           f"Window against itune, {data.holdwin.name} sign-off, window bench, extracted core")
    save(figure, path)


# the document

def link(path, folder):
    return Path(os.path.relpath(Path(path).resolve(), Path(folder).resolve())).as_posix()


def figure_markdown(index, image, caption):
    return f"![{caption}]({image})\n\n*Figure {index}.* {caption}"


def pictures(data):
    """Generated plots with their captions, in the order of the document."""
    run = f"the sign-off run of {data.holdwin.name}"
    return {
        "window_tuning": (plot_window_tuning, f"T_i against itune at every corner, from the window bench of {run}, "
                          "extracted core."),
        "window_response": (plot_window_response_typ, f"Held-value gain at {TYPICAL} against sinc(pi f T_i) "
                            "and its product with the edge sinc sinc(pi f t_edge), from the bandwidth bench of "
                            f"{run}, extracted core."),
        "gain_corners": (plot_gain_corners, "Held-value gain against frequency at every corner, relative to "
                         f"0.75 GHz, from the bandwidth bench of {run}, extracted core."),
        "sfdr_spectrum": (plot_spectrum, f"Spectrum of the held samples of a full-scale "
                          f"{data.sfdr_settings['freq'] / 1e9:g} GHz input at {TYPICAL}, taken as the sfdr "
                          f"bench takes them, from {run}, extracted core."),
        "hold_period": (plot_hold_period, f"One period of the held output at {TYPICAL} with its integrate, "
                        "settle, hold and reset phases, events from the quad drives and the reset gate, from "
                        f"the hold bench of {run}, extracted core."),
        "offset": (plot_offsets, f"Input-referred offset of the {len(data.offsets)} fixed-seed mismatch samples "
                   f"of {data.offset_row} at {TYPICAL}, from {run}, extracted core with its merged "
                   "bipolar devices split into the drawn ones."),
    }


def vce_sentence(rows):
    vce = next((row for row in rows if row.figure == "channel.vce_max_v" and row.measured), None)
    if vce is None:
        return "The sign-off run did not measure the collector-emitter voltage of the npn13G2."
    corner = worst(vce.values, vce.low, vce.high)[0]
    return (f"In the sign-off run the largest collector-emitter voltage of any npn13G2 is "
            f"{number(vce.values[corner])} V, at {corner}, against the limit of "
            f"{limit_text(vce.low, vce.high, vce.unit)} (row {vce.name}).")


def provenance(data):
    text = (f"This datasheet is generated by scripts/datasheet.py from the sign-off runs of the configurations "
            f"{data.holdwin.name} (verdict {data.holdwin.verdict}) and {data.core.name} (verdict "
            f"{data.core.verdict}), both made by signoff {data.holdwin.version}, and from the long linearity "
            f"record of the model. It was generated on commit {data.commit}. Only a run with verdict PASS is "
            f"signed off, and OPEN means that every row it missed stands as an open item with its reason.")
    open_items = [[key, reason] for key, reason in data.pending.items() if ":spec:" not in key]
    if open_items:
        text += ("\n\nThe sign-off also lists these open items, which no row of the tables carries.\n\n"
                 + table(["item", "reason"], open_items))
    return text


def render(data, output):
    """Every table and sentence first, then the plots, then the document, so that an error writes nothing."""
    folder = output.parent
    drawings = pictures(data)
    figures = {name: figure_markdown(index, f"datasheet_{name}.png", caption)
               for index, (name, (_, caption)) in enumerate(drawings.items(), start=1)}
    index = len(figures)
    figures["linearity"] = figure_markdown(
        index + 1, link(data.linearity_png, folder), "SFDR and SNDR of the full-scale long records against "
        f"frequency at every corner, from the model, made by make linearity-long on commit {data.linearity_commit}.")
    figures["core_layout"] = figure_markdown(
        index + 2, link(CORE_LAYOUT, folder), "The drawn core (gm, switch and integrator), from its layout.")

    power_text, power_table = power_sections(data)
    model_text, model_table, agreement_text, agreement_table = model_sections(data)
    linearity_text, linearity_table, linearity_notes = linearity_sections(data)
    core_corners = [corner["name"] for corner in data.core_config.corners]
    values = {
        "generated": "<!-- generated by scripts/datasheet.py (make datasheet); do not edit by hand -->",
        "provenance": provenance(data),
        "held_delay_ps": f"{waveforms.HELD_DELAY * 1e12:g}",
        "block_diagram": block_diagram(data.readme),
        "changes_table": changes_table(data.readme),
        "vce_sentence": vce_sentence(data.rows),
        "corner_table": corner_table(data.holdwin_config),
        "summary": summary(data.rows),
        "electrical_table": characteristics_table(data.rows, data.corners),
        "electrical_notes": notes(data.rows),
        "definitions_table": "The rows are defined as follows.\n\n" + definitions(data.rows),
        "core_table": "\n\n".join(filter(None, [characteristics_table(data.core_rows, core_corners),
                                                 notes(data.core_rows)])),
        "core_checks": core_checks(data.core),
        "sweep_table": sweep_table(data),
        "figure_window_tuning": figures.pop("window_tuning"),
        "window_table": window_table(data),
        "power_text": power_text,
        "power_table": power_table,
        "model_text": model_text,
        "model_table": model_table,
        "agreement_text": agreement_text,
        "agreement_table": agreement_table,
        "linearity_text": linearity_text,
        "linearity_table": linearity_table,
        "linearity_notes": linearity_notes,
        "plots": "\n\n".join(figures.values()),
    }
    if not TEMPLATE.is_file():
        raise MeasurementError(f"{TEMPLATE}: template not found")
    try:
        text = string.Template(TEMPLATE.read_text()).substitute(values)
    except (KeyError, ValueError) as error:
        raise MeasurementError(f"{TEMPLATE}: placeholder {error} is not known") from None

    folder.mkdir(parents=True, exist_ok=True)
    for name, (draw, _) in drawings.items():
        draw(data, folder / f"datasheet_{name}.png")
    output.write_text(text)


def parser():
    arguments = argparse.ArgumentParser(description="Datasheet of Holdwin from its sign-off runs.")
    arguments.add_argument("--holdwin-run", default="build/signoff/holdwin")
    arguments.add_argument("--core-run", default="build/signoff/core")
    arguments.add_argument("--linearity", default="doc/linearity_long.csv")
    arguments.add_argument("--parameters", default="model/parameters", help="folder of CORNER.params")
    arguments.add_argument("--out", default="doc/datasheet.md")
    arguments.add_argument("--holdwin-config", default="signoff/holdwin.toml")
    arguments.add_argument("--core-config", default="signoff/core.toml")
    arguments.add_argument("--pending", default="signoff/pending")
    return arguments


def main():
    options = parser().parse_args()
    data = gather(options)
    output = Path(options.out)
    render(data, output)
    print(f"wrote {output}", file=sys.stderr)


if __name__ == "__main__":
    waveforms.run(main)
