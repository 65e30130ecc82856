# ============================================================================
# test_stability.py  Amplifier cut and loop margins of the stability bench
# ============================================================================

import numpy as np
import pytest

from savor.loop import phase_margin
from stability import CODES, cut_amplifier, figure_lines

PFET = "sky130_fd_pr__pfet_01v8_lvt"

SCHEMATIC = f"""* schematic style
.subckt savor_if_core inp inn outp outn sensep sensen vcm vdd vss bias
xtail      tail   pb    vdd   vdd  {PFET} w=8 l=0.5
xinputp    xp     inp   tail  tail {PFET} w=60 l=0.5 $ pair
xinputn    xn     inn   tail  tail {PFET} w=60 l=0.5
xcmtail    tcm    pb    vdd   vdd  {PFET} w=8 l=0.5
xcmref     da     vcm   tcm   tcm  {PFET} w=48 l=1
xcmsense   cmc    sc    tcm   tcm  {PFET} w=48 l=1
xrsensep   sensep sc    vss        sky130_fd_pr__res_high_po w=0.35 l=39.3
.ends savor_if_core
.subckt savor_if_network inp inn sump sumn outp outn g10 g20 vdd vss
xrinputp   inp    sump  vss        sky130_fd_pr__res_high_po w=1.41 l=7.47
.ends savor_if_network
.subckt savor_if_amp inp inn outp outn g10 g20 vcm vdd vss bias
xcore  sump sumn outp outn outp outn vcm vdd vss bias savor_if_core
xnet   inp inn sump sumn outp outn g10 g20 vdd vss savor_if_network
.ends savor_if_amp
"""

EXTRACTED = f"""* savor_if_amp, extracted by Magic
.subckt savor_if_amp inp inn outp outn g10 g20 vcm vdd vss bias
Xmerged1 vdd xcore_pb xcore_tcm vdd {PFET} w=16 l=0.5
Xmerged4 xcore_tail sump xcore_xp xcore_tail {PFET} w=60 l=0.5
Xmerged7 xcore_da vcm xcore_tcm xcore_tcm {PFET} w=48 l=1
Xmerged9 xcore_tail sumn xcore_xn xcore_tail {PFET} w=60 l=0.5
Xmerged12 xcore_cmc xcore_sc xcore_tcm xcore_tcm {PFET} w=48 l=1
Cw0 sump xcore_sc 1e-16
.ends
"""


def changed_lines(text):
    before = text.splitlines()
    after = cut_amplifier(text).text.splitlines()
    kept = [line for line in after if not line.startswith(("vprobe_", "iprobe_"))]
    assert len(kept) == len(before)
    return {old: new for old, new in zip(before, kept) if old != new}, after


# ----------------------------------------------------------------------------
# Netlist cut
# ----------------------------------------------------------------------------

def test_schematic_cut_moves_the_three_gates():
    changed, after = changed_lines(SCHEMATIC)
    assert sorted(new.split()[:3] for new in changed.values()) == [
        ["xcmsense", "cmc", "cut_cm"], ["xinputn", "xn", "cut_dmn"],
        ["xinputp", "xp", "cut_dmp"]]
    assert "$ pair" in changed[SCHEMATIC.splitlines()[3]]

    # probes inside the core, on its own gate nets, the n side inverted
    probes = after[after.index(".ends savor_if_core") - 6:after.index(".ends savor_if_core")]
    assert probes[0] == "vprobe_dmp cut_dmp inp dc 0 ac {inject*differential}"
    assert probes[3] == "iprobe_dmn 0 inn dc 0 ac {-(1-inject)*differential}"
    assert probes[4] == "vprobe_cm cut_cm sc dc 0 ac {inject*(1-differential)}"

    cut = cut_amplifier(SCHEMATIC)
    assert cut.probes["dmp"].source == "v.xifamp.xcore.vprobe_dmp"
    assert cut.probes["dmp"].returned == "xifamp.sump"
    assert cut.probes["cm"].forward == "xifamp.xcore.cut_cm"
    assert cut.probes["cm"].returned == "xifamp.xcore.sc"


def test_extracted_cut_moves_the_three_gates():
    changed, after = changed_lines(EXTRACTED)
    assert sorted(new.split()[:3] for new in changed.values()) == [
        ["Xmerged12", "xcore_cmc", "cut_cm"], ["Xmerged4", "xcore_tail", "cut_dmp"],
        ["Xmerged9", "xcore_tail", "cut_dmn"]]
    assert "iprobe_cm 0 xcore_sc dc 0 ac {(1-inject)*(1-differential)}" in after

    cut = cut_amplifier(EXTRACTED)
    assert cut.probes["dmn"].source == "v.xifamp.vprobe_dmn"
    assert cut.probes["cm"].returned == "xifamp.xcore_sc"


@pytest.mark.parametrize("edit", [
    ("xinputn    xn     inn", "xinputn    xn     inp"),
    ("xcmsense   cmc    sc    tcm   tcm", "xcmsense   cmc    sc    tail  tail"),
    ("xtail      tail   pb", "xtail      tail   inp"),
])
def test_missing_or_doubled_device_fails(edit):
    with pytest.raises(ValueError, match="exactly one"):
        cut_amplifier(SCHEMATIC.replace(*edit))


def test_netlist_without_amplifier_fails():
    with pytest.raises(ValueError, match="savor_if_amp"):
        cut_amplifier(SCHEMATIC.replace("savor_if_amp", "savor_if_other"))


# ----------------------------------------------------------------------------
# Loop margins
# ----------------------------------------------------------------------------

def injection_run(loop):
    """Readings that give the loop gain back, with equal voltage and
    current ratios of 2T + 1."""
    ratio = 2 * loop + 1
    frequency = np.logspace(6, 10, 161)
    return {"frequency": frequency + 0j, "voltage_return": -ratio,
            "voltage_forward": np.ones_like(ratio), "current_probe": -1 / (ratio + 1)}


def two_poles(second):
    frequency = np.logspace(6, 10, 161)
    return 1000 / ((1 + 1j * frequency / 1e5) * (1 + 1j * frequency / second))


def test_margins_by_loop_and_code():
    runs = {}
    for code in CODES:
        runs["dm", code] = injection_run(two_poles(1e8 * (1 + code)))
        runs["cm", code] = injection_run(two_poles(2e7))
    lines = figure_lines(runs)
    frequency = np.logspace(6, 10, 161)
    expected = phase_margin(frequency, two_poles(1e8))
    assert lines[0] == f"dm_margin_0db_deg = {expected:.2f}"
    assert lines[1] == f"dm_margin_deg = {expected:.2f}"
    assert 45 < expected < 60
    assert float(lines[7].split()[-1]) < 30
    assert [line.split()[0] for line in lines[6::2]] == [
        "cm_margin_0db_deg", "cm_margin_10db_deg", "cm_margin_20db_deg"]


def test_missing_run_fails():
    runs = {("dm", code): injection_run(two_poles(1e8)) for code in CODES}
    with pytest.raises(KeyError):
        figure_lines(runs)
