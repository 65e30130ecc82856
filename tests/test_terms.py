# ============================================================================
# test_terms.py  Block terms from synthetic waveforms
# ============================================================================

import numpy as np
import pytest

from savor.receiver import CODES, TERMINATIONS, ReceiverModel
from savor.terms import (TERMINATION_OHM, SourceNetwork, blocks_from_runs, bridge_runs,
                         buffer_curve, buffer_impedance, buffer_terms, if_gains,
                         if_input_impedance, load_network, ring_terms, source_network,
                         split_ac, swing_curve)

IF_HZ = 10e6
BAND = (0.1e9, 2.01e9)
FREQUENCY = np.array([IF_HZ, 0.1e9, 0.5e9, 1.0e9, 1.5e9, 2.01e9])
WINDOW = (40e-9, 140e-9)
HP, HN = 0.9 + 0.2j, -1.1 - 0.1j
OUTPUT_OHM = 280 - 215j
IF_INPUT_OHM = 4300 + 560j
IF_GAIN = {0: 1.0 + 0.01j, 10: 3.1 - 0.2j, 20: 9.5 + 1.0j}


def bridge_nodes(load_ohm):
    """Port, ref and load current of the 25/25/51 ohm bridge, 1 V behind 50 ohm."""
    admittance = np.array([[1 / 50 + 2 / 25, -1 / 25, -1 / 25],
                           [-1 / 25, 1 / 25 + 1 / load_ohm, 0],
                           [-1 / 25, 0, 1 / 25 + 1 / 51]], dtype=complex)
    _, port, ref = np.linalg.solve(admittance, np.array([1 / 50, 0, 0], dtype=complex))
    return port, ref, port / load_ohm


def synthetic_ac(buffer_scale=1.0):
    """One AC sweep as the model bench's deck writes it."""
    ones = np.ones(FREQUENCY.size, dtype=complex)
    run = {"frequency": FREQUENCY.copy()}
    for name in TERMINATIONS:
        port, ref, amp = bridge_nodes(TERMINATION_OHM[name])
        run[f"v(port_{name})"] = port * ones
        run[f"v(xrx_{name}.ref)"] = ref * ones
        run[f"vsense_{name}#branch"] = amp * ones
        run[f"v(xrx_{name}.xbuffer.gatep)"] = 0.9 * port * ones
        run[f"v(xrx_{name}.xbuffer.gaten)"] = 0.9 * ref * ones
    for drive, (plus, minus) in (("dm", (0.45, -0.47)), ("cm", (0.98, 0.97))):
        run[f"v(inp_{drive})"] = plus * ones
        run[f"v(inn_{drive})"] = minus * ones
        output = buffer_scale * (HP * plus + HN * minus)
        run[f"v(outp_{drive})"] = 1.5 + output / 2 * ones
        run[f"v(outn_{drive})"] = 1.5 - output / 2 * ones
    run["v(outp_z)"] = 0.5 * ones
    run["v(outn_z)"] = -0.5 * ones
    run["voutp_z#branch"] = -1 / OUTPUT_OHM * ones
    run["voutn_z#branch"] = 1 / OUTPUT_OHM * ones
    for code in CODES:
        into = 0.4 / IF_INPUT_OHM
        run[f"v(inp_g{code})"] = 0.2 * ones
        run[f"v(inn_g{code})"] = -0.2 * ones
        run[f"v(outp_g{code})"] = IF_GAIN[code] * 0.2 * ones
        run[f"v(outn_g{code})"] = -IF_GAIN[code] * 0.2 * ones
        run[f"vifp_g{code}#branch"] = -into * ones
        run[f"vifn_g{code}#branch"] = into * ones
    return run


def synthetic_ring(rf_hz=2.01e9, lo_hz=2.0e9, conversion=0.9 * np.exp(0.3j),
                   impedance=520 - 160j, ring_volt=0.008, stray=True):
    """A running ring's transient with LO feedthrough and image tones."""
    time = np.arange(0, 140e-9, 10e-12)
    if_hz = rf_hz - lo_hz
    ring = ring_volt * np.exp(0.7j)
    current = ring / impedance
    intermediate = conversion * ring

    def tone(phasor, frequency):
        return np.real(phasor * np.exp(2j * np.pi * frequency * time))

    extra = 0.05 * np.cos(2 * np.pi * lo_hz * time) + 0.002 * np.cos(
        2 * np.pi * (2 * lo_hz - rf_hz) * time) if stray else 0 * time
    return {"time": time,
            "v(rfp)": 0.54 + tone(ring / 2, rf_hz) + extra,
            "v(rfn)": 0.54 - tone(ring / 2, rf_hz) + extra,
            "vsensep#branch": tone(current, rf_hz) + 1e-4 * extra,
            "vsensen#branch": -tone(current, rf_hz) + 1e-4 * extra,
            "v(ifp)": 0.54 + tone(intermediate / 2, if_hz) + 0.1 * extra,
            "v(ifn)": 0.54 - tone(intermediate / 2, if_hz) + 0.1 * extra}


