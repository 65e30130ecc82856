#!/usr/bin/env python3
# ============================================================================
# stability_post.py  Phase margins of the IF amplifier loops per code
# ============================================================================

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

from savor import read_wrdata  # noqa: E402
from savor.loop import double_injection, phase_margin  # noqa: E402

CODES = (0, 10, 20)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    for mode, sign in (("dm", -1), ("cm", 1)):
        for code in CODES:
            run = read_wrdata(folder / f"stability_{sign}_{code}.txt")
            loop = double_injection(run["voltage_return"], run["voltage_forward"],
                                    run["current_probe"])
            margin = phase_margin(run["frequency"].real, loop)
            print(f"{mode}_margin_{code}db_deg = {margin:.2f}")
            print(f"{mode}_margin_deg = {margin:.2f}")


if __name__ == "__main__":
    main()
