"""MASH 1-1-1 reference model."""

from collections import deque

import numpy as np

WIDTH = 24
MODULUS = 1 << WIDTH
MASK = MODULUS - 1

# Divider edges from the edge that samples K and F to the edge that loads
# the resulting P, counting the P register itself.
LATENCY = 5

LOWEST_STEP = -3
HIGHEST_STEP = 4


def check_word(name, value, bits):
    if isinstance(value, bool) or not isinstance(value, int):
        raise TypeError(f"{name} must be an integer, not {value!r}")
    if not 0 <= value < (1 << bits):
        raise ValueError(f"{name} = {value} does not fit in {bits} bits")


class Mash111:
    def __init__(self, s1=0, s2=0, s3=0, latency=LATENCY):
        for name, value in (("s1", s1), ("s2", s2), ("s3", s3)):
            check_word(name, value, WIDTH)
        if isinstance(latency, bool) or not isinstance(latency, int) or latency < 0:
            raise ValueError(f"latency must be a count of edges, not {latency!r}")
        self.latency = latency
        self.reset(s1, s2, s3)

    def reset(self, s1=0, s2=0, s3=0):
        self.s1, self.s2, self.s3 = s1, s2, s3
        self.c2_past = 0
        self.c3_past = [0, 0]
        self.pipeline = deque([0] * self.latency)
        self.p = 0

    def ratio(self, k, f):
        """Advance the three accumulators one cycle and return N."""
        check_word("K", k, 5)
        check_word("F", f, WIDTH)

        # Accumulate, each stage taking the new state of the one before
        total = self.s1 + f
        c1, self.s1 = total >> WIDTH, total & MASK
        total = self.s2 + self.s1
        c2, self.s2 = total >> WIDTH, total & MASK
        total = self.s3 + self.s2
        c3, self.s3 = total >> WIDTH, total & MASK

        # Recombine as c1 + (1 - z^-1) c2 + (1 - z^-1)^2 c3
        step = (c1
                + c2 - self.c2_past
                + c3 - 2 * self.c3_past[0] + self.c3_past[1])
        self.c2_past = c2
        self.c3_past = [c3, self.c3_past[0]]
        return k + step

    def clock(self, k, f, hold=False, force_p=False, p_force=0, rst=False):
        """Return P after one divider edge with these inputs."""
        check_word("p_force", p_force, 4)
        if rst:
            self.reset()
            return self.p

        # Delay N by the pipeline
        # hold stops every register, the delay line included.
        if not hold:
            self.pipeline.append(self.ratio(k, f))
            delayed = self.pipeline.popleft()

        # Load the modulus code
        # P is N - 16 taken modulo 16, as the 4-bit register holds it.
        if force_p:
            self.p = p_force
        elif not hold:
            self.p = (delayed - 16) % 16
        return self.p

    def warm_up(self, k, f, cycles):
        """Reset and clock the model as the d_cosim shell does at time zero."""
        self.clock(k, f, rst=True)
        for _ in range(cycles):
            self.clock(k, f)
        return self.p


def ratios(k, f, cycles, s1=0, s2=0, s3=0):
    """Division ratios N for a constant K and F, without pipeline delay."""
    model = Mash111(s1, s2, s3, latency=0)
    return [model.ratio(k, f) for _ in range(cycles)]


def p_sequence(stimulus):
    """P after each edge for rows of (rst, hold, force_p, p_force, K, F)."""
    model = Mash111()
    return [model.clock(k, f, hold=bool(hold), force_p=bool(force_p),
                        p_force=p_force, rst=bool(rst))
            for rst, hold, force_p, p_force, k, f in stimulus]


def ratio_array(k, f, cycles, s1=0, s2=0, s3=0):
    """The ratios of `ratios` as a NumPy array, computed from running sums."""
    check_word("K", k, 5)
    check_word("F", f, WIDTH)
    for name, value in (("s1", s1), ("s2", s2), ("s3", s3)):
        check_word(name, value, WIDTH)
    if isinstance(cycles, bool) or not isinstance(cycles, int) or not 0 < cycles < 1 << 36:
        raise ValueError(f"cycles must be a positive count, not {cycles!r}")

    # Carry out of each stage from its unwrapped sum
    carries, state = [], np.full(cycles, f, dtype=np.int64)
    for start in (s1, s2, s3):
        total = start + np.cumsum(state)
        carries.append(np.diff(total >> WIDTH, prepend=start >> WIDTH))
        state = total & MASK

    # Recombine as c1 + (1 - z^-1) c2 + (1 - z^-1)^2 c3
    c1, c2, c3 = carries
    step = c1 + np.diff(c2, prepend=0) + np.diff(np.diff(c3, prepend=0), prepend=0)
    return k + step
