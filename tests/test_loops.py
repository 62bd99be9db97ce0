import cmath
import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from zarvel import loops
from zarvel.loops import (
    BREAKS,
    POWER_UP,
    Break,
    LoopResult,
    check_fsel,
    check_no_fallback,
    check_operating_points,
    checked_nodes,
    control_lines,
    deck_text,
    figures,
    insert_probe,
    measure_loop,
    node_voltages,
    nodeset_lines,
    operating_points,
    phase_margin,
    power_up_deck,
    power_up_lines,
    probe_netlists,
    read_loop,
    return_ratio,
    run_ngspice,
    sweep_names,
    unity_crossing,
    worst_loop,
)

ROOT = Path(__file__).resolve().parent.parent
NETLISTS = ROOT / "netlist"
SCHEMATICS = ROOT / "xschem"
TOY = Path(__file__).parent / "cases" / "loop_toy"
TOY_BREAK = Break("toy", "toy", "top.sp", "XA", "d")

# toy loop: 2 mS into 10k || 20k and 1 pF + 2 pF, then a 1k 10 pF pole
TOY_GM = 2e-3
TOY_R = 1.0 / (1.0 / 10e3 + 1.0 / 20e3)
TOY_C = 3e-12
TOY_TAU2 = 1e3 * 10e-12


def toy_ratio(freq):
    s = 2j * np.pi * np.asarray(freq)
    return TOY_GM * TOY_R / (1.0 + s * TOY_R * TOY_C) / (1.0 + s * TOY_TAU2)


def sweep(start=10.0, stop=1e9, per_decade=20):
    count = int(round(math.log10(stop / start) * per_decade)) + 1
    return np.geomspace(start, stop, count)


def poles(freq, gain, *pole_hz):
    s = 2j * np.pi * np.asarray(freq)
    ratio = np.full(s.shape, gain, dtype=complex)
    for pole in pole_hz:
        ratio /= 1.0 + s / (2.0 * np.pi * pole)
    return ratio


def two_pole_exact(gain, p1, p2):
    # |T| = 1 solved for w^2, then the margin left by both poles
    a = 1.0 / (p1 * p2) ** 2
    b = 1.0 / p1 ** 2 + 1.0 / p2 ** 2
    c = 1.0 - gain ** 2
    w2 = (-b + math.sqrt(b * b - 4.0 * a * c)) / (2.0 * a)
    w = math.sqrt(w2)
    return 180.0 - math.degrees(math.atan(w / p1) + math.atan(w / p2)), w


# probe insertion on the product netlists

def test_each_break_touches_one_instance_line():
    texts, _ = probe_netlists(NETLISTS)
    for name, text in texts.items():
        original = (NETLISTS / name).read_text().splitlines()
        probed = text.splitlines()
        breaks = {brk.instance: brk for brk in BREAKS if brk.file == name}

        # without the probe lines, only the broken instance lines differ
        kept = [line for line in probed if not line.startswith(("Vtian_", "Itian_"))]
        assert len(kept) == len(original) == len(probed) - 2 * len(breaks), name
        changed = [(before, after) for before, after in zip(original, kept) if before != after]
        assert sorted(before.split()[0] for before, _ in changed) == sorted(breaks), name

        for before, after in changed:
            brk = breaks[before.split()[0]]
            old, new = before.split(), after.split()
            differ = [k for k, (x, y) in enumerate(zip(old, new)) if x != y]
            assert len(old) == len(new) and len(differ) == 1
            assert old[differ[0]] == brk.net and new[differ[0]] == f"{brk.net}_drive"

            # the probe follows its instance line
            at = probed.index(after)
            assert probed[at + 1].split() == [f"Vtian_{brk.net}", brk.net, f"{brk.net}_drive", "dc", "0", "ac", "0"]
            assert probed[at + 2].split() == [f"Itian_{brk.net}", "0", brk.net, "dc", "0", "ac", "0"]


def test_every_netlist_file_is_copied():
    texts, _ = probe_netlists(NETLISTS)
    assert sorted(texts) == ["biquad1.sp", "biquad2.sp", "master.sp", "replica.sp", "zarvel.sp"]

    # a file with no break is copied as it is
    texts, _ = probe_netlists(NETLISTS, [brk for brk in BREAKS if brk.file != "zarvel.sp"])
    assert texts["zarvel.sp"] == (NETLISTS / "zarvel.sp").read_text()


def test_probe_names_follow_the_hierarchy():
    _, probes = probe_netlists(NETLISTS)
    named = {probe.loop: probe for probe in probes}
    assert [probe.loop for probe in probes] == [brk.loop for brk in BREAKS]
    assert named["a1"].vsource == "v.xdut.xq1.vtian_vca"
    assert named["a1"].isource == "i.xdut.xq1.itian_vca"
    assert named["a1"].node == "xdut.xq1.vca"
    assert named["b2"].node == "xdut.xq2.vcb"
    assert named["master_cm"].node == "xdut.xm.vcm"

    # ports of a cell are named after the net they join one level up
    assert named["replica_cm"].vsource == "v.xdut.xr.vtian_vcr"
    assert named["replica_cm"].node == "xdut.vcmr"
    assert named["vp"].node == "xdut.vp"
    assert named["vtune"].vsource == "v.xdut.xm.vtian_vtune"
    assert named["vtune"].node == "xdut.vtune"

    # a net of the top cell itself
    assert named["vt1"].vsource == "v.xdut.vtian_vt1"
    assert named["vt1"].node == "xdut.vt1"


def pin_directions(cell):
    """Return the ports of a leaf schematic in order, each with its direction: i, o or io."""
    pins = re.findall(r"^C \{devices/(i|o|io)pin\.sym\}.*\blab=(\w+)", (SCHEMATICS / f"{cell}.sch").read_text(), re.M)
    return [(name, direction) for direction, name in pins]


