#!/usr/bin/env python3
# ============================================================================
# current_table.py  DC paths of the drawn blocks against current limits
# ============================================================================
"""Usage: python3 layout/current_table.py [--rst FILE] [RUNS]

RUNS (default build/currents) holds one signoff sim output folder for each
drawn block with DC current, named after the block, and one for the
termination switch, as make currents writes them with the commands of
SOURCES and SWITCH_COMMAND."""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

# ----------------------------------------------------------------------------
# Kit limits, average DC at Tj 90 C (technology LEF of sky130_fd_sc_hd)
# ----------------------------------------------------------------------------

PER_CUT_MA    = {"mcon": 0.36, "via1": 0.29, "via2": 0.48, "via3": 0.48, "via4": 2.49}
PER_UM_MA     = {"met1": 2.8, "met2": 2.8, "met3": 6.8, "met4": 6.8, "met5": 10.17}
PER_UM_RMS_MA = {"met1": 6.1, "met2": 6.1, "met3": 14.9, "met4": 14.9, "met5": 22.34}

THRESHOLD_MA     = 0.1
AIM              = 0.70
CORNER           = "ff_hot"
Z0               = 50.0
TOP_INCIDENT_DBM = 6.0
RUNS             = "build/currents"

# branch currents of each block: configuration, bench and the log it prints to
SOURCES = {
    "savor_buffer":    ("signoff/savor_buffer.toml",    "buffer_currents", "command.log"),
    "savor_bias":      ("signoff/savor_bias.toml",      "bias_currents",   "run.log"),
    "savor_lo_driver": ("signoff/savor_lo_driver.toml", "lo_driver",       "command.log"),
    "savor_if_amp":    ("signoff/savor_if_amp.toml",    "if_amp_cm",       "post.log"),
}

# The LO driver's bench runs the LO at 0 dBm, and its termination's RF current
# is held at the top of the LO range.
LO_BENCH_DBM = 0.0
LO_TOP_DBM   = 3.0
SWITCH_BLOCK     = "savor_term_switch"
BLOCK_COMMAND    = "signoff sim {config} {bench} --corner ff_hot --samples 0 --out {run}"
SWITCH_COMMAND   = ("signoff sim signoff/savor.toml termination --corner tt,ss_cold,ff_hot "
                    "--samples 0 --out {run}")

FIGURE = re.compile(r"^(\w+)_ma = (\S+)$", re.MULTILINE)
SWITCH_OHM = re.compile(r"^switch_dc_ohm = (\S+)$", re.MULTILINE)


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

def path_current(path, currents):
    """Branch current of a path in mA, from its block's currents by role;
    roles joined by '+' add up."""
    block = currents.get(path["block"])
    if block is None:
        raise KeyError(f"{path['block']}: no branch currents")
    total = 0.0
    for role in path["role"].split("+"):
        if role not in block:
            raise KeyError(f"{path['block']} {path['path']}: no current for {role}")
        total += block[role]
    return total * path["share"]


def switch_rms_ma(ohm, incident_dbm=TOP_INCIDENT_DBM, z0=Z0):
    """rms current into a resistive port load for an incident wave of given power."""
    if not ohm > 0:
        raise ValueError(f"switch resistance {ohm} ohm")
    power = 1e-3 * 10 ** (incident_dbm / 10)
    return 2 * (z0 * power) ** 0.5 / (z0 + ohm) * 1e3


def capacity(path):
    """Current limit of a path in mA and its cuts or width as printed.

    An RF path is held to the rms limit of its metals. The kit gives no rms
    limit for cuts, so their average limit stands in, which is stricter.
    """
    layer = path["layer"]
    if layer in PER_CUT_MA:
        cuts = path.get("cuts")
        if not cuts or cuts < 1:
            raise ValueError(f"{path['path']}: {layer} without cuts")
        return cuts * PER_CUT_MA[layer], f"{cuts} cuts"
    widths = path.get("widths_um") or {layer: path.get("width_um")}
    limits = PER_UM_RMS_MA if path.get("rms") else PER_UM_MA
    total = 0.0
    for metal, width in widths.items():
        if metal not in limits:
            raise ValueError(f"{path['path']}: no current limit for layer {metal}")
        if not width or width <= 0:
            raise ValueError(f"{path['path']}: {metal} without a width")
        total += width * limits[metal]
    return total, " + ".join(f"{width:.2f}" for width in widths.values()) + " um"


def table(paths, currents, threshold=THRESHOLD_MA):
    """Worst row of each path and layer above the threshold, worst first."""
    if not paths:
        raise ValueError("no paths")
    worst = {}
    for path in paths:
        current = path_current(path, currents)
        limit, amount = capacity(path)
        layer = path["layer"] + (" rms" if path.get("rms") else "")
        row = {"block": path["block"], "path": path["path"], "layer": layer,
               "current_ma": current, "amount": amount, "limit_ma": limit,
               "utilisation": current / limit}
        key = (row["block"], row["path"], row["layer"])
        if key not in worst or row["utilisation"] > worst[key]["utilisation"]:
            worst[key] = row
    rows = [row for row in worst.values() if row["current_ma"] > threshold]
    return sorted(rows, key=lambda row: -row["utilisation"])


