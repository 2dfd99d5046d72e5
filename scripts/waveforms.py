import argparse
import os
import math
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

VIEWS = {
    "schematic": "the schematic",
    "extracted": "the extracted layout",
    "extracted_core": "the extracted core, with the other blocks as schematics",
    "drawn_core": "the extracted core with its merged bipolar devices split into the drawn ones, "
                  "with the other blocks as schematics",
    "model": "the model",
}

# settling allowance after quad A off, the same at every corner; every bench takes its held sample there
HELD_DELAY = 20e-12


class MeasurementError(Exception):
    pass


# raw files

@dataclass
class Plot:
    path: Path
    name: str
    scale: str
    vectors: dict

    def __contains__(self, name):
        return name.lower() in self.vectors

    def vector(self, name):
        key = name.lower()
        if key not in self.vectors:
            raise MeasurementError(f"{self.path}: vector '{key}' is missing")
        values = self.vectors[key]
        if not np.all(np.isfinite(values)):
            raise MeasurementError(f"{self.path}: vector '{key}' holds NaN or infinite values")
        return values

    @property
    def time(self):
        return self.vector(self.scale)


def vector_key(name):
    """Name under which a raw-file vector is looked up.

    ngspice writes node voltages and voltage-typed `let` vectors as v(name),
    branch currents as i(name), and vectors taken from another plot with the
    plot's name in front (tran1.name).
    """
    key = name.strip().lower()
    match = re.fullmatch(r"[vi]\((.*)\)", key)
    if match:
        key = match.group(1)
    return re.sub(r"^(tran|noise|ac|dc|op|sp)\d+\.", "", key)


def unique_keys(raw_names):
    """Bare keys, except that a branch current sharing its name with a node keeps its i(...) form."""
    keys = [vector_key(name) for name in raw_names]
    voltages = {key for name, key in zip(raw_names, keys) if not name.strip().lower().startswith("i(")}
    return [name.strip().lower() if name.strip().lower().startswith("i(") and key in voltages else key
            for name, key in zip(raw_names, keys)]


def read_raw(path, single_point=False):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: raw file not found")
    data = path.read_bytes()

    header = {}
    names = []
    position = 0
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise MeasurementError(f"{path}: header ends before the data")
        line = data[position:end].decode("ascii", errors="replace").rstrip("\r")
        position = end + 1
        if line.startswith("Variables:"):
            count = _header_int(path, header, "no. variables")
            for _ in range(count):
                end = data.find(b"\n", position)
                if end < 0:
                    raise MeasurementError(f"{path}: variable list is cut short")
                fields = data[position:end].decode("ascii", errors="replace").split()
                position = end + 1
                if len(fields) < 3:
                    raise MeasurementError(f"{path}: unparsable variable line {fields}")
                names.append(fields[1])
            continue
        if line in ("Binary:", "Values:"):
            form = line[:-1].lower()
            break
        if ":" not in line:
            raise MeasurementError(f"{path}: unparsable header line '{line}'")
        key, value = line.split(":", 1)
        header[key.strip().lower()] = value.strip()

    variables = _header_int(path, header, "no. variables")
    points = _header_int(path, header, "no. points")
    flags = header.get("flags", "real").lower()
    if "complex" in flags:
        raise MeasurementError(f"{path}: complex plots are not supported")
    if len(names) != variables or variables < 2:
        raise MeasurementError(f"{path}: variable list does not match its count")
    names = unique_keys(names)
    if len(set(names)) != len(names):
        raise MeasurementError(f"{path}: duplicate vector names {names}")

    if form == "binary":
        size = points * variables * 8
        if len(data) - position < size:
            raise MeasurementError(f"{path}: binary data is cut short")
        if len(data) - position > size:
            raise MeasurementError(f"{path}: more than one plot in the file")
        table = np.frombuffer(data, dtype="<f8", count=points * variables, offset=position)
        table = table.reshape(points, variables)
    else:
        table = _read_ascii_values(path, data[position:].decode("ascii", errors="replace"),
                                   points, variables)

    vectors = {name: np.array(table[:, i]) for i, name in enumerate(names)}
    plot = Plot(path, header.get("plotname", ""), names[0], vectors)
    if points < 2 and not (single_point and points == 1):
        raise MeasurementError(f"{path}: fewer than two points")
    scale = plot.vector(names[0])
    if np.any(np.diff(scale) < 0):
        raise MeasurementError(f"{path}: scale '{names[0]}' is not monotonic")
    return plot


def _header_int(path, header, key):
    try:
        return int(header[key])
    except (KeyError, ValueError):
        raise MeasurementError(f"{path}: header line '{key}' is missing or garbled") from None


