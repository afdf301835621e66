"""The short-record SNDR against the long-record reference, on records of the behavioural loop.

Each case: design/design.py's base_loop() from reset (ctsd.loopcases.record), a -3 dBFS tone at
7.5 kHz with a phase and the starting states drawn from the seed, and a white input noise of one of
ctsd.loopcases.NOISE_LEVELS (references about 84, 77, 66 and 60 dB). The estimate is taken, as a
loop bench takes it, from the RECOMMENDED clocks after the first 128; the reference is the SNDR of
65,536 clocks with the Blackman-Harris window. These seeds are not those of the scatter table in
ctsd/decimated.py (seeds 1-20).
"""

import functools

import numpy as np
import pytest

from ctsd import decimated, loopcases

RECOMMENDED = 2048  # analysed samples the loop benches should record after their 128 settling clocks
BOUND_DB = 4.0  # |estimate - reference| at RECOMMENDED: 3 standard deviations of the scatter table
SEEDS = (101, 102, 103, 104, 105, 106)
MISSES = {}  # (seed, level): the estimate - reference that missed the bound, in dB


@functools.lru_cache(maxsize=None)
def case(seed, level):
    v = loopcases.record(seed, level)
    return v, loopcases.reference_sndr(v)


def cases():
    return [(seed, level) for level in loopcases.NOISE_LEVELS for seed in SEEDS]


def parameters():
    for seed, level in cases():
        marks = []
        if (seed, level) in MISSES:
            marks = [pytest.mark.xfail(strict=True, reason=f"misses by {MISSES[(seed, level)]:+.2f} dB")]
        yield pytest.param(seed, level, marks=marks, id=f"seed{seed}-noise{level:g}")


@pytest.mark.parametrize("seed, level", list(parameters()))
def test_estimate_within_the_bound_of_the_reference(seed, level):
    v, reference = case(seed, level)
    estimate = loopcases.short_sndr(v, RECOMMENDED)
    assert abs(estimate - reference) <= BOUND_DB, f"estimate {estimate:.2f} dB, reference {reference:.2f} dB"


def test_references_span_the_range_and_the_scatter_is_centred():
    references = np.array([case(*c)[1] for c in cases()])
    assert references.min() < 61 and references.max() > 83
    errors = np.array([loopcases.short_sndr(case(*c)[0], RECOMMENDED) - case(*c)[1] for c in cases()])
    assert abs(errors.mean()) < 1.0 and errors.std() < 2.0


def test_the_raw_rectangular_fft_misses_on_the_same_records():
    """The finding this estimator answers: the FFT of the raw record, rectangular window, reads low,
    by more than 10 dB on some records and on average by more than 3 dB."""
    errors = np.array([loopcases.short_sndr(case(*c)[0], RECOMMENDED, "fft") - case(*c)[1] for c in cases()])
    assert errors.min() < -10 and errors.mean() < -3


def test_the_estimate_needs_the_settled_record_only():
    """The decimator's start-up comes out of the analysed samples: 2,048 give (2048 - 61) // 16 + 1."""
    v, _ = case(SEEDS[0], 0.0)
    result = decimated.sndr(v[loopcases.SETTLE:loopcases.SETTLE + RECOMMENDED], tone_hz=loopcases.TONE_HZ)
    assert result["decimated"] == 125 and result["samples"] == RECOMMENDED