def verdict(row):
    if row["utilisation"] > 1:
        return "OVER"
    return "above aim" if row["utilisation"] > AIM else ""


def summary(rows, corner=CORNER):
    if not rows:
        raise ValueError("no path above the threshold")
    top = rows[0]
    over = sum(row["utilisation"] > 1 for row in rows)
    state = f"{over} over the limit" if over else "none over the limit"
    return (f"current density at {corner}: {len(rows)} paths above {THRESHOLD_MA:g} mA, "
            f"worst {100 * top['utilisation']:.0f} % ({top['block']} {top['path']}, "
            f"{top['layer']}), {state}")


def rst_table(rows, sources):
    """The rows as a reStructuredText list-table, marked as generated."""
    lines = [".. Generated by layout/current_table.py, do not edit. Inputs:"]
    lines += [f"..   {source}" for source in sources]
    lines += ["", ".. list-table::", "   :header-rows: 1", ""]
    header = ("Block", "Path", "Layer", "Current (mA)", "Cuts or width", "Limit (mA)", "Used")
    cells = [header] + [(row["block"], row["path"], row["layer"], f"{row['current_ma']:.3f}",
                         row["amount"], f"{row['limit_ma']:.3f}",
                         f"{100 * row['utilisation']:.0f} %") for row in rows]
    for cell in cells:
        lines.append(f"   * - {cell[0]}")
        lines += [f"     - {value}" for value in cell[1:]]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def read_currents(run, bench, log_name):
    """Branch currents in mA that a block's bench printed at the corner."""
    log = Path(run) / "spec" / bench / CORNER / log_name
    if not log.is_file():
        raise FileNotFoundError(f"{log}: no {bench} run at {CORNER}")
    currents = {name: float(value) for name, value in FIGURE.findall(log.read_text())}
    if not currents:
        raise ValueError(f"{log}: no figures")
    return currents


def read_switch_ohm(run):
    """Lowest on resistance of the switch over the corners of a termination run."""
    logs = sorted((Path(run) / "spec" / "termination").glob("*/run.log"))
    values = [float(value) for log in logs for value in SWITCH_OHM.findall(log.read_text())]
    if not values:
        raise FileNotFoundError(f"{run}: no switch_dc_ohm in a termination run")
    return min(values)


def drawn_paths():
    import importlib
    return [path for block in (*SOURCES, SWITCH_BLOCK)
            for path in importlib.import_module(block).PATHS]


def main():
    arguments = sys.argv[1:]
    rst_path = None
    if arguments[:1] == ["--rst"]:
        if len(arguments) < 2:
            sys.exit("--rst needs a file")
        rst_path, arguments = arguments[1], arguments[2:]
    runs = Path(arguments[0] if arguments else RUNS)

    currents = {}
    sources = []
    for block, (config, bench, log_name) in SOURCES.items():
        currents[block] = read_currents(runs / block, bench, log_name)
        sources.append(BLOCK_COMMAND.format(config=config, bench=bench, run=runs / block))
    currents["savor_lo_driver"]["termination_rms"] *= 10 ** ((LO_TOP_DBM - LO_BENCH_DBM) / 20)
    ohm = read_switch_ohm(runs / SWITCH_BLOCK)
    currents[SWITCH_BLOCK] = {"switch_rms": switch_rms_ma(ohm)}
    sources.append(SWITCH_COMMAND.format(run=runs / SWITCH_BLOCK))
    rows = table(drawn_paths(), currents)

    for source in sources:
        print(f"from: {source}")
    print(f"switch on at {TOP_INCIDENT_DBM:+.0f} dBm incident, {ohm:.1f} ohm, "
          f"{currents[SWITCH_BLOCK]['switch_rms']:.2f} mA rms")
    print(f"LO termination at {LO_TOP_DBM:+.0f} dBm, "
          f"{currents['savor_lo_driver']['termination_rms']:.2f} mA rms")
    print(f"{'block':<19}{'path':<38}{'layer':<14}{'mA':>8}{'cuts or width':>18}"
          f"{'limit mA':>10}{'used':>7}")
    for row in rows:
        print(f"{row['block']:<19}{row['path']:<38}{row['layer']:<14}{row['current_ma']:>8.3f}"
              f"{row['amount']:>18}{row['limit_ma']:>10.3f}{100 * row['utilisation']:>6.0f}%"
              f"  {verdict(row)}")
    print(summary(rows))
    if rst_path:
        Path(rst_path).write_text(rst_table(rows, sources))
    return 1 if any(row["utilisation"] > 1 for row in rows) else 0


if __name__ == "__main__":
    sys.exit(main())
