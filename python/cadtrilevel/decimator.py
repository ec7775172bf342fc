from dataclasses import dataclass

import numpy as np

WIDTH = 26
WORD_BITS = 24
WORD_MAX = 2 ** (WORD_BITS - 1) - 1
WORD_MIN = -2 ** (WORD_BITS - 1)
RATES = (32, 64, 128, 256)          # by OSR[1:0]
SETTLED_WORD = 3                    # the first word whose window lies wholly after READY


@dataclass
class Outputs:
    """WORD, VALID and SETTLED after each rising edge, and the unscaled sinc3 sum beside each
    word (zero where VALID is low)."""
    word: np.ndarray
    valid: np.ndarray
    settled: np.ndarray
    raw: np.ndarray


def rate(osr):
    return RATES[int(osr)]


def wrap(values):
    """Two's complement of WIDTH bits, as the RTL registers hold it."""
    values = np.asarray(values, dtype=np.int64)
    return (values + 2 ** (WIDTH - 1)) % 2 ** WIDTH - 2 ** (WIDTH - 1)


def scale(raw, osr):
    """Word of a sinc3 sum: shifted to a full scale of 2^23, the halving at rate 256 rounded
    half to even, then saturated."""
    raw = np.asarray(raw, dtype=np.int64)
    if rate(osr) == 256:
        halved = raw >> 1
        scaled = halved + ((raw & 1) & (halved & 1))
    else:
        scaled = raw << {32: 8, 64: 5, 128: 2}[rate(osr)]
    return np.clip(scaled, WORD_MIN, WORD_MAX)


def sinc3_sums(codes, osr):
    """Unscaled sinc3 sums of a run that starts from reset, one per word: the three wrapping
    integrators read on the last clock of each window, then the three wrapping combs."""
    codes = np.asarray(codes, dtype=np.int64)
    integrated = codes
    for _ in range(3):
        integrated = wrap(np.cumsum(integrated))
    step = rate(osr)
    stage = integrated[step - 1::step]
    for _ in range(3):
        stage = wrap(np.diff(stage, prepend=0))
    return stage


def restarts(ready, osr):
    """Edges that leave the filter cleared: READY low, or an OSR other than the one of the
    edge before while READY stayed high."""
    ready = np.asarray(ready, dtype=bool)
    osr = np.asarray(osr, dtype=np.int64)
    cleared = ~ready
    changed = np.zeros_like(ready)
    changed[1:] = ready[1:] & ready[:-1] & (osr[1:] != osr[:-1])
    return cleared | changed


def simulate(codes, osr, ready=None):
    """Outputs after each rising edge for codes in {-1, 0, +1}, OSR (one value or one per edge)
    and READY at each edge (high throughout when None). The filter is in reset before the
    first edge. Codes and OSR on cleared edges are ignored."""
    codes = np.asarray(codes, dtype=np.int64)
    count = len(codes)
    osr = np.broadcast_to(np.asarray(osr, dtype=np.int64), (count,))
    ready = np.ones(count, dtype=bool) if ready is None else np.asarray(ready, dtype=bool)
    if ready.shape != (count,):
        raise ValueError(f"{len(ready)} READY levels for {count} codes")
    if np.any(np.abs(codes[ready]) > 1):
        raise ValueError("codes must be -1, 0 or +1")

    outputs = Outputs(word=np.zeros(count, dtype=np.int64), valid=np.zeros(count, dtype=bool),
                      settled=np.zeros(count, dtype=bool), raw=np.zeros(count, dtype=np.int64))
    cleared = restarts(ready, osr)

    # RUNS BETWEEN CLEARED EDGES
    edges = np.flatnonzero(~cleared)
    if len(edges) == 0:
        return outputs
    breaks = np.flatnonzero(np.diff(edges) > 1) + 1
    for run in np.split(edges, breaks):
        start, end = run[0], run[-1] + 1
        mode = osr[start]
        step = rate(mode)
        sums = sinc3_sums(codes[start:end], mode)
        strobes = start + step - 1 + step * np.arange(len(sums))
        outputs.valid[strobes] = True
        outputs.raw[strobes] = sums
        words = scale(sums, mode)

        # WORD HELD BETWEEN STROBES
        held = np.zeros(end - start, dtype=np.int64)
        held[strobes - start] = words
        index = np.where(outputs.valid[start:end], np.arange(end - start), 0)
        np.maximum.accumulate(index, out=index)
        outputs.word[start:end] = np.where(index >= step - 1, held[index], 0)

        if len(strobes) >= SETTLED_WORD:
            outputs.settled[strobes[SETTLED_WORD - 1]:end] = True
    return outputs


def word_code(word):
    """WORD as the unsigned 24-bit value on the pins."""
    return int(word) & (2 ** WORD_BITS - 1)