def drivers(cells, cell, net):
    """Return the leaf instances, as paths, whose output pins drive a net of a cell, searching down the hierarchy."""
    found = []
    for name, (nodes, child) in cells[cell].instances.items():
        for position, node in enumerate(nodes):
            if node != net:
                continue
            if child in cells:
                found += [f"{name}.{path}" for path in drivers(cells, child, cells[child].ports[position])]
            elif pin_directions(child)[position][1] == "o":
                found.append(name)
    return found


def top_net(cells, chain, net):
    """Return the top cell's name for a net of the cell at the end of the chain of instances."""
    names = ["zarvel"]
    for instance in chain:
        names.append(cells[names[-1]].instances[instance][1])
    depth = len(chain)
    while depth and net in cells[names[depth]].ports:
        net = cells[names[depth - 1]].instances[chain[depth - 1]][0][cells[names[depth]].ports.index(net)]
        depth -= 1
    return chain[:depth], net


def test_each_break_is_the_only_driver_of_its_net():
    # Leaf pin directions do not depend on FSEL, and the mode switch drives only the *_hi lines, so a
    # net with one driver here has that one driver at FSEL = 0 and 1.
    texts = {path.name: path.read_text() for path in NETLISTS.glob("*.sp")}
    cells = loops._cells(texts.values())
    for brk in BREAKS:
        cell = next(name for name, body in cells.items() if brk.instance.lower() in body.instances
                    and name in re.findall(r"^\.subckt (\w+)", texts[brk.file], re.M))
        nodes, leaf = cells[cell].instances[brk.instance.lower()]
        position = nodes.index(brk.net) if brk.position is None else brk.position
        assert nodes[position] == brk.net, brk
        assert pin_directions(leaf)[position][1] == "o", brk
        assert leaf not in ("mode_switch", "string_select"), brk

        chain = loops._chains(cells, "zarvel", cell)
        assert len(chain) == 1, brk
        path, net = top_net(cells, chain[0], brk.net)
        owner = "zarvel"
        for instance in path:
            owner = cells[owner].instances[instance][1]
        found = drivers(cells, owner, net)
        assert len(found) == 1, (brk, found)
        assert found[0].split(".")[-1] == brk.instance.lower(), (brk, found)


def test_driver_search_sees_the_mode_switch():
    # VTUNE_HI is driven by the mode switch alone, and no break sits on it
    cells = loops._cells(path.read_text() for path in NETLISTS.glob("*.sp"))
    assert drivers(cells, "zarvel", "vtune_hi") == ["xf"]
    assert drivers(cells, "zarvel", "vtune") == ["xm.xa"]
    assert all(brk.net != "vtune_hi" for brk in BREAKS)


# probe insertion, failures and edge cases

CELL = """* cell
.subckt cell a b c avss
XA a b n1 avss amp
XB n1 n1 c avss amp
R1 c avss 1k
.ends cell
"""


def test_insert_probe_returns_cell():
    text, cell = insert_probe(CELL, "XA", "n1")
    assert cell == "cell"
    assert "XA a b n1_drive avss amp\nVtian_n1 n1 n1_drive dc 0 ac 0\nItian_n1 0 n1 dc 0 ac 0\nXB" in text


@pytest.mark.parametrize("instance, net", [
    ("XZ", "n1"),
    ("XA", "n2"),
    ("XB", "n1"),
    ("XA", "amp"),
    ("R1", "c"),
])
def test_insert_probe_rejects(instance, net):
    with pytest.raises(ValueError):
        insert_probe(CELL, instance, net)


def test_insert_probe_at_position():
    # XB holds n1 as its input and as its output, and the probe goes on the output
    text, cell = insert_probe(CELL, "XB", "n1", position=1)
    assert cell == "cell"
    assert "XA a b n1 avss amp\nXB n1 n1_drive c avss amp\nVtian_n1 n1 n1_drive dc 0 ac 0\n" in text


@pytest.mark.parametrize("position", [2, 4, -1])
def test_insert_probe_at_position_rejects(position):
    with pytest.raises(ValueError, match="not node"):
        insert_probe(CELL, "XB", "n1", position=position)


def test_insert_probe_rejects_twice_placed_instance():
    text = CELL + CELL.replace("cell", "other")
    with pytest.raises(ValueError):
        insert_probe(text, "XA", "n1")


def test_insert_probe_rejects_instance_outside_cell():
    with pytest.raises(ValueError):
        insert_probe("* top\nXA a b n1 avss amp\n", "XA", "n1")


def test_insert_probe_rejects_taken_names():
    with pytest.raises(ValueError):
        insert_probe(CELL.replace("R1 c", "R1 n1_drive"), "XA", "n1")
    with pytest.raises(ValueError):
        insert_probe(CELL.replace("R1 c avss 1k", "Vtian_n1 c avss 0"), "XA", "n1")


def test_insert_probe_ignores_comments_and_case():
    text = CELL.replace("XA a b n1 avss amp", "* XA a b n1 avss amp\nxa a b N1 avss amp ; n1 out")
    probed, _ = insert_probe(text, "XA", "n1")
    assert "xa a b N1_drive avss amp ; n1 out\nVtian_n1 N1 N1_drive" in probed
    assert "* XA a b n1 avss amp\n" in probed


def test_insert_probe_continued_instance():
    text = CELL.replace("XA a b n1 avss amp", "XA a b\n+ n1 avss\n+amp w=2")
    probed, _ = insert_probe(text, "XA", "n1")
    assert "XA a b\n+ n1_drive avss\n+amp w=2\nVtian_n1 n1 n1_drive dc 0 ac 0\nItian_n1 0 n1 dc 0 ac 0\n" in probed


