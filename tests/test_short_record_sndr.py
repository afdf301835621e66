"""The short-record SNDR against the long-record reference, on records of the behavioural loop.

Each case: design/design.py's base_loop() from reset (ctsd.loopcases.record), a -3 dBFS tone at
7.5 kHz with a phase and the starting states drawn from the seed, and a white input noise of one of
ctsd.loopcases.NOISE_LEVELS (references about 84, 77, 66 and 60 dB). The estimate is taken, as a
loop bench takes it, from the first N clocks after the first 128, at each length of BOUNDS_DB: 2,048
and the estimator's shortest, ctsd.decimated.MIN_SAMPLES (768); the reference is the SNDR of 65,536
clocks with the Blackman-Harris window. These seeds are not those of the scatter table in
ctsd/decimated.py (seeds 1-20).
"""

import functools

import numpy as np
import pytest

from ctsd import decimated, loopcases

RECOMMENDED = 2048  # the longer length checked: 1.33 dB standard deviation in the scatter table
# |estimate - reference| at each analysed length: 3 standard deviations of the scatter table (all 80)
BOUNDS_DB = {RECOMMENDED: 4.0, decimated.MIN_SAMPLES: 7.0}
SEEDS = (101, 102, 103, 104, 105, 106)
MISSES = {}  # (seed, level, length): the estimate - reference that missed the bound, in dB


@functools.lru_cache(maxsize=None)
def case(seed, level):
    v = loopcases.record(seed, level)
    return v, loopcases.reference_sndr(v)


def cases():
    return [(seed, level) for level in loopcases.NOISE_LEVELS for seed in SEEDS]


def parameters():
    for length in BOUNDS_DB:
        for seed, level in cases():
            marks = []
            if (seed, level, length) in MISSES:
                marks = [pytest.mark.xfail(strict=True, reason=f"misses by {MISSES[(seed, level, length)]:+.2f} dB")]
            yield pytest.param(seed, level, length, marks=marks, id=f"seed{seed}-noise{level:g}-{length}")


@pytest.mark.parametrize("seed, level, length", list(parameters()))
def test_estimate_within_the_bound_of_the_reference(seed, level, length):
    v, reference = case(seed, level)
    estimate = loopcases.short_sndr(v, length)
    assert abs(estimate - reference) <= BOUNDS_DB[length], f"estimate {estimate:.2f} dB, reference {reference:.2f} dB"


@pytest.mark.parametrize("length, spread", [(RECOMMENDED, 2.0), (decimated.MIN_SAMPLES, 2.6)])
def test_references_span_the_range_and_the_scatter_is_centred(length, spread):
    """Mean within 1 dB, standard deviation within about 10 % of the table's (1.33 and 2.34 dB)."""
    references = np.array([case(*c)[1] for c in cases()])
    assert references.min() < 61 and references.max() > 83
    errors = np.array([loopcases.short_sndr(case(*c)[0], length) - case(*c)[1] for c in cases()])
    assert abs(errors.mean()) < 1.0 and errors.std() < spread


def test_below_the_shortest_record_the_estimator_refuses():
    """767 samples are refused; 512, measured with the guards lifted, leave 29 decimated samples, so
    that 7.5 kHz lies within the 1.5 bins of the record (5.5 kHz each) from DC that a guarded
    estimate refuses."""
    v, _ = case(SEEDS[0], 0.0)
    with pytest.raises(ValueError, match="767 samples is too short: the estimator needs at least 768"):
        loopcases.short_sndr(v, decimated.MIN_SAMPLES - 1)
    measured = loopcases.short_result(v, 512, guarded=False)
    assert measured["decimated"] == 29 and loopcases.TONE_HZ < 1.5 * decimated.FS / decimated.RATIO / 29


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


def test_scatter_command_refuses_short_lengths_unless_asked(capsys):
    with pytest.raises(SystemExit):
        loopcases.main(["--seeds", "1", "--lengths", "512", "768"])
    assert "lengths [512] lie below the estimator's minimum of 768" in capsys.readouterr().err
    with pytest.raises(ValueError, match="holds 372 clocks after the first 128, not 768"):
        loopcases.short_result(np.zeros(500), 768)
