"""design.cal_runs refuses bad input with a clear error."""
import pytest

from design import cal_runs


@pytest.mark.parametrize("argv", [["cosim", "--t0-q4", "0"], ["cosim", "--phases", "0"], ["nothing"], []])
def test_bad_input_is_refused(argv, capsys):
    with pytest.raises(SystemExit) as err:
        cal_runs.main(argv)
    assert err.value.code == 2
    assert "error" in capsys.readouterr().err


@pytest.mark.parametrize("argv", [["cosim", "--settle", "2"], ["cosim", "--settle", "16", "--clocks", "23"],
                                  ["windows", "--wdiv4", "4"]])
def test_bad_build_is_refused(argv, capsys):
    with pytest.raises(SystemExit) as err:
        cal_runs.main(argv)
    assert err.value.code == 2
    assert "error" in capsys.readouterr().err


def loop_and_cal():
    import json
    design = json.loads((cal_runs.ROOT / "design" / "loop_design.json").read_text())
    return cal_runs.loop_of(design), design["calibration"]


def test_first_window_ends_on_the_logics_edge():
    """SETTLE 16, 64-clock windows: the logic's first window ends on edge 8 + 16 + 64 - 1 = 87
    (benches/cosim.sp); with SETTLE 32 and 16-clock windows on edge 55."""
    loop, cal = loop_and_cal()
    for build, last_edge in (({"wdiv4": 0, "settle": 16}, 87), ({"wdiv4": 1, "settle": 32, "clocks": 120}, 55)):
        (_, trace), = cal_runs.cosim_runs(loop, cal, phases=1, seeds=(0xACE1,), build=build)
        assert trace[0][0] + cal_runs.COSIM_FIRST_EDGE == last_edge


def test_threshold_in_units_of_v_w2():
    """T = T0_Q4 / 2 / 2^WDIV4 in units of v w2 (the logic's 8 T0_Q4 >> WDIV4 over 16)."""
    loop, cal = loop_and_cal()
    for build, t in (({"t0_q4": 1, "wdiv4": 0}, 0.5), ({"t0_q4": 2, "wdiv4": 0}, 1.0),
                     ({"t0_q4": 2, "wdiv4": 1, "settle": 32, "clocks": 120}, 0.5), ({"t0_q4": 8, "wdiv4": 0}, 4.0)):
        rows = cal_runs.window_margins(loop, cal, phases=1, build=build)
        assert rows[0]["T"] == pytest.approx(t)


def test_code_63_steps_down_at_the_bench_build():
    """The first window at code 63 has a negative sum, several units of v w2 below -T (one run)."""
    loop, cal = loop_and_cal()
    (steps, trace), = cal_runs.cosim_runs(loop, cal, phases=1, seeds=(0xACE1,))
    assert trace[0][2] / cal["FRAC"] < -3 and steps >= 3
