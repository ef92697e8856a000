"""Wake-up time and retention from the wake bench: EN rising to the first correct read after sleep."""

import argparse
import sys

from .rw import crossings, measure, q_settled, clock_edge, read_schedule, read_waves, show
from .waves import MeasureError


def wake_time(waves, accesses):
    """From EN rising at 50% to Q settled in the first read after it, or None if that read is wrong or unmoved."""
    reads = [access for access in accesses if not access.write]
    first = reads[0]
    edge = clock_edge(waves, first.edge_ns)
    rises = crossings(waves.time, waves.en, waves.half, rising=True)
    rises = rises[rises < edge]
    if not len(rises):
        raise MeasureError("EN does not rise before the first read")
    if not first.timed:
        raise MeasureError("the first read after wake-up must toggle every bit, or its time is not seen")
    settled = q_settled(waves, edge, first.sample_ns * 1e-9)
    return None if settled is None else settled - float(rises[-1])


def main(argv=None):
    parser = argparse.ArgumentParser(description="wake-up time and retained bits from the wake bench")
    parser.add_argument("waves")
    parser.add_argument("schedule", help="CSV of the accesses after wake-up")
    args = parser.parse_args(argv)
    try:
        waves, accesses = read_waves(args.waves), read_schedule(args.schedule)
        result = measure(waves, accesses)
        wake = wake_time(waves, accesses)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"retention_errors = {result.bit_errors}")
    print(show("wake_ns", wake if result.bit_errors == 0 else None))
    print(show("first_access_ns", result.access))
    print(show("unaddressed_wl_max_v", result.unaddressed_wl, 1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
