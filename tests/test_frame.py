import math

import numpy as np
import pytest

from measure import frame

VDD = 1.2
VOLTS = {"vdd": 1.2, "vrefp": 0.9, "vrefn": 0.3, "vcm": 0.6, "clk": 0.0, "rst": 1.2}
QUIET = {"vdd": -100e-6, "vrefp": -10e-6, "vrefn": 0.0, "vcm": 0.0, "clk": 0.0, "rst": 0.0}


def write_frames(path, codes, eocs, currents=None, volts=None, stop=None, leave_out=()):
    """A wrdata file of back-to-back frames: eoc rising at each time in eocs, each code appearing with it.

    Source volts and currents are constants or functions of time.
    """
    currents = {**QUIET, **(currents or {})}
    volts = {**VOLTS, **(volts or {})}
    stop = stop or eocs[-1] + 0.1e-6
    time = np.linspace(0, stop, int(round(stop / 1e-9)) + 1)
    columns = {"time": time, "eoc": np.zeros_like(time)}
    bits = np.zeros((10, time.size))
    for code, eoc in zip(codes, eocs):
        columns["eoc"][(time >= eoc) & (time < eoc + 50e-9)] = VDD
        for bit in range(10):
            bits[bit][time >= eoc] = VDD if code >> bit & 1 else 0.0
    for bit in range(10):
        columns[f"code_{bit}"] = bits[bit]
    for name in frame.SOURCES:
        for kind, value in (("v", volts[name]), ("i", currents[name])):
            columns[f"{kind}_{name}"] = value(time) if callable(value) else np.full_like(time, value)
    for name in leave_out:
        del columns[name]
    with open(path, "w") as stream:
        stream.write(" ".join(columns) + "\n")
        for row in zip(*columns.values()):
            stream.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    return path


def write_frame(path, code, eoc_at=1.1e-6, **options):
    return write_frames(path, [code], [eoc_at], **options)


def test_code_error_known_answer():
    # 1.1 mV is 0.9387 LSB, so code 512 lies 0.4387 LSB above the ideal 512.4387
    assert frame.code_error(512, 0.0011) == pytest.approx(0.43867, abs=1e-4)
    assert frame.code_error(510, -0.0011) == pytest.approx(0.56133, abs=1e-4)


def test_code_error_counts_low_codes():
    # a converter stuck at 0 is far off at every input
    for vd in (-0.5213, 0.0011, 0.5228):
        assert frame.code_error(0, vd) > 60


def test_ideal_code_ends_and_middle():
    assert frame.ideal_code(0.0) == 512
    assert frame.ideal_code(-frame.LSB / 2) == 511
    assert frame.ideal_code(0.7) == 1023
    assert frame.ideal_code(-0.7) == 0


def test_code_read_with_bit_order(tmp_path):
    # 518 reversed bit for bit is 385, so a swapped bus shows
    path = write_frame(tmp_path / "frame.txt", 518)
    found = frame.measure(path, 0.0, VDD)
    assert found["code"] == 518
    assert found["eoc_ns"] == pytest.approx(1100, abs=1)


def test_power_known_answer(tmp_path):
    # 100 uA out of 1.2 V and 10 uA out of 0.9 V make 120 and 9 uW
    path = write_frame(tmp_path / "frame.txt", 512)
    found = frame.measure(path, 0.0, VDD)
    assert found["power_vdd_uw"] == pytest.approx(120, rel=1e-3)
    assert found["power_vrefp_uw"] == pytest.approx(9, rel=1e-3)
    assert found["power_uw"] == pytest.approx(129, rel=1e-3)


@pytest.mark.parametrize("sign", [-1, 1])
def test_sinking_source_is_a_cost(tmp_path, sign):
    # 20 uA at 0.6 V costs 12 uW whether vcm sources or sinks it
    path = write_frame(tmp_path / "frame.txt", 512, currents={"vcm": sign * 20e-6})
    found = frame.measure(path, 0.0, VDD)
    assert found["power_vcm_uw"] == pytest.approx(12, rel=1e-3)
    assert found["power_uw"] == pytest.approx(120 + 9 + 12, rel=1e-3)


def test_current_that_changes_sign_counts_both_ways(tmp_path):
    # vrefn sources 30 uA for the first 400 ns of the frame and sinks 10 uA after: its mean current is
    # 6 uA, but it spends 0.3 V x (30 uA x 0.4 + 10 uA x 0.6) = 5.4 uW
    eoc = 1.1e-6
    current = lambda time: np.where(time < eoc - 0.6e-6, -30e-6, 10e-6)
    path = write_frame(tmp_path / "frame.txt", 512, eoc_at=eoc, currents={"vrefn": current})
    assert frame.measure(path, 0.0, VDD)["power_vrefn_uw"] == pytest.approx(5.4, rel=2e-3)


