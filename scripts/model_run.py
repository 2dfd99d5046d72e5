#!/usr/bin/env python3
import argparse
import math
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

import spectrum
import waveforms
from waveforms import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
BINARY = ROOT / "build/model/Vholdwin_harness"

KEYS = ("corner", "source", "period_ps", "gain", "cubic", "residue", "offset_v", "droop", "droop_offset_v",
        "hold_ps", "noise_v", "window_step_ps", "window_start_ps", "window_count", "window")
WORDS = ("corner", "source")
NUMBERS = tuple(key for key in KEYS if key not in WORDS + ("window_count", "window"))

# the number syntax of the model's reader, with nothing after the number
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
COUNT = re.compile(r"\d+")

MINIMUM_QUADRATURE = 4


class ModelError(Exception):
    pass


# parameter files

def _number(path, key, text):
    if not NUMBER.fullmatch(text):
        raise ModelError(f"{path}: key '{key}' has the unparsable number '{text}'")
    value = float(text)
    if not math.isfinite(value):
        raise ModelError(f"{path}: key '{key}' has the non-finite number '{text}'")
    return value


def read_parameters(path):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: parameter file not found or not readable")

    texts = {}
    window = []
    for number, line in enumerate(path.read_text(errors="replace").split("\n"), 1):
        fields = re.findall(r"[^ \t\r\n]+", line.split("#", 1)[0])
        if not fields:
            continue
        key = fields[0]
        if key not in KEYS:
            raise ModelError(f"{path}:{number}: unknown key '{key}'")
        if len(fields) != 2:
            raise ModelError(f"{path}:{number}: key '{key}' takes exactly one value")
        if key == "window":
            window.append(_number(path, key, fields[1]))
        elif key in texts:
            raise ModelError(f"{path}:{number}: key '{key}' is repeated")
        else:
            texts[key] = fields[1]

    for key in KEYS:
        if key != "window" and key not in texts:
            raise ModelError(f"{path}: key '{key}' is missing")

    values = {key: texts[key] for key in WORDS}
    for key in NUMBERS:
        values[key] = _number(path, key, texts[key])
    if not COUNT.fullmatch(texts["window_count"]):
        raise ModelError(f"{path}: key 'window_count' has '{texts['window_count']}' "
                         f"where a whole number is expected")
    values["window_count"] = int(texts["window_count"])
    values["window"] = np.array(window)
    _check(path, values)
    return values


def _check(path, values):
    period_fs = values["period_ps"] * 1000
    if not (values["period_ps"] > 0 and period_fs == math.floor(period_fs + 0.5)):
        raise ModelError(f"{path}: key 'period_ps' must be a positive whole number of fs, "
                         f"not {values['period_ps']:g}")
    if values["gain"] == 0:
        raise ModelError(f"{path}: key 'gain' must not be zero")
    if not values["hold_ps"] > 0:
        raise ModelError(f"{path}: key 'hold_ps' must be positive, not {values['hold_ps']:g}")
    if values["noise_v"] < 0:
        raise ModelError(f"{path}: key 'noise_v' must not be negative, not {values['noise_v']:g}")
    if not values["window_step_ps"] > 0:
        raise ModelError(f"{path}: key 'window_step_ps' must be positive, not {values['window_step_ps']:g}")
    if values["window_start_ps"] < 0:
        raise ModelError(f"{path}: key 'window_start_ps' must not be negative, "
                         f"not {values['window_start_ps']:g}")

    count = values["window_count"]
    if count < 2:
        raise ModelError(f"{path}: key 'window_count' must be at least 2, not {count}")
    if count != len(values["window"]):
        raise ModelError(f"{path}: key 'window' appears {len(values['window'])} times "
                         f"where window_count is {count}")
    end = values["window_start_ps"] + (count - 1) * values["window_step_ps"]
    if not end < values["period_ps"]:
        raise ModelError(f"{path}: key 'window_count': the table ends at {end:g} ps, "
                         f"outside the {values['period_ps']:g} ps period")
    if not np.sum(values["window"]) > 0:
        raise ModelError(f"{path}: key 'window': the table does not sum to a positive value")


def _text(value):
    """Shortest text that reads back to the same double, in the model's number syntax."""
    value = float(value)
    if not math.isfinite(value):
        raise ModelError(f"{value} cannot be written to a parameter file")
    return repr(value)


