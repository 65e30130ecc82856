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
from savor import read_wrdata, tone_phasor  # noqa: E402
from savor.compression import compression_point  # noqa: E402
from savor.large_signal import BufferCurve, SwingCurve, compression_curve  # noqa: E402
from savor.receiver import (CODES, TERMINATIONS, TOP_CODE, Blocks, BridgeRuns,  # noqa: E402
                            ReceiverModel, gamma_of, pair_transfer)

# ----------------------------------------------------------------------------
# Bench settings
# ----------------------------------------------------------------------------

RF_HZ              = 2.01e9
LO_HZ              = 2.0e9
IF_HZ              = 10e6
CHAIN_EMF          = 0.065
BAND               = (0.1e9, 2.01e9)
TERMINATION_OHM    = {"short": 1e-6, "open": 1e12, "match": 50.0}
BRIDGE_SOURCE      = 16.8
MIXER_DRIVE        = 0.012
MIXER_STOP         = 140e-9
MIXER_WINDOW       = (40e-9, 140e-9)
GATE_SPAN          = 0.7
GATE_STEP          = 0.05
SWING_SPAN         = 1.0
SWING_STEP         = 0.025
MODEL_LEVELS       = np.arange(-30.0, 10.01, 0.5)

# The ring shows the IF amplifier a switch's on resistance in series with the
# buffer's 194 ohm load, folded down from the LO, so about 240 ohm a side. The
# IF gain is read from the amplifier's own input pins, which makes it nearly
# independent of this value.
IF_SOURCE          = 240.0

# sweep outside CI
SWEEP_POINTS       = ((0.11e9, 0.1e9), (0.5e9, 0.49e9), (1.0e9, 0.99e9), (2.01e9, 2.0e9))
SWEEP_EMF          = (0.116, 0.231, 0.410, 0.651, 0.919, 1.458, 2.311)
COMPRESSION_STOP   = 130e-9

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
                  f"vdd 0 savor_rx"]
        saves += [f"v(port_{name})", f"v(xrx_{name}.ref)", f"vsense_{name}#branch",
                  f"v(xrx_{name}.xbuffer.gatep)", f"v(xrx_{name}.xbuffer.gaten)"]

    # buffer from the bridge's source impedance into the parked mixer
    for drive, (plus, minus) in (("dm", ("0.5", "-0.5")), ("cm", ("1", "1"))):
        lines += [f"xbias_{drive} vdd 0 ibuf_{drive} iif_{drive} vcm_{drive} vmix_{drive} savor_bias",
                  f"vdrivep_{drive} drivep_{drive} 0 dc 0 ac {plus}",
                  f"vdriven_{drive} driven_{drive} 0 dc 0 ac {minus}",
                  f"rsourcep_{drive} drivep_{drive} inp_{drive} {BRIDGE_SOURCE}",
                  f"rsourcen_{drive} driven_{drive} inn_{drive} {BRIDGE_SOURCE}",
                  f"xbuffer_{drive} inp_{drive} inn_{drive} outp_{drive} outn_{drive} vdd 0 "
                  f"ibuf_{drive} savor_buffer",
                  f"rlo_{drive} lo_{drive} 0 50",
                  f"xlo_{drive} lo_{drive} 0 lop_{drive} lon_{drive} vdd 0 savor_lo_driver",
                  f"xmixer_{drive} outp_{drive} outn_{drive} lop_{drive} lon_{drive} mixp_{drive} "
                  f"mixn_{drive} vmix_{drive} 0 savor_mixer",
                  f"xifamp_{drive} mixp_{drive} mixn_{drive} ifp_{drive} ifn_{drive} 0 vdd "
                  f"vcm_{drive} vdd 0 iif_{drive} savor_if_amp",
                  f"cifp_{drive} ifp_{drive} 0 1p",
                  f"cifn_{drive} ifn_{drive} 0 1p",
                  f"rif_{drive} ifp_{drive} ifn_{drive} 10k"]
        saves += [f"v(inp_{drive})", f"v(inn_{drive})", f"v(outp_{drive})", f"v(outn_{drive})"]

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
        if_saves += [f"v(inp_g{code})", f"v(inn_g{code})", f"v(outp_g{code})", f"v(outn_g{code})"]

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


