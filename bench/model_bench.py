#!/usr/bin/env python3
# ============================================================================
# model_bench.py  Block simulations, receiver model and its check
# ============================================================================

import argparse
import csv
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "bench"))

from chain_post import if_phasor, incident_wave  # noqa: E402
from compression_post import level_point  # noqa: E402
from savor import read_wrdata  # noqa: E402
from savor.compression import compression_point  # noqa: E402
from savor.figures import MODEL_LEVELS, model_figures  # noqa: E402
from savor.large_signal import compression_curve  # noqa: E402
from savor.receiver import CODES, TERMINATIONS, TOP_CODE, ReceiverModel  # noqa: E402
from savor.terms import (TERMINATION_OHM, blocks_from_runs, buffer_curve,  # noqa: E402
                         buffer_impedance, column, if_input_impedance, load_network,
                         source_network, split_ac, swing_curve)

# ----------------------------------------------------------------------------
# Bench settings
# ----------------------------------------------------------------------------

RF_HZ              = 2.01e9
LO_HZ              = 2.0e9
IF_HZ              = 10e6
CHAIN_EMF          = 0.065
BAND               = (0.1e9, 2.01e9)
BRIDGE_SOURCE      = 16.8
RING_DRIVE         = 0.02
# one IF period after the LO driver's input bias has settled (50 to 60 ns)
MIXER_STOP         = 160e-9
MIXER_WINDOW       = (60e-9, 160e-9)
GATE_SPAN          = 0.7
GATE_STEP          = 0.05
SWING_SPAN         = 1.0
SWING_STEP         = 0.025

# The ring shows the IF amplifier a switch's on resistance in series with the
# buffer's 194 ohm load, folded down from the LO, so about 240 ohm a side. The
# IF gain is read from the amplifier's own input pins, which makes it nearly
# independent of this value.
IF_SOURCE          = 240.0

# Sweep outside CI. The mixer is simulated at the sweep points only, and the
# chain also at the check points, where the model interpolates its mixer terms.
SWEEP_POINTS       = ((0.11e9, 0.1e9), (0.5e9, 0.49e9), (1.0e9, 0.99e9), (2.01e9, 2.0e9))
CHECK_POINTS       = ((0.26e9, 0.25e9), (1.51e9, 1.5e9))
SWEEP_EMF          = (0.116, 0.231, 0.410, 0.651, 0.919, 1.458, 2.311)
COMPRESSION_STOP   = 160e-9

CODE_PINS = {0: ("0", "0"), 10: ("{vdd}", "0"), 20: ("0", "{vdd}")}

FAILURE = re.compile(r"^\s*(error|fatal)|simulation\(s\) aborted|timestep too small"
                     r"|no such vector|singular matrix|could not find|unknown subckt",
                     re.IGNORECASE | re.MULTILINE)


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def preamble(title, header, netlist, top=True):
    text = f"{title}\n.include {header}\n.include {netlist}\n"
    if top:
        text += f".include {ROOT / 'netlist' / 'savor_rx.spice'}\n"
    return text


CONTROL_HEAD = """.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
"""


