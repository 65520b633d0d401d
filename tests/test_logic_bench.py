# ==============================================================================
# test_logic_bench.py  logic testbench and reset test figures
# ==============================================================================

import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FAULT = ROOT / "tests" / "faults" / "logic_ready_early.patch"


def copy_logic(target):
    shutil.copytree(ROOT / "logic", target / "logic")
    return target


def run(root):
    result = subprocess.run(["sh", "logic/tb/run.sh"], cwd=root, capture_output=True, text=True,
                            env={**os.environ, "SIGNOFF_DIR": str(root / "work")})
    figures = {name: int(value) for name, value in
               re.findall(r"^(failures|reset_unknowns) = (-?\d+)$", result.stdout, re.MULTILINE)}
    return result, figures


def test_clean_logic_passes(tmp_path):
    result, figures = run(copy_logic(tmp_path))
    assert result.returncode == 0, result.stderr
    assert figures == {"failures": 0, "reset_unknowns": 0}


def test_early_ready_fails(tmp_path):
    root = copy_logic(tmp_path)
    subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=root, check=True, capture_output=True)
    result, figures = run(root)
    assert result.returncode == 0, result.stderr
    # every release that reaches READY fails once
    assert figures["failures"] >= 100
    assert re.search(r"^fail: READY rose .* on edge 7\.000 after PD fell", result.stdout, re.MULTILINE)
    assert figures["reset_unknowns"] == 0


def test_missing_logic_gives_no_figure(tmp_path):
    root = copy_logic(tmp_path)
    (root / "logic" / "mountfold_logic.sv").unlink()
    result, figures = run(root)
    assert result.returncode != 0
    assert figures == {}


def test_garbled_logic_gives_no_figure(tmp_path):
    root = copy_logic(tmp_path)
    source = root / "logic" / "mountfold_logic.sv"
    source.write_text(source.read_text().replace("endmodule", "endmodul", 1))
    result, figures = run(root)
    assert result.returncode != 0
    assert figures == {}
