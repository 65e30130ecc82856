#!/usr/bin/env python3
# ============================================================================
# merge_fingers.py  Parallel MOS fingers of an extraction as one device
# ============================================================================
"""Usage: python3 layout/merge_fingers.py [--copies] EXTRACTED.spice MERGED.spice

Magic writes every finger of a drawn MOS as its own instance, which made the
receiver's transients about 2.5 times slower than the schematic. Fingers that
share gate, bulk, model, length and finger width, and join the same two
diffusion nets, are written back as one instance with nf fingers, as the
schematic writes them. Areas and perimeters add up, a finger drawn the other
way round gets its drain and source values swapped, and every other line,
capacitors included, is kept as it is.

With --copies, fingers are written as m copies of one finger instead. ngspice
picks the kit's model bin by the total width, so w=4.5 nf=4 of an
nfet_01v8_lvt fell in a bin whose Pclm is negative at tt, while one finger of
w=1.125 simulates.
"""

import re
import sys

MOS = re.compile(r"^(x\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet_\S+)\s+(.*)$",
                 re.IGNORECASE)
SUMMED = ("ad", "as", "pd", "ps", "w")
SCALE = re.compile(r"^([-+0-9.eE]+)(meg|[tgkmunpf])?$", re.IGNORECASE)
FACTOR = {None: 1, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15}


def number(text):
    """A SPICE number; Magic writes a large shared junction as, say, 1.03719k."""
    match = SCALE.match(text)
    if not match:
        raise ValueError(f"unparsed number '{text}'")
    suffix = match.group(2).lower() if match.group(2) else None
    return float(match.group(1)) * FACTOR[suffix]


def parameters(text):
    values = {}
    for item in text.split():
        name, equals, value = item.partition("=")
        if not equals:
            raise ValueError(f"unparsed parameter '{item}'")
        values[name.lower()] = number(value)
    return values


def merge(lines, copies=False):
    """Merged netlist lines from extracted netlist lines."""
    groups = {}
    kept = []
    for line in lines:
        match = MOS.match(line.strip())
        if not match:
            kept.append(line.rstrip("\n"))
            continue
        name, drain, gate, source, bulk, model, rest = match.groups()
        values = parameters(rest)
        if "nf" in values or "m" in values:
            raise ValueError(f"{name}: already has nf or m")
        for needed in ("w", "l", "ad", "as", "pd", "ps"):
            if needed not in values:
                raise ValueError(f"{name}: no {needed}")
        if source < drain:
            drain, source = source, drain
            values["ad"], values["as"] = values["as"], values["ad"]
            values["pd"], values["ps"] = values["ps"], values["pd"]
        key = (model, drain, gate, source, bulk, values["l"], values["w"])
        if key not in groups:
            groups[key] = []
            kept.append(key)
        groups[key].append(values)

    merged = []
    index = 0
    for entry in kept:
        if not isinstance(entry, tuple):
            merged.append(entry)
            continue
        model, drain, gate, source, bulk, length, width = entry
        fingers = groups[entry]
        total = {name: sum(finger[name] for finger in fingers) for name in SUMMED}
        # A MOS capacitor (drain on source) is always written as copies, since no
        # model bin takes a total width of hundreds of um.
        if copies or drain == source:
            count = len(fingers)
            merged.append(f"Xmerged{index} {drain} {gate} {source} {bulk} {model} "
                          f"ad={total['ad'] / count:.6g} pd={total['pd'] / count:.6g} "
                          f"as={total['as'] / count:.6g} ps={total['ps'] / count:.6g} "
                          f"w={width:.6g} l={length:.6g} m={count}")
        else:
            merged.append(f"Xmerged{index} {drain} {gate} {source} {bulk} {model} "
                          f"ad={total['ad']:.6g} pd={total['pd']:.6g} as={total['as']:.6g} "
                          f"ps={total['ps']:.6g} w={total['w']:.6g} l={length:.6g} "
                          f"nf={len(fingers)}")
        index += 1
    return merged


def main():
    arguments = sys.argv[1:]
    copies = arguments[:1] == ["--copies"]
    if copies:
        arguments = arguments[1:]
    if len(arguments) != 2:
        raise SystemExit(__doc__)
    with open(arguments[0]) as handle:
        lines = handle.readlines()
    if not any(MOS.match(line.strip()) for line in lines):
        raise SystemExit(f"{arguments[0]}: no MOS device found")
    with open(arguments[1], "w") as handle:
        handle.write("\n".join(merge(lines, copies)) + "\n")


if __name__ == "__main__":
    main()
