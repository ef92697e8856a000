"""Type out the address and WLEN sources of benches/decoder.sp: accesses every 10 ns, address 4 ns before WLEN."""

import re
import sys
from pathlib import Path

ROWS = (5, 10, 0, 15, 6, 9)
START_ADDRESS = 3
PERIOD_NS, ADDRESS_NS, WLEN_NS, PULSE_NS, EDGE_NS = 10, 1, 5, 1.5, 0.2


def high(level):
    return "{vdd}" if level else "0"


def address_line(bit):
    level = START_ADDRESS >> bit & 1
    words = [f"0 {high(level)}"]
    for k, row in enumerate(ROWS):
        new = row >> bit & 1
        if new != level:
            at = PERIOD_NS * k + ADDRESS_NS
            words += [f"{at:g}n {high(level)}", f"{at + EDGE_NS:g}n {high(new)}"]
            level = new
    return f"va{bit} a{bit}_source 0 pwl " + " ".join(words)


def wlen_line():
    words = ["0 0"]
    for k in range(len(ROWS)):
        rise, fall = PERIOD_NS * k + WLEN_NS, PERIOD_NS * k + WLEN_NS + PULSE_NS
        words += [f"{rise:g}n 0", f"{rise + EDGE_NS:g}n {{vdd}}", f"{fall:g}n {{vdd}}", f"{fall + EDGE_NS:g}n 0"]
    return "vwlen wlen_source 0 pwl " + " ".join(words)


def replace(deck):
    for bit in range(4):
        deck = re.sub(rf"(?m)^va{bit} a{bit}_source 0 pwl .*$", lambda _: address_line(bit), deck, count=1)
    return re.sub(r"(?m)^vwlen wlen_source 0 pwl .*$", lambda _: wlen_line(), deck, count=1)


if __name__ == "__main__":
    path = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).with_name("decoder.sp")
    out = Path(sys.argv[2]) if len(sys.argv) > 2 else path
    out.write_text(replace(path.read_text()))
