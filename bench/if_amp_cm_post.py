#!/usr/bin/env python3
# ============================================================================
# if_amp_cm_post.py  IF amplifier output common mode and its live checks
# ============================================================================

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from buffer_currents import read_raw  # noqa: E402
from savor import read_wrdata, tone_phasor  # noqa: E402
from savor.alive import window_misses  # noqa: E402

TONE_HZ = 10e6
# after the start of the tone, three periods
WINDOW = (100e-9, 400e-9)

# Top code is 20 dB by its resistor ratio. A dead or latched amplifier gives
# no tone at all, and one that oscillates or has its outputs crossed falls
# outside in gain or phase.
ALIVE = {"supply_ma": (1.5, 4.0),
         "gain_db": (17.0, 21.0),
         "phase_deg": (-45.0, 45.0)}

# role: gate net, channel nets (drain and source in either order)
ROLES = {
    "sourcep": ("xcore_pq",   {"outp", "vdd"}),
    "sourcen": ("xcore_pq",   {"outn", "vdd"}),
    "outputp": ("xcore_xp",   {"outp", "vss"}),
    "outputn": ("xcore_xn",   {"outn", "vss"}),
    "tail":    ("xcore_pb",   {"xcore_tail", "vdd"}),
    "inputp":  ("sump",       {"xcore_xp", "xcore_tail"}),
    "inputn":  ("sumn",       {"xcore_xn", "xcore_tail"}),
    "loadp":   ("xcore_fl",   {"xcore_xp", "vss"}),
    "loadn":   ("xcore_fl",   {"xcore_xn", "vss"}),
    "steerp":  ("xcore_cmc",  {"xcore_xp", "vss"}),
    "steern":  ("xcore_cmc",  {"xcore_xn", "vss"}),
    "cmtail":  ("xcore_pb",   {"xcore_tcm", "vdd"}),
}


# ----------------------------------------------------------------------------
# Figures from the transient
# ----------------------------------------------------------------------------

def amplifier_figures(run, window=WINDOW):
    """Output common-mode offset, supply current and tone gain of one run."""
    time = np.asarray(run["time"], dtype=float)
    names = ("v(outp)", "v(outn)", "v(vcm)", "v(testp)", "v(testn)", "i(vsupply)")
    waves = {name: np.asarray(run[name], dtype=float) for name in names}
    inside = (time >= window[0]) & (time <= window[1])
    if inside.sum() < 8:
        raise ValueError("fewer than eight samples in the window")
    for name, wave in waves.items():
        if wave.shape != time.shape or not np.all(np.isfinite(wave[inside])):
            raise ValueError(f"{name} is missing samples or not finite")

    common = (waves["v(outp)"] + waves["v(outn)"]) / 2 - waves["v(vcm)"]
    output = tone_phasor(time, waves["v(outp)"] - waves["v(outn)"], TONE_HZ, *window)
    source = tone_phasor(time, waves["v(testp)"] - waves["v(testn)"], TONE_HZ, *window)
    if abs(source) == 0:
        raise ValueError("no test tone at the source")
    ratio = output / source
    with np.errstate(divide="ignore"):
        gain_db = 20 * np.log10(abs(ratio))
    return {"cm_offset_v": float(abs(common[inside].mean())),
            "supply_ma": float(-waves["i(vsupply)"][inside].mean() * 1e3),
            "gain_db": float(gain_db),
            "phase_deg": float(np.degrees(np.angle(ratio)))}


# ----------------------------------------------------------------------------
# Branch currents by role
# ----------------------------------------------------------------------------

def subcircuits(text):
    """Name to (ports, instance lines) for every subcircuit of a netlist."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    found, current = {}, None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            ports = [word.lower() for word in words[2:] if "=" not in word]
            current = found.setdefault(words[1].lower(), (ports, []))[1]
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword.startswith("x"):
            current.append(words)
    return found


def flatten(text, top="savor_if_amp"):
    """Devices under top as (instance path, nets, model), nets named as extracted."""
    circuits = subcircuits(text)
    if top not in circuits:
        raise ValueError(f"no subcircuit {top}")

    def walk(name, binding, prefix):
        ports, instances = circuits[name]
        for words in instances:
            positional = [word.lower() for word in words[1:] if "=" not in word]
            model, nets = positional[-1], positional[:-1]
            nets = [binding.get(net, prefix + net) for net in nets]
            path = f"{prefix.replace('_', '.')}{words[0].lower()}"
            if model in circuits:
                child = dict(zip(circuits[model][0], nets))
                yield from walk(model, child, f"{prefix}{words[0].lower()}_")
            else:
                yield path, nets, model

    ports = circuits[top][0]
    top_nets = {port: port for port in ports}
    devices = []
    for path, nets, model in walk(top, top_nets, ""):
        devices.append((path, [net.replace("/", "_").replace(".", "_") for net in nets], model))
    return devices


def role_of(nets, model):
    if "fet" not in model or len(nets) < 3:
        return None
    for role, (gate, channel) in ROLES.items():
        if nets[1] == gate and {nets[0], nets[2]} == channel:
            return role
    return None


def role_currents(devices, vectors):
    """Sum of the drain currents of each role, in mA."""
    figures = {}
    for path, nets, model in devices:
        role = role_of(nets, model)
        if role is None:
            continue
        pattern = re.compile(rf"@m\.xamp\.{re.escape(path)}\.(\S+\.)?m[^.]*\[id\]")
        found = [name for name in vectors if pattern.fullmatch(name)]
        if len(found) != 1:
            raise ValueError(f"{len(found)} current vectors for {path}")
        figures[f"{role}_ma"] = figures.get(f"{role}_ma", 0.0) + abs(vectors[found[0]]) * 1e3
    missing = [role for role in ROLES if f"{role}_ma" not in figures]
    if missing:
        raise ValueError(f"no device for {', '.join(missing)}")
    return figures


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    figures = amplifier_figures(read_wrdata(folder / "if_amp_cm.txt"))
    for name in ("supply_ma", "gain_db", "phase_deg"):
        print(f"{name} = {figures[name]:.4f}")

    misses = window_misses(figures, ALIVE)
    if misses:
        sys.exit(f"amplifier not alive: {', '.join(misses)} outside its window")
    print(f"cm_offset_v = {figures['cm_offset_v']:.6f}")

    devices = flatten((folder / "cells.spice").read_text())
    vectors = read_raw(folder / "if_amp_op.raw")
    for name, value in role_currents(devices, vectors).items():
        print(f"{name} = {value:.5f}")


if __name__ == "__main__":
    main()
