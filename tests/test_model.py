import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases" / "model"
sys.path.insert(0, str(ROOT / "scripts"))

import model_run  # noqa: E402
from model_run import ModelError  # noqa: E402

RATE = 4e9
SIX_GHZ = 1.5 * RATE
FULL_SCALE = 0.15


@pytest.fixture(scope="session")
def binary():
    result = subprocess.run(["make", "-s", "model-binary"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return model_run.BINARY


def sinc(x):
    return math.sin(x) / x


def db(ratio):
    return 20 * math.log10(ratio)


def case(name):
    return CASES / f"{name}.params"


def varied(tmp_path, name="rectangle_20ps", **changes):
    values = model_run.read_parameters(case(name))
    values.update(changes)
    path = tmp_path / f"{name}_varied.params"
    model_run.write_parameters(path, values, values["window"])
    return path


def reference(path, periods, tones=(), dc=0.0, decide_ps=0.0, step_fs=500):
    """The model's equations at the harness's instants, without noise."""
    values = model_run.read_parameters(path)
    steps = round(values["period_ps"] * 1000 / step_fs)
    tau = np.arange(steps) * step_fs * 1e-3 - values["window_start_ps"]
    position = tau / values["window_step_ps"]
    inside = (position >= -1e-9) & (position <= values["window_count"] - 1 + 1e-9)
    weight = np.interp(position[inside], np.arange(values["window_count"]), values["window"])
    offsets = np.nonzero(inside)[0]

    held = []
    y = 0.0
    for n in range(periods):
        time = (n * steps + offsets) * step_fs * 1e-15
        v = dc + sum(a * np.sin(2 * np.pi * f * time + np.radians(p)) for f, a, p in tones)
        u = np.sum(weight * v) / np.sum(weight)
        c = np.sum(weight * v ** 3) / np.sum(weight)
        y = values["gain"] * (u - values["cubic"] * c) + values["residue"] * y + values["offset_v"]
        held.append(y + (values["droop"] * y + values["droop_offset_v"]) * decide_ps / values["hold_ps"])
    return np.array(held)


# window response

@pytest.mark.parametrize("width, other", [(20, 10), (10, 20)])
def test_rectangle_is_sinc_of_its_width(binary, width, other):
    gain = model_run.tone_gain(case(f"rectangle_{width}ps"), SIX_GHZ, FULL_SCALE)
    expected = sinc(math.pi * SIX_GHZ * width * 1e-12)
    assert db(gain) == pytest.approx(db(expected), abs=0.01)
    assert abs(db(gain) - db(sinc(math.pi * SIX_GHZ * other * 1e-12))) > 0.1


def test_trapezoid_is_product_of_sincs(binary):
    gain = model_run.tone_gain(case("trapezoid"), SIX_GHZ, FULL_SCALE)
    window = sinc(math.pi * SIX_GHZ * 20e-12)
    edge = sinc(math.pi * SIX_GHZ * 10e-12)
    assert db(gain) == pytest.approx(db(window * edge), abs=0.01)
    assert abs(db(gain) - db(window)) > 0.04


def test_sine_fit_below_nyquist(binary):
    gain = model_run.tone_gain(case("rectangle_20ps"), 1.3e9, FULL_SCALE, periods=64)
    assert db(gain) == pytest.approx(db(sinc(math.pi * 1.3e9 * 20e-12)), abs=0.01)


@pytest.mark.parametrize("step_fs", [500, 250])
def test_every_term_against_the_equations(binary, tmp_path, step_fs):
    tones = [(SIX_GHZ + 0.37e9, 0.1, 20.0), (1.1e9, 0.04, -75.0)]
    held = model_run.run(case("full"), 40, tones=tones, dc=0.01, noise=False, decide_ps=35.0, step_fs=step_fs)
    expected = reference(case("full"), 40, tones, 0.01, 35.0, step_fs)
    assert np.max(np.abs(held - expected)) < 1e-12

    # the window one input step later misses by far more
    later = reference(varied(tmp_path, "full", window_start_ps=12.5 + step_fs * 1e-3), 40, tones, 0.01, 35.0, step_fs)
    assert np.max(np.abs(held - later)) > 1e-4


# memory, compression, offset and droop

def test_residue_from_a_step(binary, tmp_path):
    gain, residue, level = 0.9, 0.1, 0.12
    path = varied(tmp_path, gain=gain, residue=residue)
    held = model_run.run(path, 8, dc=level, noise=False)
    n = np.arange(8)
    expected = gain * level * (1 - residue ** (n + 1)) / (1 - residue)
    assert np.allclose(held, expected, rtol=1e-12, atol=0)


def test_residue_at_6ghz_divides_by_one_plus_residue(binary, tmp_path):
    plain = model_run.tone_gain(case("rectangle_20ps"), SIX_GHZ, FULL_SCALE, skip=8)
    with_residue = model_run.tone_gain(varied(tmp_path, residue=0.1), SIX_GHZ, FULL_SCALE, skip=8)
    assert with_residue / plain == pytest.approx(1 / 1.1, rel=1e-6)


@pytest.mark.parametrize("level", [0.15, -0.15])
def test_cubic_falls_short(binary, tmp_path, level):
    gain, cubic = 0.8, 2.0
    held = model_run.run(varied(tmp_path, gain=gain, cubic=cubic), 4, dc=level, noise=False)
    assert np.allclose(held, gain * (level - cubic * level ** 3), rtol=1e-12, atol=0)
    assert abs(abs(held[0]) - gain * 0.15) == pytest.approx(gain * cubic * 0.15 ** 3, rel=1e-9)


def test_offset_adds(binary, tmp_path):
    held = model_run.run(varied(tmp_path, gain=0.9, offset_v=0.01), 4, dc=0.1, noise=False)
    assert np.allclose(held, 0.9 * 0.1 + 0.01, rtol=1e-12, atol=0)


@pytest.mark.parametrize("decide_ps, moved", [(100.0, 1.0), (50.0, 0.5), (0.0, 0.0)])
def test_droop_until_the_decision(binary, tmp_path, decide_ps, moved):
    path = varied(tmp_path, droop=-0.02, droop_offset_v=0.001)
    held = model_run.run(path, 4, dc=0.1, noise=False, decide_ps=decide_ps)
    assert np.allclose(held, 0.1 + moved * (-0.02 * 0.1 + 0.001), rtol=1e-12, atol=0)


# noise

def held_bytes(folder, **options):
    model_run.run(case("full"), 64, tones=[(SIX_GHZ, FULL_SCALE, 0.0)], folder=folder, **options)
    return (folder / "held.txt").read_bytes()


def test_zero_noise_repeats_bit_for_bit(binary, tmp_path):
    assert held_bytes(tmp_path / "a", noise=False) == held_bytes(tmp_path / "b", noise=False)


def test_noise_seed(binary, tmp_path):
    first = held_bytes(tmp_path / "a", seed=7)
    assert held_bytes(tmp_path / "b", seed=7) == first
    assert held_bytes(tmp_path / "c", seed=8) != first
    assert held_bytes(tmp_path / "d", noise=False) != first


def test_noise_rms_is_gain_times_noise(binary, tmp_path):
    gain, noise, count = 0.8, 1e-3, 8192
    held = model_run.run(varied(tmp_path, gain=gain, noise_v=noise), count, dc=0.05, seed=3)
    deviation = held - gain * 0.05
    # over 8192 draws one sigma is 0.8 % of the rms and 0.05 of the kurtosis
    assert np.std(deviation) == pytest.approx(gain * noise, rel=0.03)
    assert abs(np.mean(deviation)) < 4 * gain * noise / math.sqrt(count)
    kurtosis = np.mean(deviation ** 4) / np.mean(deviation ** 2) ** 2
    assert kurtosis == pytest.approx(3.0, abs=0.3)


# parameter files

GARBLED = {
    "unknown key": (lambda text: text.replace("\ngain ", "\ngian "), "gian"),
    "missing key": (lambda text: text.replace("\nresidue 0\n", "\n"), "residue"),
    "repeated key": (lambda text: text + "gain 2\n", "gain"),
    "garbled number": (lambda text: text.replace("\ngain 1\n", "\ngain 1.0.5\n"), "gain"),
    "non-finite number": (lambda text: text.replace("\ngain 1\n", "\ngain 1e999\n"), "gain"),
    "count mismatch": (lambda text: text.replace("window_count 81", "window_count 80"), "window"),
    "two values": (lambda text: text.replace("\ncubic 0\n", "\ncubic 0 1\n"), "cubic"),
    "table outside the period": (lambda text: text.replace("window_start_ps 10.25", "window_start_ps 240"),
                                 "window_count"),
}


def garbled_file(tmp_path, kind):
    edit, key = GARBLED[kind]
    text = case("rectangle_20ps").read_text()
    changed = edit(text)
    assert changed != text
    path = tmp_path / "garbled.params"
    path.write_text(changed)
    return path, key


@pytest.mark.parametrize("kind", sorted(GARBLED))
def test_garbled_file_fails_in_python(tmp_path, kind):
    path, key = garbled_file(tmp_path, kind)
    with pytest.raises(ModelError, match=rf"{path}.*'{key}'"):
        model_run.read_parameters(path)


@pytest.mark.parametrize("kind", sorted(GARBLED))
def test_garbled_file_fails_in_the_model(binary, tmp_path, kind):
    path, key = garbled_file(tmp_path, kind)
    result = subprocess.run([str(binary), f"+parameters={path}", f"+out={tmp_path / 'out.txt'}", "+periods=2"],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert f"{path}" in result.stdout and f"'{key}'" in result.stdout
    with pytest.raises(ModelError, match=f"'{key}'"):
        model_run.run(path, 2)


def test_missing_file_fails(binary, tmp_path):
    missing = tmp_path / "absent.params"
    with pytest.raises(ModelError, match="absent.params"):
        model_run.read_parameters(missing)
    with pytest.raises(ModelError, match="absent.params: parameter file not found"):
        model_run.run(missing, 2)


def test_comments_and_blank_lines(tmp_path):
    text = case("rectangle_20ps").read_text().replace("\ngain 1\n", "\n\n  gain   1.5   # held gain\n")
    path = tmp_path / "commented.params"
    path.write_text(text)
    values = model_run.read_parameters(path)
    assert values["gain"] == 1.5
    assert values["corner"] == "typ" and values["window_count"] == 81 and len(values["window"]) == 81


def test_write_reads_back(tmp_path):
    values = model_run.read_parameters(case("full"))
    path = tmp_path / "written.params"
    model_run.write_parameters(path, values, values["window"], comments=["fitted by hand", "second line"])
    assert path.read_text().startswith("# fitted by hand\n# second line\n")
    again = model_run.read_parameters(path)
    assert np.array_equal(again.pop("window"), values.pop("window"))
    assert again == values

    with pytest.raises(ModelError, match="noise_v"):
        model_run.write_parameters(path, dict(values, noise_v=-1.0), np.ones(26))
    assert not path.exists()
    with pytest.raises(ModelError):
        model_run.write_parameters(path, dict(values, gain=math.inf), np.ones(26))


@pytest.mark.parametrize("plusargs, message", [
    (["+periods=2"], r"\+out"),
    (["+out=OUT"], r"\+periods"),
    (["+out=OUT", "+periods=0"], "at least 1"),
    (["+out=OUT", "+periods=2", "+step_fs=600"], "outside 1 to 500"),
    (["+out=OUT", "+periods=2", "+step_fs=300"], "does not divide"),
    (["+out=OUT", "+periods=2", "+freq1=6e9x"], "not a number"),
    (["+out=OUT", "+periods=2", "+noise=2"], "0 or 1"),
])
def test_harness_plusargs_fail(binary, tmp_path, plusargs, message):
    command = [str(binary), f"+parameters={case('rectangle_20ps')}"]
    command += [argument.replace("OUT", str(tmp_path / "out.txt")) for argument in plusargs]
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode != 0
    assert re.search(message, result.stdout)


def fake_binary(tmp_path, monkeypatch, body):
    script = tmp_path / "fake_harness"
    script.write_text("#!/bin/sh\nfor argument; do case $argument in +out=*) out=${argument#+out=};; esac; done\n"
                      + body + "\n")
    script.chmod(0o755)
    monkeypatch.setattr(model_run, "BINARY", script)


@pytest.mark.parametrize("body, message", [
    ("printf '0 1.0\\n1 2.0\\n' > $out", "2 held values where 3"),
    ("printf '0 1.0\\n1 two\\n2 3.0\\n' > $out", "garbled line"),
    ("printf '0 1.0\\n2 2.0\\n3 3.0\\n' > $out", "garbled line"),
    ("exit 0", "wrote no output"),
    ("printf '0 1.0\\n1 2.0\\n2 3.0\\n' > $out; exit 1", "exit code 1"),
])
def test_bad_output_fails(tmp_path, monkeypatch, body, message):
    fake_binary(tmp_path, monkeypatch, body)
    with pytest.raises(ModelError, match=message):
        model_run.run(case("rectangle_20ps"), 3)


# quadrature gain

@pytest.mark.parametrize("a_s, a_c", [(0.06, -0.08), (-0.08, 0.06)])
def test_quadrature_gain_in_both_orders(a_s, a_c):
    alternating = (-1.0) ** np.arange(16)
    gain = model_run.quadrature_gain(a_s * alternating + 0.02, a_c * alternating + 0.02, 0.125)
    assert gain == pytest.approx(0.8, rel=1e-12)


def test_quadrature_gain_needs_an_even_count():
    alternating = (-1.0) ** np.arange(15)
    with pytest.raises(ModelError, match="even"):
        model_run.quadrature_gain(alternating, alternating, 0.1)
    with pytest.raises(ModelError, match="too few"):
        model_run.quadrature_gain([0.1, -0.1], [0.1, -0.1], 0.1)
    with pytest.raises(ModelError, match="equal"):
        model_run.quadrature_gain(np.ones(16), np.ones(14), 0.1)


# command line

def test_command_line(binary):
    script = ROOT / "scripts" / "model_run.py"
    command = [sys.executable, str(script), "--parameters", str(case("full")), "--frequency", "5.0005e9",
               "--periods", "1024", "--no-noise"]
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0] == f"# figures from the model, parameters {case('full')} (corner typ, fitted on hand_written)"
    figures = dict(line.split(" = ") for line in lines if " = " in line)
    assert list(figures) == ["sndr_db", "sfdr_dbc"]
    # the cubic term alone makes the third harmonic, c A^3 / 4 against A (1 - 3 c A^2 / 4), each weighed by
    # the window and by the residue at its alias
    cycles = 1279
    frequency = cycles * RATE / 1024
    assert f"{cycles} cycles in 1024 periods" in result.stdout

    def response(tone):
        window = sinc(math.pi * tone * 20e-12) * sinc(math.pi * tone * 5e-12)
        return abs(window / (1 - 0.03 * np.exp(-2j * math.pi * tone / RATE)))

    cubic, amplitude = 0.6, FULL_SCALE
    fundamental = amplitude * (1 - 0.75 * cubic * amplitude ** 2) * response(frequency)
    third = 0.25 * cubic * amplitude ** 3 * response(3 * frequency)
    assert float(figures["sfdr_dbc"]) == pytest.approx(db(fundamental / third), abs=0.01)

    result = subprocess.run(command[:3] + [str(CASES / "absent.params")] + command[4:], capture_output=True, text=True)
    assert result.returncode != 0
    assert "absent.params" in result.stderr