def blocks_ac_deck(header, netlist):
    lines = [preamble("SAVOR model: bridge, buffer and IF amplifier in AC", header, netlist),
             "vsupply vdd 0 dc {vdd}"]

    # bridge with the parked receiver as its load, one copy per port load
    saves = []
    for name in TERMINATIONS:
        ohm = TERMINATION_OHM[name]
        lines += [f"vgen_{name} gen_{name} 0 dc 0 ac 1",
                  f"rgen_{name} gen_{name} rfin_{name} 50",
                  f"rlo_{name} lo_{name} 0 50",
                  f"vsense_{name} port_{name} load_{name} dc 0",
                  f"rload_{name} load_{name} 0 {ohm:g}",
                  f"cifp_{name} ifp_{name} 0 1p",
                  f"cifn_{name} ifn_{name} 0 1p",
                  f"rif_{name} ifp_{name} ifn_{name} 10k",
                  f"xrx_{name} rfin_{name} port_{name} lo_{name} 0 ifp_{name} ifn_{name} 0 vdd 0 "
                  f"vdd 0 vdd 0 savor_rx"]
        saves += [f"v(port_{name})", f"v(xrx_{name}.ref)", f"vsense_{name}#branch",
                  f"v(xrx_{name}.xbuffer.gatep)", f"v(xrx_{name}.xbuffer.gaten)"]

    # Buffer open-circuit from the bridge's source impedance, differential and
    # common mode. 1 Gohm gives the coupled outputs their DC level.
    for drive, (plus, minus) in (("dm", ("0.5", "-0.5")), ("cm", ("1", "1"))):
        lines += [f"xbias_{drive} vdd 0 ibuf_{drive} iif_{drive} vcm_{drive} vmix_{drive} savor_bias",
                  f"vdrivep_{drive} drivep_{drive} 0 dc 0 ac {plus}",
                  f"vdriven_{drive} driven_{drive} 0 dc 0 ac {minus}",
                  f"rsourcep_{drive} drivep_{drive} inp_{drive} {BRIDGE_SOURCE}",
                  f"rsourcen_{drive} driven_{drive} inn_{drive} {BRIDGE_SOURCE}",
                  f"xbuffer_{drive} inp_{drive} inn_{drive} outp_{drive} outn_{drive} vdd 0 "
                  f"ibuf_{drive} savor_buffer",
                  f"rdcp_{drive} outp_{drive} 0 1g",
                  f"rdcn_{drive} outn_{drive} 0 1g"]
        saves += [f"v(inp_{drive})", f"v(inn_{drive})", f"v(outp_{drive})", f"v(outn_{drive})"]

    # buffer output impedance, inputs quiet behind the bridge's source impedance
    lines += ["xbias_z vdd 0 ibuf_z iif_z vcm_z vmix_z savor_bias",
              f"rsourcep_z inp_z 0 {BRIDGE_SOURCE}",
              f"rsourcen_z inn_z 0 {BRIDGE_SOURCE}",
              "xbuffer_z inp_z inn_z outp_z outn_z vdd 0 ibuf_z savor_buffer",
              "voutp_z outp_z 0 dc 0 ac 0.5",
              "voutn_z outn_z 0 dc 0 ac -0.5"]
    saves += ["v(outp_z)", "v(outn_z)", "voutp_z#branch", "voutn_z#branch"]

    # IF amplifier at each code, from the mixer's source impedance
    if_saves = []
    for code in CODES:
        g10, g20 = CODE_PINS[code]
        lines += [f"xbias_g{code} vdd 0 ibuf_g{code} iif_g{code} vcm_g{code} vmix_g{code} savor_bias",
                  f"vicm_g{code} icm_g{code} 0 dc {{0.3*vdd}}",
                  f"vifp_g{code} sourcep_g{code} icm_g{code} dc 0 ac 0.5",
                  f"vifn_g{code} sourcen_g{code} icm_g{code} dc 0 ac -0.5",
                  f"rifsp_g{code} sourcep_g{code} inp_g{code} {IF_SOURCE}",
                  f"rifsn_g{code} sourcen_g{code} inn_g{code} {IF_SOURCE}",
                  f"vg10_g{code} g10_g{code} 0 dc {g10}",
                  f"vg20_g{code} g20_g{code} 0 dc {g20}",
                  f"xifamp_g{code} inp_g{code} inn_g{code} outp_g{code} outn_g{code} g10_g{code} "
                  f"g20_g{code} vcm_g{code} vdd 0 iif_g{code} savor_if_amp",
                  f"cifp_g{code} outp_g{code} 0 1p",
                  f"cifn_g{code} outn_g{code} 0 1p",
                  f"rif_g{code} outp_g{code} outn_g{code} 10k"]
        if_saves += [f"v(inp_g{code})", f"v(inn_g{code})", f"v(outp_g{code})", f"v(outn_g{code})",
                     f"vifp_g{code}#branch", f"vifn_g{code}#branch"]

    # One sweep from the IF upwards on a 10 MHz grid holds both the IF point
    # and the band, and saves a second operating point of the whole deck.
    points = int(round(BAND[1] / IF_HZ))
    lines += [CONTROL_HEAD,
              f"ac lin {points} {IF_HZ:g} {points * IF_HZ:g}",
              f"wrdata blocks_ac.txt {' '.join(saves + if_saves)}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def switch_ac_deck(header, netlist):
    points = int(round(BAND[1] / IF_HZ))
    lines = [preamble("SAVOR model: termination switch on and off in AC", header, netlist,
                      top=False),
             "vsupply vdd 0 dc {vdd}",
             "ven en_on 0 dc {vdd}",
             "vdrive_on drive_on 0 dc 0 ac 1",
             "vdrive_off drive_off 0 dc 0 ac 1",
             "xon drive_on en_on 0 vdd savor_term_switch",
             "xoff drive_off 0 0 vdd savor_term_switch",
             CONTROL_HEAD,
             f"ac lin {points} {IF_HZ:g} {points * IF_HZ:g}",
             "wrdata switch_ac.txt vdrive_on#branch vdrive_off#branch",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def buffer_dc_deck(header, netlist):
    span = f"{-GATE_SPAN:g} {GATE_SPAN:g} {GATE_STEP:g}"
    lines = [preamble("SAVOR model: buffer DC transfer", header, netlist, top=False),
             "vsupply vdd 0 dc {vdd}",
             "xbias vdd 0 ibuf iif vcm vmix savor_bias",
             "rinp inp 0 16.8",
             "rinn inn 0 16.8",
             "xbuffer inp inn outp outn vdd 0 ibuf savor_buffer",
             "rdcp outp 0 10meg",
             "rdcn outn 0 10meg",

             # The gates are forced from the gate bias node, which bypasses the
             # input coupling capacitors that block a DC sweep.
             "vgatep xbuffer.gatep xbuffer.gbias dc 0",
             "vgaten xbuffer.gaten xbuffer.gbias dc 0",

             CONTROL_HEAD,
             f"dc vgatep {span} vgaten {span}",
             "wrdata buffer_dc.txt v(xbuffer.gatep) v(xbuffer.gaten) v(xbuffer.gbias) "
             "v(xbuffer.loadp) v(xbuffer.loadn)",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def swing_dc_deck(header, netlist):
    lines = [preamble("SAVOR model: IF amplifier swing at the lowest code", header, netlist,
                      top=False),
             "vsupply vdd 0 dc {vdd}",
             "xbias vdd 0 ibuf iif vcm vmix savor_bias",
             "vicm icm 0 dc {0.3*vdd}",
             "vswing sourcep icm dc 0",
             "eswing sourcen icm sourcep icm -1",
             f"rsourcep sourcep swinp {IF_SOURCE}",
             f"rsourcen sourcen swinn {IF_SOURCE}",
             "xifamp swinp swinn swoutp swoutn 0 0 vcm vdd 0 iif savor_if_amp",
             "cifp swoutp 0 1p",
             "cifn swoutn 0 1p",
             "rif swoutp swoutn 10k",
             CONTROL_HEAD,
             f"dc vswing {-SWING_SPAN / 2:g} {SWING_SPAN / 2:g} {SWING_STEP / 2:g}",
             "wrdata swing_dc.txt v(swinp) v(swinn) v(swoutp) v(swoutn)",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def max_step(lo_hz):
    return min(100e-12, 0.02 / lo_hz)


def ring_deck(header, netlist, points, source, load):
    """Mixer and LO driver, driven through the buffer's output network and
    loaded by the IF amplifier's input at the IF."""
    if load.henry:
        reactive = [f"lloadp ifp icm {load.henry:.6g}", f"lloadn ifn icm {load.henry:.6g}"]
    else:
        reactive = [f"cloadp ifp icm {load.farad:.6g}", f"cloadn ifn icm {load.farad:.6g}"]
    lines = [preamble("SAVOR model: mixer and LO driver transient", header, netlist, top=False),
             ".param rf_hz=2.01g lo_hz=2g",
             "vsupply supply 0 dc {vdd}",
             "lsupply supply supply_l 1n",
             "rsupply supply_l vdd 0.5",
             "xbias vdd 0 ibuf iif vcm vmix savor_bias",

             # buffer output as a Thevenin source
             f"vdrivep drivep 0 dc 0 sin(0 {RING_DRIVE / 2:g} {{rf_hz}})",
             f"vdriven driven 0 dc 0 sin(0 {-RING_DRIVE / 2:g} {{rf_hz}})",
             f"rshuntp drivep tapp {source.shunt_ohm:.6g}",
             f"cshuntp drivep tapp {source.shunt_farad:.6g}",
             f"cseriesp tapp sensep {source.series_farad:.6g}",
             "vsensep sensep rfp dc 0",
             f"rshuntn driven tapn {source.shunt_ohm:.6g}",
             f"cshuntn driven tapn {source.shunt_farad:.6g}",
             f"cseriesn tapn sensen {source.series_farad:.6g}",
             "vsensen sensen rfn dc 0",

             "xmixer rfp rfn lop lon ifp ifn vmix 0 savor_mixer",
             "vlo lo_gen 0 dc 0 sin(0 0.6325 {lo_hz})",
             "rlo lo_gen lo 50",
             "vlo_en lo_en_gen 0 dc {vdd}",
             "rlo_en lo_en_gen lo_en 1k",
             "xlo lo lo_en lop lon vdd 0 savor_lo_driver",

             # IF amplifier's input at the IF, returned to its common mode
             "vicm icm 0 dc {0.3*vdd}",
             f"rloadp ifp icm {load.ohm:.6g}",
             f"rloadn ifn icm {load.ohm:.6g}",
             *reactive,
             ".nodeset v(xlo.c)={vdd} v(xlo.d)=0 v(xlo.p1)={vdd} v(xlo.n1)=0",
             "+ v(xlo.p2)=0 v(xlo.n2)={vdd} v(lop)={vdd} v(lon)=0",
             CONTROL_HEAD]
    nodes = "v(rfp) v(rfn) v(ifp) v(ifn) vsensep#branch vsensen#branch"
    for index, (rf_hz, lo_hz) in enumerate(points):
        ceiling = max_step(lo_hz)
        lines += [f"alterparam rf_hz={rf_hz:g}", f"alterparam lo_hz={lo_hz:g}", "reset",
                  f"save {nodes}",
                  f"tran {ceiling / 2:g} {MIXER_STOP:g} 0 {ceiling:g}",
                  f"linearize {nodes}",
                  f"wrdata mixer_{index}.txt {nodes}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def expand_root(text):
    return text.replace("$ROOT", str(ROOT))


def chain_deck(header, netlist, points, dc_readings=False):
    circuit = expand_root((ROOT / "bench" / "chain_circuit.spice").read_text())
    lines = [preamble("SAVOR model: chain short transient", header, netlist, top=False),
             ".param rf_hz=2.01g lo_hz=2g", circuit, CONTROL_HEAD]
    if dc_readings:
        # DC resistance at rfin, generator removed, as the chain bench reads it
        lines += ["alterparam dc_reading=1", "reset", "op",
                  "let rfin_off_ohm = (v(rfin) - v(vss))/0.2m", 'echo "rfin_off_ohm = $&rfin_off_ohm"',
                  "alterparam term_on=1", "reset", "op",
                  "let rfin_on_ohm = (v(rfin) - v(vss))/0.2m", 'echo "rfin_on_ohm = $&rfin_on_ohm"',
                  "alterparam dc_reading=0", "alterparam term_on=0"]
    nodes = "v(ifp) v(ifn) v(port) v(vss) vshort#branch"
    for index, (rf_hz, lo_hz) in enumerate(points):
        ceiling = max_step(lo_hz)
        lines += [f"alterparam rf_hz={rf_hz:g}", f"alterparam lo_hz={lo_hz:g}",
                  "alterparam short_on=1", "reset", f"save {nodes}",
                  f"tran {ceiling / 2:g} 300n 0 {ceiling:g}",
                  f"linearize {nodes}",
                  f"wrdata chain_{index}.txt {nodes}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def compression_deck(header, netlist, levels):
    circuit = expand_root((ROOT / "bench" / "compression_circuit.spice").read_text())
    lines = [preamble("SAVOR model: compression points", header, netlist, top=False),
             f".param rf_hz={RF_HZ:g} lo_hz={LO_HZ:g}", circuit, CONTROL_HEAD]
    nodes = "v(ifp) v(ifn) v(port) v(vss) vshort#branch"
    for short_on in (1, 0):
        for index, level in enumerate(levels):
            lines += [f"alterparam short_on={short_on}", f"alterparam emf={level:g}", "reset",
                      f"save {nodes}", f"tran 5p {COMPRESSION_STOP:g} 0 10p",
                      f"linearize {nodes}",
                      f"wrdata compression_{short_on}_{index}.txt {nodes}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Running ngspice
# ----------------------------------------------------------------------------

def run_deck(folder, name, text, outputs):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    with open(folder / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                                stdout=log, stderr=subprocess.STDOUT)
    log_text = (folder / f"{name}.log").read_text(errors="replace")
    if result.returncode != 0:
        raise RuntimeError(f"{name}: ngspice exit {result.returncode}")
    found = FAILURE.search(log_text)
    if found:
        raise RuntimeError(f"{name}: '{found.group(0).strip()}' in {name}.log")
    missing = [output for output in outputs if not (folder / output).is_file()]
    if missing:
        raise RuntimeError(f"{name}: no {', '.join(missing)}")
    return log_text


# ----------------------------------------------------------------------------
# Sweep output
# ----------------------------------------------------------------------------

def write_csv(path, header, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        for row in rows:
            writer.writerow([f"{value:.9g}" if isinstance(value, float) else value
                             for value in row])


def gain_db(output, level_dbm):
    """Output amplitude over the incident wave's amplitude."""
    incident = np.sqrt(2 * 50 * 1e-3 * 10 ** (level_dbm / 10))
    return float(20 * np.log10(output / incident))


def logged_value(log_text, name):
    found = re.findall(rf"^{name} = (\S+)\s*$", log_text, re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"expected one '{name}' line")
    return float(found[0])


def transistor_gain_db(run, rf_hz, lo_hz):
    """Chain conversion gain by the chain bench's own phasor method."""
    reading = if_phasor(run, rf_hz, lo_hz)
    return 20 * np.log10(abs(reading) / abs(incident_wave(run, rf_hz, lo_hz)))


def write_sweep(folder, model, buffer_dc, swing_dc, chain_runs, compression_runs, chain_log,
                switch_run):
    frequency = model.frequency
    gains = {code: model.conversion_gain_db(code) for code in CODES}
    write_csv(folder / "conversion_gain.csv",
              ["frequency_hz"] + [f"gain_code{code}_db" for code in CODES],
              [[float(f)] + [float(gains[code][i]) for code in CODES]
               for i, f in enumerate(frequency)])
    write_csv(folder / "directivity.csv", ["frequency_hz", "directivity_db"],
              [[float(f), float(d)] for f, d in zip(frequency, model.raw_directivity_db())])

    band = frequency[(frequency >= 0.1e9 - 1) & (frequency <= 2.0e9 + 1)]
    terms = model.raw_terms(band)
    write_csv(folder / "raw_terms.csv",
              ["frequency_hz", "directivity_re", "directivity_im", "source_match_re",
               "source_match_im", "reflection_tracking_re", "reflection_tracking_im"],
              [[float(f)] + [float(part) for name in ("directivity", "source_match",
                                                      "reflection_tracking")
                             for part in (terms[name][i].real, terms[name][i].imag)]
               for i, f in enumerate(band)])

    rows = []
    for name in ("short", "open"):
        levels, outputs, p1db, compressed = compression_curve(model, name, MODEL_LEVELS,
                                                              buffer_dc, swing_dc)
        print(f"model_p1db_{name}_dbm = {p1db:.3f} (compressed {int(compressed)})")
        for level, output in zip(levels, outputs):
            rows.append([name, float(level), float(output), gain_db(output, level)])
    write_csv(folder / "compression.csv", ["load", "incident_dbm", "output_v", "gain_db"], rows)

    rows = []
    for run, (rf_hz, lo_hz) in zip(chain_runs, SWEEP_POINTS + CHECK_POINTS):
        measured = transistor_gain_db(run, rf_hz, lo_hz)
        predicted = float(model.gain_at(rf_hz)[0])
        simulated = int(np.any(abs(model.blocks.mixer_frequency - rf_hz) < 1))
        rows.append([rf_hz, lo_hz, float(measured), predicted, predicted - float(measured),
                     simulated])
        origin = "simulated" if simulated else "interpolated"
        print(f"sweep_gain_{rf_hz / 1e9:.2f}ghz: transistor {measured:.3f} dB, "
              f"model {predicted:.3f} dB, mixer term {origin}")
    write_csv(folder / "transistor_gain.csv",
              ["rf_hz", "lo_hz", "transistor_gain_db", "model_gain_db", "difference_db",
               "mixer_simulated"], rows)

    rows = []
    for name, short_on in (("short", 1), ("open", 0)):
        points = [level_point(run) for run in compression_runs[short_on]]
        p1db, compressed = compression_point(points)
        print(f"transistor_p1db_{name}_dbm = {p1db:.3f} (compressed {int(compressed)})")
        for level, output in points:
            rows.append([name, float(level), float(output), gain_db(output, level)])
    write_csv(folder / "transistor_compression.csv",
              ["load", "incident_dbm", "output_v", "gain_db"], rows)

    off = logged_value(chain_log, "rfin_off_ohm")
    on = logged_value(chain_log, "rfin_on_ohm")
    (folder / "switch_dc.txt").write_text(f"rfin_off_ohm = {off:.6f}\nrfin_on_ohm = {on:.6f}\n")

    # admittance that the switch adds at the port when on: the true load
    # standard, against which the correction's assumed one is judged
    added = -(column(switch_run, "vdrive_on#branch") - column(switch_run, "vdrive_off#branch"))
    write_csv(folder / "switch_admittance.csv", ["frequency_hz", "admittance_re", "admittance_im"],
              [[float(f), float(y.real), float(y.imag)]
               for f, y in zip(np.real(column(switch_run, "frequency")), added)])


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--sweep", action="store_true",
                        help="write the model's curves and transistor points as CSV")
    parser.add_argument("--blocks", action="store_true",
                        help="the model's figures alone, without the chain transient")
    arguments = parser.parse_args()
    if arguments.sweep and arguments.blocks:
        parser.error("--sweep needs the chain transient")

    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    points = SWEEP_POINTS if arguments.sweep else ((RF_HZ, LO_HZ),)
    chain_points = points + CHECK_POINTS if arguments.sweep else points

    # bridge, buffer and IF amplifier, which set the mixer's source and load
    run_deck(folder, "blocks_ac", blocks_ac_deck(header, netlist), ["blocks_ac.txt"])
    ac_run = read_wrdata(folder / "blocks_ac.txt")
    band, if_run = split_ac(ac_run, IF_HZ, BAND)
    source = source_network(np.real(column(band, "frequency")), buffer_impedance(band))
    load = load_network(if_input_impedance(if_run, TOP_CODE), IF_HZ)
    print(f"buffer_network: {source.series_farad * 1e12:.4f} pF in series with "
          f"{source.shunt_ohm:.2f} ohm and {source.shunt_farad * 1e15:.2f} fF, "
          f"misfit {100 * source.misfit:.2f} %")
    print(f"if_load: {load.ohm:.1f} ohm with {load.henry * 1e6:.2f} uH or "
          f"{load.farad * 1e15:.2f} fF a side")

    run_deck(folder, "buffer_dc", buffer_dc_deck(header, netlist), ["buffer_dc.txt"])
    run_deck(folder, "swing_dc", swing_dc_deck(header, netlist), ["swing_dc.txt"])
    mixer_files = [f"mixer_{index}.txt" for index in range(len(points))]
    run_deck(folder, "mixer", ring_deck(header, netlist, points, source, load), mixer_files)

    # chain short transient
    chain_files = [] if arguments.blocks \
        else [f"chain_{index}.txt" for index in range(len(chain_points))]
    if chain_files:
        chain_log = run_deck(folder, "chain",
                             chain_deck(header, netlist, chain_points, arguments.sweep),
                             chain_files)

    blocks = blocks_from_runs(ac_run, [read_wrdata(folder / name) for name in mixer_files],
                              points, IF_HZ, BAND, MIXER_WINDOW, CHAIN_EMF)
    model = ReceiverModel(blocks)
    buffer_dc = buffer_curve(read_wrdata(folder / "buffer_dc.txt"))
    swing_dc = swing_curve(read_wrdata(folder / "swing_dc.txt"))
    chain_runs = [read_wrdata(folder / name) for name in chain_files]
    transistor = None
    if chain_runs:
        transistor = transistor_gain_db(chain_runs[chain_points.index((RF_HZ, LO_HZ))],
                                        RF_HZ, LO_HZ)
    figures = model_figures(model, buffer_dc, swing_dc, transistor, RF_HZ)
    unread = [name for name, value in figures.items() if not np.isfinite(value)]
    if unread:
        raise ValueError(f"no finite value for {', '.join(unread)}")
    for name, value in figures.items():
        print(f"{name} = {value:.5f}")

    if arguments.sweep:
        files = [f"compression_{short_on}_{index}.txt" for short_on in (1, 0)
                 for index in range(len(SWEEP_EMF))]
        run_deck(folder, "compression", compression_deck(header, netlist, SWEEP_EMF), files)
        compression_runs = {short_on: [read_wrdata(folder / f"compression_{short_on}_{index}.txt")
                                       for index in range(len(SWEEP_EMF))]
                            for short_on in (1, 0)}
        run_deck(folder, "switch_ac", switch_ac_deck(header, netlist), ["switch_ac.txt"])
        write_sweep(folder, model, buffer_dc, swing_dc, chain_runs, compression_runs, chain_log,
                    read_wrdata(folder / "switch_ac.txt"))


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        sys.exit(f"model_bench: {error}")
