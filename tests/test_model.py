# ============================================================================
# test_model.py  Receiver model and its bench on known answers
# ============================================================================

import numpy as np
import pytest

import model_bench
from savor.figures import model_figures
from savor.large_signal import (BufferCurve, SwingCurve, buffer_compression,
                                compression_curve, swing_compression)
from savor.receiver import (TERMINATIONS, Blocks, BridgeRuns, ReceiverModel,
                            bilinear_terms, gamma_of, interpolate_complex,
                            interpolate_period, pair_transfer, reading_from_terms)

FREQUENCY = np.linspace(0.1e9, 2.01e9, 5)
OHM = {"short": 1e-6, "open": 1e12, "match": 50.0}
IF_GAIN = {0: 1.0, 10: 10 ** 0.5, 20: 10.0}


# ----------------------------------------------------------------------------
# Ideal bridge
# ----------------------------------------------------------------------------

def bridge_nodes(load_ohm, arm_a=25.0, arm_b=25.0, reference=51.0):
    """Port, ref and load current of a resistive bridge, 1 V EMF behind 50 ohm."""
    admittance = np.array([[1 / 50 + 1 / arm_a + 1 / arm_b, -1 / arm_a, -1 / arm_b],
                           [-1 / arm_a, 1 / arm_a + 1 / load_ohm, 0],
                           [-1 / arm_b, 0, 1 / arm_b + 1 / reference]], dtype=complex)
    rfin, port, ref = np.linalg.solve(admittance, np.array([1 / 50, 0, 0], dtype=complex))
    return port, ref, port / load_ohm


def ideal_blocks(buffer_p=1.0, buffer_n=-1.0, mixer=1.0, output_ohm=1e-9, ring_ohm=1e9,
                 **bridge):
    tables = {key: {} for key in ("port", "ref", "port_amp", "gate_p", "gate_n")}
    ones = np.ones_like(FREQUENCY)
    for name in TERMINATIONS:
        port, ref, amp = bridge_nodes(OHM[name], **bridge)
        tables["port"][name] = port * ones
        tables["ref"][name] = ref * ones
        tables["port_amp"][name] = amp * ones
        tables["gate_p"][name] = port * ones
        tables["gate_n"][name] = ref * ones
    runs = BridgeRuns(frequency=FREQUENCY,
                      gamma={name: gamma_of(OHM[name]) for name in TERMINATIONS}, **tables)
    return Blocks(bridge=runs, buffer_p=buffer_p * ones.astype(complex),
                  buffer_n=buffer_n * ones.astype(complex),
                  buffer_impedance=output_ohm * ones.astype(complex),
                  mixer_frequency=np.array([2.01e9]),
                  mixer_conversion=np.array([mixer], dtype=complex),
                  ring_impedance=np.array([ring_ohm], dtype=complex), if_gain=dict(IF_GAIN),
                  emf=0.065)


def test_ideal_bridge_gain_per_code():
    model = ReceiverModel(ideal_blocks())

    # short: port at 0 V, ref at rfin Rref/(Rb+Rref), incident 25 I = rfin
    expected = 20 * np.log10(51 / 76)
    assert model.conversion_gain_db(0) == pytest.approx(expected * np.ones(5), abs=1e-6)
    assert model.conversion_gain_db(10) == pytest.approx((expected + 10) * np.ones(5), abs=1e-6)
    assert model.conversion_gain_db(20) == pytest.approx((expected + 20) * np.ones(5), abs=1e-6)


@pytest.mark.parametrize("scale", [2.0, 0.5])
def test_buffer_term_scaled_moves_the_gain(scale):
    plain = ReceiverModel(ideal_blocks())
    scaled = ReceiverModel(ideal_blocks(buffer_p=scale, buffer_n=-scale))
    assert scaled.conversion_gain_db() - plain.conversion_gain_db() \
        == pytest.approx(20 * np.log10(scale) * np.ones(5), abs=1e-9)


def test_buffer_term_of_opposite_sign_turns_the_phase():
    plain = ReceiverModel(ideal_blocks()).reading("short")
    flipped = ReceiverModel(ideal_blocks(buffer_p=-1.0, buffer_n=1.0)).reading("short")
    assert abs(flipped) == pytest.approx(abs(plain))
    assert np.degrees(abs(np.angle(flipped / plain))) == pytest.approx(180 * np.ones(5))