def test_clock_power_known_answer(tmp_path):
    # a 50 ns clock at 1.2 V that sources 40 uA while high and takes back 40 uA while low at 0.6 V:
    # 48 uW for half the time and 24 uW for the other half
    high = lambda time: (time % 50e-9) < 25e-9
    path = write_frame(tmp_path / "frame.txt", 512, volts={"clk": lambda time: np.where(high(time), 1.2, 0.6)},
                       currents={"clk": lambda time: np.where(high(time), -40e-6, 40e-6)})
    found = frame.measure(path, 0.0, VDD)
    assert found["power_clk_uw"] == pytest.approx(36, rel=1e-2)
    assert found["power_uw"] == pytest.approx(129 + 36, rel=1e-2)


def test_each_source_counts_once(tmp_path):
    # unequal powers on every source, so a source left out or counted twice shows in the total
    currents = {"vdd": -100e-6, "vrefp": -10e-6, "vrefn": 20e-6, "vcm": -5e-6, "clk": -2e-6, "rst": -1e-6}
    path = write_frame(tmp_path / "frame.txt", 512, currents=currents, volts={"clk": 1.2})
    found = frame.measure(path, 0.0, VDD)
    expected = {"vdd": 120, "vrefp": 9, "vrefn": 6, "vcm": 3, "clk": 2.4, "rst": 1.2}
    for name, value in expected.items():
        assert found[f"power_{name}_uw"] == pytest.approx(value, rel=1e-3)
    assert found["power_uw"] == pytest.approx(sum(expected.values()), rel=1e-3)


def test_power_only_inside_the_frame(tmp_path):
    # a 1 mA burst on vdd after eoc belongs to the next frame
    eoc = 1.1e-6
    current = lambda time: np.where(time > eoc + 5e-9, -1e-3, -100e-6)
    path = write_frame(tmp_path / "frame.txt", 512, eoc_at=eoc, currents={"vdd": current})
    assert frame.measure(path, 0.0, VDD)["power_vdd_uw"] == pytest.approx(120, rel=1e-3)


@pytest.mark.parametrize("missing", ["v_clk", "i_rst", "i_vrefn"])
def test_missing_source_column_fails(tmp_path, missing):
    path = write_frame(tmp_path / "frame.txt", 512, leave_out=[missing])
    with pytest.raises(frame.MeasureError, match=f"no column {missing}"):
        frame.measure(path, 0.0, VDD)


def test_first_rising_edge_in_both_orders():
    time = np.linspace(0, 10, 11)
    early_late = np.array([0, 0, 1, 1, 0, 0, 0, 1, 1, 1, 1.0])
    late_early = np.array([0, 0, 0, 0, 0, 0, 0, 1, 0, 1, 1.0])
    assert frame.rising_edge(time, early_late, 0.5) == pytest.approx(1.5)
    assert frame.rising_edge(time, late_early, 0.5) == pytest.approx(6.5)


def test_window_outside_run_fails(tmp_path):
    path = write_frame(tmp_path / "frame.txt", 512, eoc_at=0.5e-6)
    with pytest.raises(frame.MeasureError, match="window"):
        frame.measure(path, 0.0, VDD)


def test_undecided_bit_fails(tmp_path):
    path = write_frame(tmp_path / "frame.txt", 512)
    text = path.read_text().split("\n")
    header = text[0].split()
    rows = [line.split() for line in text[1:] if line]
    for row in rows:
        row[header.index("code_3")] = "0.6"
    path.write_text(" ".join(header) + "\n" + "\n".join(" ".join(row) for row in rows) + "\n")
    with pytest.raises(frame.MeasureError, match="code_3"):
        frame.measure(path, 0.0, VDD)


@pytest.mark.parametrize("case", ["garbled_frame.txt", "truncated_frame.txt", "no_eoc_frame.txt"])
def test_garbled_input_fails(case):
    with pytest.raises(frame.MeasureError):
        frame.measure(f"tests/cases/{case}", 0.0, VDD)


def test_missing_file_fails(tmp_path):
    with pytest.raises(frame.MeasureError, match="can't read"):
        frame.measure(tmp_path / "absent.txt", 0.0, VDD)


def test_main_fails_without_conditions(tmp_path, monkeypatch, capsys):
    path = write_frame(tmp_path / "frame.txt", 512)
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.delenv("SIGNOFF_VIN", raising=False)
    assert frame.main([str(path)]) == 1
    assert "SIGNOFF_VIN is not set" in capsys.readouterr().err
    monkeypatch.delenv("SIGNOFF_VDD")
    monkeypatch.setenv("SIGNOFF_VIN", "0.0011")
    assert frame.main([str(path)]) == 1
    assert "SIGNOFF_VDD is not set" in capsys.readouterr().err


