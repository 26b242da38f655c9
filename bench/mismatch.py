"""Mismatch bench: the DTC's carry steps and the DCO's band edges in one mismatch sample at the typical corner."""

import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from bench import dco, dtc
from bench.measure import MeasureError, worst
from bench.session import BenchError, child_cpu_seconds, part, Session

# Mismatch moves the bank's weights, so the steps that change it most are those where the upper bits carry.
CARRIES = [16 * index - 1 for index in range(1, 16)]
SEQUENCE = [0] * dtc.LEAD + [255, 0] + [code for carry in CARRIES for code in (carry, carry + 1)]


def carry_steps(delays, sequence=SEQUENCE):
    """Largest delay step (s) between the periods that hold code c and code c + 1 next to each other."""
    steps = [delays[index + 1] - delays[index] for index in range(len(sequence) - 1)
             if sequence[index + 1] == sequence[index] + 1]
    if not steps:
        raise MeasureError("the sequence holds no pair of adjacent codes")
    return worst(np.abs(steps), max)


def dtc_part(session):
    spent = child_cpu_seconds()
    _folder, delays, found = dtc.run_sequence(session, "dtc_mismatch", SEQUENCE)
    return {
        "dtc_step_max_ps": carry_steps(delays) * 1e12,
        "dtc_t0_ps": float(delays[dtc.LEAD - 1]) * 1e12,
        "dtc_memory_ps": found["memory"] * 1e12,
        "dtc_time_step_ps": found["step"] * 1e12,
        "dtc_cpu_s": child_cpu_seconds() - spent,
    }


def dco_part(session):
    spent = child_cpu_seconds()
    # the band edges need fine codes 0 and 255 alone
    table, _points = dco.run_sweep(session, "dco_mismatch", fines=dco.EDGE_CODES)
    bands = dco.band_figures(table)
    return {
        "dco_band_overlap": bands["dco_band_overlap"],
        "dco_fmin_mhz": bands["dco_fmin_mhz"],
        "dco_fmax_mhz": bands["dco_fmax_mhz"],
        "dco_cpu_s": child_cpu_seconds() - spent,
    }


def measure(session):
    with ThreadPoolExecutor(2) as pool:
        parts = [pool.submit(part(measure_part, session)) for measure_part in (dtc_part, dco_part)]
        return {name: value for run in parts for name, value in run.result().items()}


def main():
    begin = time.process_time()
    try:
        session = Session()
        if not session.seed:
            raise BenchError("SIGNOFF_SEED is not set: run the mismatch bench as signoff's samples")
        for name, value in measure(session).items():
            print(f"{name} = {value:.6g}")
    except (BenchError, MeasureError) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        return 1
    print(f"* bench mismatch, seed {session.seed}, took {time.process_time() - begin:.1f} s of this process's CPU")
    return 0


if __name__ == "__main__":
    sys.exit(main())
