import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import linearity
from measure.frame import MeasureError

CASES = Path(__file__).parent / "cases" / "linearity"
ROOT = Path(__file__).parent.parent
SAMPLES = 4096


def ramp(hits):
    return np.repeat(np.arange(1024), hits)


def flat_hits(per_code=20, ends=7):
    hits = np.full(1024, per_code)
    hits[0] = hits[1023] = ends
    return hits


def sine(cycles, amplitude, harmonics=None, samples=SAMPLES):
    """Codes of an ideal 10-bit quantiser fed a sine and its harmonics, each given in dBc."""
    phase = 2 * np.pi * cycles * np.arange(samples) / samples + 0.3
    wave = amplitude * np.sin(phase)
    for order, level in (harmonics or {}).items():
        wave += amplitude * 10**(level / 20) * np.sin(order * phase + 0.7 * order)
    return np.clip(np.floor(wave + 512), 0, 1023).astype(int)


def write(path, codes):
    path.write_text("".join(f"{code}\n" for code in codes))
    return path


# ramp known answers

def test_missing_and_doubled_code():
    hits = flat_hits()
    hits[300] = 0
    hits[700] = 40
    found = linearity.ramp_linearity(ramp(hits))
    dnl = dict(zip(found["codes"], found["dnl"]))
    inl = dict(zip(found["codes"], found["inl"]))
    assert dnl[300] == pytest.approx(-1)
    assert dnl[700] == pytest.approx(1)
    assert dnl[299] == pytest.approx(0) and dnl[301] == pytest.approx(0) and dnl[701] == pytest.approx(0)
    assert [inl[code] for code in (1, 299, 300, 699, 700, 1022)] == pytest.approx([0, 0, -1, -1, 0, 0], abs=1e-12)
    assert found["missing_codes"] == 1
    assert found["dnl_lsb"] == pytest.approx(1)
    assert found["inl_lsb"] == pytest.approx(1)
    # ties name the lower code
    assert found["dnl_code"] == 300
    assert found["inl_code"] == 300


def test_one_missing_code_tilts_the_rest():
    # the other 1021 codes share the missing width, so each is 1/1021 LSB wide of the mean
    hits = flat_hits()
    hits[300] = 0
    found = linearity.ramp_linearity(ramp(hits))
    dnl = dict(zip(found["codes"], found["dnl"]))
    inl = dict(zip(found["codes"], found["inl"]))
    assert dnl[300] == pytest.approx(-1)
    assert dnl[1] == pytest.approx(1 / 1021)
    assert inl[1] == pytest.approx(1 / 1021)
    assert inl[299] == pytest.approx(299 / 1021)
    assert inl[300] == pytest.approx(299 / 1021 - 1)
    assert inl[1022] == pytest.approx(0, abs=1e-12)
    assert found["inl_lsb"] == pytest.approx(722 / 1021)
    assert found["inl_code"] == 300
    assert found["missing_codes"] == 1
    assert found["codes"][0] == 1 and found["codes"][-1] == 1022
    assert len(found["dnl"]) == len(found["inl"]) == 1022


@pytest.mark.parametrize("low, high, worst_code", [(-0.6, 0.4, 200), (0.4, -0.6, 800),
                                                   (0.6, -0.4, 200), (-0.4, 0.6, 800)])
def test_peak_dnl_either_sign_either_order(low, high, worst_code):
    hits = flat_hits()
    hits[200] = round(20 * (1 + low))
    hits[800] = round(20 * (1 + high))
    hits[500] = round(20 * (1 - low - high))
    found = linearity.ramp_linearity(ramp(hits))
    assert found["dnl_code"] == worst_code
    assert found["dnl_lsb"] == pytest.approx(0.6)
    assert found["missing_codes"] == 0


@pytest.mark.parametrize("first, second, worst_code", [(0.5, -0.8, 400), (-0.5, 0.8, 400),
                                                       (-0.8, 0.5, 100), (0.8, -0.5, 100)])
def test_peak_inl_either_sign_either_order(first, second, worst_code):
    # INL steps to first over codes 100..299 and to second over codes 400..599
    hits = flat_hits()
    hits[100] = round(20 * (1 + first))
    hits[300] = round(20 * (1 - first))
    hits[400] = round(20 * (1 + second))
    hits[600] = round(20 * (1 - second))
    found = linearity.ramp_linearity(ramp(hits))
    inl = dict(zip(found["codes"], found["inl"]))
    assert inl[100] == pytest.approx(first) and inl[299] == pytest.approx(first)
    assert inl[400] == pytest.approx(second) and inl[599] == pytest.approx(second)
    assert found["inl_code"] == worst_code
    assert found["inl_lsb"] == pytest.approx(0.8)