# ----------------------------------------------------------------------------
# AC terms
# ----------------------------------------------------------------------------

def test_split_ac_finds_the_if_point_and_the_band():
    band, at_if = split_ac(synthetic_ac(), IF_HZ, BAND)
    assert band["frequency"] == pytest.approx(FREQUENCY[1:])
    assert at_if["frequency"] == pytest.approx([IF_HZ])
    run = synthetic_ac()
    run = {name: values[1:] for name, values in run.items()}
    with pytest.raises(ValueError):
        split_ac(run, IF_HZ, BAND)


def test_bridge_runs_and_missing_vector():
    band, _ = split_ac(synthetic_ac(), IF_HZ, BAND)
    bridge = bridge_runs(band)
    port, ref, _ = bridge_nodes(1e-6)
    assert bridge.ref["short"] == pytest.approx(ref * np.ones(5))
    assert bridge.gamma["short"] == pytest.approx(-1, abs=1e-6)
    del band["v(xrx_open.ref)"]
    with pytest.raises(ValueError):
        bridge_runs(band)


def test_buffer_terms_open_circuit():
    band, _ = split_ac(synthetic_ac(), IF_HZ, BAND)
    plus, minus = buffer_terms(band)
    assert plus == pytest.approx(HP * np.ones(5))
    assert minus == pytest.approx(HN * np.ones(5))
    band["v(outp_cm)"] = band["v(outp_cm)"] * np.nan
    with pytest.raises(ValueError):
        buffer_terms(band)


def test_buffer_impedance_sign_and_scale():
    band, _ = split_ac(synthetic_ac(), IF_HZ, BAND)
    assert buffer_impedance(band) == pytest.approx(OUTPUT_OHM * np.ones(5))
    band["voutn_z#branch"] = band["voutp_z#branch"]
    with pytest.raises(ValueError):
        buffer_impedance(band)


def test_if_gain_and_input_impedance():
    _, at_if = split_ac(synthetic_ac(), IF_HZ, BAND)
    gains = if_gains(at_if)
    assert [gains[code] for code in CODES] == pytest.approx([IF_GAIN[code] for code in CODES])
    assert if_input_impedance(at_if, 20) == pytest.approx(IF_INPUT_OHM)
    del at_if["v(outn_g10)"]
    with pytest.raises(ValueError):
        if_gains(at_if)


# ----------------------------------------------------------------------------
# Networks
# ----------------------------------------------------------------------------

def test_source_network_recovered():
    frequency = np.linspace(0.1e9, 2.01e9, 40)
    known = SourceNetwork(3.2e-12, 190.0, 250e-15, 0.0)
    found = source_network(frequency, 2 * known.impedance(frequency))
    assert found.series_farad == pytest.approx(3.2e-12, rel=0.01)
    assert found.shunt_ohm == pytest.approx(190.0, rel=0.01)
    assert found.shunt_farad == pytest.approx(250e-15, rel=0.02)
    assert found.misfit < 0.005


def test_source_network_that_does_not_fit_fails():
    frequency = np.linspace(0.1e9, 2.01e9, 40)
    known = SourceNetwork(3.2e-12, 190.0, 250e-15, 0.0)
    ringing = 2 * known.impedance(frequency) * (1 + 0.3 * np.sin(frequency / 1e8))
    with pytest.raises(ValueError):
        source_network(frequency, ringing)
    with pytest.raises(ValueError):
        source_network(frequency[:2], 2 * known.impedance(frequency[:2]))
    with pytest.raises(ValueError):
        source_network(frequency, -2 * known.impedance(frequency))


def test_load_network_exact_at_the_if():
    omega = 2 * np.pi * IF_HZ
    inductive = load_network(IF_INPUT_OHM, IF_HZ)
    side = 1 / (1 / inductive.ohm + 1 / (1j * omega * inductive.henry))
    assert 2 * side == pytest.approx(IF_INPUT_OHM)
    assert inductive.farad == 0
    capacitive = load_network(4000 - 300j, IF_HZ)
    side = 1 / (1 / capacitive.ohm + 1j * omega * capacitive.farad)
    assert 2 * side == pytest.approx(4000 - 300j)
    assert capacitive.henry == 0
    with pytest.raises(ValueError):
        load_network(-4000 + 10j, IF_HZ)


# ----------------------------------------------------------------------------
# Ring transient
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("rf_hz, lo_hz", [(2.01e9, 2.0e9), (0.5e9, 0.49e9)])
def test_ring_terms_recovered(rf_hz, lo_hz):
    conversion, impedance = ring_terms(synthetic_ring(rf_hz, lo_hz), rf_hz, lo_hz, WINDOW)
    assert conversion == pytest.approx(0.9 * np.exp(0.3j), rel=1e-3)
    assert impedance == pytest.approx(520 - 160j, rel=1e-3)