def test_ring_loading_divides_the_buffer_output():
    # a ring of the buffer's own output impedance halves the output
    plain = ReceiverModel(ideal_blocks())
    loaded = ReceiverModel(ideal_blocks(output_ohm=300 - 200j, ring_ohm=300 - 200j))
    assert loaded.conversion_gain_db() - plain.conversion_gain_db() \
        == pytest.approx(-20 * np.log10(2) * np.ones(5), abs=1e-6)
    heavy = ReceiverModel(ideal_blocks(output_ohm=300.0, ring_ohm=100.0))
    assert heavy.ring_loading() == pytest.approx(0.25 * np.ones(5))


def test_interpolation_of_gain_in_decibels():
    blocks = ideal_blocks()
    blocks.mixer_frequency = np.array([FREQUENCY[0], FREQUENCY[-1]])
    blocks.mixer_conversion = np.array([1.0, 10.0], dtype=complex)
    blocks.ring_impedance = np.array([1e9, 1e9], dtype=complex)
    model = ReceiverModel(blocks)
    gains = model.conversion_gain_db()
    middle = (FREQUENCY[1] + FREQUENCY[2]) / 2
    assert model.gain_at(middle)[0] == pytest.approx((gains[1] + gains[2]) / 2)
    with pytest.raises(TypeError):
        interpolate_complex(FREQUENCY, gains, [middle])


def test_mixer_terms_interpolated_in_the_period():
    # a term of the form a + b/f comes back exactly between its points
    points = np.array([0.11e9, 0.5e9, 2.01e9])
    phase = np.exp(0.3j)
    values = (0.2 + 1e8 / points) * phase
    between = np.array([0.26e9, 1.51e9])
    found = interpolate_period(points, values, between)
    assert found == pytest.approx((0.2 + 1e8 / between) * phase)
    assert interpolate_period(points, values, [0.05e9, 3e9]) == pytest.approx(values[[0, -1]])
    with pytest.raises(ValueError):
        interpolate_period(points, values, [0.0])


def test_model_interpolates_the_ring_in_the_period():
    blocks = ideal_blocks(output_ohm=300.0)
    blocks.mixer_frequency = np.array([FREQUENCY[0], FREQUENCY[-1]])
    blocks.mixer_conversion = np.array([1.0, 1.0], dtype=complex)
    blocks.ring_impedance = 300 + 3e10 / blocks.mixer_frequency + 0j
    model = ReceiverModel(blocks)
    assert model.ring_impedance() == pytest.approx(300 + 3e10 / FREQUENCY)


def test_passive_impedances_required():
    with pytest.raises(ValueError):
        ReceiverModel(ideal_blocks(ring_ohm=-100.0))
    with pytest.raises(ValueError):
        ReceiverModel(ideal_blocks(output_ohm=-5j))


def test_ideal_bridge_directivity():
    model = ReceiverModel(ideal_blocks())
    port, ref, _ = bridge_nodes(1e-6)
    short = abs(port - ref)
    port, ref, _ = bridge_nodes(50.0)
    expected = 20 * np.log10(short / abs(port - ref))
    assert expected == pytest.approx(40.0, abs=1.5)
    assert model.raw_directivity_db() == pytest.approx(expected * np.ones(5), abs=1e-6)


def test_balanced_bridge_has_no_directivity_error():
    model = ReceiverModel(ideal_blocks(reference=50.0))
    terms = model.raw_terms(FREQUENCY)
    assert np.max(abs(terms["directivity"])) < 1e-9


def load_of(gamma):
    if gamma == -1:
        return 1e-12
    if gamma == 1:
        return 1e15
    return 50 * (1 + gamma) / (1 - gamma)


@pytest.mark.parametrize("gamma", [-1.0, 0.0, 1.0, 0.3j, -0.5 + 0.2j])
def test_raw_terms_give_the_reading(gamma):
    model = ReceiverModel(ideal_blocks(mixer=0.5 * np.exp(0.4j)))
    terms = model.raw_terms(np.array([1e9]))
    assert set(terms) == {"directivity", "source_match", "reflection_tracking"}
    assert all(np.iscomplexobj(value) for value in terms.values())

    port, ref, _ = bridge_nodes(load_of(gamma))
    expected = 0.065 * IF_GAIN[20] * 0.5 * np.exp(0.4j) * (port - ref)
    assert reading_from_terms(terms, gamma)[0] == pytest.approx(expected, rel=1e-6, abs=1e-12)


def test_source_match_of_the_ideal_bridge():
    # port sees Ra in series with rfin's 50 ohm against Rb + Rref
    model = ReceiverModel(ideal_blocks())
    source = 25 + 1 / (1 / 50 + 1 / (25 + 51))
    terms = model.raw_terms(np.array([1e9]))
    assert terms["source_match"][0] == pytest.approx(gamma_of(source), abs=1e-6)