def mixer_deck(header, netlist, points):
    lines = [preamble("SAVOR model: buffer, mixer and LO driver transient", header, netlist),
             ".param rf_hz=2.01g lo_hz=2g",
             "vsupply supply 0 dc {vdd}",
             "lsupply supply supply_l 1n",
             "rsupply supply_l vdd 0.5",
             "xbias vdd 0 ibuf iif vcm vmix savor_bias",
             f"vdrivep drivep 0 dc 0 sin(0 {MIXER_DRIVE / 2:g} {{rf_hz}})",
             f"vdriven driven 0 dc 0 sin(0 {-MIXER_DRIVE / 2:g} {{rf_hz}})",
             f"rsourcep drivep inp {BRIDGE_SOURCE}",
             f"rsourcen driven inn {BRIDGE_SOURCE}",
             "xbuffer inp inn outp outn vdd 0 ibuf savor_buffer",
             "xmixer outp outn lop lon mixp mixn vmix 0 savor_mixer",
             "vlo lo_gen 0 dc 0 sin(0 0.6325 {lo_hz})",
             "rlo lo_gen lo 50",
             "vlo_en lo_en_gen 0 dc {vdd}",
             "rlo_en lo_en_gen lo_en 1k",
             "xlo lo lo_en lop lon vdd 0 savor_lo_driver",
             "vg10 g10_gen 0 dc 0",
             "rg10 g10_gen g10 1k",
             "vg20 g20_gen 0 dc {vdd}",
             "rg20 g20_gen g20 1k",
             "xifamp mixp mixn ifp ifn g10 g20 vcm vdd 0 iif savor_if_amp",
             "cifp ifp 0 1p",
             "cifn ifn 0 1p",
             "rif ifp ifn 10k",
             ".nodeset v(xlo.c)={vdd} v(xlo.d)=0 v(xlo.p1)={vdd} v(xlo.n1)=0",
             "+ v(xlo.p2)=0 v(xlo.n2)={vdd} v(lop)={vdd} v(lon)=0",
             CONTROL_HEAD]
    nodes = "v(inp) v(inn) v(outp) v(outn) v(mixp) v(mixn)"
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
                  "let rfin_off_ohm = v(rfin)/0.2m", 'echo "rfin_off_ohm = $&rfin_off_ohm"',
                  "alterparam term_on=1", "reset", "op",
                  "let rfin_on_ohm = v(rfin)/0.2m", 'echo "rfin_on_ohm = $&rfin_on_ohm"',
                  "alterparam dc_reading=0", "alterparam term_on=0"]
    nodes = "v(ifp) v(ifn) v(port) vshort#branch"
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
    text = expand_root((ROOT / "bench" / "compression.sp").read_text())
    circuit = text.split("\n", 1)[1].split(".control")[0]
    circuit = circuit.replace(f".include {ROOT / 'netlist' / 'savor_rx.spice'}\n", "")
    lines = [preamble("SAVOR model: compression points", header, netlist), circuit,
             CONTROL_HEAD]
    nodes = "v(ifp) v(ifn) v(port) vshort#branch"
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
# Block terms from the simulator's output
# ----------------------------------------------------------------------------

def column(run, name):
    if name not in run:
        raise ValueError(f"no vector {name}")
    return np.asarray(run[name])


def bridge_runs(band):
    frequency = np.real(column(band, "frequency"))
    tables = {key: {} for key in ("port", "ref", "port_amp", "gate_p", "gate_n")}
    for name in TERMINATIONS:
        tables["port"][name] = column(band, f"v(port_{name})")
        tables["ref"][name] = column(band, f"v(xrx_{name}.ref)")
        tables["port_amp"][name] = column(band, f"vsense_{name}#branch")
        tables["gate_p"][name] = column(band, f"v(xrx_{name}.xbuffer.gatep)")
        tables["gate_n"][name] = column(band, f"v(xrx_{name}.xbuffer.gaten)")
    gamma = {name: gamma_of(TERMINATION_OHM[name]) for name in TERMINATIONS}
    return BridgeRuns(frequency=frequency, gamma=gamma, **tables)


def buffer_terms(band):
    drives, outputs = [], []
    for drive in ("dm", "cm"):
        drives.append((column(band, f"v(inp_{drive})"), column(band, f"v(inn_{drive})")))
        outputs.append(column(band, f"v(outp_{drive})") - column(band, f"v(outn_{drive})"))
    return pair_transfer(drives, outputs)


def if_gains(if_run):
    gains = {}
    for code in CODES:
        inputs = column(if_run, f"v(inp_g{code})") - column(if_run, f"v(inn_g{code})")
        outputs = column(if_run, f"v(outp_g{code})") - column(if_run, f"v(outn_g{code})")
        gains[code] = complex(outputs[0] / inputs[0])
    return gains


