"""Tests of the behavioural main job (design.behavioural_run): its code choice, figures and errors."""

import json

import pytest

from design import behavioural_run as B


def corner(codes, least=29.8, others=()):
    """A corner's calibration runs: codes with the design's tone, others with another input."""
    return {"least_ibn_code": least, "calibrations": [{"code": c, "input": "6k67_-3dBFS"} for c in codes]
            + [{"code": c, "input": "zero"} for c in others]}


def test_typical_code_is_the_most_frequent_in_both_orders():
    assert B.typical_code(corner([29, 29, 29, 30, 30, 31])) == 29
    assert B.typical_code(corner([31, 30, 30, 30, 29, 29])) == 30


def test_typical_code_counts_the_design_tone_only():
    assert B.typical_code(corner([27, 27, 28], others=[29, 29, 29, 29])) == 27


def test_a_tie_goes_to_the_code_nearest_the_least_ibn_one():
    assert B.typical_code(corner([29, 30, 30, 29], least=29.8)) == 30
    assert B.typical_code(corner([30, 29, 29, 30], least=29.2)) == 29
    with pytest.raises(ValueError, match="no calibration runs"):
        B.typical_code(corner([]))


def figures(capsys):
    lines = capsys.readouterr().out.strip().split("\n")
    assert lines[0].startswith("behavioural loop model (design/loop.py, no transistors)")
    return {name: float(value) for name, value in (line.split(" = ") for line in lines[1:])}


def test_main_job_prints_its_figures_and_writes_the_plot(tmp_path, capsys):
    """8,192 clocks (64 bins in the band) at the design file's typical code, then at code 63 (the
    loop's gain 0.72 of the typical): the figures of a working loop, the tone at -3 dBFS, and the
    plot."""
    assert B.main(["--out", str(tmp_path), "--clocks", "8192"]) == 0
    typical = figures(capsys)
    assert (tmp_path / "spectrum_behavioural.png").stat().st_size > 1000
    assert typical["code"] in (29, 30, 31)  # design/loop_design.json: 30 at typical with the -3 dBFS tone
    assert 80 < typical["sndr_db"] < 92 and 76 < typical["sndr_bench_record_db"] < 94
    assert typical["noise_dbfs"] == pytest.approx(-3.0 - typical["sndr_db"], abs=0.05)
    assert 300 < typical["int1_peak_mv"] < 900 and 250 < typical["int2_peak_mv"] < 900
    B.main(["--out", str(tmp_path), "--clocks", "8192", "--code", "63"])
    slow = figures(capsys)
    # the delayed loop's SNDR is flat below its least-IBN gain (85.5 against 85.9 dB on this short
    # record): code 63 is a working loop on another path, not a worse one
    assert slow["code"] == 63 and slow["sndr_db"] != typical["sndr_db"] and slow["sndr_db"] > 75


def test_the_tone_is_at_minus_3_dbfs():
    levels, _, whole, setting = B.run(B.design.ROOT / "design" / "loop_design.json", clocks=8192)
    assert set(levels) <= {-2, -1, 0, 1, 2} and len(levels) == 8192
    assert whole["amplitude"] == pytest.approx(2 * 10 ** (-3 / 20), rel=0.01)  # full scale: v = +-2
    assert setting["tone_hz"] == 7500.0


def test_bad_inputs_fail(tmp_path):
    with pytest.raises(ValueError, match="not a loop design file"):
        B.run(tmp_path / "none.json")
    (tmp_path / "bad.json").write_text(json.dumps({"corners": {}}))
    with pytest.raises(ValueError, match="not a loop design file"):
        B.run(tmp_path / "bad.json")
    good = B.design.ROOT / "design" / "loop_design.json"
    with pytest.raises(ValueError, match="code must be an integer 0..63"):
        B.run(good, code=64, clocks=4096)
    with pytest.raises(ValueError, match="multiple of 1,024"):
        B.run(good, clocks=5000)
    with pytest.raises(ValueError, match="--bench-samples"):
        B.run(good, clocks=4096, bench_samples=8192)
