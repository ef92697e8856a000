"""Type out the BLB staircase of benches/offset.sp: 1 mV steps of 4 ns from 60 mV above BL to 60 mV below."""

import re
import sys
from pathlib import Path

STEPS, STEP_NS, EDGE_NS, START_MV = 120, 4.0, 0.2, 60


def level(millivolts):
    return f"{{vdd + {millivolts / 1000:.3f}}}"


def staircase():
    points = [f"0 {level(START_MV)}"]
    for step in range(1, STEPS + 1):
        at = step * STEP_NS
        points += [f"{at:.1f}n {level(START_MV - step + 1)}", f"{at + EDGE_NS:.1f}n {level(START_MV - step)}"]
    lines = ["vblb blb_src 0 pwl(" + " ".join(points[:3])]
    lines += ["+ " + " ".join(points[k:k + 4]) for k in range(3, len(points), 4)]
    return "\n".join(lines) + ")\n"


def replace(deck):
    return re.sub(r"(?ms)^vblb blb_src 0 pwl\(.*?\)\n", lambda _: staircase(), deck, count=1)


if __name__ == "__main__":
    path = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).with_name("offset.sp")
    out = Path(sys.argv[2]) if len(sys.argv) > 2 else path
    out.write_text(replace(path.read_text()))
