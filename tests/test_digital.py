"""Tests of the digital-state checks with synthetic records of known faults, and one ngspice record."""


from pathlib import Path

import numpy as np
import pytest

from ctsd import digital

TS, VDD = 390.625e-9, 1.8
SLOTS = 8  # samples a clock, at (slot + 1/2) TS/8 after each rising CLK edge; slots 0-3 CLK high


def record(clocks, seed=3, t0=0.0):
    """A clean record: times and {name: volts} of CLK, two non-overlapping phases, a flop D -> Q at
    the falling edge (+0.04 TS), D changing 0.1 TS after each rising edge, and two held nodes.
    Also returns the bits of D, one a clock, with bits[-1] = 0 before the record."""
    bits = np.random.default_rng(seed).integers(0, 2, clocks)
    n, slot = np.divmod(np.arange(clocks * SLOTS), SLOTS)
    before = np.where(n > 0, bits[n - 1], 0)
    high = {
        "v(clk)": slot < 4,
        "v(xdut.phi1)": (slot >= 1) & (slot <= 2),
        "v(xdut.phi2)": (slot >= 5) & (slot <= 6),
        "v(xdut.d)": np.where(slot >= 1, bits[n], before),  # a flop's output at the rising edge
        "v(xdut.q)": np.where(slot >= 4, bits[n], before),  # takes D at 0.54 TS
        "v(xdut.xrt.k1fa)": np.ones(n.size, bool),
        "v(xdut.xrt.k0fa)": np.zeros(n.size, bool),
    }
    times = t0 + (np.arange(n.size) + 0.5) * TS / SLOTS
    return times, {name: VDD * level.astype(float) for name, level in high.items()}, bits


def changes(bits, first, last):
    """How many clocks k in first..last have bits[k] != bits[k - 1] (bits[-1] = 0)."""
    padded = np.r_[0, bits]
    return int(sum(padded[k + 1] != padded[k] for k in range(first, last + 1)))


def run(times, columns, holds=(), follows=(), fires=(), edge=0.0):
    return digital.check(times, columns, VDD, TS, edge, holds, follows, fires)


def write(path, times, columns, fmt="{: .8e}"):
    """A record as ngspice's wrdata writes it with wr_singlescale and wr_vecnames."""
    names = ["time", *columns]
    rows = [" " + "".join(f"{name:<15} " for name in names)]
    for i, t in enumerate(times):
        rows.append(" " + "".join(f"{fmt.format(v):<15} " for v in [t, *(c[i] for c in columns.values())]))
    path.write_text("\n".join(rows) + "\n")
    return path


def figures(out):
    return {key: int(value) for key, value in (line.split(" = ") for line in out.strip().split("\n"))}


ALL = dict(holds=["v(xdut.xrt.k1fa)", "v(xdut.xrt.k0fa)"], follows=["v(xdut.q)=v(xdut.d)@0.54"],
           fires=["v(xdut.phi1)", "v(xdut.phi2)", "v(clk)"])


def test_clean_record_gives_nothing():
    times, columns, _ = record(50)
    got = run(times, columns, **ALL)
    assert (got["flips"], got["missing_phases"], got["undecided"], got["clocks"]) == (0, 0, 0, 50)
    assert [c["first_fault"] for c in got["checks"]] == [None] * 6
    assert got["checks"][2]["intervals"] == 49  # falling-edge intervals whose opening edge has a D sample before it


def test_levels_thresholds():
    values = VDD * np.array([0.0, 0.199, 0.2, 0.5, 0.8, 0.801, 1.0])
    assert list(digital.levels(values, VDD)) == [0, 0, -1, -1, -1, 1, 1]


@pytest.mark.parametrize("node, level", [("v(xdut.xrt.k0fa)", VDD), ("v(xdut.xrt.k1fa)", 0.0)])
def test_one_sample_upset_of_a_held_node_is_one_flip(node, level):
    times, columns, _ = record(50)
    columns[node][203] = level
    got = run(times, columns, **ALL)
    assert (got["flips"], got["missing_phases"], got["undecided"]) == (1, 0, 0)
    one = next(c for c in got["checks"] if c["node"] == node)
    assert one["first_fault"] == pytest.approx(times[203])


