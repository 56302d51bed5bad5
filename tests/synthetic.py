import numpy as np

RAW_BITS = 11
IDEAL_WEIGHTS = tuple(2 ** bit for bit in range(RAW_BITS))


class SarConverter:
    """Binary SAR of 11 raw bits (half an output LSB each) read out as 10-bit codes.

    weights are the analog weights of bits 0 to 10 in raw units, while the readout always
    takes bit i as 2^i. Inputs, noise and offset are in output LSB, with full scale from
    0 to 1024. The comparator noise is drawn afresh for every decision.
    """

    def __init__(self, weights=IDEAL_WEIGHTS, noise=0.0, offset=0.0, seed=7):
        if len(weights) != RAW_BITS:
            raise ValueError(f"need {RAW_BITS} weights")
        self.weights = tuple(weights)
        self.noise = noise
        self.offset = offset
        self.random = np.random.default_rng(seed)

    def convert(self, inputs):
        target = 2 * (np.asarray(inputs, dtype=float) + self.offset)
        level = np.zeros_like(target)
        raw = np.zeros(target.shape, dtype=np.int64)
        for bit in reversed(range(RAW_BITS)):
            trial = level + self.weights[bit]
            seen = target
            if self.noise:
                seen = target + 2 * self.noise * self.random.standard_normal(target.shape)
            keep = seen >= trial
            level = np.where(keep, trial, level)
            raw |= keep.astype(np.int64) << bit
        return raw >> 1


def with_weight(bit, weight):
    weights = list(IDEAL_WEIGHTS)
    weights[bit] = weight
    return tuple(weights)


def swapped(first, second):
    weights = list(IDEAL_WEIGHTS)
    weights[first], weights[second] = weights[second], weights[first]
    return tuple(weights)


def ramp(samples, low=-8.0, high=1032.0):
    return np.linspace(low, high, samples, endpoint=False)


def tone(samples, cycles, level_dbfs=-1.0, harmonics=None, spurs=None, noise=0.0, seed=11):
    """Sine around midscale with harmonics {order: dBc}, spurs {bin: dBc} and white noise (LSB rms)."""
    amplitude = 512 * 10 ** (level_dbfs / 20)
    phase = 2 * np.pi * cycles * np.arange(samples) / samples + 0.3
    signal = 512 + amplitude * np.sin(phase)
    for order, dbc in (harmonics or {}).items():
        signal += amplitude * 10 ** (dbc / 20) * np.sin(order * phase + 0.7)
    for bin_, dbc in (spurs or {}).items():
        signal += amplitude * 10 ** (dbc / 20) * np.sin(2 * np.pi * bin_ * np.arange(samples) / samples + 1.1)
    if noise:
        signal += noise * np.random.default_rng(seed).standard_normal(samples)
    return signal
