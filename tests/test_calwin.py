"""ctsd.calwin on a 24-clock record of known windows (tests/cases/calwin_record.sp): window 1 sums -5
over edges 11-14 (63 -> 62), window 2 +3 over edges 19-22 (62 -> 63), D = 2, sign +1."""

import numpy as np
import pytest

from ctsd import calwin, digital

TS, VDD = 390.625e-9, 1.8


def columns_of(path):
    names, rows = digital.read(path)
    return rows[:, 0], {name: rows[:, i].copy() for i, name in enumerate(names) if i}


def read(times, columns, **kw):
    return calwin.windows(times, columns, VDD, TS, 0.0, **kw)


def set_level(times, columns, name, edge, level):
    """Force one node's level over the clock after edge (the samples the reader takes there)."""
    inside = (times > edge * TS) & (times < (edge + 0.5) * TS)
    columns[name][inside] = level * VDD


def test_known_windows(calwin_record):
    result = read(*columns_of(calwin_record))
    assert [(w["first_edge"], w["last_edge"], w["clocks"], w["sum"], w["replay"]) for w in result["windows"]] == \
        [(11, 14, 4, -5, -5), (19, 22, 4, 3, 3)]
    assert result["codes"] == [63, 62, 63]
    assert (result["q_mismatches"], result["sum_mismatches"], result["decision_mismatches"]) == (0, 0, 0)


@pytest.mark.parametrize("kw, replays", [({"sign": -1}, [5, -3]), ({"d": 1}, [-6, 0]), ({"d": 3}, [-1, 4])])
def test_wrong_sign_or_delay_is_a_mismatch(calwin_record, kw, replays):
    result = read(*columns_of(calwin_record), **kw)
    assert [w["replay"] for w in result["windows"]] == replays
    assert result["sum_mismatches"] == 2


def test_traced_sum_off_by_one_bit(calwin_record):
    times, columns = columns_of(calwin_record)
    set_level(times, columns, "v(t_s2)", 14, 1)  # -5 = 11111011 -> 11111111 = -1
    result = read(times, columns)
    assert [w["sum"] for w in result["windows"]] == [-1, 3]
    assert result["sum_mismatches"] == 1 and result["decision_mismatches"] == 0


def test_q_taken_differs_from_d(calwin_record):
    times, columns = columns_of(calwin_record)
    set_level(times, columns, "v(t_o0)", 5, 1 - round(columns["v(t_o0)"][np.searchsorted(times, 5.1 * TS)] / VDD))
    assert read(times, columns)["q_mismatches"] == 1


def test_code_moving_against_the_decision(calwin_record):
    times, columns = columns_of(calwin_record)
    set_level(times, columns, "v(t_dn)", 14, 0)
    set_level(times, columns, "v(t_up)", 14, 1)  # traced up, but the sum is -5 and the code went down
    assert read(times, columns)["decision_mismatches"] == 1


def test_code_moving_outside_a_window_end(calwin_record):
    times, columns = columns_of(calwin_record)
    set_level(times, columns, "v(c0)", 17, 1)  # 62 -> 63 for one clock, no window ends there
    assert read(times, columns)["decision_mismatches"] == 2  # the move up and the move back


def test_missing_node_is_refused(calwin_record):
    times, columns = columns_of(calwin_record)
    del columns["v(t_wtog)"]
    with pytest.raises(ValueError, match="lacks v\\(t_wtog\\)"):
        read(times, columns)


def test_undecided_level_is_refused(calwin_record):
    times, columns = columns_of(calwin_record)
    set_level(times, columns, "v(t_s7)", 9, 0.5)
    with pytest.raises(ValueError, match="t_s7\\) is undecided"):
        read(times, columns)


def test_k2_code_01_is_refused(calwin_record):
    times, columns = columns_of(calwin_record)
    set_level(times, columns, "v(k2a)", 12, 0)
    set_level(times, columns, "v(k2b)", 12, 1)
    with pytest.raises(ValueError, match="K2 = 01 at edge 12"):
        read(times, columns)


def test_record_starting_after_a_window_is_refused(calwin_record):
    times, columns = columns_of(calwin_record)
    keep = times > 16 * TS
    with pytest.raises(ValueError, match="window may have ended before the record"):
        read(times[keep], {name: values[keep] for name, values in columns.items()})


def test_command_prints_figures(calwin_record, capsys):
    assert calwin.main([str(calwin_record), "--vdd", "1.8", "--period", str(TS), "--edge", "0"]) == 0
    out = capsys.readouterr().out
    assert "windows = 2\n" in out and "window1_sum = -5\n" in out and "window2_code = 63\n" in out
    assert "codes in order: 63 62 63\n" in out


def test_garbled_file_is_refused(tmp_path):
    bad = tmp_path / "rec.txt"
    bad.write_text("time v(c5)\n0.0 1.8\nnot numbers\n")
    with pytest.raises(ValueError, match="not a row of numbers"):
        calwin.main([str(bad), "--vdd", "1.8", "--period", str(TS), "--edge", "0"])