def test_probe_netlists_follows_short_include(tmp_path):
    for path in NETLISTS.iterdir():
        shutil.copy(path, tmp_path)
    top = tmp_path / "zarvel.sp"
    top.write_text(top.read_text().replace(".include master.sp", ".INC 'master.sp'"))
    texts, probes = probe_netlists(tmp_path)
    assert "master.sp" in texts and len(probes) == len(BREAKS)


def test_probe_netlists_fails_on_changed_product(tmp_path):
    for path in NETLISTS.iterdir():
        shutil.copy(path, tmp_path)
    replica = tmp_path / "replica.sp"
    replica.write_text(replica.read_text().replace("XE vref r vp", "XE2 vref r vp"))
    with pytest.raises(ValueError, match="XE"):
        probe_netlists(tmp_path)


def test_probe_netlists_fails_on_cell_placed_twice(tmp_path):
    for path in NETLISTS.iterdir():
        shutil.copy(path, tmp_path)
    top = tmp_path / "zarvel.sp"
    top.write_text(top.read_text().replace(".ends zarvel", "XQ3 b1p b1n x3p x3n vp vcmr vtune ibias vbp vbpc avdd avss biquad2\n.ends zarvel"))
    with pytest.raises(ValueError, match="biquad2"):
        probe_netlists(tmp_path)


def test_probe_netlists_fails_on_break_at_top_pin(tmp_path):
    (tmp_path / "top.sp").write_text("* top\n.subckt zarvel a b avss\nXA a b avss amp\n.ends zarvel\n")
    with pytest.raises(ValueError, match="pin"):
        probe_netlists(tmp_path, (Break("x", "x", "top.sp", "XA", "b"),), "top.sp")


# decks

HEADER_FILES = ("/run/header.spice", "/run/cells.spice", "/run/zarvel.sp", "/work/main/bench/source.inc")


@pytest.mark.parametrize("fsel, length", [(0, "120u"), (1, "40u")])
def test_power_up_deck_prints_its_operating_point(fsel, length):
    lines = power_up_deck(*HEADER_FILES, fsel).splitlines()
    assert lines[0].startswith("*")
    assert lines[1:5] == [f".include {name}" for name in HEADER_FILES]
    assert "vinp sp 0 dc 1.6" in lines and "vinn sn 0 dc 1.6" in lines
    assert lines[-1] == ".end"
    assert lines.count("set num_threads=1") == 1
    assert [line for line in lines if line.startswith("optran")] == [f"optran 0 0 0 10n {length} 0"]
    assert POWER_UP[fsel] == length
    assert "ac" not in " ".join(lines).split()

    # the whole point is printed once after the power-up, then the pin is read
    at = lines.index("op")
    assert lines[at + 1:at + 6] == ["echo op_begin power_up", "print all", "echo op_end power_up",
                                    "let fsel_pin = v(fsel) / v(avdd)", "print fsel_pin"]


def test_deck_runs_every_loop_from_both_sources():
    _, probes = probe_netlists(NETLISTS)
    lines = deck_text(*HEADER_FILES, probes, "/run/nodeset.inc").splitlines()

    assert lines[0].startswith("*")
    assert lines[1:5] == [f".include {name}" for name in HEADER_FILES]
    assert ".include /run/nodeset.inc" in lines
    assert "vinp sp 0 dc 1.6" in lines and "vinn sn 0 dc 1.6" in lines
    assert lines[-1] == ".end"
    assert lines.count("set num_threads=1") == 1
    assert "op" not in lines
    assert sum(line == "ac dec 20 10 1g" for line in lines) == 2 * len(BREAKS)

    # Newton alone: no gmin or source stepping and no transient
    assert [line for line in lines if line.startswith("optran")] == ["optran 1 0 0 0 0 0"]

    # each source is raised for its own run and lowered after it
    for probe in probes:
        assert lines.count(f"alter {probe.vsource} acmag=1") == 1
        assert lines.count(f"alter {probe.vsource} acmag=0") == 1
        assert lines.count(f"alter {probe.isource} acmag=1") == 1
        assert lines.count(f"alter {probe.isource} acmag=0") == 1
        assert f"wrdata {probe.loop}_v.wrdata v({probe.node}) i({probe.vsource})" in lines
        assert f"wrdata {probe.loop}_i.wrdata v({probe.node}) i({probe.vsource})" in lines


def test_deck_prints_each_sweeps_operating_point():
    _, probes = probe_netlists(NETLISTS)
    lines = deck_text(*HEADER_FILES, probes, "/run/nodeset.inc").splitlines()
    assert ".options keepopinfo" in lines

    nodes = checked_nodes(probes)
    printed = "print " + " ".join(f"v({node})" for node in nodes)
    assert lines.count(printed) == 2 * len(BREAKS)
    assert sweep_names(probes)[:3] == ["a1_v", "a1_i", "b1_v"]
    for name in sweep_names(probes):
        at = lines.index(f"echo op_begin {name}")
        assert lines[at - 2].startswith(f"wrdata {name}.wrdata")
        assert lines[at - 1:at + 3] == ["setplot previous", f"echo op_begin {name}", printed, f"echo op_end {name}"]
        assert lines[at + 3].endswith("acmag=0")


def test_checked_nodes_hold_every_loop_once():
    _, probes = probe_netlists(NETLISTS)
    nodes = checked_nodes(probes)
    assert len(nodes) == len(set(nodes))
    assert all(probe.node in nodes for probe in probes)
    assert {"xdut.vtune", "xdut.vp", "xdut.vcmr", "fsel", "outp", "outn"} <= set(nodes)
    assert checked_nodes(probes[:1], ("XDUT.VP", "xdut.xq1.vca")) == ["xdut.xq1.vca", "xdut.vp"]


