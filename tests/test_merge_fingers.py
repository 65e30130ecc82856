# ============================================================================
# test_merge_fingers.py  Finger merging of extracted netlists
# ============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))

from merge_fingers import main, merge  # noqa: E402

FINGERS = """* cell, extracted by Magic
.subckt cell d g s b
X0 d g s b sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=3 ps=4 w=5 l=0.15
X1 s g d b sky130_fd_pr__nfet_01v8 ad=10 pd=20 as=30 ps=40 w=5 l=0.15
X2 d g2 s b sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=3 ps=4 w=5 l=0.15
X3 d g s b sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=3 ps=4 w=5 l=0.3
X4 d s b sky130_fd_pr__res_high_po_5p73 l=5.78
C0 d s 1.5f
.ends
""".splitlines()


def devices(lines):
    return [line for line in lines if line.startswith("Xmerged")]


def fields(line):
    return dict(item.split("=") for item in line.split()[6:])


def test_fingers_joined_with_their_areas():
    merged = merge(FINGERS)
    joined = devices(merged)[0]
    assert joined.split()[1:6] == ["d", "g", "s", "b", "sky130_fd_pr__nfet_01v8"]
    values = fields(joined)
    # the second finger is drawn the other way round, so its ad goes to as
    assert float(values["ad"]) == pytest.approx(1 + 30)
    assert float(values["as"]) == pytest.approx(3 + 10)
    assert float(values["pd"]) == pytest.approx(2 + 40)
    assert float(values["ps"]) == pytest.approx(4 + 20)
    assert float(values["w"]) == pytest.approx(10)
    assert values["nf"] == "2"


def test_other_gate_or_length_kept_apart_and_rest_kept():
    merged = merge(FINGERS)
    assert len(devices(merged)) == 3
    assert "X4 d s b sky130_fd_pr__res_high_po_5p73 l=5.78" in merged
    assert "C0 d s 1.5f" in merged
    assert merged[0].startswith("*") and merged[-1] == ".ends"


def test_scaled_values_are_read():
    merged = merge(["X0 d g s b sky130_fd_pr__nfet_01v8 ad=2 pd=4 as=1.5k ps=7.3k w=14 l=2",
                    "X1 d g s b sky130_fd_pr__nfet_01v8 ad=2 pd=4 as=500m ps=700m w=14 l=2"])
    values = fields(devices(merged)[0])
    assert float(values["as"]) == pytest.approx(1500.5)
    assert float(values["ps"]) == pytest.approx(7300.7)
    with pytest.raises(ValueError):
        merge(["X0 d g s b sky130_fd_pr__nfet_01v8 ad=2 pd=4 as=1.5q ps=7 w=14 l=2"])


def test_capacitor_fingers_become_copies_of_one():
    merged = merge([f"X{index} vss vdd vss vss sky130_fd_pr__nfet_01v8 ad=2 pd=4 as={index} "
                    f"ps=6 w=14 l=2" for index in range(4)])
    values = fields(devices(merged)[0])
    assert values["m"] == "4" and "nf" not in values
    assert float(values["w"]) == pytest.approx(14)
    assert float(values["as"]) == pytest.approx((0 + 1 + 2 + 3) / 4)
    assert float(values["ad"]) == pytest.approx(2)


def test_fingers_as_copies_keep_their_width():
    merged = merge(FINGERS, copies=True)
    values = fields(devices(merged)[0])
    assert values["m"] == "2" and "nf" not in values
    assert float(values["w"]) == pytest.approx(5)
    assert float(values["ad"]) == pytest.approx((1 + 30) / 2)
    assert float(values["as"]) == pytest.approx((3 + 10) / 2)


def test_copies_flag_from_the_command_line(tmp_path, monkeypatch):
    source = tmp_path / "cell.spice"
    source.write_text("\n".join(FINGERS) + "\n")
    target = tmp_path / "merged.spice"
    monkeypatch.setattr(sys, "argv", ["merge_fingers.py", "--copies", str(source), str(target)])
    main()
    assert " m=2" in target.read_text()


def test_garbled_or_incomplete_device_fails():
    with pytest.raises(ValueError):
        merge(["X0 d g s b sky130_fd_pr__nfet_01v8 ad=1 pd pd=2 as=3 ps=4 w=5 l=0.15"])
    with pytest.raises(ValueError):
        merge(["X0 d g s b sky130_fd_pr__nfet_01v8 pd=2 as=3 ps=4 w=5 l=0.15"])


def test_missing_file_or_no_device_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(sys, "argv", ["merge_fingers.py", str(tmp_path / "none.spice"),
                                      str(tmp_path / "out.spice")])
    with pytest.raises(FileNotFoundError):
        main()
    empty = tmp_path / "empty.spice"
    empty.write_text(".subckt cell a b\nC0 a b 1f\n.ends\n")
    monkeypatch.setattr(sys, "argv", ["merge_fingers.py", str(empty), str(tmp_path / "out.spice")])
    with pytest.raises(SystemExit):
        main()
