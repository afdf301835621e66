"""Records that the tests read are written by ngspice from the decks in tests/cases/, at test time:
a waveform is never committed. A missing ngspice fails the tests that need it."""

import shutil
import subprocess
from pathlib import Path

import pytest


def write_record(path, names, rows, garble=None, digits=9):
    """A record as ngspice's wrdata writes it (wr_singlescale, wr_vecnames): a line of names, then one
    row a sample; garble: (row, text) puts text in place of that row. Returns the path as a string."""
    lines = [" " + " ".join(f"{name:<16}" for name in names)]
    lines += [" " + " ".join(f"{value: .{digits}e}" for value in row) for row in rows]
    if garble:
        lines[1 + garble[0]] = garble[1]
    path.write_text("\n".join(lines) + "\n")
    return str(path)

CASES = Path(__file__).parent / "cases"


def ngspice_record(deck_name, record_name, tmp_path_factory):
    """Run tests/cases/DECK in a fresh folder and return the path of the record it writes."""
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not installed: the test records cannot be made")
    folder = tmp_path_factory.mktemp(Path(deck_name).stem)
    shutil.copy(CASES / deck_name, folder / deck_name)
    run = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, capture_output=True, text=True, timeout=300)
    record = folder / record_name
    if run.returncode != 0 or not record.exists():
        raise RuntimeError(f"ngspice -b {deck_name} failed ({run.returncode}): {run.stdout[-500:]}{run.stderr[-500:]}")
    return record


@pytest.fixture(scope="session")
def digital_record(tmp_path_factory):
    return ngspice_record("digital_record.sp", "digital_record.txt", tmp_path_factory)


@pytest.fixture(scope="session")
def testline_record(tmp_path_factory):
    return ngspice_record("testline_record.sp", "testline_record.txt", tmp_path_factory)


@pytest.fixture(scope="session")
def calwin_record(tmp_path_factory):
    return ngspice_record("calwin_record.sp", "calwin_record.txt", tmp_path_factory)