@pytest.mark.parametrize("fsel", [0, 1])
def test_decks_set_fsel_after_the_surroundings(fsel):
    _, probes = probe_netlists(NETLISTS)
    for text in (power_up_deck(*HEADER_FILES, fsel), deck_text(*HEADER_FILES, probes, "/run/nodeset.inc", fsel)):
        lines = text.splitlines()
        settings = [index for index, line in enumerate(lines) if line.startswith(".param fsel=")]
        assert [lines[index] for index in settings] == [f".param fsel={fsel}"]
        assert settings[0] > lines.index(".include /work/main/bench/source.inc")
        assert f"FSEL = {fsel}" in lines[0]


@pytest.mark.parametrize("log, fsel", [
    ("Circuit: * zarvel loop stability\nfsel_pin = 1.000000e+00\n", 1),
    ("fsel_pin = 0.000000e+00\n", 0),
    ("fsel_pin = 9.99e-01\n", 1),
])
def test_fsel_reading_accepted(log, fsel):
    check_fsel(log, fsel)


@pytest.mark.parametrize("log, fsel, message", [
    ("fsel_pin = 1.000000e+00\n", 0, "FSEL read 1"),
    ("fsel_pin = 0.000000e+00\n", 1, "FSEL read 0"),
    ("fsel_pin = 5.000000e-01\n", 1, "FSEL read 0.5"),
    ("no reading here\n", 0, "0 FSEL readings"),
    ("fsel_pin = 0.0\nfsel_pin = 0.0\n", 0, "2 FSEL readings"),
    ("fsel_pin = zero\n", 0, "unreadable"),
])
def test_fsel_reading_rejected(log, fsel, message):
    with pytest.raises(ValueError, match=message):
        check_fsel(log, fsel)


# operating points

POWER_UP_LOG = Path(__file__).parent / "cases" / "loops_power_up.log"
SWEEPS_LOG = Path(__file__).parent / "cases" / "loops_sweeps.log"


def test_power_up_point_read_from_recorded_log():
    # slow corner, FSEL = 1, a few lines of each kind kept
    points = operating_points(POWER_UP_LOG.read_text())
    assert list(points) == ["power_up"]
    point = points["power_up"]
    assert len(point) == 21
    assert point["xdut.vtune"] == 2.196459
    assert point["xdut.xq1.vca"] == 0.8362359
    assert point["v.xdut.xq1.vtian_vca#branch"] == 6.639654e-16
    assert point["vavdd#branch"] == -5.88662e-04
    assert point["fsel"] == point["avdd"] == 3.0

    voltages = node_voltages(point)
    assert len(voltages) == 16
    assert voltages["xrsn.dt"] == 0.0
    assert not any("#" in name for name in voltages)
    assert check_fsel(POWER_UP_LOG.read_text(), 1) is None


def test_sweep_points_read_from_recorded_log():
    points = operating_points(SWEEPS_LOG.read_text())
    assert list(points) == ["a1_v", "a1_i"]
    _, probes = probe_netlists(NETLISTS)
    assert list(points["a1_v"]) == checked_nodes(probes)
    assert points["a1_v"]["xdut.vtune"] == 2.196459
    assert points["a1_i"]["xdut.xm.vcm"] == 0.8382218
    assert points["a1_i"]["xdut.fselb"] == 1.942663e-12


def test_recorded_sweeps_match_their_power_up():
    reference = node_voltages(operating_points(POWER_UP_LOG.read_text())["power_up"])
    nodes = ["xdut.vtune", "xdut.vp", "xdut.vcmr", "xdut.xq1.vca", "outp", "fsel"]
    points = {sweep: {node: point[node] for node in nodes}
              for sweep, point in operating_points(SWEEPS_LOG.read_text()).items()}
    check_operating_points(points, reference, ["a1_v", "a1_i"], nodes)


@pytest.mark.parametrize("log, message", [
    ("op_begin a\nx = 1.0\n", "not closed"),
    ("op_begin a\nx = 1.0\nop_begin b\ny = 1\nop_end b\nop_end a\n", "opens inside a"),
    ("op_begin a\nx = 1.0\nop_end b\n", "does not close a"),
    ("op_end a\n", "does not close None"),
    ("op_begin a\nop_end a\n", "holds no values"),
    ("op_begin a\nx = 1.0\nop_end a\nop_begin a\nx = 1.0\nop_end a\n", "printed twice"),
    ("op_begin a\nx = 1.0\nx = 2.0\nop_end a\n", "x printed twice"),
    ("op_begin a\nv(x) = 1.0\nX = 2.0\nop_end a\n", "x printed twice"),
    ("op_begin a\nx = 1.0e+0#\nop_end a\n", "unreadable value"),
    ("op_begin a\nx = nan\nop_end a\n", "x is nan"),
    ("op_begin a\nx = 1.0\nWarning: singular matrix\nop_end a\n", "unreadable line"),
    ("op_begin a\nx 1.0\nop_end a\n", "unreadable line"),
])
def test_garbled_operating_point_raises(log, message):
    with pytest.raises(ValueError, match=message):
        operating_points(log)


def test_operating_point_outside_markers_ignored():
    log = "x = 5.0\nop_begin a\nv(X) = 1.5\n\nop_end a\nfsel_pin = 0.0\n"
    assert operating_points(log) == {"a": {"x": 1.5}}
    assert operating_points("no points\n") == {}


def test_nodeset_lines_repeat_each_voltage_exactly():
    voltages = {"avdd": 3.3, "xdut.vtune": 2.104563, "xdut.xq1.vca": 1.187254e-3, "fsel": -0.0}
    lines = nodeset_lines(voltages)
    assert lines == [
        ".nodeset v(avdd)=3.3",
        ".nodeset v(xdut.vtune)=2.104563",
        ".nodeset v(xdut.xq1.vca)=0.001187254",
        ".nodeset v(fsel)=-0.0",
    ]
    read = {re.match(r"\.nodeset v\((\S+)\)=(\S+)$", line).group(1): float(line.split("=")[1]) for line in lines}
    assert read == voltages