def _read_ascii_values(path, text, points, variables):
    tokens = text.split()
    if len(tokens) > points * (variables + 1):
        raise MeasurementError(f"{path}: more than one plot in the file")
    if len(tokens) < points * (variables + 1):
        raise MeasurementError(f"{path}: ascii data is cut short")
    table = np.empty((points, variables))
    for row in range(points):
        chunk = tokens[row * (variables + 1):(row + 1) * (variables + 1)]
        if chunk[0] != str(row):
            raise MeasurementError(f"{path}: point index {chunk[0]} where {row} was expected")
        try:
            table[row] = [float(token) for token in chunk[1:]]
        except ValueError:
            raise MeasurementError(f"{path}: unparsable value in point {row}") from None
    return table


# scalars printed by the deck

def read_scalars(log_path, names):
    """Values of `name = number` lines; the last line of a name wins."""
    log_path = Path(log_path)
    if not log_path.is_file():
        raise MeasurementError(f"{log_path}: log file not found")
    text = log_path.read_text(errors="replace")
    values = {}
    for name in names:
        pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S*)", re.IGNORECASE | re.MULTILINE)
        found = pattern.findall(text)
        if not found:
            raise MeasurementError(f"{log_path}: scalar '{name}' is missing")
        try:
            value = float(found[-1])
        except ValueError:
            raise MeasurementError(f"{log_path}: scalar '{name}' has unparsable value '{found[-1]}'") from None
        if not math.isfinite(value):
            raise MeasurementError(f"{log_path}: scalar '{name}' is {found[-1]}")
        values[name] = value
    return values


# waveform helpers

def crossings(time, signal, direction):
    """Times where signal crosses zero, rising (+1) or falling (-1), interpolated."""
    below = signal < 0
    if direction > 0:
        index = np.nonzero(below[:-1] & ~below[1:])[0]
    else:
        index = np.nonzero(~below[:-1] & below[1:])[0]
    x0, x1 = signal[index], signal[index + 1]
    t0, t1 = time[index], time[index + 1]
    with np.errstate(invalid="ignore", divide="ignore"):
        fraction = np.where(x1 != x0, -x0 / (x1 - x0), 0.0)
    return t0 + fraction * (t1 - t0)


def value_at(time, signal, instant):
    instant = np.asarray(instant, dtype=float)
    if np.any(instant < time[0]) or np.any(instant > time[-1]):
        raise MeasurementError(f"sample time outside the run ({time[0]:.4g} to {time[-1]:.4g} s)")
    return np.interp(instant, time, signal)


def mean_over(time, signal, start, stop):
    """Time-weighted mean of a waveform over [start, stop]."""
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasurementError(f"averaging interval {start:.4g} to {stop:.4g} s is outside the run")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    x = np.concatenate(([np.interp(start, time, signal)], signal[inside],
                        [np.interp(stop, time, signal)]))
    return np.trapezoid(x, t) / (stop - start)


# events of one period

EVENT_TEXT = {
    "release": "reset released",
    "b_off": "quad B off",
    "a_off": "quad A off",
    "reset_on": "reset on",
    "b_on": "quad B on",
    "a_on": "quad A on",
}


@dataclass
class Period:
    release: float
    b_off: float
    a_off: float
    reset_on: float
    b_on: float
    a_on: float

    @property
    def window(self):
        return self.a_off - self.b_off

    @property
    def gap(self):
        return self.b_off - self.release

    @property
    def hold_to_reset(self):
        return self.reset_on - self.a_off

    @property
    def centre(self):
        return 0.5 * (self.b_off + self.a_off)


def reset_margin(plot):
    """Gate overdrive of the reset switch nearest to conduction, positive while every switch is off.

    Each gate vector (gate, or gate_NAME for a switch with its own drive) is compared with its own
    threshold replica (vth, or vth_NAME), so the rising zero crossing is the release of the last
    switch to open and the falling one the turn-on of the first.
    """
    gates = sorted(name for name in plot.vectors if name == "gate" or name.startswith("gate_"))
    if not gates:
        raise MeasurementError(f"{plot.path}: vector 'gate' is missing")
    vcc = plot.vector("vcc")
    margins = [plot.vector(name) - (vcc - plot.vector("vth" + name[len("gate"):])) for name in gates]
    return np.min(margins, axis=0)


def event_times(plot):
    time = plot.time
    margin = reset_margin(plot)
    trka = plot.vector("trka")
    trkb = plot.vector("trkb")
    return {
        "release": crossings(time, margin, +1),
        "b_off": crossings(time, trkb, -1),
        "a_off": crossings(time, trka, -1),
        "reset_on": crossings(time, margin, -1),
        "b_on": crossings(time, trkb, +1),
        "a_on": crossings(time, trka, +1),
    }


