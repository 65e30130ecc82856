#!/usr/bin/env python3
# ============================================================================
# current_table.py  DC paths of the drawn blocks against current limits
# ============================================================================
"""Usage: python3 layout/current_table.py [--rst FILE] [BUFFER_RUN [SWITCH_RUN]]

BUFFER_RUN and SWITCH_RUN are the output folders (default build/b_currents and
build/b_term) of
  signoff sim signoff/savor_buffer.toml buffer_currents --corner ff_hot --samples 0 --out BUFFER_RUN
  signoff sim signoff/savor.toml termination --corner tt,ss_cold,ff_hot --samples 0 --out SWITCH_RUN"""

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
BUFFER_COMMAND   = ("signoff sim signoff/savor_buffer.toml buffer_currents --corner ff_hot "
                    "--samples 0 --out {run}")
SWITCH_COMMAND   = ("signoff sim signoff/savor.toml termination --corner tt,ss_cold,ff_hot "
                    "--samples 0 --out {run}")

FIGURE = re.compile(r"^(\w+)_ma = (\S+)$", re.MULTILINE)
SWITCH_OHM = re.compile(r"^switch_dc_ohm = (\S+)$", re.MULTILINE)


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

def path_current(path, currents):
    """Branch current of a path in mA; roles joined by '+' add up."""
    total = 0.0
    for role in path["role"].split("+"):
        if role not in currents:
            raise KeyError(f"{path['block']} {path['path']}: no current for {role}")
        total += currents[role]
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

def read_currents(run):
    log = Path(run) / "spec" / "buffer_currents" / CORNER / "command.log"
    if not log.is_file():
        raise FileNotFoundError(f"{log}: no buffer_currents run at {CORNER}")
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
    import savor_buffer
    import savor_term_switch
    return savor_buffer.PATHS + savor_term_switch.PATHS


def main():
    arguments = sys.argv[1:]
    rst_path = None
    if arguments[:1] == ["--rst"]:
        if len(arguments) < 2:
            sys.exit("--rst needs a file")
        rst_path, arguments = arguments[1], arguments[2:]
    buffer_run = arguments[0] if len(arguments) > 0 else "build/b_currents"
    switch_run = arguments[1] if len(arguments) > 1 else "build/b_term"
    currents = read_currents(buffer_run)
    ohm = read_switch_ohm(switch_run)
    currents["switch_rms"] = switch_rms_ma(ohm)
    rows = table(drawn_paths(), currents)
    print(f"DC currents from: {BUFFER_COMMAND.format(run=buffer_run)}")
    print(f"switch on at {TOP_INCIDENT_DBM:+.0f} dBm incident, {ohm:.1f} ohm, "
          f"{currents['switch_rms']:.2f} mA rms, from: {SWITCH_COMMAND.format(run=switch_run)}")
    print(f"{'block':<19}{'path':<38}{'layer':<14}{'mA':>8}{'cuts or width':>18}"
          f"{'limit mA':>10}{'used':>7}")
    for row in rows:
        print(f"{row['block']:<19}{row['path']:<38}{row['layer']:<14}{row['current_ma']:>8.3f}"
              f"{row['amount']:>18}{row['limit_ma']:>10.3f}{100 * row['utilisation']:>6.0f}%"
              f"  {verdict(row)}")
    print(summary(rows))
    if rst_path:
        sources = [BUFFER_COMMAND.format(run=buffer_run), SWITCH_COMMAND.format(run=switch_run)]
        Path(rst_path).write_text(rst_table(rows, sources))
    return 1 if any(row["utilisation"] > 1 for row in rows) else 0


if __name__ == "__main__":
    sys.exit(main())
