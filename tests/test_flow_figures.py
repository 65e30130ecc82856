# ============================================================================
# test_flow_figures.py  Flow figures from typed-in log excerpts
# ============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "flow"))

import figures  # noqa: E402

CHECKS = """\
[INFO DRT-0177] GCELLGRID Y 0 DO 13 STEP 6900 ;
savor: drc_violations 2
[INFO ANT-0002] Found 1 net violations.
savor: antenna_nets 1
savor: unrouted_nets 0
"""

SLOW = """\
                             10.042   slack (MET)
savor: slow_setup_ns 10.0416
savor: slow_hold_ns 0.6408
savor: slow_slew_violations 3
savor: slow_capacitance_violations 0
savor: slow_fanout_violations 0
"""

FAST = """\
savor: fast_setup_ns 9.9889
savor: fast_hold_ns 0.1604
savor: fast_slew_violations 0
savor: fast_capacitance_violations 4
savor: fast_fanout_violations 0
"""


def write(tmp_path, **texts):
    paths = []
    for name, text in texts.items():
        path = tmp_path / f"{name}.log"
        path.write_text(text)
        paths.append(str(path))
    return paths


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_known_logs(tmp_path, capsys):
    assert figures.main(write(tmp_path, checks=CHECKS, slow=SLOW, fast=FAST)) == 0
    assert capsys.readouterr().out.splitlines() == [
        "violations = 10",
        "slack_slow_ns = 0.6408",
        "slack_fast_ns = 0.1604",
    ]


def test_worst_of_setup_and_hold_in_both_orders(tmp_path):
    setup_worse = SLOW.replace("slow_setup_ns 10.0416", "slow_setup_ns -0.2500")
    result = figures.figures(figures.read_values(
        write(tmp_path, checks=CHECKS, slow=setup_worse, fast=FAST)))
    assert result["slack_slow_ns"] == -0.25
    assert result["slack_fast_ns"] == pytest.approx(0.1604)

    hold_worse = FAST.replace("fast_hold_ns 0.1604", "fast_hold_ns -0.0300")
    result = figures.figures(figures.read_values(
        write(tmp_path, checks=CHECKS, slow=SLOW, fast=hold_worse)))
    assert result["slack_fast_ns"] == -0.03
    assert result["slack_slow_ns"] == pytest.approx(0.6408)


def test_corners_kept_apart(tmp_path):
    result = figures.figures(figures.read_values(
        write(tmp_path, checks=CHECKS, slow=SLOW, fast=FAST)))
    assert result["slack_slow_ns"] > result["slack_fast_ns"]


# ----------------------------------------------------------------------------
# Missing and garbled input
# ----------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    paths = write(tmp_path, checks=CHECKS, slow=SLOW)
    assert figures.main(paths + [str(tmp_path / "absent.log")]) == 1


def test_missing_corner_fails(tmp_path):
    assert figures.main(write(tmp_path, checks=CHECKS, slow=SLOW)) == 1


def test_missing_count_fails(tmp_path):
    checks = CHECKS.replace("savor: antenna_nets 1\n", "")
    assert figures.main(write(tmp_path, checks=checks, slow=SLOW, fast=FAST)) == 1


def test_garbled_line_fails(tmp_path):
    slow = SLOW.replace("slow_hold_ns 0.6408", "slow_hold_ns 0.64 ns")
    assert figures.main(write(tmp_path, checks=CHECKS, slow=slow, fast=FAST)) == 1


def test_non_number_fails(tmp_path):
    fast = FAST.replace("fast_setup_ns 9.9889", "fast_setup_ns INF")
    assert figures.main(write(tmp_path, checks=CHECKS, slow=SLOW, fast=fast)) == 1


def test_untimed_corner_fails(tmp_path):
    slow = SLOW.replace("slow_hold_ns 0.6408",
                        "slow_hold_ns 1000000000000000019884624838656.0000")
    assert figures.main(write(tmp_path, checks=CHECKS, slow=slow, fast=FAST)) == 1


def test_fractional_count_fails(tmp_path):
    checks = CHECKS.replace("drc_violations 2", "drc_violations 2.5")
    assert figures.main(write(tmp_path, checks=checks, slow=SLOW, fast=FAST)) == 1


def test_repeated_value_fails(tmp_path):
    assert figures.main(write(tmp_path, checks=CHECKS, slow=SLOW, fast=FAST,
                              again=FAST)) == 1
