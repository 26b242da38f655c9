"""The DTC bench alone, as the bench `dtc` of the drawn DTC's configuration."""

import sys

from bench import dtc
from bench.measure import MeasureError
from bench.run import report
from bench.session import BenchError, Session


def main():
    try:
        report(dtc.measure(Session()))
    except (BenchError, MeasureError) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
