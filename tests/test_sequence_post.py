# ============================================================================
# test_sequence_post.py  IF settling before ready, synthetic waveforms
# ============================================================================

import numpy as np
import pytest

import sequence_post
from sequence_post import sequence_figures

VDD = 1.8
STEP = 1e-9
STOP = 6e-6
CHANGES = (0.5e-6, 3.0e-6, 4.5e-6)      # lo_en, g20, term_en rise
READY = (2.5e-6, 4.0e-6, 5.5e-6)
FINAL = (0.05, 0.15 * np.exp(0.3j), 0.002 * np.exp(-2.3j))


def waveforms(offsets=(0, 0, 0)):
    """IF settled at each state's final phasor from 0.3 us after its change.

    offsets[k] scales the IF of state k by (1 + offset) from its change until
    1 ns after its ready rise, so that state reads that much high before ready.
    """
    time = np.arange(0, STOP, STEP)
    phasor = np.zeros_like(time, dtype=complex)
    for number, change in enumerate(CHANGES):
        inside = time >= change
        phasor[inside] = FINAL[number]
        early = inside & (time <= READY[number] + STEP)
        phasor[early] *= 1 + offsets[number]
    if_diff = np.real(phasor * np.exp(2j * np.pi * 10e6 * time))
    if_diff += 0.01 * np.cos(2 * np.pi * 100e6 * time)

    def step(at):
        return np.where(time >= at, VDD, 0.0)

    ready = sum(step(rise) - step(change) for rise, change in zip(READY, CHANGES[1:]))
    ready = ready + step(READY[-1])
    pins = {"v(lo_en)": step(CHANGES[0]),
            "v(g10)": np.zeros_like(time),
            "v(g20)": step(CHANGES[1]),
            "v(term_en)": step(CHANGES[2])}
    return time, if_diff, ready, pins


def test_settled_run_reads_no_error():
    figures = sequence_figures(*waveforms(), VDD)
    assert figures["ready_rises"] == 3
    assert figures["settle_error"] < 1e-6
    assert figures["rise1_wait_us"] == pytest.approx(2.0, abs=0.002)
    assert figures["rise2_wait_us"] == pytest.approx(1.0, abs=0.002)
    assert figures["rise3_if_mv"] == pytest.approx(2.0, rel=1e-4)


def test_unsettled_state_reads_its_offset():
    figures = sequence_figures(*waveforms(offsets=(0, 0.03, 0)), VDD)
    assert figures["rise2_error"] == pytest.approx(0.03, rel=0.01)
    assert figures["rise1_error"] < 1e-6
    assert figures["settle_error"] == pytest.approx(0.03, rel=0.01)


@pytest.mark.parametrize("offsets", [(0.02, 0, 0.05), (0.05, 0, 0.02)])
def test_worst_state_wins_in_either_order(offsets):
    figures = sequence_figures(*waveforms(offsets=offsets), VDD)
    assert figures["settle_error"] == pytest.approx(0.05, rel=0.01)


def test_ready_that_never_rises_fails():
    time, if_diff, _, pins = waveforms()
    with pytest.raises(ValueError):
        sequence_figures(time, if_diff, np.zeros_like(time), pins, VDD)


def test_ready_without_room_for_the_end_window_fails():
    time, if_diff, ready, pins = waveforms()
    keep = time < READY[2] + 0.1e-6
    with pytest.raises(ValueError):
        sequence_figures(time[keep], if_diff[keep], ready[keep],
                         {name: pin[keep] for name, pin in pins.items()}, VDD)


def test_missing_or_garbled_waveform_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    with pytest.raises(OSError):
        sequence_post.main()
    (tmp_path / "sequence.txt").write_text("time v(ifp) v(ifn)\n0 0.5 0.5\n1e-9 0.5\n")
    with pytest.raises(ValueError):
        sequence_post.main()
    (tmp_path / "sequence.txt").write_text("time v(ifp) v(ifn)\n0 0.5 0.5\n1e-9 0.5 0.5\n")
    with pytest.raises(SystemExit):
        sequence_post.main()