def test_upset_that_stays_is_one_flip_and_two_upsets_are_two():
    times, columns, _ = record(50)
    columns["v(xdut.xrt.k1fa)"][300:] = 0.0
    assert run(times, columns, holds=["v(xdut.xrt.k1fa)"])["flips"] == 1
    columns["v(xdut.xrt.k0fa)"][[10, 11, 12, 100]] = VDD  # one upset over three samples, one over one
    assert run(times, columns, holds=["v(xdut.xrt.k0fa)"])["flips"] == 2


def test_held_level_is_taken_from_the_record_either_way():
    # A node upset in its very first sample: the rest is one run off that level, still one flip.
    times, columns, _ = record(20)
    columns["v(xdut.xrt.k1fa)"][0] = 0.0
    assert run(times, columns, holds=["v(xdut.xrt.k1fa)"])["flips"] == 1


def test_followed_flop_a_clock_late_flips_wherever_d_changed():
    clocks = 50
    times, columns, bits = record(clocks)
    n, slot = np.divmod(np.arange(times.size), SLOTS)
    late = np.where(slot >= 4, np.where(n >= 1, bits[n - 1], 0), np.where(n >= 2, bits[n - 2], 0))
    columns["v(xdut.q)"] = VDD * late.astype(float)
    got = run(times, columns, follows=["v(xdut.q)=v(xdut.d)@0.54"])
    want = changes(bits, 0, clocks - 2)  # intervals k = 0..48 expect bits[k] and hold bits[k - 1]
    assert want > 10
    assert (got["flips"], got["undecided"], got["clocks"]) == (want, 0, clocks)


def test_flop_on_the_wrong_phase_is_caught_and_the_right_one_passes():
    clocks = 50
    times, columns, bits = record(clocks, seed=11)
    n, slot = np.divmod(np.arange(times.size), SLOTS)
    rising = np.where(n >= 1, bits[n - 1], 0)  # takes D at the rising edge, before D moves
    columns["v(xdut.qr)"] = VDD * rising.astype(float)
    got = run(times, columns, follows=["v(xdut.qr)=v(xdut.d)@0.54"])
    assert got["flips"] == changes(bits, 0, clocks - 2) > 10
    # The same flop judged at its own phase passes; the falling-edge flop judged at phase 0 does not.
    assert run(times, columns, follows=["v(xdut.qr)=v(xdut.d)@0"])["flips"] == 0
    assert run(times, columns, follows=["v(xdut.q)=v(xdut.d)@0"])["flips"] == changes(bits, 1, clocks - 1)


def test_shift_register_takes_d_from_before_the_edge():
    # q2 takes q, which moves at the same edge: the right q2 holds the value q had before it moved;
    # a q2 that passes q through (a race through the stage) holds the new one.
    clocks = 50
    times, columns, bits = record(clocks, seed=13)
    n, slot = np.divmod(np.arange(times.size), SLOTS)
    q = np.where(slot >= 4, bits[n], np.where(n >= 1, bits[n - 1], 0))
    q2 = np.where(slot >= 4, np.where(n >= 1, bits[n - 1], 0), np.where(n >= 2, bits[n - 2], 0))
    columns["v(xdut.q2)"] = VDD * q2.astype(float)
    assert not np.array_equal(q, q2)
    chain = ["v(xdut.q)=v(xdut.d)@0.54", "v(xdut.q2)=v(xdut.q)@0.54"]
    assert run(times, columns, follows=chain)["flips"] == 0
    columns["v(xdut.q2)"] = columns["v(xdut.q)"].copy()
    assert run(times, columns, follows=chain)["flips"] == changes(bits, 0, clocks - 2) > 10


def test_phase_missing_in_three_of_fifty_clocks():
    times, columns, _ = record(50)
    phi2 = columns["v(xdut.phi2)"]
    phi2[7 * SLOTS:8 * SLOTS] = 0.0  # does not rise
    phi2[20 * SLOTS:21 * SLOTS] = 0.0
    phi2[33 * SLOTS:34 * SLOTS] = VDD  # does not fall
    got = run(times, columns, **ALL)
    assert (got["flips"], got["missing_phases"], got["undecided"], got["clocks"]) == (0, 3, 0, 50)
    one = next(c for c in got["checks"] if c["node"] == "v(xdut.phi2)")
    assert one["first_fault"] == pytest.approx(7 * TS)


