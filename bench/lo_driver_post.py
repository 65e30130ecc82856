#!/usr/bin/env python3
# ============================================================================
# lo_driver_post.py  LO driver skew, duty cycle and branch currents
# ============================================================================

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

from savor import read_wrdata  # noqa: E402

LO_HZ = 2.0e9
# after the input bias has settled, 80 whole LO periods
WINDOW = (60e-9, 100e-9)
# an output that does not reach within this fraction of each rail is parked
RAIL_FRACTION = 0.1

ROLE = re.compile(r"^role_(\w+?)_(n|p)\s*=\s*(\S+)", re.MULTILINE)


def in_window(time, signal, window=WINDOW):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.ndim != 1:
        raise ValueError("time and signal must be equal 1-D arrays")
    if not (time[0] <= window[0] and time[-1] >= window[1]):
        raise ValueError(f"record {time[0]:.3g} to {time[-1]:.3g} s misses the window")
    if not np.all(np.isfinite(signal)):
        raise ValueError("non-finite samples")
    keep = (time >= window[0]) & (time <= window[1])
    return time[keep], signal[keep]


def crossings(time, signal, level):
    """Rising and falling times at which the signal passes level, interpolated."""
    above = signal > level
    edges = np.nonzero(above[1:] != above[:-1])[0]
    fraction = (level - signal[edges]) / (signal[edges + 1] - signal[edges])
    times = time[edges] + fraction * (time[edges + 1] - time[edges])
    rising = above[edges + 1]
    return times[rising], times[~rising]


def swings(time, signal, vdd, window=WINDOW, frequency=LO_HZ):
    """True when the output reaches both rails and toggles every period."""
    time, signal = in_window(time, signal, window)
    if signal.min() > RAIL_FRACTION * vdd or signal.max() < (1 - RAIL_FRACTION) * vdd:
        return False
    rising, falling = crossings(time, signal, vdd / 2)
    periods = (window[1] - window[0]) * frequency
    return min(len(rising), len(falling)) >= periods - 1


def edge_skews(time, lop, lon, vdd, window=WINDOW):
    """Mean time from each lop crossing to lon's opposite crossing, s.

    Returns the figure for lop's rising edges and for its falling edges. Each
    lop crossing is paired with the nearest opposite crossing of lon.
    """
    time_p, lop = in_window(time, lop, window)
    time_n, lon = in_window(time, lon, window)
    lop_rise, lop_fall = crossings(time_p, lop, vdd / 2)
    lon_rise, lon_fall = crossings(time_n, lon, vdd / 2)
    result = []
    for own, other in ((lop_rise, lon_fall), (lop_fall, lon_rise)):
        if len(own) == 0 or len(other) == 0:
            raise ValueError("no crossing to pair")
        nearest = other[np.abs(other[None, :] - own[:, None]).argmin(axis=1)]
        result.append(float(np.mean(nearest - own)))
    return tuple(result)


def duty(time, signal, vdd, window=WINDOW):
    """Fraction of the window that the signal spends above mid-supply."""
    time, signal = in_window(time, signal, window)
    high = signal > vdd / 2
    rising, falling = crossings(time, signal, vdd / 2)
    edges = sorted([(t, True) for t in rising] + [(t, False) for t in falling])
    total, start, state = 0.0, time[0], bool(high[0])
    for moment, rises in edges:
        if state:
            total += moment - start
        start, state = moment, rises
    if state:
        total += time[-1] - start
    return total / (time[-1] - time[0])


def average(time, signal, window=WINDOW):
    """Time average over the window, for unevenly spaced samples."""
    time, signal = in_window(time, signal, window)
    area = np.sum((signal[1:] + signal[:-1]) / 2 * np.diff(time))
    return float(area / (time[-1] - time[0]))


def rms(time, signal, window=WINDOW):
    time, signal = in_window(time, signal, window)
    return float(np.sqrt(average(time, np.asarray(signal) ** 2, (time[0], time[-1]))))


def role_currents(text):
    """Branch current of each role in mA, the larger of its n and p sides."""
    roles = {}
    for role, _, value in ROLE.findall(text):
        amps = float(value)
        if not np.isfinite(amps):
            raise ValueError(f"role {role}: {value}")
        roles[role] = max(roles.get(role, 0.0), abs(amps) * 1e3)
    if not roles:
        raise ValueError("no role current")
    return roles


def figures(run, vdd):
    """Figures of one run; skew_ps only if both outputs swing rail to rail."""
    time = run["time"]
    values = {"duty_lop_pct": 100 * duty(time, run["v(lop)"], vdd),
              "duty_lon_pct": 100 * duty(time, run["v(lon)"], vdd),
              "supply_ma": -1e3 * average(time, run["i(vsupply)"]),
              "termination_rms_ma": 1e3 * rms(time, run["i(vlo)"])}
    alive = all(swings(time, run[name], vdd) for name in ("v(lop)", "v(lon)"))
    if alive:
        rise, fall = edge_skews(time, run["v(lop)"], run["v(lon)"], vdd)
        values["skew_rise_ps"] = rise * 1e12
        values["skew_fall_ps"] = fall * 1e12
        values["skew_ps"] = max(abs(rise), abs(fall)) * 1e12
    return values, alive


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    values, alive = figures(read_wrdata(folder / "lo_driver.txt"), vdd)
    roles = role_currents((folder / "lo_driver.log").read_text(errors="replace"))
    for name, value in values.items():
        print(f"{name} = {value:.4f}")
    for role, value in roles.items():
        print(f"{role}_ma = {value:.5f}")
    # a parked or dead driver shows no skew, so its reading is no figure
    if not alive:
        sys.exit("lop or lon does not swing rail to rail every LO period")


if __name__ == "__main__":
    main()