def tones(rf_hz, lo_hz, target):
    known = [lo_hz, rf_hz, 2 * lo_hz - rf_hz, 2 * lo_hz, rf_hz + lo_hz, 3 * lo_hz,
             rf_hz - lo_hz]
    return tuple(tone for tone in known if abs(tone - target) > 1e3)


def mixer_conversion(run, rf_hz, lo_hz, buffer_p, buffer_n):
    """IF at the mixer output over the RF at its input and over the RF that
    the parked-LO buffer terms predict, and the ratio of those two RF values."""
    time = column(run, "time")
    if_hz = rf_hz - lo_hz

    def phasor(signal, tone):
        return tone_phasor(time, signal, tone, *MIXER_WINDOW, others=tones(rf_hz, lo_hz, tone))

    drive_p = phasor(column(run, "v(inp)"), rf_hz)
    drive_n = phasor(column(run, "v(inn)"), rf_hz)
    rf = phasor(column(run, "v(outp)") - column(run, "v(outn)"), rf_hz)
    intermediate = phasor(column(run, "v(mixp)") - column(run, "v(mixn)"), if_hz)
    predicted = buffer_p * drive_p + buffer_n * drive_n
    return intermediate / rf, intermediate / predicted, rf / predicted


def buffer_curve(run):
    gate_p = column(run, "v(xbuffer.gatep)") - column(run, "v(xbuffer.gbias)")
    gate_n = column(run, "v(xbuffer.gaten)") - column(run, "v(xbuffer.gbias)")
    output = column(run, "v(xbuffer.loadp)") - column(run, "v(xbuffer.loadn)")
    axis_p = np.unique(np.round(gate_p, 6))
    axis_n = np.unique(np.round(gate_n, 6))
    if axis_p.size * axis_n.size != output.size:
        raise ValueError("buffer DC sweep is not a full grid")
    # ngspice sweeps the first source fastest
    table = output.reshape(axis_n.size, axis_p.size)
    if not np.allclose(gate_p.reshape(table.shape)[0], axis_p, atol=1e-5):
        raise ValueError("buffer DC sweep is out of order")
    return BufferCurve(offset_p=axis_p, offset_n=axis_n, output=table)


def swing_curve(run):
    inputs = column(run, "v(swinp)") - column(run, "v(swinn)")
    outputs = column(run, "v(swoutp)") - column(run, "v(swoutn)")
    return SwingCurve(input=inputs, output=outputs)


def transistor_gain_db(run, rf_hz, lo_hz):
    """Chain conversion gain by the chain bench's own phasor method."""
    reading = if_phasor(run, rf_hz, lo_hz)
    return 20 * np.log10(abs(reading) / abs(incident_wave(run, rf_hz, lo_hz)))


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def split_ac(run):
    """The IF point and the band from the one AC sweep."""
    frequency = np.real(column(run, "frequency"))
    at_if = np.flatnonzero(abs(frequency - IF_HZ) < 1)
    in_band = (frequency > BAND[0] - 1) & (frequency < BAND[1] + 1)
    if at_if.size != 1 or np.count_nonzero(in_band) < 2:
        raise ValueError("AC sweep lacks the IF point or the band")
    return ({name: values[in_band] for name, values in run.items()},
            {name: values[at_if] for name, values in run.items()})


def build_model(run, mixer_runs, points):
    """Receiver model from the block runs; mixer_runs pair with points."""
    band, if_run = split_ac(run)
    bridge = bridge_runs(band)
    buffer_p, buffer_n = buffer_terms(band)

    # A parked ring ties the buffer to the mixer's 2 pF IF capacitor, which a
    # running ring does not, so with the LO running the buffer's output reads
    # about 6 dB above the parked-LO prediction. The mixer term is therefore
    # referred to that prediction, which carries the change of load with it.
    conversions, plain, loading = [], [], []
    for transient, (rf_hz, lo_hz) in zip(mixer_runs, points):
        index = np.argmin(abs(bridge.frequency - rf_hz))
        if abs(bridge.frequency[index] - rf_hz) > 1e6:
            raise ValueError(f"no buffer term at {rf_hz:g} Hz")
        direct, referred, ratio = mixer_conversion(transient, rf_hz, lo_hz,
                                                   buffer_p[index], buffer_n[index])
        conversions.append(referred)
        plain.append(direct)
        loading.append(ratio)
    blocks = Blocks(bridge=bridge, buffer_p=buffer_p, buffer_n=buffer_n,
                    mixer_frequency=np.array([rf for rf, _ in points]),
                    mixer_conversion=np.array(conversions), if_gain=if_gains(if_run),
                    emf=CHAIN_EMF)
    return ReceiverModel(blocks), plain, loading