def test_undecided_levels_count():
    times, columns, _ = record(30)
    columns["v(xdut.xrt.k0fa)"][[40, 41]] = 0.5 * VDD  # one excursion of two undecided samples
    got = run(times, columns, holds=["v(xdut.xrt.k0fa)"])
    assert (got["flips"], got["undecided"]) == (1, 2)

    times, columns, _ = record(30)
    columns["v(xdut.q)"][5 * SLOTS + 6] = 0.5 * VDD  # Q undecided inside an interval
    got = run(times, columns, follows=["v(xdut.q)=v(xdut.d)@0.54"])
    assert (got["flips"], got["undecided"]) == (1, 1)

    times, columns, _ = record(30)
    columns["v(xdut.d)"][9 * SLOTS + 3] = 0.5 * VDD  # D undecided at the sample the flop takes
    columns["v(xdut.d)"][12 * SLOTS + 5] = 0.5 * VDD  # and at one it does not take: not judged
    got = run(times, columns, follows=["v(xdut.q)=v(xdut.d)@0.54"])
    assert (got["flips"], got["undecided"]) == (1, 1)
    assert got["checks"][0]["first_fault"] == pytest.approx(times[9 * SLOTS + 3])

    # A phase's slow edge is not a state: it only fails to be high or low.
    times, columns, _ = record(30)
    columns["v(xdut.phi1)"][4 * SLOTS + 1] = 0.5 * VDD
    got = run(times, columns, fires=["v(xdut.phi1)"])
    assert (got["missing_phases"], got["undecided"]) == (0, 0)
    columns["v(xdut.phi1)"][4 * SLOTS + 2] = 0.5 * VDD
    assert run(times, columns, fires=["v(xdut.phi1)"])["missing_phases"] == 1


def test_a_node_judged_twice_counts_its_undecided_sample_once():
    times, columns, _ = record(30)
    columns["v(xdut.q)"][5 * SLOTS + 6] = 0.5 * VDD
    got = run(times, columns, follows=["v(xdut.q)=v(xdut.d)@0.54", "v(xdut.q)=v(xdut.d)@0.55"])
    assert (got["flips"], got["undecided"]) == (2, 1)


@pytest.mark.parametrize("swap", [False, True])
def test_unequal_counts_on_two_nodes_sum_in_either_order(swap):
    clocks = 60
    times, columns, bits = record(clocks)
    a, b = ("v(xdut.xrt.k0fa)", "v(xdut.xrt.k1fa)")[::-1 if swap else 1]
    columns[a][[50]] = VDD - columns[a][50]  # one upset
    columns[b][[80, 200, 201, 390]] = VDD - columns[b][80]  # three upsets
    p, r = ("v(xdut.phi1)", "v(xdut.phi2)")[::-1 if swap else 1]
    columns[p][3 * SLOTS:4 * SLOTS] = 0.0  # one clock missing
    columns[r][[10 * SLOTS + s for s in range(SLOTS)] + [40 * SLOTS + s for s in range(SLOTS)]] = 0.0  # two
    n, slot = np.divmod(np.arange(times.size), SLOTS)
    columns["v(xdut.q2)"] = VDD * np.where(slot >= 4, bits[n], np.where(n > 0, bits[n - 1], 0)).astype(float)
    columns["v(xdut.q2)"][[100, 300]] = VDD - columns["v(xdut.q2)"][[100, 300]]  # two flips of a second flop
    follows = ["v(xdut.q)=v(xdut.d)@0.54", "v(xdut.q2)=v(xdut.d)@0.54"]
    holds, fires = [a, b], [p, r]
    if swap:
        holds, follows, fires = holds[::-1], follows[::-1], fires[::-1]
    got = run(times, columns, holds=holds, follows=follows, fires=fires)
    assert (got["flips"], got["missing_phases"], got["undecided"], got["clocks"]) == (1 + 3 + 2, 1 + 2, 0, clocks)
    by_node = {c["node"]: c for c in got["checks"]}
    assert (by_node[a]["flips"], by_node[b]["flips"]) == (1, 3)
    assert (by_node[p]["missing_phases"], by_node[r]["missing_phases"]) == (1, 2)
    assert by_node["v(xdut.q2)=v(xdut.d)@0.54"]["flips"] == 2
    assert by_node[b]["first_fault"] == pytest.approx(times[80])


