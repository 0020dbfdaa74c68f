#!/usr/bin/env python3
"""Linearity fit"""

import os
import sys

import numpy as np

CHARGES = (300, 533, 949, 1687, 3000, 5335, 9487, 16870, 30000)


class LogError(Exception):
    pass


def read_hits(path):
    """Return {electrons: peak_mv} from the linearity_hit lines of a run log."""
    if not os.path.isfile(path):
        raise LogError(f"no run log at {path}")
    hits = {}
    with open(path, encoding="utf-8", errors="replace") as log:
        for line in log:
            words = line.split()
            if not words or words[0] != "linearity_hit":
                continue
            if len(words) != 3:
                raise LogError(f"garbled line: {line.strip()}")
            try:
                electrons = int(words[1])
                peak = float(words[2])
            except ValueError:
                raise LogError(f"garbled line: {line.strip()}") from None
            if not np.isfinite(peak) or peak <= 0:
                raise LogError(f"peak is not a positive number: {line.strip()}")
            if electrons in hits:
                raise LogError(f"hit of {electrons} e appears twice")
            hits[electrons] = peak
    missing = [q for q in CHARGES if q not in hits]
    if missing:
        raise LogError(f"hits missing from the log: {missing}")
    extra = sorted(set(hits) - set(CHARGES))
    if extra:
        raise LogError(f"unexpected hits in the log: {extra}")
    return hits


def fit(hits):
    """Fit peak = slope * charge + offset; return slope, offset and the worst deviation in % of the largest peak."""
    charge = np.array(sorted(hits), dtype=float)
    peak = np.array([hits[int(q)] for q in charge])
    slope, offset = np.polyfit(charge, peak, 1)
    deviation = peak - (slope * charge + offset)
    worst = np.max(np.abs(deviation))
    return slope, offset, 100.0 * worst / peak[-1]


def gain_step(hits, small=3000, large=30000):
    """Return the zero-intercept gain per electron at large over that at small, less one, in %."""
    return 100.0 * ((hits[large] / large) / (hits[small] / small) - 1.0)


def main(argv):
    if len(argv) > 1:
        path = argv[1]
    else:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("linearity_fit: give a run log or set SIGNOFF_DIR", file=sys.stderr)
            return 2
        path = os.path.join(folder, "run.log")
    print(f"linearity_fit: reading {path}")
    try:
        hits = read_hits(path)
    except LogError as error:
        print(f"linearity_fit: {error}", file=sys.stderr)
        return 1
    slope, offset, inl = fit(hits)
    print(f"linearity_fit: slope {slope * 1e3:.4f} uV/e, offset {offset:.4f} mV")
    print(f"fit_offset_mv = {offset:.5g}")
    print(f"inl_pct = {inl:.5g}")
    step = gain_step(hits)
    print(f"gain_vs_charge_signed_pct = {step:.5g}")
    print(f"gain_vs_charge_pct = {abs(step):.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
