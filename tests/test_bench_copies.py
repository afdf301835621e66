"""The loop benches' copies of the integrators equal the parent cells, device by device.

benches/ota1_loop.sp and ota2_loop.sp cannot include cells/int1.spice and int2.spice: their Tian
probe sits between each OTA output and the rest of its net (the capacitor arrays' bottom plates,
the reset switches, the wire load and the next stage), and inside the parent the OTA output and
those devices share the port OUTP. So each bench keeps a copy of its integrator, and this test
holds the copy to the cell: with the probes' 0 V sources closed and the bench's own injection and
hold elements set aside, every device of the cell must be in the copy under the same name, on the
same nets (the bench's nets named as the cell's ports), with the same model and parameters, and
nothing else.
"""

from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}

# bench, section heading, parent cell, the nets the bench gives the cell's ports (in the ports' order),
# the probes' 0 V sources (closed), and the bench's own elements inside the section (set aside)
BENCHES = {
    "ota1_loop": ("* --- integrator 1 (as cells/int1.spice)", "int1",
                  "vdd 0 vinp vinn outp outn vcm vrefp vrefn nb1 phi1 phi1b phi2 phi2b rst rstb "
                  "d3 d2 d1 d0 db3 db2 db1 db0 k1a k1b k1ab k1bb c5 c4 c3 c2 c1 c0"),
    "ota2_loop": ("* --- integrator 2 (as cells/int2.spice)", "int2",
                  "vdd 0 vinp vinn outp outn vcm vrefp vrefn nb2 phi1 phi1b phi2 phi2b rst rstb "
                  "d3 d2 d1 d0 db3 db2 db1 db0 c5 c4 c3 c2 c1 c0"),
}
PROBES = {"vprp", "vprn"}
BENCH_ONLY = {"iprp", "iprn", "ix1", "ix2", "icm1", "rctl", "ictl", "vctl"}


def value(text):
    """A SPICE number ('20f', '615', '1e9', '1.2meg') as a float; raises on anything else."""
    low = text.lower()
    for suffix in sorted(SUFFIX, key=len, reverse=True):
        if low.endswith(suffix):
            try:
                return float(low[: -len(suffix)]) * SUFFIX[suffix]
            except ValueError:
                break
    return float(low)


