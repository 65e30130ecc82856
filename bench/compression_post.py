#!/usr/bin/env python3
# ============================================================================
# compression_post.py  Input 1 dB compression point from stepped levels
# ============================================================================

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

from savor import read_wrdata, tone_phasor  # noqa: E402
from savor.compression import compression_point, incident_dbm  # noqa: E402

RF_HZ = 2.01e9
LO_HZ = 2.0e9
# one IF period, after the LO driver's input bias has settled (50 to 60 ns)
WINDOW = (60e-9, 160e-9)


def level_point(run, rf_hz=RF_HZ, lo_hz=LO_HZ):
    """Incident level (dBm) and IF amplitude of one compression run."""
    # the port's load is on the chip's vss, so the port voltage is taken there
    port = run["v(port)"] - run["v(vss)"]
    volt = tone_phasor(run["time"], port, rf_hz, *WINDOW, others=(lo_hz,))
    amp = tone_phasor(run["time"], run["vshort#branch"], rf_hz, *WINDOW, others=(lo_hz,))
    output = tone_phasor(run["time"], run["v(ifp)"] - run["v(ifn)"], rf_hz - lo_hz, *WINDOW)
    return incident_dbm(volt, amp), abs(output)


def sweep(folder, load, short_on, rf_hz=RF_HZ, lo_hz=LO_HZ):
    points = [level_point(read_wrdata(path), rf_hz, lo_hz)
              for path in sorted(folder.glob(f"compression_{short_on}_*.txt"))]
    if len(points) < 3:
        raise SystemExit(f"compression_post: {len(points)} levels for the {load}")
    return points


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--rf-hz", type=float, default=RF_HZ)
    parser.add_argument("--lo-hz", type=float, default=LO_HZ)
    arguments = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    for load, short_on in (("short", 1), ("open", 0)):
        points = sweep(folder, load, short_on, arguments.rf_hz, arguments.lo_hz)
        p1db, compressed = compression_point(points)
        print(f"p1db_{load}_dbm = {p1db:.3f}")
        print(f"compressed_{load} = {int(compressed)}")
        print(f"p1db_dbm = {p1db:.3f}")


if __name__ == "__main__":
    main()