def test_edge_may_be_any_rising_edge_and_only_whole_clocks_are_judged():
    times, columns, _ = record(40, t0=3e-6)
    base = run(times, columns, edge=3e-6, **ALL)
    later = run(times, columns, edge=3e-6 + 17 * TS, **ALL)
    assert (base["clocks"], later["clocks"]) == (40, 40)
    # Drop three samples at each end: the first and last clocks are no longer whole.
    cut = {name: values[3:-3] for name, values in columns.items()}
    cut["v(xdut.xrt.k0fa)"][1] = VDD  # an upset in the partial first clock is outside what is judged
    cut["v(xdut.xrt.k0fa)"][20] = VDD  # this one is inside
    got = run(times[3:-3], cut, edge=3e-6, **ALL)
    assert (got["clocks"], got["flips"], got["missing_phases"]) == (38, 1, 0)


def test_names_match_case_insensitively():
    times, columns, _ = record(10)
    got = run(times, columns, holds=["V(XDUT.XRT.K1FA)"], follows=["v(xDUT.q)=V(xdut.D)@0.54"], fires=["V(CLK)"])
    assert (got["flips"], got["missing_phases"]) == (0, 0)


def test_ngspice_record_end_to_end(capsys, digital_record):
    """The record that ngspice writes from tests/cases/digital_record.sp."""
    base = [str(digital_record), "--vdd", "1.8", "--period", "390.625e-9", "--edge", "0"]
    args = base + ["--hold", "V(XR.K1FA)", "--hold", "v(xr.k0fa)", "--follow", "v(q)=v(d)@0.5",
                   "--fires", "v(phi1)", "--fires", "v(phi2)"]
    assert digital.main(args) == 0
    out, err = capsys.readouterr()
    assert figures(out) == {"flips": 1, "missing_phases": 0, "undecided": 0, "clocks": 6}
    lines = err.strip().split("\n")
    assert len(lines) == 5
    assert lines[1].startswith("hold v(xr.k0fa): flips = 1, undecided = 0, first fault at 1.0986")
    assert lines[2] == "follow v(q)=v(d)@0.5: flips = 0, undecided = 0, no fault"
    # The same flop judged at the rising edge: D changes (1 0 0 1 1 0) at clocks 1, 3 and 5.
    assert digital.main(base + ["--follow", "v(q)=v(d)@0"]) == 0
    assert figures(capsys.readouterr().out)["flips"] == 3
    # A held node that is a clock: it misses a phase in every clock.
    assert digital.main(base + ["--fires", "v(xr.k1fa)"]) == 0
    assert figures(capsys.readouterr().out) == {"flips": 0, "missing_phases": 6, "undecided": 0, "clocks": 6}


def test_full_size_record_through_main(tmp_path, capsys):
    """1,200 clocks and 20 nodes, as a loop bench writes them, with planted faults."""
    clocks = 1200
    times, columns, bits = record(clocks, seed=5)
    for i in range(13):
        columns[f"v(xdut.xrt.s{i})"] = np.full(times.size, VDD * (i % 2))
    columns["v(xdut.xrt.s4)"][5000] = VDD
    columns["v(xdut.phi1)"][700 * SLOTS:701 * SLOTS] = 0.0
    path = write(tmp_path / "loop.txt", times, columns)
    args = [str(path), "--vdd", "1.8", "--period", str(TS), "--edge", "0",
            "--follow", "v(xdut.q)=v(xdut.d)@0.54", "--fires", "v(xdut.phi1)", "--fires", "v(xdut.phi2)"]
    for i in range(13):
        args += ["--hold", f"v(xdut.xrt.s{i})"]
    assert digital.main(args) == 0
    assert figures(capsys.readouterr().out) == {"flips": 1, "missing_phases": 1, "undecided": 0, "clocks": clocks}


# Errors: a missing or garbled input fails with a clear message.

def cli(path, *extra, vdd="1.8"):
    return digital.main([str(path), "--vdd", vdd, "--period", str(TS), "--edge", "0", *extra])


