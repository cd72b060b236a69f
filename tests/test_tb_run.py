import importlib.util
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPEC = importlib.util.spec_from_file_location("tb_run", os.path.join(ROOT, "tb", "run.py"))
run = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(run)

SAR = ("failures", "checks")
FINISH = "/work/main/tb/sar_tb.sv:352: $finish called at 7537600 (10ps)\n"


def test_figures_with_failure_lines():
    lines = ["fail: 1226.00 ns, code register after edge 17: expected 0 (0000000000), seen 512 (1000000000)\n",
             "failures = 3\n", "checks = 61263\n", FINISH]
    assert run.parse_output(lines, SAR) == {"failures": 3, "checks": 61263}


def test_figures_in_either_order():
    assert run.parse_output(["checks = 7\n", "failures = 0\n"], SAR) == {"failures": 0, "checks": 7}


def test_reset_figure_with_notes():
    lines = ["note: rst_n from x, every output known from 25.00 ns (the last unknown: strobe)\n",
             "unknown: 25.01 ns, rst_n from x, after a rising edge: code\n", "unknown_outputs = 10\n"]
    assert run.parse_output(lines, ("unknown_outputs",)) == {"unknown_outputs": 10}


def test_missing_figure_fails():
    with pytest.raises(run.BenchError, match="no figure line for checks"):
        run.parse_output(["failures = 0\n", FINISH], SAR)


def test_no_output_fails():
    with pytest.raises(run.BenchError, match="no figure line for unknown_outputs"):
        run.parse_output([], ("unknown_outputs",))


@pytest.mark.parametrize("line", ["failures = x\n", "failures = -1\n", "failures = 2.5\n", "failures =\n"])
def test_garbled_figure_fails(line):
    with pytest.raises(run.BenchError, match="vvp reported"):
        run.parse_output([line, "checks = 10\n"], SAR)


def test_repeated_figure_fails():
    with pytest.raises(run.BenchError, match="printed twice"):
        run.parse_output(["failures = 0\n", "checks = 10\n", "failures = 1\n"], SAR)


def test_unknown_figure_fails():
    with pytest.raises(run.BenchError, match="unknown figure"):
        run.parse_output(["failures = 0\n", "checks = 10\n", "passes = 10\n"], SAR)


@pytest.mark.parametrize("line", ["FATAL: tb/sar_tb.sv:80: sar_tb: level 0.5 V lies within 0.2 LSB of a code edge\n",
                                  "WARNING: tb/sar_tb.sv:12: $readmemh: too few words\n",
                                  "VCD info: dumpfile dump.vcd opened for output.\n"])
def test_other_vvp_lines_fail(line):
    with pytest.raises(run.BenchError, match="vvp reported"):
        run.parse_output(["failures = 0\n", line, "checks = 10\n"], SAR)


def test_compile_notes_pass_and_others_fail():
    note = "/opt/pdk/sg13g2_stdcell.v:68: sorry: ifnone with an edge-sensitive path is not supported.\n"
    assert run.compile_errors(note * 3 + "\n") == []
    error = "tb/sar_tb.sv:33: sorry: unpacked array parameters are not supported yet."
    assert run.compile_errors(note + error + "\n" + note) == [error]


def test_unknown_bench_exits_nonzero():
    result = subprocess.run([sys.executable, os.path.join(ROOT, "tb", "run.py"), "nosuch"],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "usage" in result.stderr


def test_missing_kit_exits_nonzero(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    environment["SIGNOFF_DIR"] = str(tmp_path)
    result = subprocess.run([sys.executable, os.path.join(ROOT, "tb", "run.py"), "reset"],
                            capture_output=True, text=True, env=environment)
    assert result.returncode != 0
    assert "PDK_ROOT" in result.stderr


def test_wrong_kit_exits_nonzero(tmp_path):
    environment = dict(os.environ, PDK_ROOT=str(tmp_path / "nokit"), SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, os.path.join(ROOT, "tb", "run.py"), "reset"],
                            capture_output=True, text=True, env=environment)
    assert result.returncode != 0
    assert "iverilog" in result.stderr
