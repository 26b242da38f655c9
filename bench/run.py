"""Command benches of signoff/laitro.toml: blocks and loop."""

import importlib
import sys
import time
from concurrent.futures import ThreadPoolExecutor

from bench.measure import MeasureError
from bench.session import BenchError, Session, part

BLOCKS = ["dco", "divider", "dtc", "detectors", "bias", "buffers", "phase_sweep", "noise_budget", "model"]
# the noise budget reads the DCO bench's band table, and the model every block's figures
AFTER = {"noise_budget": ["dco"], "model": BLOCKS[:-1]}


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    sys.stdout.flush()


def run_blocks(session, blocks=BLOCKS, after=AFTER):
    """Each wanted block's figures, in the order of blocks. Blocks run side by side, each once those it reads are done."""
    wanted = [name for name in blocks if session.wanted(name)]
    with ThreadPoolExecutor(len(blocks)) as pool:
        started = {}

        def measure(name):
            for earlier in after.get(name, []):
                if earlier in started:
                    started[earlier].result()
            return importlib.import_module(f"bench.{name}").measure(session)

        for name in wanted:
            started[name] = pool.submit(part(measure, name))
        return [started[name].result() for name in wanted]


def main(argv):
    if len(argv) != 2 or argv[1] not in ("blocks", "loop"):
        print("usage: python3 -m bench.run blocks|loop", file=sys.stderr)
        return 2
    start = time.process_time()
    try:
        session = Session()
        if argv[1] == "blocks":
            for figures in run_blocks(session):
                report(figures)
        else:
            report(importlib.import_module("bench.loop").measure(session))
    except (BenchError, MeasureError) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        return 1
    print(f"* bench {argv[1]} took {time.process_time() - start:.1f} s of this process's CPU")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