def test_common_mode_conversion_moves_directivity():
    with np.errstate(divide="ignore"):
        clean = ReceiverModel(ideal_blocks(reference=50.0)).raw_directivity_db()
    leaky = ReceiverModel(ideal_blocks(buffer_p=1.01, buffer_n=-0.99, reference=50.0))
    assert np.all(clean > 150)
    assert np.all(leaky.raw_directivity_db() < 60)


def test_raw_terms_outside_band_fail():
    model = ReceiverModel(ideal_blocks())
    with pytest.raises(ValueError):
        model.raw_terms(np.array([3e9]))


def test_blocks_of_wrong_length_or_missing_code_fail():
    blocks = ideal_blocks()
    blocks.buffer_p = blocks.buffer_p[:3]
    with pytest.raises(ValueError):
        ReceiverModel(blocks)
    blocks = ideal_blocks()
    del blocks.if_gain[10]
    with pytest.raises(ValueError):
        ReceiverModel(blocks)
    blocks = ideal_blocks()
    blocks.bridge.port["open"] = blocks.bridge.port["open"] * np.nan
    with pytest.raises(ValueError):
        ReceiverModel(blocks)


# ----------------------------------------------------------------------------
# Linear algebra
# ----------------------------------------------------------------------------

def test_bilinear_terms_recovered():
    a, b, c = 0.1 - 0.2j, 0.7 + 0.1j, 0.2 - 0.05j
    gammas = np.array([-1, 1, 0.5j])
    readings = (a + b * gammas) / (1 - c * gammas)
    found = bilinear_terms(gammas, readings[:, None])
    assert [value[0] for value in found] == pytest.approx([a, b, c])


def test_bilinear_terms_need_distinct_loads():
    with pytest.raises(ValueError):
        bilinear_terms([-1, -1, 0], np.ones((3, 1)))


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_pair_transfer_either_order(order):
    plus, minus = 0.9 + 0.1j, -1.1 + 0.05j
    drives = [(np.array([0.5]), np.array([-0.5])), (np.array([1.0]), np.array([1.0]))]
    outputs = [plus * p + minus * n for p, n in drives]
    found = pair_transfer([drives[i] for i in order], [outputs[i] for i in order])
    assert found[0][0] == pytest.approx(plus)
    assert found[1][0] == pytest.approx(minus)


def test_pair_transfer_dependent_drives_fail():
    drives = [(np.array([0.5]), np.array([-0.5])), (np.array([1.0]), np.array([-1.0]))]
    with pytest.raises(ValueError):
        pair_transfer(drives, [np.array([1.0]), np.array([2.0])])


# ----------------------------------------------------------------------------
# Large signal
# ----------------------------------------------------------------------------

AXIS = np.linspace(-0.6, 0.6, 49)


def limiter_curve(limit, slope=2.0):
    offset_p, offset_n = np.meshgrid(AXIS, AXIS)
    return BufferCurve(offset_p=AXIS, offset_n=AXIS,
                       output=np.clip(slope * (offset_p - offset_n), -limit, limit))


def clipped_fundamental(ratio):
    """Fundamental of a hard-limited sine over its linear value, limit/peak = ratio."""
    return (2 / np.pi) * (np.arcsin(ratio) + ratio * np.sqrt(1 - ratio ** 2))


def test_linear_buffer_does_not_compress():
    factors = buffer_compression(limiter_curve(10.0), 0.3, -0.3, [0.1, 0.5, 0.9])
    assert factors == pytest.approx([1, 1, 1], abs=1e-9)


def test_limiter_compresses_as_expected():
    # differential gate swing 2 x 0.25 a, output peak 2 x 0.5 a against a 0.2 V limit
    amplitude = 0.8
    factor = buffer_compression(limiter_curve(0.2), 0.25, -0.25, [amplitude])[0]
    assert factor == pytest.approx(clipped_fundamental(0.2 / (2 * 0.5 * amplitude)), rel=0.02)


def test_common_mode_drive_of_a_pure_differential_buffer():
    assert buffer_compression(limiter_curve(0.2), 0.3, 0.3 + 0.01, [1.0])[0] \
        == pytest.approx(1.0, abs=1e-6)


def test_swing_limit_compresses():
    inputs = np.linspace(-1, 1, 201)
    curve = SwingCurve(input=inputs, output=np.clip(inputs, -0.3, 0.3))
    assert swing_compression(curve, [0.2])[0] == pytest.approx(1.0, abs=1e-9)
    assert swing_compression(curve, [0.6])[0] == pytest.approx(clipped_fundamental(0.5),
                                                              rel=0.02)