def test_noisy_ramp_either_direction():
    # 32 samples a code with 0.5 LSB of noise: codes chatter at every transition
    generator = np.random.default_rng(7)
    level = np.linspace(-2, 1026, 32 * 1028) + generator.normal(0, 0.5, 32 * 1028)
    codes = np.clip(np.floor(level), 0, 1023).astype(int)
    rising = linearity.ramp_linearity(codes)
    falling = linearity.ramp_linearity(codes[::-1])
    assert rising["missing_codes"] == 0
    assert rising["dnl_lsb"] < 0.6
    assert rising["inl_lsb"] < 1
    assert falling["dnl_lsb"] == rising["dnl_lsb"] and falling["inl_code"] == rising["inl_code"]


# ramp records that can't give a DNL

@pytest.mark.parametrize("code", [0, 1, 1022, 1023])
def test_ramp_short_of_an_end_fails(code):
    hits = flat_hits()
    hits[code] = 0
    with pytest.raises(MeasureError, match=f"code {code} is never hit"):
        linearity.ramp_linearity(ramp(hits))


def test_ramp_needs_16_hits_a_code():
    assert linearity.ramp_linearity(ramp(flat_hits(16)))["dnl_lsb"] == pytest.approx(0)
    with pytest.raises(MeasureError, match="fewer than 16"):
        linearity.ramp_linearity(ramp(flat_hits(15)))


def test_sine_is_not_a_ramp():
    codes = sine(67, 511.9, samples=32768)
    with pytest.raises(MeasureError, match="not a ramp"):
        linearity.ramp_linearity(codes)


def test_ramp_run_twice_is_not_a_ramp():
    codes = ramp(flat_hits(10))
    with pytest.raises(MeasureError, match="not a ramp"):
        linearity.ramp_linearity(np.concatenate([codes, codes]))


@pytest.mark.parametrize("codes", [np.array([], dtype=int), np.array([0, 512, 1024]), np.array([0, -1, 5]),
                                   np.array([0.0, 512.0, 1023.0])])
def test_arrays_that_are_not_codes_fail(codes):
    with pytest.raises(MeasureError):
        linearity.ramp_linearity(codes)
    with pytest.raises(MeasureError):
        linearity.sine_spectrum(codes)


# sine known answers

def test_ideal_quantised_sine():
    found = linearity.sine_spectrum(sine(67, 511.9))
    assert found["sndr_db"] == pytest.approx(6.02 * 10 + 1.76, abs=0.3)
    assert found["enob"] == pytest.approx(10, abs=0.05)
    assert found["sfdr_db"] > 75
    assert found["fundamental_bin"] == 67
    assert found["signal_dbfs"] == pytest.approx(0, abs=0.01)


def test_third_harmonic_at_minus_60():
    # 400 LSB: signal 80000 LSB^2, 3rd 0.08 LSB^2, quantisation 1/12 LSB^2
    found = linearity.sine_spectrum(sine(67, 400, {3: -60}))
    assert found["sfdr_db"] == pytest.approx(60, abs=0.3)
    assert found["sndr_db"] == pytest.approx(10 * math.log10(80000 / (0.08 + 1 / 12)), abs=0.3)
    assert found["spur_bin"] == 201
    assert found["spur_order"] == 3
    assert found["signal_dbfs"] == pytest.approx(20 * math.log10(400 / 512), abs=0.01)
    spectrum = found["spectrum_dbfs"]
    assert len(spectrum) == SAMPLES // 2 + 1
    assert spectrum[201] - spectrum[67] == pytest.approx(-60, abs=0.3)


@pytest.mark.parametrize("cycles, third, fifth, spur_bin, spur_order", [
    (67, -50, -60, 201, 3), (67, -60, -50, 335, 5),
    (1501, -50, -60, 407, 3), (1501, -60, -50, 687, 5)])
def test_largest_spur_either_order(cycles, third, fifth, spur_bin, spur_order):
    # at 1501 cycles the 3rd and 5th fold back below Nyquist, to bins 407 and 687
    found = linearity.sine_spectrum(sine(cycles, 400, {3: third, 5: fifth}), cycles)
    assert found["spur_bin"] == spur_bin
    assert found["spur_order"] == spur_order
    assert found["sfdr_db"] == pytest.approx(50, abs=0.3)
    assert found["sndr_db"] == pytest.approx(10 * math.log10(80000 / (0.8 + 0.08 + 1 / 12)), abs=0.3)