def model_figures(model, buffer_dc, swing_dc, chain_run, plain, loading,
                  rf_hz=RF_HZ, lo_hz=LO_HZ):
    """Figures of the model, and of the chain's short transient at rf_hz if given."""
    gain = {code: model.at(model.conversion_gain_db(code), rf_hz)[0].real for code in CODES}
    at_rf = np.argmin(abs(model.frequency - rf_hz))
    in_band = model.frequency <= 2.0e9 + 1
    figures = {}
    if chain_run is not None:
        transistor = transistor_gain_db(chain_run, rf_hz, lo_hz)
        figures = {"gain_error_db": abs(gain[TOP_CODE] - transistor),
                   "transistor_gain_db": transistor}
    figures |= {"gain_db": gain[TOP_CODE],
                "gain_code10_db": gain[10],
                "gain_code0_db": gain[0],
                "directivity_db": float(np.min(model.raw_directivity_db()[in_band])),
                "bridge_db": 20 * np.log10(abs(model.bridge.port["short"][at_rf]
                                               - model.bridge.ref["short"][at_rf])
                                           / abs(model.incident("short")[at_rf])),
                "buffer_gain_db": 20 * np.log10(abs(model.blocks.buffer_p[at_rf]
                                                    - model.blocks.buffer_n[at_rf]) / 2),
                "buffer_cm_to_dm_db": 20 * np.log10(abs(model.blocks.buffer_p[at_rf]
                                                        + model.blocks.buffer_n[at_rf])
                                                    / abs(model.blocks.buffer_p[at_rf]
                                                          - model.blocks.buffer_n[at_rf]) * 2),
                "mixer_db": 20 * np.log10(abs(model.at(model.mixer(), rf_hz)[0])),
                "mixer_plain_db": 20 * np.log10(abs(plain[-1])),
                "mixer_loading_db": 20 * np.log10(abs(loading[-1]))}
    for code in CODES:
        figures[f"if_gain_code{code}_db"] = 20 * np.log10(abs(model.blocks.if_gain[code]))
    for name in ("short", "open"):
        _, _, p1db, compressed = compression_curve(model, name, MODEL_LEVELS, buffer_dc,
                                                   swing_dc, rf_hz)
        figures[f"p1db_{name}_dbm"] = p1db
        figures[f"compressed_{name}"] = int(compressed)
    figures["p1db_dbm"] = figures["p1db_short_dbm"]
    return figures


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
    for run, (rf_hz, lo_hz) in zip(chain_runs, SWEEP_POINTS):
        measured = transistor_gain_db(run, rf_hz, lo_hz)
        predicted = model.at(gains[TOP_CODE], rf_hz)[0].real
        rows.append([rf_hz, lo_hz, float(measured), float(predicted),
                     float(predicted - measured)])
        print(f"sweep_gain_{rf_hz / 1e9:.2f}ghz: transistor {measured:.3f} dB, "
              f"model {predicted:.3f} dB")
    write_csv(folder / "transistor_gain.csv",
              ["rf_hz", "lo_hz", "transistor_gain_db", "model_gain_db", "difference_db"], rows)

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

    # block simulations
    run_deck(folder, "blocks_ac", blocks_ac_deck(header, netlist), ["blocks_ac.txt"])
    run_deck(folder, "buffer_dc", buffer_dc_deck(header, netlist), ["buffer_dc.txt"])
    run_deck(folder, "swing_dc", swing_dc_deck(header, netlist), ["swing_dc.txt"])
    mixer_files = [f"mixer_{index}.txt" for index in range(len(points))]
    run_deck(folder, "mixer", mixer_deck(header, netlist, points), mixer_files)

    # chain short transient
    chain_files = [] if arguments.blocks else [f"chain_{index}.txt" for index in range(len(points))]
    if chain_files:
        chain_log = run_deck(folder, "chain", chain_deck(header, netlist, points, arguments.sweep),
                             chain_files)

    model, plain, loading = build_model(read_wrdata(folder / "blocks_ac.txt"),
                                        [read_wrdata(folder / name) for name in mixer_files],
                                        points)
    buffer_dc = buffer_curve(read_wrdata(folder / "buffer_dc.txt"))
    swing_dc = swing_curve(read_wrdata(folder / "swing_dc.txt"))
    chain_runs = [read_wrdata(folder / name) for name in chain_files]
    figures = model_figures(model, buffer_dc, swing_dc, chain_runs[-1] if chain_runs else None,
                            plain, loading)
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
