"""design.cal_runs refuses bad input with a clear error."""
import pytest

from design import cal_runs


@pytest.mark.parametrize("argv", [["cosim", "--t0-q4", "0"], ["cosim", "--phases", "0"], ["nothing"], []])
def test_bad_input_is_refused(argv, capsys):
    with pytest.raises(SystemExit) as err:
        cal_runs.main(argv)
    assert err.value.code == 2
    assert "error" in capsys.readouterr().err