def test_nodeset_needs_voltages():
    with pytest.raises(ValueError):
        nodeset_lines({})
    with pytest.raises(ValueError, match="no node voltages"):
        node_voltages({"v.xdut.vtian_vp#branch": 1e-9})


# operating point check

REFERENCE = {"xdut.vtune": 2.104563, "xdut.vp": 1.352001, "outp": 1.600042, "avdd": 3.3}
CHECKED = ["xdut.vtune", "xdut.vp", "outp"]


def sweep_points(shifts=()):
    points = {sweep: {node: REFERENCE[node] for node in CHECKED} for sweep in ("a1_v", "a1_i")}
    for sweep, node, shift in shifts:
        points[sweep][node] += shift
    return points


def test_operating_points_within_a_millivolt_accepted():
    check_operating_points(sweep_points(), REFERENCE, ["a1_v", "a1_i"], CHECKED)
    check_operating_points(sweep_points([("a1_i", "xdut.vtune", 0.9e-3), ("a1_v", "outp", -0.9e-3)]), REFERENCE,
                           ["a1_v", "a1_i"], CHECKED)


@pytest.mark.parametrize("shift", [2e-3, -2e-3, 0.35])
@pytest.mark.parametrize("sweep, node", [("a1_v", "xdut.vtune"), ("a1_i", "outp"), ("a1_i", "xdut.vp")])
def test_operating_point_that_moved_fails(sweep, node, shift):
    with pytest.raises(ValueError, match=f"sweep {sweep} has {node}"):
        check_operating_points(sweep_points([(sweep, node, shift)]), REFERENCE, ["a1_v", "a1_i"], CHECKED)


def test_operating_point_after_a_short_power_up_fails():
    # tt, FSEL = 0: VTUNE after a 20 us power-up, and where Newton took it from there
    with pytest.raises(ValueError, match="xdut.vtune at 2.06469 V against 2.15917 V"):
        check_operating_points({"a1_v": {"xdut.vtune": 2.064687}}, {"xdut.vtune": 2.159166}, ["a1_v"], ["xdut.vtune"])


def test_operating_point_check_fails_on_missing_or_extra_prints():
    points = sweep_points()
    with pytest.raises(ValueError, match=r"missing \['b1_v'\]"):
        check_operating_points(points, REFERENCE, ["a1_v", "a1_i", "b1_v"], CHECKED)
    with pytest.raises(ValueError, match=r"unexpected \['a1_i'\]"):
        check_operating_points(points, REFERENCE, ["a1_v"], CHECKED)
    with pytest.raises(ValueError, match="missing"):
        check_operating_points({}, REFERENCE, ["a1_v"], CHECKED)

    del points["a1_i"]["outp"]
    with pytest.raises(ValueError, match="sweep a1_i printed"):
        check_operating_points(points, REFERENCE, ["a1_v", "a1_i"], CHECKED)

    with pytest.raises(ValueError, match="power-up holds no voltage of outn"):
        check_operating_points(sweep_points(), REFERENCE, ["a1_v", "a1_i"], CHECKED + ["outn"])


@pytest.mark.parametrize("line", [
    "Note: Starting dynamic gmin stepping",
    "Warning: Dynamic gmin stepping failed",
    "Note: Starting true gmin stepping",
    "Note: Starting source stepping",
    "Note: Transient op started",
    "Note: Transient op finished successfully",
])
def test_fallback_from_newton_fails(line):
    log = SWEEPS_LOG.read_text()
    check_no_fallback(log)
    with pytest.raises(ValueError, match="Newton alone"):
        check_no_fallback(log + line + "\n")


# return ratio

def test_return_ratio_of_ideal_voltage_loop():
    # ideal voltage driver into an open load: v1 = 1/(1+T), i1 = 0, v2 = 0, i2 = 1
    freq = sweep(1e3, 1e8)
    expected = poles(freq, 100.0, 1e4, 3e6)
    v1 = 1.0 / (1.0 + expected)
    zeros = np.zeros_like(v1)
    ratio = return_ratio(v1, zeros, zeros, np.ones_like(v1))
    assert ratio == pytest.approx(expected, rel=1e-9)


def test_return_ratio_of_recorded_toy_loop():
    freq, v1, i1, v2, i2 = read_loop(TOY, "toy")
    assert freq.size == 161 and freq[0] == 10.0 and freq[-1] == pytest.approx(1e9)
    assert return_ratio(v1, i1, v2, i2) == pytest.approx(toy_ratio(freq), rel=1e-5)


def test_measure_recorded_toy_loop():
    margin, w = two_pole_exact(TOY_GM * TOY_R, 1.0 / (TOY_R * TOY_C), 1.0 / TOY_TAU2)
    result = measure_loop(TOY, "toy")
    assert result.margin_deg == pytest.approx(margin, abs=0.1)
    assert result.crossover_hz == pytest.approx(w / (2.0 * math.pi), rel=1e-3)
    assert result.t0 == pytest.approx(TOY_GM * TOY_R, rel=1e-6)


@pytest.mark.parametrize("values", [
    ([1.0, 2.0], [0.0], [0.0, 0.0], [1.0, 1.0]),
    ([], [], [], []),
    ([math.nan], [0.0], [0.0], [1.0]),
    ([1.0], [0.0], [0.0], [0.0]),
])
def test_return_ratio_rejects(values):
    with pytest.raises(ValueError):
        return_ratio(*values)


# phase margin

def test_margin_single_pole():
    freq = sweep()
    gain, pole = 1000.0, 1e3
    margin = 180.0 - math.degrees(math.atan(math.sqrt(gain ** 2 - 1.0)))
    assert phase_margin(freq, poles(freq, gain, pole)) == pytest.approx(margin, abs=0.05)
    crossover, _ = unity_crossing(freq, poles(freq, gain, pole))
    assert crossover == pytest.approx(pole * math.sqrt(gain ** 2 - 1.0), rel=1e-3)


