#!/usr/bin/env python3
# ============================================================================
# buffer_currents.py  DC current of every buffer branch, by role
# ============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# role: device kind, gate net (MOS only), channel or terminal nets
ROLES = {
    "loadp":            ("res", None,       {"vdd", "loadp"}),
    "loadn":            ("res", None,       {"vdd", "loadn"}),
    "cascodep":         ("mos", "cbias",    {"loadp", "drainp"}),
    "cascoden":         ("mos", "cbias",    {"loadn", "drainn"}),
    "pairp":            ("mos", "gatep",    {"drainp", "sourcep"}),
    "pairn":            ("mos", "gaten",    {"drainn", "sourcen"}),
    "tailp":            ("mos", "bias",     {"sourcep", "vss"}),
    "tailn":            ("mos", "bias",     {"sourcen", "vss"}),
    "degenerationp":    ("res", None,       {"sourcep", "centre"}),
    "degenerationn":    ("res", None,       {"sourcen", "centre"}),
    "divider":          ("res", None,       {"vdd", "drainref"}),
    "replica_pair":     ("mos", "gbias",    {"gbias", "tailref"}),
    "replica_cascode":  ("mos", "cbias",    {"cbias", "drainref"}),
    "reference":        ("mos", "bias",     {"bias", "vss"}),
    "mirror":           ("mos", "bias",     {"pbias", "vss"}),
    "pfet_diode":       ("mos", "pbias",    {"pbias", "vdd"}),
    "pfet_gate":        ("mos", "pbias",    {"gbias", "vdd"}),
    "pfet_cascode":     ("mos", "pbias",    {"cbias", "vdd"}),
}

FAILURE = re.compile(r"^\s*(error|fatal)|no such vector|singular matrix|could not find"
                     r"|unknown subckt", re.IGNORECASE | re.MULTILINE)


def devices(netlist_text, cell="savor_buffer"):
    """Instances of the cell's subcircuit as (name, nets, model)."""
    found, inside = [], False
    for line in netlist_text.splitlines():
        words = line.split("$")[0].split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside or not keyword.startswith("x"):
            continue
        positional = [word for word in words[1:] if "=" not in word]
        found.append((words[0].lower(), positional[:-1], positional[-1]))
    return found


def probe(name, model, vectors):
    """The vector of a device's current, positive into its first pin.

    The kit's model libraries wrap the resistors differently (behavioural end
    resistor, or a generic unit inside), so the name is looked up, not built.
    """
    if "fet" in model:
        pattern = re.compile(rf"@m\.xbuffer\.{name}\.(\S+\.)?m[^.]*\[id\]")
    else:
        pattern = re.compile(rf"@[rb]\.xbuffer\.{name}\.(\S+\.)?b?r(head|end)\[i\]")
    found = [vector for vector in vectors if pattern.fullmatch(vector)]
    if len(found) != 1:
        raise ValueError(f"{len(found)} current vectors for {name}")
    return found[0]


def read_raw(path):
    """Names and values of an ASCII raw file with one point."""
    text = path.read_text()
    names_part, values_part = text.split("Values:", 1)
    names = []
    for line in names_part.split("Variables:", 1)[1].splitlines():
        words = line.split()
        if len(words) >= 3 and words[0].isdigit():
            name = words[1]
            names.append(name[2:-1] if name.startswith("i(@") else name)
    numbers = values_part.split()[1:]
    if len(numbers) != len(names):
        raise ValueError(f"{path.name}: {len(names)} names against {len(numbers)} values")
    return dict(zip(names, (float(number) for number in numbers)))


def role_of(nets, model):
    kind = "mos" if "fet" in model else "res" if "res_" in model else None
    for role, (role_kind, gate, channel) in ROLES.items():
        if kind != role_kind:
            continue
        if kind == "mos" and (nets[1] != gate or {nets[0], nets[2]} != channel):
            continue
        if kind == "res" and set(nets[:2]) != channel:
            continue
        return role
    return None


def deck(header, netlist):
    lines = ["SAVOR buffer branch currents",
             f".include {header}",
             f".include {netlist}",
             f".include {ROOT / 'netlist' / 'savor_bias.spice'}",
             "vsupply vdd 0 dc {vdd}",
             "xbias vdd 0 ibuf iif vcm vmix savor_bias",
             "rinp inp 0 16.8",
             "rinn inn 0 16.8",
             "rdcp outp 0 10meg",
             "rdcn outn 0 10meg",
             "vsense vdd vddbuffer dc 0",
             "xbuffer inp inn outp outn vddbuffer 0 ibuf savor_buffer",
             ".options savecurrents",
             ".control",
             "set num_threads=1",
             "set filetype=ascii",
             "op",
             "write buffer_currents.raw",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def role_currents(members, values):
    """Total and largest unit current of each role, in mA."""
    figures = {}
    for role in ROLES:
        currents = [abs(values[name]) * 1e3 for name in members.get(role, [])]
        if not currents:
            raise ValueError(f"no device of role {role} in the netlist")
        figures[f"{role}_ma"] = sum(currents)
        figures[f"{role}_unit_ma"] = max(currents)
    return figures


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]

    raw = folder / "buffer_currents.raw"
    raw.unlink(missing_ok=True)
    (folder / "buffer_currents.sp").write_text(deck(header, netlist))
    with open(folder / "buffer_currents.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "buffer_currents.sp"], cwd=folder,
                                stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "buffer_currents.log").read_text(errors="replace")
    if result.returncode != 0:
        raise RuntimeError(f"ngspice exit {result.returncode}")
    failure = FAILURE.search(text)
    if failure:
        raise RuntimeError(f"'{failure.group(0).strip()}' in buffer_currents.log")
    vectors = read_raw(raw)

    members, values = {}, {}
    for name, nets, model in devices(Path(netlist).read_text()):
        role = role_of(nets, model)
        if role is None:
            continue
        members.setdefault(role, []).append(name)
        values[name] = vectors[probe(name, model, vectors)]

    figures = role_currents(members, values)
    figures["supply_ma"] = vectors["i(vsense)"] * 1e3
    for name, value in figures.items():
        print(f"{name} = {value:.5f}")


if __name__ == "__main__":
    sys.exit(main())