def write_parameters(path, values, window, comments=()):
    path = Path(path)
    window = np.asarray(window, dtype=float).ravel()
    unknown = set(values) - set(KEYS)
    if unknown:
        raise ModelError(f"{path}: unknown keys {sorted(unknown)}")
    if "window_count" in values and values["window_count"] != len(window):
        raise ModelError(f"{path}: window_count {values['window_count']} does not match "
                         f"a window of {len(window)} samples")

    lines = [f"# {comment}" for comment in comments]
    for key in KEYS[:-2]:
        if key not in values:
            raise ModelError(f"{path}: key '{key}' is missing")
        if key in WORDS:
            text = str(values[key])
            if not re.fullmatch(r"[^\s#]+", text):
                raise ModelError(f"{path}: key '{key}' must be one token, not '{text}'")
        else:
            text = _text(values[key])
        lines.append(f"{key} {text}")
    lines.append(f"window_count {len(window)}")
    lines += [f"window {_text(value)}" for value in window]

    # a file the model would refuse is not left behind
    path.write_text("\n".join(lines) + "\n")
    try:
        read_parameters(path)
    except ModelError:
        path.unlink()
        raise


# runs of the harness

def _count(name, value, minimum=0):
    try:
        whole = int(value) == value and not isinstance(value, bool) and value >= minimum
    except (TypeError, ValueError):
        whole = False
    if not whole:
        raise ModelError(f"{name} must be a whole number of at least {minimum}, not {value!r}")
    return int(value)


def run(parameters, periods, skip=0, tones=(), dc=0.0, seed=1, noise=True, decide_ps=0.0,
        step_fs=500, folder=None):
    if folder is None:
        with tempfile.TemporaryDirectory(prefix="holdwin_model_") as temporary:
            return run(parameters, periods, skip, tones, dc, seed, noise, decide_ps, step_fs, temporary)

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    periods = _count("periods", periods, 1)
    skip = _count("skip", skip)
    tones = list(tones)
    if len(tones) > 2:
        raise ModelError(f"{len(tones)} tones given, the harness takes at most two")
    if not BINARY.is_file():
        raise ModelError(f"{BINARY} is missing; make model-binary builds it")

    # a dictionary of values is written beside the output, a path is read by the model itself
    if isinstance(parameters, dict):
        path = folder / "parameters.params"
        write_parameters(path, parameters, parameters["window"])
    else:
        path = Path(parameters).resolve()

    out = folder / "held.txt"
    out.unlink(missing_ok=True)
    command = [str(BINARY), f"+parameters={path}", f"+out={out}", f"+periods={periods}", f"+skip={skip}",
               f"+step_fs={_count('step_fs', step_fs, 1)}", f"+seed={_count('seed', seed)}",
               f"+noise={1 if noise else 0}", f"+decide_ps={_text(decide_ps)}", f"+dc={_text(dc)}"]
    for number, (frequency, amplitude, phase) in enumerate(tones, 1):
        command += [f"+freq{number}={_text(frequency)}", f"+amplitude{number}={_text(amplitude)}",
                    f"+phase{number}={_text(phase)}"]

    result = subprocess.run(command, capture_output=True, text=True, cwd=folder)
    if result.returncode != 0:
        output = (result.stdout + result.stderr).splitlines()
        messages = [line for line in output if "%Fatal" in line or "%Error" in line] or output[-3:]
        raise ModelError(f"model run ended with exit code {result.returncode}: {' / '.join(messages)}")
    return _read_held(out, periods, skip)


def _read_held(path, periods, skip):
    if not path.is_file():
        raise ModelError(f"{path}: the model wrote no output")
    held = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        fields = line.split()
        try:
            index, value = int(fields[0]), float(fields[1])
        except (ValueError, IndexError):
            raise ModelError(f"{path}:{number}: garbled line '{line}'") from None
        if len(fields) != 2 or index != skip + len(held) or not math.isfinite(value):
            raise ModelError(f"{path}:{number}: garbled line '{line}'")
        held.append(value)
    if len(held) != periods:
        raise ModelError(f"{path}: {len(held)} held values where {periods} were asked for")
    return np.array(held)


# held-value gain at a tone

