# ============================================================================
# test_logic_mutants.py  Logic bench against mutants outside the fault list
# ============================================================================

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
MUTANTS = ROOT / "tests" / "mutants"


def bench_log(tmp_path, patch=None):
    """Log of the logic bench run on a copy of rtl/, with the patch applied."""
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    if patch is not None:
        subprocess.run(["patch", "-p1", "--batch", "--quiet", "-i", str(MUTANTS / patch)],
                       cwd=tmp_path, check=True)
    subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", "bench.vvp",
                    "rtl/savor_ctrl.sv", "rtl/tb/tb_savor_ctrl.sv"], cwd=tmp_path, check=True)
    run = subprocess.run(["vvp", "-n", "bench.vvp"], cwd=tmp_path, check=True,
                         capture_output=True, text=True)
    return run.stdout


def count(log, label):
    found = re.findall(rf"^{label}\s*[=:]\s*(\d+)$", log, re.MULTILINE)
    assert len(found) == 1, f"no single '{label}' line"
    return int(found[0])


@pytest.mark.parametrize("patch", ["lo_en_glitch.patch"])
def test_mutant_patch_says_it_is_a_test_bug(patch):
    assert (MUTANTS / patch).read_text().startswith("Deliberate test bug")


def test_lo_en_glitch_between_edges_fails(tmp_path):
    log = bench_log(tmp_path, "lo_en_glitch.patch")
    assert count(log, "changes between edges") > 0
    assert count(log, "failures") >= count(log, "changes between edges")
