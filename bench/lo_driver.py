#!/usr/bin/env python3
# ============================================================================
# lo_driver.py  LO driver alone at 2 GHz into the mixer's gates
# ============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import buffer_currents  # noqa: E402
import lo_driver_post  # noqa: E402

# gate and output of each stage; the pass gate joins d and n1
STAGES = {
    "enable":     ("lo_en", "enb"),
    "park_input": ("enb",   "in"),
    "input":      ("in",    "a"),
    "stageb":     ("a",     "b"),
    "stagec":     ("b",     "c"),
    "staged":     ("c",     "d"),
    "split":      ("d",     "p1"),
    "park_p1":    ("lo_en", "p1"),
    "park_n1":    ("enb",   "n1"),
    "latch1_p1":  ("n1",    "p1"),
    "latch1_n1":  ("p1",    "n1"),
    "drive_p2":   ("p1",    "p2"),
    "drive_n2":   ("n1",    "n2"),
    "latch2_p2":  ("n2",    "p2"),
    "latch2_n2":  ("p2",    "n2"),
    "output_lop": ("p2",    "lop"),
    "output_lon": ("n2",    "lon"),
    "latch3_lop": ("lon",   "lop"),
    "latch3_lon": ("lop",   "lon"),
}

FAILURE = re.compile(r"^\s*(error|fatal)|no such vector|singular matrix|could not find"
                     r"|unknown subckt|timestep too small", re.IGNORECASE | re.MULTILINE)

# ----------------------------------------------------------------------------
# Devices by role
# ----------------------------------------------------------------------------


def devices(netlist_text, cell="savor_lo_driver"):
    """MOS instances of the cell as (name, drain, gate, source, model)."""
    return [(name, nets[0], nets[1], nets[2], model)
            for name, nets, model in buffer_currents.devices(netlist_text, cell)
            if "fet" in model and len(nets) == 4]


def role_of(drain, gate, source):
    channel = {drain, source}
    if gate in ("lo_en", "enb") and channel == {"d", "n1"}:
        return "pass"
    for role, (stage_gate, output) in STAGES.items():
        if gate == stage_gate and channel in ({output, "vss"}, {output, "vdd"}):
            return role
    return None


def role_vectors(found):
    """Drain current vectors of each role and kind, {(role, 'n' or 'p'): [vector]}."""
    groups = {}
    for name, drain, gate, source, model in found:
        role = role_of(drain, gate, source)
        if role is None:
            continue
        kind = "p" if "pfet" in model else "n"
        groups.setdefault((role, kind), []).append(f"@m.xlo.{name}.m{model}[id]")
    missing = (set(STAGES) | {"pass"}) - {role for role, _ in groups}
    if missing:
        raise ValueError(f"no device for {', '.join(sorted(missing))}")
    return groups


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

CIRCUIT = """\
* supply and LO at 0 dBm from 50 ohm
vsupply   vdd 0          dc {vdd}
vlo       lo_gen 0       dc 0 sin(0 0.6325 2g)
rlo       lo_gen lo      50
vlo_en    lo_en_gen 0    dc {vdd}
rlo_en    lo_en_gen lo_en 1k

xlo lo lo_en lop lon vdd 0 savor_lo_driver

* mixer ring gates, switch size of savor_mixer, channels at the RF bias
vmix      mix 0          dc {0.3*vdd}
xgatep1   mix lop mix 0  sky130_fd_pr__nfet_01v8  w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xgatep2   mix lop mix 0  sky130_fd_pr__nfet_01v8  w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xgaten1   mix lon mix 0  sky130_fd_pr__nfet_01v8  w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xgaten2   mix lon mix 0  sky130_fd_pr__nfet_01v8  w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* LO lines of the extracted mixer, to vss and the RF and IF nodes, and between them
clinep    lop 0          4.15f
clinen    lon 0          4.11f
cline     lop lon        1.68f

.nodeset v(xlo.c)={vdd} v(xlo.d)=0 v(xlo.p1)={vdd} v(xlo.n1)=0
+ v(xlo.p2)=0 v(xlo.n2)={vdd} v(lop)={vdd} v(lon)=0
"""


def deck(header, netlist, groups, window=lo_driver_post.WINDOW):
    start, stop = (f"{value * 1e9:g}n" for value in window)
    lines = ["SAVOR LO driver alone: skew, duty and branch currents at 2 GHz",
             f".include {header}",
             f".include {netlist}",
             CIRCUIT,
             ".control",
             "set num_threads=1",
             "set wr_singlescale",
             "set wr_vecnames",
             "option numdgt=12",
             "save v(lop) v(lon) i(vsupply) i(vlo) " + " ".join(
                 vector for vectors in groups.values() for vector in vectors),
             f"tran 2p {stop} 0 2p",
             "wrdata lo_driver.txt v(lop) v(lon) i(vsupply) i(vlo)"]
    for (role, kind), vectors in sorted(groups.items()):
        name = f"role_{role}_{kind}"
        lines.append(f"let {name}_sum = abs({' + '.join(vectors)})")
        lines.append(f"meas tran {name} avg {name}_sum from={start} to={stop}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]

    groups = role_vectors(devices(Path(netlist).read_text()))
    (folder / "lo_driver.sp").write_text(deck(header, netlist, groups))
    (folder / "lo_driver.txt").unlink(missing_ok=True)
    with open(folder / "lo_driver.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "lo_driver.sp"], cwd=folder,
                                stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "lo_driver.log").read_text(errors="replace")
    if result.returncode != 0:
        raise RuntimeError(f"ngspice exit {result.returncode}")
    failure = FAILURE.search(text)
    if failure:
        raise RuntimeError(f"'{failure.group(0).strip()}' in lo_driver.log")
    os.environ.setdefault("SIGNOFF_DIR", str(folder))
    lo_driver_post.main()


if __name__ == "__main__":
    main()
