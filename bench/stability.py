#!/usr/bin/env python3
# ============================================================================
# stability.py  IF amplifier loop margins by double injection
# ============================================================================

import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "bench"))

from model_bench import CONTROL_HEAD, preamble, run_deck  # noqa: E402
from savor import read_wrdata  # noqa: E402
from savor.loop import double_injection, phase_margin  # noqa: E402
from savor.receiver import CODES  # noqa: E402

# ----------------------------------------------------------------------------
# Bench settings
# ----------------------------------------------------------------------------

AMPLIFIER   = "savor_if_amp"
INSTANCE    = "xifamp"
DEVICE      = "pfet_01v8_lvt"
LOOPS       = ("dm", "cm")
SWEEP       = "ac dec 40 1meg 10g"

# g10 and g20 at each gain code, in units of vdd
CODE_LEVELS = {0: (0, 0), 10: (1, 0), 20: (0, 1)}

# amplifier pins in the deck, written in the order of the netlist's ports
PINS        = {"inp": "mixp", "inn": "mixn", "outp": "outp", "outn": "outn", "g10": "g10",
               "g20": "g20", "vcm": "vcm", "vdd": "vdd", "vss": "0", "bias": "iif"}

# Cuts at the gates: probe, gate net, channel net, sign, loop weight. The
# differential probes inject with opposite signs, and the loop weight turns
# the probes of the other loop into a short and an open.
CUTS        = (("dmp", "sump", "tail", 1,  "differential"),
               ("dmn", "sumn", "tail", -1, "differential"),
               ("cm",  "sc",   "tcm",  1,  "(1-differential)"))

# the probe whose readings give each loop
READ_AT     = {"dm": "dmp", "cm": "cm"}


# ----------------------------------------------------------------------------
# Netlist reading
# ----------------------------------------------------------------------------

@dataclass
class Subcircuit:
    ports: list
    body: list = field(default_factory=list)
    end: int = -1


@dataclass
class Device:
    scope: str
    line: int
    path: tuple
    gate: str
    gate_node: str
    nets: tuple
    model: str


@dataclass
class Probe:
    source: str
    forward: str
    returned: str


@dataclass
class Cut:
    text: str
    ports: list
    probes: dict