def logical_lines(text):
    """Lines with '+' continuations joined, comments and blank lines dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError(f"a continuation with nothing before it: {line!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def device(line):
    """(name, nets, model, {param: value}) of an element line: X (subcircuit or kit device) or C."""
    words = line.split()
    name = words[0].lower()
    if name[0] == "x":
        plain = [w for w in words[1:] if "=" not in w]
        params = dict(w.lower().split("=", 1) for w in words[1:] if "=" in w)
        return name, [n.lower() for n in plain[:-1]], plain[-1].lower(), {k: value(v) for k, v in params.items()}
    if name[0] == "c":
        if len(words) != 4:
            raise ValueError(f"capacitor line {line!r}: expected NAME N1 N2 VALUE")
        return name, [words[1].lower(), words[2].lower()], "c", {"value": value(words[3])}
    raise ValueError(f"element {words[0]!r}: this comparison knows X and C elements only")


def parent(cell):
    """(ports, {name: device}) of cells/CELL.spice."""
    lines = logical_lines((ROOT / "cells" / f"{cell}.spice").read_text())
    start = next(i for i, l in enumerate(lines) if l.lower().startswith(f".subckt {cell} "))
    end = next(i for i, l in enumerate(lines) if l.lower().startswith(".ends") and i > start)
    ports = [p.lower() for p in lines[start].split()[2:]]
    devices = {}
    for line in lines[start + 1:end]:
        d = device(line)
        devices[d[0]] = d
    return ports, devices


def section(text, heading):
    """The lines of the bench from HEADING to the next '* ---' heading."""
    lines = text.splitlines()
    start = next((i for i, l in enumerate(lines) if l.startswith(heading)), None)
    if start is None:
        raise ValueError(f"the bench has no section {heading!r}")
    end = next((i for i in range(start + 1, len(lines)) if lines[i].startswith("* ---")), len(lines))
    return "\n".join(lines[start + 1:end])


def differences(bench_text, heading, cell, nets):
    """What differs between the bench's copy and the cell (an empty list when they are equal)."""
    ports, cell_devices = parent(cell)
    nets = nets.split()
    if len(nets) != len(ports):
        raise ValueError(f"{len(nets)} nets for the {len(ports)} ports of {cell}")
    rename = {net: port for net, port in zip(nets, ports)}
    closed, copy = {}, {}
    for line in logical_lines(section(bench_text, heading)):
        name = line.split()[0].lower()
        if name in PROBES:
            words = line.lower().split()
            if words[3:5] != ["dc", "0"]:
                return [f"probe {name} is not a 0 V source: {line!r}"]
            closed[words[1]] = words[2]
        elif name not in BENCH_ONLY:
            d = device(line)
            copy[d[0]] = d
    out = []

    def cell_net(net):
        net = closed.get(net, net)
        return rename.get(net, net)

    for name in sorted(set(cell_devices) | set(copy)):
        if name not in copy:
            out.append(f"{name}: in cells/{cell}.spice, not in the bench")
            continue
        if name not in cell_devices:
            out.append(f"{name}: in the bench, not in cells/{cell}.spice")
            continue
        _, bnets, bmodel, bparams = copy[name]
        _, cnets, cmodel, cparams = cell_devices[name]
        if [cell_net(n) for n in bnets] != cnets:
            out.append(f"{name}: nets {[cell_net(n) for n in bnets]} in the bench, {cnets} in the cell")
        if bmodel != cmodel:
            out.append(f"{name}: model {bmodel} in the bench, {cmodel} in the cell")
        if set(bparams) != set(cparams) or any(abs(bparams[k] - cparams[k]) > 1e-9 * abs(cparams[k])
                                                for k in cparams):
            out.append(f"{name}: parameters {bparams} in the bench, {cparams} in the cell")
    return out


@pytest.mark.parametrize("bench", sorted(BENCHES))
def test_bench_copy_equals_the_parent_cell(bench):
    heading, cell, nets = BENCHES[bench]
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    assert differences(text, heading, cell, nets) == []


@pytest.mark.parametrize("edit", [
    ("XRinp_1 vinp rinp_1 0 sky130_fd_pr__res_high_po W=2 L=152.77", "XRinp_1 vinp rinp_1 0 sky130_fd_pr__res_high_po W=2 L=152.78"),
    ("Cw_outp outp 0 30f", "Cw_outp outp 0 3f"),
    ("Cw_outp outp 0 30f\n", ""),
    ("XCBN vdd 0 sp outn vcm", "XCBN vdd 0 sn outn vcm"),
    ("XCBP vdd 0 sn outp vcm c5 c4", "XCBP vdd 0 sn outp vcm c4 c5"),
    ("XRSNp outn rstb sp vdd sky130_fd_pr__pfet_01v8_lvt", "XRSNp outn rstb sp vdd sky130_fd_pr__pfet_01v8"),
    ("Cw_sn sn 0 20f\n", "Cw_sn sn 0 20f\nCw_extra sn 0 1f\n"),
])
def test_a_changed_copy_is_caught(edit):
    heading, cell, nets = BENCHES["ota1_loop"]
    text = (ROOT / "benches" / "ota1_loop.sp").read_text()
    old, new = edit
    assert old in text
    assert differences(text.replace(old, new, 1), heading, cell, nets) != []


def test_a_garbled_value_fails():
    heading, cell, nets = BENCHES["ota1_loop"]
    text = (ROOT / "benches" / "ota1_loop.sp").read_text().replace("Cw_sp sp 0 20f", "Cw_sp sp 0 twentyf")
    with pytest.raises(ValueError):
        differences(text, heading, cell, nets)