def good(tmp_path, clocks=6):
    times, columns, _ = record(clocks)
    return write(tmp_path / "r.txt", times, columns)


@pytest.mark.parametrize("text, message", [
    (None, "cannot read the record"),
    ("", "the record is empty"),
    ("\n  \n", "the record is empty"),
    (" 1.0e-9 0.0 1.8\n 2.0e-9 0.0 1.8\n", "no name line"),
    (" time v(a)\n", "no samples after the name line"),
    (" v(a) time\n 0 1\n", r"the first column is 'v\(a\)', not time"),
    (" time v(a) time v(b)\n 0 0 0 0\n", r"time appears 2 times \(write the record with `set wr_singlescale`\)"),
    (" time v(a) V(A)\n 0 0 0\n", "names given twice"),
    (" time v(a)\n 0 0\n 1e-9 x\n", r":3: not a row of numbers"),
    (" time v(a)\n 0 0\n 1e-9 0 1.8\n", ":3: 3 columns, but the name line has 2"),
    (" time v(a)\n 0 0\n 1e-9\n", ":3: 1 columns, but the name line has 2"),
    (" time v(a)\n 0 0\n 1e-9 nan\n", ":3: a value is not finite"),
])
def test_bad_files_fail_clearly(tmp_path, text, message):
    path = tmp_path / "bad.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(ValueError, match=message):
        cli(path, "--hold", "v(a)")


def test_absent_node_fails(tmp_path):
    path = good(tmp_path)
    with pytest.raises(ValueError, match=r"node 'v\(xdut.nope\)' is not in the record \(it has: v\(clk\)"):
        cli(path, "--hold", "v(xdut.xrt.k1fa)", "--fires", "v(xdut.nope)")
    with pytest.raises(ValueError, match="not in the record"):
        cli(path, "--follow", "v(xdut.q)=xdut.d@0.54")  # a name as given, not a node's bare name


def test_grid_faults_fail(tmp_path):
    times, columns, _ = record(6)
    skew = times.copy()
    skew[20:] += 0.02 * TS / SLOTS  # one step 2 % long
    with pytest.raises(ValueError, match="the time grid is not uniform"):
        cli(write(tmp_path / "s.txt", skew, columns), "--hold", "v(clk)")
    wobble = times + 0.004 * TS / SLOTS * (-1) ** np.arange(times.size)  # steps within 1 %: accepted
    assert cli(write(tmp_path / "w.txt", wobble, columns), "--hold", "v(xdut.xrt.k1fa)") == 0
    with pytest.raises(ValueError, match="time does not increase"):
        cli(write(tmp_path / "d.txt", times[::-1], columns), "--hold", "v(clk)")
    coarse = {name: values[::4] for name, values in columns.items()}  # two samples a period
    with pytest.raises(ValueError, match="2.00 samples a period: at least 4 are needed"):
        cli(write(tmp_path / "c.txt", times[::4], coarse), "--hold", "v(clk)")
    short = {name: values[:2 * SLOTS - 1] for name, values in columns.items()}  # one whole period
    with pytest.raises(ValueError, match="holds 1 whole periods: at least 2 are needed"):
        cli(write(tmp_path / "p.txt", times[:2 * SLOTS - 1], short), "--hold", "v(clk)")
    with pytest.raises(ValueError, match="1 samples: a grid needs at least 2"):
        run(times[:1], {"v(a)": [0.0]}, holds=["v(a)"])


def test_sample_on_an_edge_fails(tmp_path):
    times, columns, _ = record(6)
    with pytest.raises(ValueError, match="lies on an edge at phase 0 of the clock"):
        run(times, columns, holds=["v(clk)"], edge=TS / 16)  # the grid's first point is the CLK edge
    with pytest.raises(ValueError, match="lies on an edge at phase 0.5625"):
        run(times, columns, follows=["v(xdut.q)=v(xdut.d)@0.5625"])