@pytest.mark.parametrize("gain, p1, p2", [
    (1e4, 100.0, 10e6),
    (1e4, 100.0, 1e6),
    (300.0, 1e3, 2e5),
    (20.0, 1e5, 1e7),
])
def test_margin_two_poles(gain, p1, p2):
    freq = sweep()
    margin, w = two_pole_exact(gain, 2.0 * math.pi * p1, 2.0 * math.pi * p2)
    ratio = poles(freq, gain, p1, p2)
    assert phase_margin(freq, ratio) == pytest.approx(margin, abs=0.1)
    assert unity_crossing(freq, ratio)[0] == pytest.approx(w / (2.0 * math.pi), rel=2e-3)


def test_margin_below_minus_180_is_negative():
    # three equal poles with gain 10 cross unity past -180 deg
    freq = sweep()
    w = math.sqrt(10.0 ** (2.0 / 3.0) - 1.0)
    margin = 180.0 - 3.0 * math.degrees(math.atan(w))
    assert margin < 0
    assert phase_margin(freq, poles(freq, 10.0, 1e5, 1e5, 1e5)) == pytest.approx(margin, abs=0.2)


def test_margin_takes_first_crossing():
    # a resonance at 10 MHz lifts |T| above 1 again after the crossing near 100 kHz
    freq = sweep()
    s = 2j * np.pi * freq / 1e7
    ratio = poles(freq, 100.0, 1e3) / (1.0 + s / 1e3 + s ** 2)
    assert np.any(np.abs(ratio[freq > 1e6]) > 1.0)
    below = freq < 1e6
    assert unity_crossing(freq, ratio) == unity_crossing(freq[below], ratio[below])


def test_margin_of_loop_with_right_half_plane_pole():
    # T = -A/(1 - s/p) starts at -180 deg and rises to -90 deg
    freq = sweep()
    gain, pole = 100.0, 1e3
    ratio = -gain / (1.0 - 2j * np.pi * freq / (2.0 * np.pi * pole))
    margin = math.degrees(math.atan(math.sqrt(gain ** 2 - 1.0)))
    assert phase_margin(freq, ratio) == pytest.approx(margin, abs=0.05)


def test_margin_of_positive_feedback_is_negative():
    # T = -A/(1 + s/p) starts at -180 deg and falls to -270 deg
    freq = sweep()
    gain, pole = 100.0, 1e3
    margin = -math.degrees(math.atan(math.sqrt(gain ** 2 - 1.0)))
    assert phase_margin(freq, poles(freq, -gain, pole)) == pytest.approx(margin, abs=0.05)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_margin_independent_of_starting_side_of_180(sign):
    # -180 deg read as -179.9 or +179.9 gives one margin
    freq = sweep()
    ratio = -100.0 / (1.0 - 1j * freq / 1e3) * cmath.exp(sign * 1e-3j)
    assert phase_margin(freq, ratio) == pytest.approx(math.degrees(math.atan(math.sqrt(100.0 ** 2 - 1.0))), abs=0.2)


def test_margin_read_from_wrapped_phase_past_a_resonance():
    # Two points near 5 kHz turn the phase by -190 deg each and the next by +20 deg, a full turn
    # that unwrapping reads as +360 deg. Past them T is the single pole again.
    freq = sweep()
    gain, pole = 1e4, 100.0
    ratio = poles(freq, gain, pole)
    near = int(np.searchsorted(freq, 5e3))
    ratio[near] *= cmath.exp(-1j * math.radians(190.0))
    ratio[near + 1] *= cmath.exp(-1j * math.radians(380.0))
    assert np.degrees(np.unwrap(np.angle(ratio)))[near + 2] > 180.0

    margin = 180.0 - math.degrees(math.atan(math.sqrt(gain ** 2 - 1.0)))
    assert phase_margin(freq, ratio) == pytest.approx(margin, abs=0.05)
    assert unity_crossing(freq, ratio)[0] == pytest.approx(pole * math.sqrt(gain ** 2 - 1.0), rel=1e-3)


@pytest.mark.parametrize("gain, pole_hz", [
    (0.5, 1e3),
    (1e4, 1e8),
    (-0.5, 1e3),
])
def test_margin_without_unity_crossing_raises(gain, pole_hz):
    freq = sweep()
    with pytest.raises(ValueError):
        phase_margin(freq, poles(freq, gain, pole_hz))


@pytest.mark.parametrize("freq, ratio", [
    ([1e3, 1e4], [10.0]),
    ([1e4, 1e3], [10.0, 0.1]),
    ([0.0, 1e3], [10.0, 0.1]),
    ([1e3], [10.0]),
    ([1e3, 1e4], [10.0, math.inf]),
])
def test_margin_bad_input(freq, ratio):
    with pytest.raises(ValueError):
        phase_margin(freq, ratio)


# worst of a group

def test_worst_loop_either_order():
    assert worst_loop({"a1": 106.2, "b1": 88.4}) == ("b1", 88.4)
    assert worst_loop({"b1": 88.4, "a1": 106.2}) == ("b1", 88.4)
    with pytest.raises(ValueError):
        worst_loop({})


def test_figures_take_worst_of_each_group_either_order():
    results = {
        "a1": ("cmfb", LoopResult(106.2, 2.0e6, 310.0)),
        "b1": ("cmfb", LoopResult(88.4, 3.0e6, 120.0)),
        "vp": ("replica", LoopResult(83.0, 1.5e5, 4.0e3)),
        "vtune": ("tuning", LoopResult(90.0, 2.5e4, 2.2e4)),
        "vt1": ("shift", LoopResult(71.3, 4.0e4, 3.0e3)),
    }
    for order in (list(results), list(reversed(results))):
        printed = dict(line.split(" = ") for line in figures({loop: results[loop] for loop in order}))
        assert printed["cmfb_pm_deg"] == "88.4"
        assert printed["replica_pm_deg"] == "83.0"
        assert printed["tuning_pm_deg"] == "90.0"
        assert printed["shift_pm_deg"] == "71.3"
        assert printed["vt1_fu_mhz"] == "0.04"
        assert printed["pm_a1_deg"] == "106.2"
        assert printed["b1_fu_mhz"] == "3"
        assert float(printed["tuning_t0"]) == pytest.approx(2.2e4)


