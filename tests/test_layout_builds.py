import os
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
COPIES = 4
ROUNDS = 3
SOURCES = ["Makefile", "layout", "blocks"]


def copy_tree(target):
    target.mkdir()
    for name in SOURCES:
        source = ROOT / name
        if source.is_dir():
            shutil.copytree(source, target / name, ignore=shutil.ignore_patterns("__pycache__"))
        else:
            shutil.copy2(source, target / name)


def test_concurrent_layout_builds_share_no_temporary_files(tmp_path):
    # every copy gets the same TMPDIR from outside, as parallel fault builds do, so only the Makefile's own
    # private folder keeps the kit's preprocessed pcell modules apart
    shared = tmp_path / "shared_tmp"
    shared.mkdir()
    environment = dict(os.environ, TMPDIR=str(shared))
    copies = [tmp_path / f"copy{index}" for index in range(COPIES)]
    for copy in copies:
        copy_tree(copy)

    for round_index in range(ROUNDS):
        for copy in copies:
            shutil.rmtree(copy / "build", ignore_errors=True)
        runs = [subprocess.Popen(["make", "-s", "layout"], cwd=copy, env=environment, stdout=subprocess.PIPE,
                                 stderr=subprocess.STDOUT, text=True) for copy in copies]
        for copy, run in zip(copies, runs):
            output, _ = run.communicate(timeout=600)
            where = f"round {round_index}, {copy.name}"
            assert run.returncode == 0, f"{where}: make layout exited {run.returncode}\n{output}"
            assert "Error" not in output and "Traceback" not in output, f"{where}: {output}"
            for cell in ("comparator", "latch"):
                gds = copy / "build" / "layout" / f"{cell}.gds"
                assert gds.is_file() and gds.stat().st_size > 0, f"{where}: no {gds.name}"