@pytest.mark.parametrize("follow, message", [
    ("v(q)v(d)@0.5", "expected Q=D@PHASE"),
    ("v(q)=v(d)", "expected Q=D@PHASE"),
    ("v(q)=v(d)0.5", "expected Q=D@PHASE"),
    ("=v(d)@0.5", "expected Q=D@PHASE"),
    ("v(q)=@0.5", "expected Q=D@PHASE"),
    ("v(q)=v(d)=v(e)@0.5", "expected Q=D@PHASE"),
    ("v(q)=v(d)@half", "PHASE 'half' is not a number"),
    ("v(q)=v(d)@1", r"PHASE must be in \[0, 1\)"),
    ("v(q)=v(d)@1.5", r"PHASE must be in \[0, 1\)"),
    ("v(q)=v(d)@-0.1", r"PHASE must be in \[0, 1\)"),
    ("v(q)=v(d)@nan", r"PHASE must be in \[0, 1\)"),
])
def test_bad_follow_syntax_fails(tmp_path, follow, message):
    path = good(tmp_path)
    with pytest.raises(ValueError, match=message):
        cli(path, "--follow", follow)


def test_phase_outside_a_period_fails_in_the_api_too():
    times, columns, _ = record(6)
    with pytest.raises(ValueError, match=r"PHASE must be in \[0, 1\)"):
        run(times, columns, follows=[("v(xdut.q)", "v(xdut.d)", 1.0)])


@pytest.mark.parametrize("vdd", ["0", "-1.8"])
def test_supply_must_be_positive(tmp_path, vdd):
    with pytest.raises(ValueError, match="the supply V must be positive"):
        cli(good(tmp_path), "--hold", "v(clk)", vdd=vdd)


def test_period_must_be_positive():
    times, columns, _ = record(6)
    with pytest.raises(ValueError, match="the period TS must be positive"):
        digital.check(times, columns, VDD, 0.0, 0.0, holds=["v(clk)"])


def test_an_empty_check_list_is_no_pass(tmp_path):
    with pytest.raises(ValueError, match="no checks"):
        cli(good(tmp_path))
    times, columns, _ = record(6)
    with pytest.raises(ValueError, match="no checks"):
        run(times, columns)


def test_missing_required_option_exits(tmp_path):
    with pytest.raises(SystemExit) as exit_info:
        digital.main([str(good(tmp_path)), "--vdd", "1.8", "--edge", "0", "--hold", "v(clk)"])
    assert exit_info.value.code != 0


# A list of checks from a file (@FILE), as the loop benches' post commands give it.

def test_checks_from_a_file_equal_the_same_checks_inline(tmp_path, capsys):
    times, columns, _ = record(40, seed=5)
    columns["v(xdut.phi1)"][20 * SLOTS:21 * SLOTS] = 0.0  # one clock without PHI1
    path = write(tmp_path / "loop.txt", times, columns)
    inline = ["--follow", "v(xdut.q)=v(xdut.d)@0.54", "--fires", "v(xdut.phi1)", "--fires", "v(xdut.phi2)"]
    listed = tmp_path / "checks.args"
    listed.write_text("# the same checks, one or two words a line\n--follow v(xdut.q)=v(xdut.d)@0.54\n\n"
                      "--fires v(xdut.phi1)\n   --fires   v(xdut.phi2)\n")
    assert cli(path, *inline) == 0
    from_args = figures(capsys.readouterr().out)
    assert cli(path, f"@{listed}") == 0
    from_file = figures(capsys.readouterr().out)
    assert from_file == from_args and from_file["missing_phases"] == 1


def test_a_missing_check_file_exits(tmp_path):
    with pytest.raises(SystemExit) as exit_info:
        cli(good(tmp_path), f"@{tmp_path / 'absent.args'}")
    assert exit_info.value.code != 0


def test_the_loop_benches_check_file_is_read_whole():
    args = digital._ArgumentsFromFile(fromfile_prefix_chars="@")
    args.add_argument("--hold", action="append", default=[])
    args.add_argument("--follow", action="append", default=[])
    args.add_argument("--fires", action="append", default=[])
    checks = Path(__file__).resolve().parent.parent / "benches" / "loop_state.args"
    got = args.parse_args([f"@{checks}"])
    assert (len(got.hold), len(got.follow), len(got.fires)) == (9, 4, 3)
    assert got.follow[0] == "v(xdut.d0)=v(xdut.cq0)@0.5" and got.fires[-1] == "v(xdut.clkd)"