def find_periods(plot, skip=0, minimum=1):
    """Complete periods, each anchored on quad B turning off, after dropping `skip` settling periods.

    The reset may be released a little after quad B turns off (a negative gap), and it may turn
    on after quad B turns back on, so only the order that defines the window and the hold is enforced.
    """
    events = event_times(plot)
    period_guess = np.median(np.diff(events["b_off"])) if len(events["b_off"]) > 1 else np.inf

    def first_after(kind, t):
        later = events[kind][events[kind] > t]
        return later[0] if len(later) else None

    periods = []
    dropped = 0
    for index, b_off in enumerate(events["b_off"]):
        a_off = first_after("a_off", b_off)
        if a_off is None:
            break
        next_b_off = events["b_off"][index + 1] if index + 1 < len(events["b_off"]) else np.inf
        if a_off >= next_b_off:
            # at low itune delay_a can miss its first edge after the parked start; such a leading
            # window is taken as one of the settling periods, and a later one still fails
            if not periods and dropped < skip:
                dropped += 1
                continue
            raise MeasurementError(f"{plot.path}: {EVENT_TEXT['b_off']} at {b_off * 1e12:.2f} ps "
                                   f"has no {EVENT_TEXT['a_off']} before the next one")
        earlier = events["release"][events["release"] < a_off]
        if not len(earlier):
            continue
        release = earlier[-1]
        reset_on = first_after("reset_on", a_off)
        b_on = first_after("b_on", a_off)
        a_on = first_after("a_on", b_on) if b_on is not None else None
        if reset_on is None or b_on is None or a_on is None:
            break
        period = Period(release, b_off, a_off, reset_on, b_on, a_on)
        if abs(period.gap) > 0.2 * period_guess or period.window >= b_on - a_off or reset_on >= next_b_off:
            raise MeasurementError(
                f"{plot.path}: events out of order near {b_off * 1e12:.2f} ps (gap "
                f"{period.gap * 1e12:.1f} ps, window {period.window * 1e12:.1f} ps)")
        periods.append(period)

    periods = periods[skip - dropped:]
    if len(periods) < minimum:
        raise MeasurementError(
            f"{plot.path}: {len(periods)} complete periods after skipping {skip}, "
            f"{minimum} needed")
    return periods


def release_times(plot):
    return crossings(plot.time, reset_margin(plot), +1)


def captured_span(plot, periods):
    """From the first release to the release after the last period (whole periods)."""
    releases = release_times(plot)
    later = releases[releases > periods[-1].release]
    stop = later[0] if len(later) else periods[-1].release
    if stop <= periods[0].release:
        raise MeasurementError(f"{plot.path}: no whole period captured")
    return periods[0].release, stop


def held_samples(plot, periods):
    return value_at(plot.time, plot.vector("out"), [p.a_off + HELD_DELAY for p in periods])


def window_inputs(plot, periods):
    time, vin = plot.time, plot.vector("vin")
    return np.array([mean_over(time, vin, p.b_off, p.a_off) for p in periods])


# sine fits

def fit_sine(times, values, frequency, drift=None):
    """Least-squares a cos + b sin + c (+ d drift); returns amplitude, phase, residual."""
    omega = 2 * math.pi * frequency
    columns = [np.cos(omega * times), np.sin(omega * times), np.ones_like(times)]
    if drift is not None:
        columns.append(drift)
    matrix = np.column_stack(columns)
    if len(values) <= matrix.shape[1]:
        raise MeasurementError(f"{len(values)} points are too few for a sine fit")
    coefficients, *_ = np.linalg.lstsq(matrix, values, rcond=None)
    residual = values - matrix @ coefficients
    a, b = coefficients[0], coefficients[1]
    return math.hypot(a, b), math.atan2(-b, a), residual


def signed_ratio(amplitude_out, phase_out, amplitude_in, phase_in):
    """Amplitude ratio, negative when the output is closer to antiphase."""
    sign = 1.0 if math.cos(phase_out - phase_in) >= 0 else -1.0
    return sign * amplitude_out / amplitude_in


# provenance

def revision(root):
    """The commit of a working tree, with -dirty when it has changes."""
    try:
        head = subprocess.run(["git", "rev-parse", "HEAD"], cwd=root, capture_output=True, text=True,
                              check=True).stdout.strip()
        # no optional locks, so that reading the state never rewrites the index
        changes = subprocess.run(["git", "--no-optional-locks", "status", "--porcelain"], cwd=root,
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise MeasurementError(f"git could not name the commit of {root}: {error}") from None
    return head + ("-dirty" if changes else "")


# command line and output

def parser(description):
    arguments = argparse.ArgumentParser(description=description)
    arguments.add_argument("--view", choices=sorted(VIEWS), default="schematic",
                           help="what the figures come from")
    # signoff starts the post in the project root and names the run folder in SIGNOFF_DIR
    arguments.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."), help="run folder")
    return arguments


def check_finite(figures):
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasurementError(f"figure {name} is {value}")


def emit(view, figures, notes=(), locations=None, stream=None):
    stream = stream or sys.stdout
    check_finite(figures)
    locations = locations or {}
    print(f"# figures from {VIEWS[view]}", file=stream)
    for note in notes:
        print(f"# {note}", file=stream)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", file=stream)
        if name in locations:
            print(f"# {name} at {locations[name]}", file=stream)


def run(main):
    try:
        main()
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