def quadrature_gain(held_sine, held_cosine, amplitude):
    """Gain at (k + 1/2) times the sample rate from records at input phases 0 and 90 degrees."""
    sine = np.asarray(held_sine, dtype=float)
    cosine = np.asarray(held_cosine, dtype=float)
    if len(sine) != len(cosine):
        raise ModelError(f"records of {len(sine)} and {len(cosine)} samples; they must be equal")
    if len(sine) % 2:
        raise ModelError(f"{len(sine)} samples; an even count is needed for the offset to cancel")
    if len(sine) < MINIMUM_QUADRATURE:
        raise ModelError(f"{len(sine)} samples are too few, {MINIMUM_QUADRATURE} needed")
    if not amplitude > 0:
        raise ModelError(f"input amplitude {amplitude} must be positive")

    alternating = (-1.0) ** np.arange(len(sine))
    a_s = np.mean(alternating * sine)
    a_c = np.mean(alternating * cosine)
    return math.hypot(a_s, a_c) / amplitude


def tone_gain(parameters, frequency, amplitude, periods=16, skip=4, **options):
    """Held-value gain magnitude at a tone, with noise off unless options ask for it."""
    values = parameters if isinstance(parameters, dict) else read_parameters(parameters)
    rate = 1e12 / values["period_ps"]
    options.setdefault("noise", False)
    cycles = frequency / rate

    if abs(2 * cycles - round(2 * cycles)) < 1e-9 and round(2 * cycles) % 2 == 1:
        held_sine = run(parameters, periods, skip, tones=[(frequency, amplitude, 0.0)], **options)
        held_cosine = run(parameters, periods, skip, tones=[(frequency, amplitude, 90.0)], **options)
        return quadrature_gain(held_sine, held_cosine, amplitude)

    if abs(cycles - round(cycles)) < 1e-9:
        raise ModelError(f"{frequency:.6g} Hz is a multiple of the sample rate, where the held samples are constant")
    held = run(parameters, periods, skip, tones=[(frequency, amplitude, 0.0)], **options)
    times = (skip + np.arange(periods)) / rate
    try:
        fitted, _, _ = waveforms.fit_sine(times, held, frequency)
    except MeasurementError as error:
        raise ModelError(str(error)) from None
    return fitted / amplitude


# command line

def coherent_cycles(frequency, rate, periods):
    """Whole input cycles in the record nearest the asked frequency, with no factor in common with periods."""
    nearest = round(frequency / rate * periods)
    for distance in range(periods):
        for cycles in (nearest - distance, nearest + distance):
            if cycles > 0 and math.gcd(cycles, periods) == 1:
                return cycles
    raise ModelError(f"no coherent frequency near {frequency:.6g} Hz in {periods} periods")


def main():
    arguments = argparse.ArgumentParser(description="SNDR and SFDR of one coherent record of the Holdwin model.")
    arguments.add_argument("--parameters", required=True, help="parameter file of one corner")
    arguments.add_argument("--frequency", type=float, required=True,
                           help="input frequency in Hz, moved to the nearest coherent one")
    arguments.add_argument("--amplitude", type=float, default=0.15, help="input peak in V, differential")
    arguments.add_argument("--periods", type=int, default=8192, help="held values in the FFT")
    arguments.add_argument("--skip", type=int, default=16, help="settling periods to drop")
    arguments.add_argument("--seed", type=int, default=1, help="noise seed")
    arguments.add_argument("--no-noise", action="store_true", help="run without the noise term")
    options = arguments.parse_args()

    values = read_parameters(options.parameters)
    rate = 1e12 / values["period_ps"]
    cycles = coherent_cycles(options.frequency, rate, options.periods)
    frequency = cycles * rate / options.periods
    held = run(options.parameters, options.periods, options.skip, tones=[(frequency, options.amplitude, 0.0)],
               seed=options.seed, noise=not options.no_noise)
    figures = spectrum.single_tone(held, frequency, rate)

    print(f"# figures from the model, parameters {options.parameters} "
          f"(corner {values['corner']}, fitted on {values['source']})")
    print(f"# input {frequency:.12g} Hz at {options.amplitude:g} V peak, {cycles} cycles in "
          f"{options.periods} periods after {options.skip}, seed {options.seed}, "
          f"noise {'off' if options.no_noise else 'on'}")
    for name in ("sndr_db", "sfdr_dbc"):
        print(f"{name} = {figures[name]:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (ModelError, MeasurementError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