def printed_figures(tmp_path, monkeypatch, capsys, code):
    path = write_frame(tmp_path / "frame.txt", code)
    for name, value in {"VIN": "0.0011", "VDD": "1.2"}.items():
        monkeypatch.setenv(f"SIGNOFF_{name}", value)
    assert frame.main([str(path)]) == 0
    return dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if line)


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    printed = printed_figures(tmp_path, monkeypatch, capsys, 513)
    assert int(printed["code"]) == 513
    assert math.isclose(float(printed["code_error_lsb"]), 0.56133, abs_tol=1e-4)


def test_main_prints_each_source(tmp_path, monkeypatch, capsys):
    printed = printed_figures(tmp_path, monkeypatch, capsys, 512)
    for name in ("vdd", "vrefp", "vrefn", "vcm", "clk", "rst"):
        assert f"power_{name}_uw" in printed
    assert float(printed["power_uw"]) == pytest.approx(129, rel=1e-3)


def test_code_read_after_the_run_fails(tmp_path):
    # a run that stopped right at eoc has no settled code to read
    path = write_frame(tmp_path / "frame.txt", 512, stop=1.105e-6)
    with pytest.raises(frame.MeasureError, match="after the run"):
        frame.measure(path, 0.0, VDD)


# back-to-back frames

STEP_EOCS = [1.125e-6, 2.125e-6]


def test_step_codes_known_answer(tmp_path):
    # -0.59 V and +0.59 V lie at 8.03 and 1014.97 on the code scale
    path = write_frames(tmp_path / "step.txt", [8, 1015], STEP_EOCS)
    found = frame.measure_step(path, [-0.59, 0.59], VDD)
    assert (found["code_first"], found["code_second"]) == (8, 1015)
    assert (found["ideal_code_first"], found["ideal_code_second"]) == (8, 1015)
    assert found["code_error_first_lsb"] == pytest.approx(0.0333, abs=1e-3)
    assert found["code_error_second_lsb"] == pytest.approx(0.0333, abs=1e-3)
    assert found["eoc_second_ns"] == pytest.approx(2125, abs=1)


@pytest.mark.parametrize("codes, worst", [([11, 1015], 2.967), ([8, 1012], 2.967), ([10, 1016], 1.967)])
def test_step_worst_of_both_frames(tmp_path, codes, worst):
    path = write_frames(tmp_path / "step.txt", codes, STEP_EOCS)
    assert frame.measure_step(path, [-0.59, 0.59], VDD)["code_error_lsb"] == pytest.approx(worst, abs=1e-2)


def test_step_with_one_frame_fails(tmp_path):
    path = write_frames(tmp_path / "step.txt", [8], STEP_EOCS[:1])
    with pytest.raises(frame.MeasureError, match="eoc rises 1 times"):
        frame.measure_step(path, [-0.59, 0.59], VDD)


def test_step_main_reads_both_inputs(tmp_path, monkeypatch, capsys):
    path = write_frames(tmp_path / "step.txt", [8, 1015], STEP_EOCS)
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_VIN_FIRST", "-0.59")
    monkeypatch.delenv("SIGNOFF_VIN_SECOND", raising=False)
    assert frame.main([str(path), "--step"]) == 1
    assert "SIGNOFF_VIN_SECOND" in capsys.readouterr().err
    monkeypatch.setenv("SIGNOFF_VIN_SECOND", "0.59")
    assert frame.main([str(path), "--step"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if line)
    assert int(printed["code_second"]) == 1015
    assert float(printed["code_error_lsb"]) == pytest.approx(0.0333, abs=1e-3)


# collected sweeps

def make_run(folder, where, post=None, log=""):
    run = folder / "spec" / "adc" / where
    run.mkdir(parents=True)
    (run / "run.log").write_text(log)
    if post is not None:
        (run / "post.log").write_text(post)


def test_collect_lists_figures_and_failures(tmp_path, capsys):
    make_run(tmp_path, "tt_1p20V_27C_vin_0.0011", "code = 512\ncode_error_lsb = 0.43867\n")
    make_run(tmp_path, "tt_1p20V_27C_vin_-0.00058", log="doAnalyses: TRAN:  Timestep too small; time = 1.225e-06\n")
    assert frame.main(["--collect", str(tmp_path)]) == 1
    printed = capsys.readouterr().out.splitlines()
    assert printed[0].startswith("tt_1p20V_27C_vin_-0.00058 failed: doAnalyses: TRAN:  Timestep too small")
    assert printed[1] == "tt_1p20V_27C_vin_0.0011 code=512 code_error_lsb=0.43867"
    assert printed[-1] == "runs = 2, failed = 1"


def test_collect_passes_when_every_run_has_figures(tmp_path, capsys):
    make_run(tmp_path, "ss_1p08V_m20C_vin_0.0011_vcm_0.55", "code = 512\n")
    assert frame.main(["--collect", str(tmp_path)]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "runs = 1, failed = 0"


def test_collect_of_an_empty_folder_fails(tmp_path, capsys):
    assert frame.main(["--collect", str(tmp_path)]) == 1
    assert "holds no runs" in capsys.readouterr().err
