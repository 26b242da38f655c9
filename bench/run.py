"""Command benches of signoff/laitro.toml: blocks and loop."""

import importlib
import sys
import time

from bench.measure import MeasureError
from bench.session import BenchError, Session

BLOCKS = ["dco", "divider", "dtc", "detectors", "bias", "buffers", "phase_sweep", "noise_budget", "model"]


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    sys.stdout.flush()


def main(argv):
    if len(argv) != 2 or argv[1] not in ("blocks", "loop"):
        print("usage: python3 -m bench.run blocks|loop", file=sys.stderr)
        return 2
    start = time.process_time()
    try:
        session = Session()
        if argv[1] == "blocks":
            for name in BLOCKS:
                if session.wanted(name):
                    report(importlib.import_module(f"bench.{name}").measure(session))
        else:
            report(importlib.import_module("bench.loop").measure(session))
    except (BenchError, MeasureError) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        return 1
    print(f"* bench {argv[1]} took {time.process_time() - start:.1f} s of this process's CPU")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