# wrdata

def copy_toy(folder):
    for run in ("v", "i"):
        shutil.copy(TOY / f"toy_{run}.wrdata", folder)


def replace_field(path, row, column, field):
    lines = path.read_text().splitlines()
    fields = lines[row].split()
    fields[column] = field
    lines[row] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("damage", [
    lambda folder: (folder / "toy_i.wrdata").unlink(),
    lambda folder: (folder / "toy_v.wrdata").write_text(""),
    lambda folder: replace_field(folder / "toy_v.wrdata", 40, 2, "-6.6408#2e-01"),
    lambda folder: replace_field(folder / "toy_i.wrdata", 12, 4, "nan"),
    lambda folder: replace_field(folder / "toy_i.wrdata", 12, 0, "1.2e+01"),
    lambda folder: replace_field(folder / "toy_v.wrdata", 12, 3, "1.2e+01"),
    lambda folder: (folder / "toy_i.wrdata").write_text(
        "\n".join((TOY / "toy_i.wrdata").read_text().splitlines()[:-1]) + "\n"),
    lambda folder: (folder / "toy_v.wrdata").write_text(
        "\n".join(line.rsplit(None, 1)[0] for line in (TOY / "toy_v.wrdata").read_text().splitlines()) + "\n"),
])
def test_damaged_wrdata_raises(tmp_path, damage):
    copy_toy(tmp_path)
    measure_loop(tmp_path, "toy")
    damage(tmp_path)
    with pytest.raises(ValueError):
        measure_loop(tmp_path, "toy")


# ngspice

def fake_ngspice(folder, monkeypatch, script):
    bin_dir = folder / "bin"
    bin_dir.mkdir()
    program = bin_dir / "ngspice"
    program.write_text("#!/bin/sh\n" + script)
    program.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_dir}:/usr/bin:/bin")


@pytest.mark.parametrize("script", [
    "echo 'Error: no convergence in op'\nexit 0\n",
    "echo 'doAnalyses: iteration limit reached' >&2\nexit 1\n",
    "echo 'Error on line 12 :' >&2\nexit 0\n",
    "echo 'op simulation(s) aborted'\nexit 0\n",
    "echo 'doAnalyses: TRAN:  Timestep too small; time = 1e-09'\nexit 0\n",
])
def test_run_ngspice_fails_on_error(tmp_path, monkeypatch, script):
    fake_ngspice(tmp_path, monkeypatch, script)
    with pytest.raises(RuntimeError):
        run_ngspice(tmp_path, "deck.sp")


def test_run_ngspice_passes_warnings(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "echo 'Warning: redefinition of .subckt error_amp, ignored'\n"
                 "echo 'Warning: source stepping failed'\n")
    assert "error_amp" in run_ngspice(tmp_path, "deck.sp")


def test_run_ngspice_sets_kit(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, 'echo "kit $PDK"\n')
    monkeypatch.setenv("PDK", "nokit")
    assert "kit ihp-sg13g2" in run_ngspice(tmp_path, "deck.sp")
    assert (tmp_path / "ngspice.log").read_text() == "kit ihp-sg13g2\n"


def test_run_ngspice_writes_named_log(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "echo 'op_begin power_up'\n")
    run_ngspice(tmp_path, "deck.sp", "power_up.log")
    assert (tmp_path / "power_up.log").read_text() == "op_begin power_up\n"
    assert not (tmp_path / "ngspice.log").exists()