def test_swing_beyond_the_curve_fails():
    inputs = np.linspace(-0.5, 0.5, 11)
    with pytest.raises(ValueError):
        swing_compression(SwingCurve(input=inputs, output=inputs), [0.6])


def test_compression_point_of_an_ideal_receiver():
    # buffer limits at 0.2 V differential; the short's gate swing is |ref| per EMF
    model = ReceiverModel(ideal_blocks())
    inputs = np.linspace(-2, 2, 401)
    swing = SwingCurve(input=inputs, output=inputs)
    levels = np.arange(-30, 10.01, 0.25)
    _, outputs, p1db, compressed = compression_curve(model, "short", levels,
                                                     limiter_curve(0.2, slope=1.0), swing)
    assert compressed

    # 1 dB down where limit/peak solves the clipped fundamental to 0.891
    ratios = np.linspace(0.3, 1, 70001)
    ratio = ratios[np.argmin(abs(clipped_fundamental(ratios) - 10 ** (-1 / 20)))]
    _, ref, amp = bridge_nodes(1e-6)
    per_incident = abs(ref) / abs(25 * amp)
    peak = 0.2 / ratio / per_incident
    assert p1db == pytest.approx(10 * np.log10(peak ** 2 / 100 * 1e3), abs=0.15)


# ----------------------------------------------------------------------------
# Bench readings
# ----------------------------------------------------------------------------

def test_transistor_gain_from_synthetic_chain():
    rf_hz, lo_hz = 2.01e9, 2.0e9
    time = np.arange(0, 300e-9, 10e-12)
    amp = 0.7e-3
    run = {"time": time, "v(port)": np.zeros_like(time), "v(vss)": np.zeros_like(time),
           "vshort#branch": amp * np.cos(2 * np.pi * rf_hz * time),
           "v(ifp)": 0.5 + 3.0 * 25 * amp * np.cos(2 * np.pi * 10e6 * time + 0.3) / 2,
           "v(ifn)": 0.5 - 3.0 * 25 * amp * np.cos(2 * np.pi * 10e6 * time + 0.3) / 2}
    assert model_bench.transistor_gain_db(run, rf_hz, lo_hz) == pytest.approx(
        20 * np.log10(3.0), abs=1e-3)


def test_garbled_wrdata_fails(tmp_path):
    path = tmp_path / "blocks_ac.txt"
    path.write_text(" frequency v(port_short)\n 1e8 abc\n")
    with pytest.raises(ValueError):
        model_bench.read_wrdata(path)


def test_failed_simulation_raises(tmp_path):
    deck = "broken deck\nr1 a 0\n.control\nrun\nwrdata out.txt v(a)\n.endc\n.end\n"
    with pytest.raises(RuntimeError):
        model_bench.run_deck(tmp_path, "broken", deck, ["out.txt"])


def test_simulation_without_output_raises(tmp_path):
    deck = "quiet deck\nr1 a 0 1k\nv1 a 0 dc 1\n.control\nop\n.endc\n.end\n"
    with pytest.raises(RuntimeError):
        model_bench.run_deck(tmp_path, "quiet", deck, ["out.txt"])


def test_logged_switch_reading():
    assert model_bench.logged_value("rfin_off_ohm = 76.5\n", "rfin_off_ohm") == 76.5
    with pytest.raises(ValueError):
        model_bench.logged_value("rfin_off_ohm = 76.5\nrfin_off_ohm = 75\n", "rfin_off_ohm")


# ----------------------------------------------------------------------------
# Sweep plots
# ----------------------------------------------------------------------------

def write_compression_points(folder, knee_dbm):
    folder.mkdir(parents=True)
    rows = ["load,incident_dbm,output_v,gain_db"]
    for load in ("short", "open"):
        for level in (-20.0, -10.0, 0.0, 5.0):
            gain = -2.0 - (2.0 if level > knee_dbm else 0.0)
            amplitude = np.sqrt(2 * 50 * 1e-3 * 10 ** (level / 10)) * 10 ** (gain / 20)
            rows.append(f"{load},{level},{amplitude},{gain}")
    (folder / "transistor_compression.csv").write_text("\n".join(rows) + "\n")


@pytest.mark.parametrize("knees", [(-5.0, 2.0), (2.0, -5.0)])
def test_worst_corner_either_order(tmp_path, knees, monkeypatch):
    monkeypatch.syspath_prepend(str(model_bench.ROOT / "doc" / "plots"))
    import compression as plot
    write_compression_points(tmp_path / "tt", knees[0])
    write_compression_points(tmp_path / "ff_hot", knees[1])
    folders = plot.corner_folders(tmp_path)
    assert plot.worst_corner(folders) == ("tt" if knees[0] < knees[1] else "ff_hot")