def statements(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def tokens(line):
    if line.lstrip().startswith("*"):
        return []
    code = re.split(r"\s[$;]", line, maxsplit=1)[0]
    return [(found.group(0), found.span()) for found in re.finditer(r"\S+", code)]


def words(line):
    return [word for word, _ in tokens(line)]


def subcircuits(lines):
    found = {}
    name = None
    for index, line in enumerate(lines):
        parts = words(line)
        if not parts:
            continue
        key = parts[0].lower()
        if key == ".subckt":
            name = parts[1].lower()
            ports = [part.lower() for part in parts[2:] if "=" not in part]
            found[name] = Subcircuit(ports)
        elif key == ".ends" and name:
            found[name].end = index
            name = None
        elif name:
            found[name].body.append(index)
    return found


def instance(parts):
    """Nodes and model of an X or M line, or None for any other element."""
    kind = parts[0][0].lower()
    if kind == "m" and len(parts) >= 6:
        return [part.lower() for part in parts[1:5]], parts[5].lower()
    if kind != "x":
        return None
    plain = []
    for part in parts[1:]:
        if "=" in part or part.lower() == "params:":
            break
        plain.append(part.lower())
    if len(plain) < 2:
        return None
    return plain[:-1], plain[-1]


def devices(lines, circuits, name, nets, path):
    """Leaf devices under a subcircuit, with their nets named from the top.

    nets maps each local net to its flat name (as the extraction writes it,
    sub-instances joined by underscores) and its ngspice node name.
    """
    found = []
    prefix = "".join(f"{step}_" for step in path)
    for index in circuits[name].body:
        parts = words(lines[index])
        element = instance(parts) if parts else None
        if element is None:
            continue
        nodes, model = element
        seen = [nets.get(node) or (("0", "0") if node == "0" else
                                   (prefix + node, ".".join((INSTANCE, *path, node))))
                for node in nodes]
        if model in circuits:
            child = circuits[model]
            if len(child.ports) != len(seen):
                raise ValueError(f"{parts[0]} in {name}: {len(seen)} nodes for "
                                 f"{len(child.ports)} ports of {model}")
            found += devices(lines, circuits, model, dict(zip(child.ports, seen)),
                             path + (parts[0].lower(),))
        elif len(nodes) >= 3:
            found.append(Device(name, index, path, nodes[1], seen[1][1],
                                tuple(flat for flat, _ in seen[:3]), model))
    return found


def instances_of(lines, name):
    uses = 0
    for line in lines:
        parts = words(line)
        element = instance(parts) if parts else None
        uses += bool(element and element[1] == name)
    return uses


def named(net, name):
    return net == name or net.endswith("_" + name)


def chosen_device(found, gate, channel):
    matches = [device for device in found
               if device.model.endswith(DEVICE) and named(device.nets[1], gate)
               and (named(device.nets[0], channel) or named(device.nets[2], channel))]
    if len(matches) != 1:
        raise ValueError(f"{AMPLIFIER}: expected exactly one {DEVICE} with gate {gate} "
                         f"and a {channel} terminal, found {len(matches)}")
    return matches[0]


# ----------------------------------------------------------------------------
# Netlist cut
# ----------------------------------------------------------------------------

def cut_amplifier(text):
    """Copy of a netlist with the amplifier's loops opened at three gates.

    Each cut gate is moved to a new net, joined to its old one by a series
    voltage source, and the old net gets a shunt current source.
    """
    lines = statements(text)
    circuits = subcircuits(lines)
    if AMPLIFIER not in circuits:
        raise ValueError(f"no subcircuit {AMPLIFIER} in the netlist")
    ports = circuits[AMPLIFIER].ports
    unknown = sorted(set(ports) ^ set(PINS))
    if unknown:
        raise ValueError(f"{AMPLIFIER}: ports {', '.join(unknown)} unexpected or missing")

    top = {port: (port, PINS[port]) for port in ports}
    found = devices(lines, circuits, AMPLIFIER, top, ())
    chosen = [(cut, chosen_device(found, cut[1], cut[2])) for cut in CUTS]

    # a shared subcircuit would carry the probes into its other instances
    for scope in sorted({device.scope for _, device in chosen} - {AMPLIFIER}):
        uses = instances_of(lines, scope)
        if uses != 1:
            raise ValueError(f"{scope} is instantiated {uses} times, "
                             f"so its cut would not stay in {AMPLIFIER}")

    probes = {}
    added = {}
    for (probe, _, _, sign, weight), device in chosen:
        net = f"cut_{probe}"
        if any(net in (word.lower() for word in words(lines[index]))
               for index in circuits[device.scope].body):
            raise ValueError(f"{device.scope} already has a net {net}")

        # gate terminal onto the cut net
        line = lines[device.line]
        start, stop = tokens(line)[2][1]
        lines[device.line] = line[:start] + net + line[stop:]

        negative = "-" if sign < 0 else ""
        added.setdefault(circuits[device.scope].end, []).extend([
            f"vprobe_{probe} {net} {device.gate} dc 0 ac {{{negative}inject*{weight}}}",
            f"iprobe_{probe} 0 {device.gate} dc 0 ac {{{negative}(1-inject)*{weight}}}"])

        scope = ".".join((INSTANCE, *device.path))
        probes[probe] = Probe(f"v.{scope}.vprobe_{probe}", f"{scope}.{net}", device.gate_node)

    out = []
    for index, line in enumerate(lines):
        out += added.get(index, [])
        out.append(line)
    return Cut("\n".join(out) + "\n", ports, probes)


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

RECEIVER = """
vsupply    vdd 0          dc {vdd}

* stimulus off, LO parked
rgen       rfin 0         50
rlo        lo 0           50
vlo_en     lo_en 0        dc 0
vg10       g10 0          dc {vdd*code_g10}
vg20       g20 0          dc {vdd*code_g20}

* electrode in air at the port
relectrode port electrode 5
celectrode electrode 0    100f

* receiver around the cut amplifier
xcoupler   rfin port ref 0                      savor_coupler
xterm      port 0 0 vdd                         savor_term_switch
xtermref   ref 0 0 vdd                          savor_term_switch
xbuffer    port ref bufp bufn vdd 0 ibuf        savor_buffer
xmixer     bufp bufn lop lon mixp mixn vmix 0   savor_mixer
xlo        lo lo_en lop lon vdd 0               savor_lo_driver
xbias      vdd 0 ibuf iif vcm vmix              savor_bias
{amplifier}

* IF load
cifp       outp 0         1p
cifn       outn 0         1p
rif        outp outn      10k
"""


def stability_deck(header, netlist, cut):
    pins = " ".join(PINS[port] for port in cut.ports)
    lines = [preamble("SAVOR stability: IF amplifier loop gain at each code, LO parked",
                      header, netlist, top=False),
             ".param inject=1 differential=1 code_g10=0 code_g20=0",
             RECEIVER.replace("{amplifier}", f"{INSTANCE:10s} {pins} {AMPLIFIER}"),
             CONTROL_HEAD]

    # voltage run, then current run with the voltage readings carried over
    for code in CODES:
        g10, g20 = CODE_LEVELS[code]
        for loop in LOOPS:
            probe = cut.probes[READ_AT[loop]]
            lines += [f"alterparam code_g10={g10}", f"alterparam code_g20={g20}",
                      f"alterparam differential={int(loop == 'dm')}",
                      "alterparam inject=1", "reset", SWEEP,
                      "set voltage_run = $curplot",
                      f"let voltage_return = v({probe.returned})",
                      f"let voltage_forward = v({probe.forward})",
                      "alterparam inject=0", "reset", SWEEP,
                      "let voltage_return = {$voltage_run}.voltage_return",
                      "let voltage_forward = {$voltage_run}.voltage_forward",
                      f"let current_probe = i({probe.source})",
                      f"wrdata {run_file(loop, code)} voltage_return voltage_forward "
                      "current_probe",
                      "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_file(loop, code):
    return f"stability_{loop}_{code}.txt"


# ----------------------------------------------------------------------------
# Margins
# ----------------------------------------------------------------------------

def loop_margin(run):
    loop = double_injection(run["voltage_return"], run["voltage_forward"],
                            run["current_probe"])
    return phase_margin(run["frequency"].real, loop)


def figure_lines(runs):
    """Figures of runs keyed by loop and code, each margin also under the
    loop's own name, which the row judges at every code."""
    lines = []
    for loop in LOOPS:
        for code in CODES:
            margin = loop_margin(runs[loop, code])
            lines += [f"{loop}_margin_{code}db_deg = {margin:.2f}",
                      f"{loop}_margin_deg = {margin:.2f}"]
    return lines


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = Path(os.environ["SIGNOFF_NETLIST"])

    cut = cut_amplifier(netlist.read_text())
    cut_netlist = folder / "cells_cut.spice"
    cut_netlist.write_text(cut.text)

    files = [run_file(loop, code) for loop in LOOPS for code in CODES]
    run_deck(folder, "stability", stability_deck(header, cut_netlist, cut), files)
    runs = {(loop, code): read_wrdata(folder / run_file(loop, code))
            for loop in LOOPS for code in CODES}
    for line in figure_lines(runs):
        print(line)


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        sys.exit(f"stability: {error}")
