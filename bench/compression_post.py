#!/usr/bin/env python3
# ============================================================================
# compression_post.py  Input 1 dB compression point from stepped levels
# ============================================================================

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

from savor import read_wrdata, tone_phasor  # noqa: E402
from savor.compression import compression_point, incident_dbm  # noqa: E402

RF_HZ = 2.01e9
LO_HZ = 2.0e9
IF_HZ = RF_HZ - LO_HZ
# one IF period, after the LO driver's input bias has settled (50 to 60 ns)
WINDOW = (60e-9, 160e-9)


def level_point(run):
    """Incident level (dBm) and IF amplitude of one compression run."""
    volt = tone_phasor(run["time"], run["v(port)"], RF_HZ, *WINDOW, others=(LO_HZ,))
    amp = tone_phasor(run["time"], run["vshort#branch"], RF_HZ, *WINDOW, others=(LO_HZ,))
    output = tone_phasor(run["time"], run["v(ifp)"] - run["v(ifn)"], IF_HZ, *WINDOW)
    return incident_dbm(volt, amp), abs(output)


def sweep(folder, load, short_on):
    points = [level_point(read_wrdata(path))
              for path in sorted(folder.glob(f"compression_{short_on}_*.txt"))]
    if len(points) < 3:
        raise SystemExit(f"compression_post: {len(points)} levels for the {load}")
    return points


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    for load, short_on in (("short", 1), ("open", 0)):
        points = sweep(folder, load, short_on)
        p1db, compressed = compression_point(points)
        print(f"p1db_{load}_dbm = {p1db:.3f}")
        print(f"compressed_{load} = {int(compressed)}")
        print(f"p1db_dbm = {p1db:.3f}")


if __name__ == "__main__":
    main()