def write_gain_tables(folder, flags):
    folder.mkdir(parents=True)
    (folder / "conversion_gain.csv").write_text(
        "frequency_hz,gain_code0_db,gain_code10_db,gain_code20_db\n"
        "1e8,-2,8,18\n2.01e9,-3,7,17\n")
    rows = ["rf_hz,lo_hz,transistor_gain_db,model_gain_db,difference_db" + (
        ",mixer_simulated" if flags else "")]
    for index, rf_hz in enumerate((1.0e9, 1.51e9, 2.01e9)):
        flag = f",{flags[index]}" if flags else ""
        rows.append(f"{rf_hz},{rf_hz - 1e7},17.5,17.4,-0.1{flag}")
    (folder / "transistor_gain.csv").write_text("\n".join(rows) + "\n")


def test_conversion_gain_plot_marks_interpolated_points(tmp_path, monkeypatch, capsys):
    monkeypatch.syspath_prepend(str(model_bench.ROOT / "doc" / "plots"))
    import conversion_gain as plot
    write_gain_tables(tmp_path / "tt", (1, 0, 1))
    out = tmp_path / "gain.png"
    monkeypatch.setattr("sys.argv", ["conversion_gain.py", str(tmp_path), "--out", str(out)])
    plot.main()
    assert out.stat().st_size > 1000
    write_gain_tables(tmp_path / "ff_hot", ())
    with pytest.raises(KeyError):
        plot.main()


def test_sweep_table_with_empty_entry_fails(tmp_path, monkeypatch):
    monkeypatch.syspath_prepend(str(model_bench.ROOT / "doc" / "plots"))
    import sweep_files
    path = tmp_path / "conversion_gain.csv"
    path.write_text("frequency_hz,gain_code20_db\n1e8,17.4\n2e8,\n")
    with pytest.raises(ValueError):
        sweep_files.read_table(path)
    with pytest.raises(ValueError):
        sweep_files.corner_folders(tmp_path)


# ----------------------------------------------------------------------------
# Bench figures from synthetic block results
# ----------------------------------------------------------------------------

def synthetic_chain(gain_db, rf_hz=2.01e9):
    time = np.arange(0, 300e-9, 10e-12)
    amp = 0.7e-3
    swing = 10 ** (gain_db / 20) * 25 * amp * np.cos(2 * np.pi * 10e6 * time)
    return {"time": time, "v(port)": np.zeros_like(time), "v(vss)": np.zeros_like(time),
            "vshort#branch": amp * np.cos(2 * np.pi * rf_hz * time),
            "v(ifp)": 0.5 + swing / 2, "v(ifn)": 0.5 - swing / 2}


@pytest.mark.parametrize("offset_db", [0.5, -0.5])
def test_model_figures_gain_error_either_side(offset_db):
    model = ReceiverModel(ideal_blocks(buffer_n=-0.999))
    expected = 20 * np.log10(0.999 * 51 / 76) + 20
    inputs = np.linspace(-2, 2, 401)
    transistor = model_bench.transistor_gain_db(synthetic_chain(expected + offset_db),
                                                2.01e9, 2.0e9)
    figures = model_figures(model, limiter_curve(10.0, slope=1.0),
                            SwingCurve(input=inputs, output=inputs), transistor)
    assert figures["gain_db"] == pytest.approx(expected, abs=1e-6)
    assert figures["transistor_gain_db"] == pytest.approx(expected + offset_db, abs=1e-3)
    assert figures["gain_error_db"] == pytest.approx(0.5, abs=1e-3)
    assert figures["if_gain_code10_db"] == pytest.approx(10.0)


def test_model_figures_without_the_chain():
    model = ReceiverModel(ideal_blocks(buffer_n=-0.999))
    inputs = np.linspace(-2, 2, 401)
    figures = model_figures(model, limiter_curve(10.0, slope=1.0),
                            SwingCurve(input=inputs, output=inputs))
    assert "gain_error_db" not in figures and "transistor_gain_db" not in figures
    assert figures["gain_db"] == pytest.approx(20 * np.log10(0.999 * 51 / 76) + 20, abs=1e-6)


def test_compression_beyond_a_small_grid_fails():
    model = ReceiverModel(ideal_blocks())
    axis = np.linspace(-0.01, 0.01, 5)
    tiny = BufferCurve(offset_p=axis, offset_n=axis, output=np.zeros((5, 5)))
    inputs = np.linspace(-2, 2, 401)
    with pytest.raises(ValueError):
        compression_curve(model, "short", np.arange(-10, 10.1, 1.0), tiny,
                          SwingCurve(input=inputs, output=inputs))