def test_harmonic_order_folds():
    assert linearity.harmonic_order(201, 67, 4096) == 3
    assert linearity.harmonic_order(407, 1501, 4096) == 3
    assert linearity.harmonic_order(4096 - 2 * 1501, 1501, 4096) == 2


# sine records that can't give a figure

@pytest.mark.parametrize("codes, message", [
    (sine(3, 400, samples=32), "fewer than 64"),
    (sine(67, 400, samples=1000), "not a power of two"),
    (np.full(SAMPLES, 512), "no signal"),
    (np.random.default_rng(3).integers(0, 1024, SAMPLES), "no clear fundamental"),
    (sine(64, 400), "shares a factor")])
def test_sine_that_gives_no_figure(codes, message):
    with pytest.raises(MeasureError, match=message):
        linearity.sine_spectrum(codes)


def test_cycles_must_match_the_largest_bin():
    codes = sine(67, 400)
    assert linearity.sine_spectrum(codes, 67)["fundamental_bin"] == 67
    with pytest.raises(MeasureError, match="not the 69 cycles"):
        linearity.sine_spectrum(codes, 69)


# records

def test_padded_codes_and_blank_lines_read():
    assert list(linearity.read_codes(CASES / "padded.txt")) == [510, 511, 512]


@pytest.mark.parametrize("name, line", [("letters.txt", 3), ("above_range.txt", 3), ("negative.txt", 2),
                                        ("float.txt", 2)])
def test_garbled_record_names_file_and_line(name, line):
    with pytest.raises(MeasureError, match=rf"{name} line {line}: .* is not a code"):
        linearity.read_codes(CASES / name)


@pytest.mark.parametrize("name, message", [("empty.txt", "empty.txt holds no codes"),
                                           ("blank.txt", "blank.txt holds no codes"),
                                           ("missing.txt", "can't read .*missing.txt")])
def test_empty_or_missing_record_fails(name, message):
    with pytest.raises(MeasureError, match=message):
        linearity.measure_ramp(CASES / name)
    with pytest.raises(MeasureError, match=message):
        linearity.measure_sine(CASES / name)


# command line

def printed(capsys):
    return dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if line)


def test_main_prints_every_figure(tmp_path, capsys):
    hits = flat_hits()
    hits[300] = 0
    ramp_path = write(tmp_path / "ramp.txt", ramp(hits))
    sine_path = write(tmp_path / "sine.txt", sine(67, 400, {3: -60}))
    assert linearity.main(["--ramp", str(ramp_path), "--sine", str(sine_path), "--cycles", "67"]) == 0
    figures = printed(capsys)
    assert set(figures) == set(linearity.RAMP_FIGURES + linearity.SINE_FIGURES)
    assert figures["missing_codes"] == "1"
    assert figures["dnl_code"] == "300"
    assert float(figures["dnl_lsb"]) == pytest.approx(1)
    assert float(figures["sfdr_db"]) == pytest.approx(60, abs=0.3)
    assert figures["spur_order"] == "3"


def test_main_takes_either_record_alone(tmp_path, capsys):
    assert linearity.main(["--sine", str(write(tmp_path / "sine.txt", sine(67, 400)))]) == 0
    assert set(printed(capsys)) == set(linearity.SINE_FIGURES)
    assert linearity.main(["--ramp", str(write(tmp_path / "ramp.txt", ramp(flat_hits())))]) == 0
    assert set(printed(capsys)) == set(linearity.RAMP_FIGURES)


@pytest.mark.parametrize("argv", [["--ramp", str(CASES / "letters.txt")], ["--sine", str(CASES / "empty.txt")],
                                  ["--ramp", str(CASES / "missing.txt")]])
def test_main_fails_with_one_line(argv, capsys):
    assert linearity.main(argv) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("error: measure.linearity: ") and captured.err.count("\n") == 1


@pytest.mark.parametrize("argv", [[], ["--ramp", "ramp.txt", "--cycles", "67"], ["--sine", "s.txt", "--cycles", "x"]])
def test_main_refuses_bad_arguments(argv):
    with pytest.raises(SystemExit) as stop:
        linearity.main(argv)
    assert stop.value.code == 2


def test_module_exit_status():
    command = [sys.executable, "-m", "measure.linearity", "--ramp", str(CASES / "above_range.txt")]
    environment = {**os.environ, "PYTHONPATH": str(ROOT)}
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env=environment)
    assert run.returncode == 1
    assert "above_range.txt line 3" in run.stderr