def fake_signoff_run(tmp_path, monkeypatch, moved=None, fallback=""):
    """Set up a loops run whose ngspice prints a made-up power-up and sweeps, with the toy loop's data for every loop."""
    for name in ("HEADER", "NETLIST"):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(tmp_path / f"{name.lower()}.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_FSEL", "1")
    kit = tmp_path / "pdk" / "ihp-sg13g2" / "libs.tech" / "ngspice"
    kit.mkdir(parents=True)
    (kit / ".spiceinit").write_text("* kit\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    monkeypatch.chdir(ROOT)

    _, probes = probe_netlists(NETLISTS)
    nodes = checked_nodes(probes)
    volts = {node: 1.0 + 0.01 * index for index, node in enumerate(nodes)}
    volts.update({"fsel": 3.3, "avdd": 3.3})
    power_up = ["Note: Transient op started", "op_begin power_up"]
    power_up += [f"{node} = {value:e}" for node, value in volts.items()]
    power_up += ["v.xdut.xm.vtian_vtune#branch = 1.000000e-12", "op_end power_up", "fsel_pin = 1.000000e+00"]
    sweeps = [fallback]
    for name in sweep_names(probes):
        sweeps.append(f"op_begin {name}")
        for node in nodes:
            shift = 5e-3 if (name, node) == moved else 0.0
            sweeps.append(f"v({node}) = {volts[node] + shift:e}")
        sweeps.append(f"op_end {name}")
    (tmp_path / "power_up.txt").write_text("\n".join(power_up) + "\n")
    (tmp_path / "sweeps.txt").write_text("\n".join(sweeps) + "\n")

    copies = " ".join(f"cp {TOY}/toy_v.wrdata {probe.loop}_v.wrdata; cp {TOY}/toy_i.wrdata {probe.loop}_i.wrdata;"
                      for probe in probes)
    fake_ngspice(tmp_path, monkeypatch, f'case "$2" in\n'
                 f'power_up.sp) cat {tmp_path}/power_up.txt ;;\n'
                 f'loops.sp) cat {tmp_path}/sweeps.txt; {copies} ;;\n'
                 f'*) exit 1 ;;\nesac\n')
    return tmp_path / "run"


def test_main_runs_one_power_up_and_the_sweeps(tmp_path, monkeypatch, capsys):
    folder = fake_signoff_run(tmp_path, monkeypatch)
    assert loops.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    margin, _ = two_pole_exact(TOY_GM * TOY_R, 1.0 / (TOY_R * TOY_C), 1.0 / TOY_TAU2)
    assert float(printed["cmfb_pm_deg"]) == pytest.approx(margin, abs=0.1)
    assert float(printed["pm_vtune_deg"]) == pytest.approx(margin, abs=0.1)

    # the sweeps start from every node voltage of the power-up, and from nothing else
    nodeset = (folder / "nodeset.inc").read_text().splitlines()
    nodes = checked_nodes(probe_netlists(NETLISTS)[1])
    assert sorted(line.split("(")[1].split(")")[0] for line in nodeset) == sorted(nodes + ["avdd"])
    assert ".nodeset v(fsel)=3.3" in nodeset
    assert not any("#" in line for line in nodeset)
    assert f".include {folder / 'nodeset.inc'}" in (folder / "loops.sp").read_text().splitlines()
    assert (folder / "power_up.log").is_file() and (folder / "ngspice.log").is_file()


def test_main_fails_when_a_sweep_moves(tmp_path, monkeypatch, capsys):
    fake_signoff_run(tmp_path, monkeypatch, moved=("b2_i", "xdut.vp"))
    assert loops.main() == 1
    assert "sweep b2_i has xdut.vp" in capsys.readouterr().err


def test_main_fails_when_a_sweep_leaves_newton(tmp_path, monkeypatch, capsys):
    fake_signoff_run(tmp_path, monkeypatch, fallback="Note: Starting dynamic gmin stepping")
    assert loops.main() == 1
    assert "Newton alone" in capsys.readouterr().err


def test_main_fails_when_the_power_up_prints_no_point(tmp_path, monkeypatch, capsys):
    fake_signoff_run(tmp_path, monkeypatch)
    (tmp_path / "power_up.txt").write_text("fsel_pin = 1.000000e+00\n")
    assert loops.main() == 1
    assert "power-up printed operating points []" in capsys.readouterr().err
    assert not (tmp_path / "run" / "loops.sp").exists()


def test_main_fails_outside_signoff(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert loops.main() == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


@pytest.mark.parametrize("fsel", ["2", "high", ""])
def test_main_fails_on_garbled_fsel(tmp_path, monkeypatch, capsys, fsel):
    for name in ("DIR", "HEADER", "NETLIST"):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(tmp_path / name.lower()))
    monkeypatch.setenv("SIGNOFF_FSEL", fsel)
    assert loops.main() == 1
    assert "SIGNOFF_FSEL" in capsys.readouterr().err
    assert not (tmp_path / "dir").exists()


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_toy_loop_in_ngspice(tmp_path):
    texts, probes = probe_netlists(TOY, (TOY_BREAK,), "top.sp", "toy")
    for name, text in texts.items():
        (tmp_path / name).write_text(text)
    deck = ["* toy loop", ".include top.sp", "XDUT toy", *control_lines(probes), ".end"]
    (tmp_path / "toy.sp").write_text("\n".join(deck) + "\n")

    run_ngspice(tmp_path, "toy.sp")
    freq, v1, i1, v2, i2 = read_loop(tmp_path, "toy")
    assert return_ratio(v1, i1, v2, i2) == pytest.approx(toy_ratio(freq), rel=1e-5)
    margin, _ = two_pole_exact(TOY_GM * TOY_R, 1.0 / (TOY_R * TOY_C), 1.0 / TOY_TAU2)
    assert measure_loop(tmp_path, "toy").margin_deg == pytest.approx(margin, abs=0.1)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_toy_sweeps_start_from_the_power_up_in_ngspice(tmp_path):
    texts, probes = probe_netlists(TOY, (TOY_BREAK,), "top.sp", "toy")
    for name, text in texts.items():
        (tmp_path / name).write_text(text)
    # a divider beside the loop gives one node away from zero, at 1.5 V * 2k / 3k
    surroundings = ["* toy loop", ".include top.sp", "XDUT toy", "vb b 0 dc 1.5", "rb b c 1k", "rc c 0 2k"]

    deck = [*surroundings, *power_up_lines("1u", readings=()), ".end"]
    (tmp_path / "power_up.sp").write_text("\n".join(deck) + "\n")
    log = run_ngspice(tmp_path, "power_up.sp", "power_up.log")
    assert "Transient op" in log
    voltages = node_voltages(operating_points(log)["power_up"])
    assert voltages["c"] == pytest.approx(1.0, abs=1e-6)
    assert {"b", "c", "xdut.d", "xdut.d_drive", "xdut.y"} <= set(voltages)

    (tmp_path / "nodeset.inc").write_text("\n".join(nodeset_lines(voltages)) + "\n")
    nodes = ["c", "xdut.d"]
    deck = [*surroundings, ".include nodeset.inc", ".options keepopinfo", *control_lines(probes, nodes=nodes), ".end"]
    (tmp_path / "toy.sp").write_text("\n".join(deck) + "\n")
    log = run_ngspice(tmp_path, "toy.sp")
    check_no_fallback(log)
    check_operating_points(operating_points(log), voltages, sweep_names(probes), nodes)
    margin, _ = two_pole_exact(TOY_GM * TOY_R, 1.0 / (TOY_R * TOY_C), 1.0 / TOY_TAU2)
    assert measure_loop(tmp_path, "toy").margin_deg == pytest.approx(margin, abs=0.1)