def test_dead_ring_fails():
    with pytest.raises(ValueError):
        ring_terms(synthetic_ring(conversion=0.01), 2.01e9, 2.0e9, WINDOW)
    with pytest.raises(ValueError):
        ring_terms(synthetic_ring(ring_volt=0.0, stray=False), 2.01e9, 2.0e9, WINDOW)
    run = synthetic_ring()
    del run["vsensen#branch"]
    with pytest.raises(ValueError):
        ring_terms(run, 2.01e9, 2.0e9, WINDOW)


def test_garbled_ring_fails():
    run = synthetic_ring()
    run["v(ifp)"] = run["v(ifp)"][:-10]
    with pytest.raises(ValueError):
        ring_terms(run, 2.01e9, 2.0e9, WINDOW)


# ----------------------------------------------------------------------------
# DC curves
# ----------------------------------------------------------------------------

def test_buffer_curve_grid_read_and_garbled_grid_fails():
    offsets = np.array([-0.1, 0.0, 0.1])
    gate_p, gate_n = np.meshgrid(offsets, offsets)
    run = {"v(xbuffer.gatep)": 1 + gate_p.ravel(), "v(xbuffer.gaten)": 1 + gate_n.ravel(),
           "v(xbuffer.gbias)": np.ones(9),
           "v(xbuffer.loadp)": 1.5 - gate_p.ravel(), "v(xbuffer.loadn)": 1.5 - gate_n.ravel()}
    curve = buffer_curve(run)
    assert curve.output[0, 2] == pytest.approx(-0.1 - 0.1)
    run = {name: values[:-1] for name, values in run.items()}
    with pytest.raises(ValueError):
        buffer_curve(run)


def test_swing_curve_and_missing_output():
    inputs = np.linspace(-0.5, 0.5, 11)
    run = {"v(swinp)": 0.5 + inputs / 2, "v(swinn)": 0.5 - inputs / 2,
           "v(swoutp)": 0.5 - inputs, "v(swoutn)": 0.5 + inputs}
    curve = swing_curve(run)
    assert curve.output == pytest.approx(-2 * inputs)
    del run["v(swoutn)"]
    with pytest.raises(ValueError):
        swing_curve(run)


# ----------------------------------------------------------------------------
# Blocks
# ----------------------------------------------------------------------------

def model_from(ac_run, conversion=0.9 * np.exp(0.3j)):
    points = ((1.0e9, 0.99e9), (2.01e9, 2.0e9))
    rings = [synthetic_ring(rf, lo, conversion=conversion) for rf, lo in points]
    return ReceiverModel(blocks_from_runs(ac_run, rings, points, IF_HZ, BAND, WINDOW, 0.065))


def test_blocks_give_the_cascade_of_their_terms():
    model = model_from(synthetic_ac())
    port, ref, amp = bridge_nodes(1e-6)
    loading = (520 - 160j) / (520 - 160j + OUTPUT_OHM)
    expected = IF_GAIN[20] * 0.9 * np.exp(0.3j) * loading * (HP * port + HN * ref)
    assert model.reading("short")[-1] == pytest.approx(expected, rel=1e-3)
    assert model.conversion_gain_db()[-1] == pytest.approx(
        20 * np.log10(abs(expected) / abs(25 * amp)), abs=0.01)


@pytest.mark.parametrize("scale", [2.0, -1.0])
def test_buffer_output_scaled_in_the_run_moves_the_model(scale):
    plain = model_from(synthetic_ac())
    scaled = model_from(synthetic_ac(buffer_scale=scale))
    change = scaled.reading("short") / plain.reading("short")
    assert 20 * np.log10(abs(change)) == pytest.approx(20 * np.log10(abs(scale)) * np.ones(5),
                                                       abs=1e-6)
    assert abs(np.degrees(np.angle(change))) == pytest.approx(
        (0 if scale > 0 else 180) * np.ones(5), abs=1e-6)


def test_mixer_term_scaled_in_the_run_moves_the_model():
    plain = model_from(synthetic_ac())
    scaled = model_from(synthetic_ac(), conversion=1.8 * np.exp(0.3j))
    assert scaled.conversion_gain_db() - plain.conversion_gain_db() == pytest.approx(
        20 * np.log10(2) * np.ones(5), abs=1e-3)


def test_blocks_need_one_ring_run_a_point():
    with pytest.raises(ValueError):
        blocks_from_runs(synthetic_ac(), [synthetic_ring()], ((1.0e9, 0.99e9), (2.01e9, 2.0e9)),
                         IF_HZ, BAND, WINDOW, 0.065)
