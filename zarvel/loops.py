"""Stability of the filter's feedback loops by Tian's method.

Each loop is broken at one single-ended node in copies of the hand-written netlists: the driver's output
net is renamed <net>_drive on its instance line, and a 0 V source and a 0 A current source join it back
to the loads. One AC run from each source, with every other loop closed, gives the loop's return ratio,
and from it the phase margin at the first unity crossing. A first ngspice run powers the circuit up once
and prints its operating point, and the AC runs start Newton from that point through .nodeset.
"""

import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from zarvel.measure import _vector, read_wrdata
from zarvel.ngspice import environment, signoff_fsel, spiceinit

TOP_FILE = "zarvel.sp"
TOP_CELL = "zarvel"
DUT = "xdut"
SOURCE = Path("bench/source.inc")
NETLIST_DIR = Path("netlist")
POWER_UP_DECK = "power_up.sp"
POWER_UP_LOG = "power_up.log"
NODESET = "nodeset.inc"
DECK = "loops.sp"
INPUT_VOLTS = 1.6
SWEEP = "dec 20 10 1g"
# Power-up length by FSEL. The tuning loop is the slowest, and slower at FSEL = 0: at tt, VTUNE is
# still 95 mV from its operating point after 20 us, 0.4 mV after 40 us and 2 uV after 80 us, but at
# ss, 85 C and 3.0 V, where the loop's gain is lowest, still 1.04 mV after 80 us. At FSEL = 1 every
# node is within 30 uV after 20 us at slow. The sweeps' check fails a run cut short.
POWER_UP = {0: "120u", 1: "40u"}
FSEL_READING = ("let fsel_pin = v(fsel) / v(avdd)", "print fsel_pin")
NGSPICE_TIMEOUT = 1800

# operating point check
POWER_UP_POINT = "power_up"
# Each loop's own node is checked too. These add the signal nodes, the replica and master nodes,
# the bias lines and the mode pins.
CHECKED_NODES = (
    "fsel", "xdut.fselb", "ibias", "xdut.vbp", "xdut.vbpc",
    "xdut.xq1.ap", "xdut.xq1.an", "xdut.b1p", "xdut.b1n", "xdut.xq2.ap", "xdut.xq2.an", "outp", "outn",
    "xdut.r", "xdut.mp", "xdut.mn",
)
# A settled power-up and Newton agree within 30 uV at every node. A power-up cut short, or Newton
# gone to another point, moves VTUNE or a loop node by tens of millivolts.
OP_TOLERANCE = 1e-3


@dataclass(frozen=True)
class Break:
    loop: str
    group: str
    file: str
    instance: str
    net: str
    # The driver's node among the instance's nodes, where the net is on more than one of them
    # (an amplifier whose feedback input sits on its own output).
    position: int = None


@dataclass(frozen=True)
class Probe:
    loop: str
    group: str
    vsource: str
    isource: str
    node: str


BREAKS = (
    Break("a1", "cmfb", "biquad1.sp", "XLA", "vca"),
    Break("b1", "cmfb", "biquad1.sp", "XLB", "vcb"),
    Break("a2", "cmfb", "biquad2.sp", "XLA", "vca"),
    Break("b2", "cmfb", "biquad2.sp", "XLB", "vcb"),
    Break("replica_cm", "cmfb", "replica.sp", "XL", "vcr"),
    Break("master_cm", "cmfb", "master.sp", "XL", "vcm"),
    Break("vp", "replica", "replica.sp", "XE", "vp"),
    Break("vtune", "tuning", "master.sp", "XA", "vtune"),
    Break("vt1", "shift", "zarvel.sp", "XS", "vt1", position=4),
)

GROUPS = ("cmfb", "replica", "tuning", "shift")

_TOKEN = re.compile(r"\S+")
_COMMENT = re.compile(r";|\s\$")
_FAILURE = re.compile(r"\berror\b|\baborted\b|timestep too small|singular matrix", re.IGNORECASE)
_FALLBACK = re.compile(r"gmin stepping|source stepping|transient op", re.IGNORECASE)
_OP_BEGIN = re.compile(r"^op_begin (\S+)$")
_OP_END = re.compile(r"^op_end (\S+)$")
_OP_VALUE = re.compile(r"^(?:v\((\S+)\)|(\S+)) = (\S+)$")


# netlist statements

@dataclass
class _Statement:
    last: int
    cell: str
    words: list


def _code(line):
    match = _COMMENT.search(line)
    return line if match is None else line[:match.start()]


def _statements(lines):
    """Return the statements of a netlist, each with its physical lines, enclosing cell and words with their places."""
    statements = []
    cell = None
    for index, line in enumerate(lines):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        words = [(index, match.start(), match.end(), match.group()) for match in _TOKEN.finditer(_code(line))]
        if stripped.startswith("+"):
            if not statements:
                raise ValueError(f"line {index + 1}: continuation with nothing to continue")
            _, start, end, word = words[0]
            words[0:1] = [] if word == "+" else [(index, start + 1, end, word[1:])]
            statements[-1].last = index
            statements[-1].words.extend(words)
            continue
        if not words:
            continue

        keyword = words[0][3].lower()
        if keyword == ".subckt":
            cell = words[1][3].lower()
        statements.append(_Statement(index, cell, words))
        if keyword == ".ends":
            cell = None
    return statements


def _text(statement):
    return [word for _, _, _, word in statement.words]


def _node_positions(words):
    """Return the positions of the node words of a subcircuit instance, which sit between its name and its cell."""
    plain = [k for k, word in enumerate(words) if "=" not in word]
    return plain[1:-1]


@dataclass
class _Cell:
    ports: list
    instances: dict


def _cells(texts):
    cells = {}
    for text in texts:
        cell = None
        for statement in _statements(text.splitlines()):
            words = [word.lower() for word in _text(statement)]
            if words[0] == ".subckt":
                cell = _Cell([word for word in words[2:] if "=" not in word], {})
                cells[words[1]] = cell
            elif words[0].startswith("x") and cell is not None:
                plain = [word for word in words if "=" not in word]
                cell.instances[words[0]] = (plain[1:-1], plain[-1])
            elif words[0] == ".ends":
                cell = None
    return cells


def _chains(cells, top, target):
    """Return every chain of instance names that leads from the top cell down to the target cell."""
    if top == target:
        return [[]]
    chains = []
    for name, (_, child) in cells.get(top, _Cell([], {})).instances.items():
        if child in cells:
            chains.extend([name] + chain for chain in _chains(cells, child, target))
    return chains


def _node_name(cells, top, chain, net):
    """Return the ngspice name of a net in the cell at the end of the chain, following ports upward."""
    names = [top]
    for instance in chain:
        names.append(cells[names[-1]].instances[instance][1])

    net = net.lower()
    depth = len(chain)
    while net in cells[names[depth]].ports:
        if depth == 0:
            raise ValueError(f"{net} is a pin of {top}; break it inside a cell")
        port = cells[names[depth]].ports.index(net)
        net = cells[names[depth - 1]].instances[chain[depth - 1]][0][port]
        depth -= 1
    return ".".join([DUT, *chain[:depth], net])


# probe insertion

def insert_probe(text, instance, net, where="netlist", position=None):
    """Rename the net on one instance line to <net>_drive and insert the Tian probe after it.

    Return the probed text and the name of the cell that holds the instance. Raises ValueError unless
    the instance occurs exactly once and the net exactly once among its nodes, or, with a position,
    unless the net is the node at that position.
    """
    lines = text.splitlines(keepends=True)
    statements = _statements(lines)
    found = [s for s in statements if _text(s)[0].lower() == instance.lower()]
    if len(found) != 1:
        raise ValueError(f"{where}: instance {instance} found {len(found)} times, expected once")
    statement = found[0]
    if not instance.lower().startswith("x"):
        raise ValueError(f"{where}: {instance} is not a subcircuit instance")
    if statement.cell is None:
        raise ValueError(f"{where}: {instance} is not inside a .subckt")

    words = _text(statement)
    nodes = _node_positions(words)
    if position is None:
        hits = [k for k in nodes if words[k].lower() == net.lower()]
        if len(hits) != 1:
            raise ValueError(f"{where}: net {net} is on {len(hits)} nodes of {instance}, expected one")
    else:
        if not 0 <= position < len(nodes) or words[nodes[position]].lower() != net.lower():
            raise ValueError(f"{where}: net {net} is not node {position} of {instance}")
        hits = [nodes[position]]

    # names the probe brings into the cell
    drive = f"{words[hits[0]]}_drive"
    vname, iname = f"Vtian_{net}", f"Itian_{net}"
    taken = {word.lower() for s in statements if s.cell == statement.cell for word in _text(s)}
    for name in (drive, vname, iname):
        if name.lower() in taken:
            raise ValueError(f"{where}: {name} already exists in {statement.cell}")

    index, start, end, _ = statement.words[hits[0]]
    lines[index] = lines[index][:start] + drive + lines[index][end:]
    probe = [
        f"{vname} {words[hits[0]]} {drive} dc 0 ac 0\n",
        f"{iname} 0 {words[hits[0]]} dc 0 ac 0\n",
    ]
    if not lines[statement.last].endswith("\n"):
        lines[statement.last] += "\n"
    lines[statement.last + 1:statement.last + 1] = probe
    return "".join(lines), statement.cell


def _includes(text):
    names = []
    for statement in _statements(text.splitlines()):
        words = _text(statement)
        if words[0].lower() in (".include", ".inc") and len(words) > 1:
            names.append(words[1].strip("'\""))
    return names


def probe_netlists(folder, breaks=BREAKS, top_file=TOP_FILE, top_cell=TOP_CELL):
    """Return the probed netlist texts by file name, the top file and those it includes, and one Probe per break."""
    folder = Path(folder)
    texts = {top_file: (folder / top_file).read_text()}
    for name in _includes(texts[top_file]):
        texts[name] = (folder / name).read_text()

    placed = []
    for brk in breaks:
        if brk.file not in texts:
            raise ValueError(f"{brk.file} is not part of {top_file}")
        texts[brk.file], cell = insert_probe(texts[brk.file], brk.instance, brk.net, where=brk.file,
                                             position=brk.position)
        placed.append((brk, cell))

    cells = _cells(texts.values())
    if top_cell not in cells:
        raise ValueError(f"{top_file} defines no .subckt {top_cell}")

    probes = []
    for brk, cell in placed:
        chains = _chains(cells, top_cell, cell)
        if len(chains) != 1:
            raise ValueError(f"{cell} is placed {len(chains)} times under {top_cell}, expected once")
        path = ".".join([DUT, *chains[0]])
        net = brk.net.lower()
        probes.append(Probe(
            loop=brk.loop,
            group=brk.group,
            vsource=f"v.{path}.vtian_{net}",
            isource=f"i.{path}.itian_{net}",
            node=_node_name(cells, top_cell, chains[0], net),
        ))
    return texts, probes


# decks

def power_up_lines(power_up, readings=FSEL_READING):
    # Newton, gmin and source stepping all fail on this circuit, so its operating point comes from
    # a power-up from zero, printed whole for the sweeps' .nodeset.
    return [
        ".control",
        "set num_threads=1",
        f"optran 0 0 0 10n {power_up} 0",
        "op",
        f"echo op_begin {POWER_UP_POINT}",
        "print all",
        f"echo op_end {POWER_UP_POINT}",
        *readings,
        ".endc",
    ]


def sweep_names(probes):
    return [f"{probe.loop}_{run}" for probe in probes for run in ("v", "i")]


def checked_nodes(probes, extra=CHECKED_NODES):
    nodes = [probe.node for probe in probes] + list(extra)
    return list(dict.fromkeys(node.lower() for node in nodes))


def control_lines(probes, sweep=SWEEP, nodes=()):
    # Newton alone, from the nodeset. Were it to fail, ngspice would otherwise fall back to gmin
    # stepping, source stepping and a 10 us transient, any of which may find another point.
    lines = [".control", "set num_threads=1", "optran 1 0 0 0 0 0"]
    printed = " ".join(f"v({node})" for node in nodes)
    for probe in probes:
        vectors = f"v({probe.node}) i({probe.vsource})"
        lines += ["", f"* {probe.loop}"]
        for run, source in (("v", probe.vsource), ("i", probe.isource)):
            name = f"{probe.loop}_{run}"
            lines += [
                f"alter {source} acmag=1",
                f"ac {sweep}",
                f"wrdata {name}.wrdata {vectors}",
            ]
            # each sweep keeps its operating point as a plot of its own
            if printed:
                lines += ["setplot previous", f"echo op_begin {name}", f"print {printed}", f"echo op_end {name}"]
            lines.append(f"alter {source} acmag=0")
    lines.append(".endc")
    return lines


def _preamble(header, netlist, top, source, fsel, title):
    return [
        f"* zarvel loop stability, {title}, FSEL = {fsel}",
        f".include {header}",
        f".include {netlist}",
        f".include {top}",
        f".include {source}",
        "",
        # after the surroundings, whose own FSEL would otherwise win over the header's
        f".param fsel={fsel}",
        f"vinp sp 0 dc {INPUT_VOLTS}",
        f"vinn sn 0 dc {INPUT_VOLTS}",
    ]


def power_up_deck(header, netlist, top, source, fsel=0):
    lines = [*_preamble(header, netlist, top, source, fsel, "power-up"), "", *power_up_lines(POWER_UP[fsel]), ".end"]
    return "\n".join(lines) + "\n"


def deck_text(header, netlist, top, source, probes, nodeset, fsel=0):
    lines = [
        *_preamble(header, netlist, top, source, fsel, "sweeps"),
        f".include {nodeset}",
        ".options keepopinfo",
        "",
        *control_lines(probes, nodes=checked_nodes(probes)),
        ".end",
    ]
    return "\n".join(lines) + "\n"


def check_fsel(log, fsel):
    """Raise ValueError unless the log's FSEL pin reading is the setting asked for."""
    found = re.findall(r"^\s*fsel_pin\s*=\s*(\S+)", log, re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"the ngspice log holds {len(found)} FSEL readings, expected one")
    try:
        value = float(found[0])
    except ValueError:
        raise ValueError(f"unreadable FSEL reading {found[0]!r}") from None
    if not abs(value - fsel) <= 0.01:
        raise ValueError(f"FSEL read {value:g}, expected {fsel}")


# operating points

def operating_points(log):
    """Return the operating points printed between op_begin and op_end lines, by name, each a dict of values."""
    points = {}
    name = None
    for number, line in enumerate(log.splitlines(), start=1):
        text = line.strip()
        begin, end = _OP_BEGIN.match(text), _OP_END.match(text)
        if begin:
            if name is not None:
                raise ValueError(f"log line {number}: operating point {begin.group(1)} opens inside {name}")
            name = begin.group(1)
            if name in points:
                raise ValueError(f"log line {number}: operating point {name} printed twice")
            points[name] = {}
        elif end:
            if end.group(1) != name:
                raise ValueError(f"log line {number}: op_end {end.group(1)} does not close {name}")
            if not points[name]:
                raise ValueError(f"operating point {name} holds no values")
            name = None
        elif name is not None and text:
            match = _OP_VALUE.match(text)
            if match is None:
                raise ValueError(f"log line {number}: unreadable line {text!r} in operating point {name}")
            vector = (match.group(1) or match.group(2)).lower()
            try:
                value = float(match.group(3))
            except ValueError:
                raise ValueError(f"log line {number}: unreadable value {match.group(3)!r} of {vector}") from None
            if not math.isfinite(value):
                raise ValueError(f"log line {number}: {vector} is {value}")
            if vector in points[name]:
                raise ValueError(f"log line {number}: {vector} printed twice in operating point {name}")
            points[name][vector] = value
    if name is not None:
        raise ValueError(f"operating point {name} is not closed")
    return points


def node_voltages(point):
    """Return the node voltages of an operating point, leaving out branch currents and device nodes (name#...)."""
    voltages = {name: value for name, value in point.items() if "#" not in name}
    if not voltages:
        raise ValueError("the operating point holds no node voltages")
    return voltages


def nodeset_lines(voltages):
    if not voltages:
        raise ValueError("no node voltages to set")
    return [f".nodeset v({name})={value!r}" for name, value in voltages.items()]


def check_no_fallback(log):
    """Raise ValueError if ngspice left Newton for gmin or source stepping or a transient in any sweep."""
    found = [line.strip() for line in log.splitlines() if _FALLBACK.search(line)]
    if found:
        raise ValueError(f"a sweep's operating point did not come from Newton alone: {found[0]}")


def check_operating_points(points, reference, sweeps, nodes, tolerance=OP_TOLERANCE):
    """Raise ValueError unless every sweep printed exactly the nodes, each within the tolerance of the reference."""
    if sorted(points) != sorted(sweeps):
        missing = sorted(set(sweeps) - set(points))
        extra = sorted(set(points) - set(sweeps))
        raise ValueError(f"operating points printed for the wrong sweeps: missing {missing}, unexpected {extra}")
    for node in nodes:
        if node not in reference:
            raise ValueError(f"the power-up holds no voltage of {node}")
    for sweep in sweeps:
        point = points[sweep]
        if sorted(point) != sorted(nodes):
            raise ValueError(f"sweep {sweep} printed {sorted(point)}, expected {sorted(nodes)}")
        for node in nodes:
            if not abs(point[node] - reference[node]) <= tolerance:
                raise ValueError(f"sweep {sweep} has {node} at {point[node]:.6g} V against {reference[node]:.6g} V"
                                 " after the power-up")


# return ratio and margin

def _complex(name, values):
    return _vector(name, values).astype(complex)


def return_ratio(v1, i1, v2, i2):
    """Return Tian's return ratio from the voltage-injection run (v1, i1) and the current-injection run (v2, i2)."""
    v1, i1, v2, i2 = (_complex(name, values) for name, values in (("v1", v1), ("i1", i1), ("v2", v2), ("i2", i2)))
    if not v1.size == i1.size == v2.size == i2.size:
        raise ValueError("v1, i1, v2 and i2 must have the same length")
    with np.errstate(divide="ignore", invalid="ignore"):
        ratio = -1.0 / (1.0 - 1.0 / (2.0 * (i1 * v2 - v1 * i2) + v1 + i2))
    if not np.all(np.isfinite(ratio)):
        raise ValueError("the return ratio is not finite at some frequency")
    return ratio


def unity_crossing(freq, ratio):
    """Return the frequency where |T| first falls through 1, and the phase of T there in degrees, in (-360, 0]."""
    freq = np.asarray(freq, dtype=float)
    ratio = _complex("T", ratio)
    if freq.ndim != 1 or freq.size != ratio.size:
        raise ValueError(f"freq has {freq.size} points but T has {ratio.size}")
    if freq.size < 2 or not np.all(np.isfinite(freq)) or freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise ValueError("freq must be positive, finite and strictly increasing, with at least two points")

    magnitude = np.abs(ratio)
    if np.any(magnitude == 0):
        raise ValueError("T is zero at some frequency")
    if magnitude[0] <= 1.0:
        raise ValueError(f"|T| is {magnitude[0]:.3g} at the lowest frequency, so it never falls through 1")
    below = np.nonzero(magnitude < 1.0)[0]
    if below.size == 0:
        raise ValueError("|T| stays above 1 over the whole sweep")
    k = below[0]

    # interpolate in log frequency and log |T|
    level = np.log(magnitude[k - 1:k + 1])
    fraction = level[0] / (level[0] - level[1])
    log_freq = np.log(freq[k - 1:k + 1])
    crossing = math.exp(log_freq[0] + fraction * (log_freq[1] - log_freq[0]))

    # The phase is read from the two points either side of the crossing alone. Unwrapping the whole
    # sweep can slip a full turn where a sharp resonance turns the phase by more than 180 deg between
    # two points. Wrapping into (-360, 0] keeps the margin, 180 + phase, within (-180, 180], so a loop
    # that crosses past -180 deg, or a positive feedback loop, gets a negative margin.
    step = np.angle(ratio[k] / ratio[k - 1])
    phase = math.degrees(np.angle(ratio[k - 1]) + fraction * step)
    return crossing, phase - 360.0 * math.ceil(phase / 360.0)


def phase_margin(freq, ratio):
    """Return the phase margin in degrees, 180 + phase(T) at the first frequency where |T| falls through 1."""
    return 180.0 + unity_crossing(freq, ratio)[1]


def worst_loop(margins):
    """Return the (loop, margin) pair with the smallest margin."""
    if not margins:
        raise ValueError("no margins given")
    return min(margins.items(), key=lambda item: item[1])


@dataclass(frozen=True)
class LoopResult:
    margin_deg: float
    crossover_hz: float
    t0: float


def read_loop(folder, loop):
    """Return freq, v1, i1, v2, i2 of one loop from its two wrdata files."""
    folder = Path(folder)
    runs = []
    for run in ("v", "i"):
        path = folder / f"{loop}_{run}.wrdata"
        freq, v_re, v_im, freq_i, i_re, i_im = read_wrdata(path, 6)
        if not np.array_equal(freq, freq_i):
            raise ValueError(f"{path}: the two vectors have different frequency columns")
        runs.append((freq, v_re + 1j * v_im, i_re + 1j * i_im))

    (freq, v1, i1), (freq2, v2, i2) = runs
    if not np.array_equal(freq, freq2):
        raise ValueError(f"{loop}: the two runs swept different frequencies")
    return freq, v1, i1, v2, i2


def measure_loop(folder, loop):
    freq, v1, i1, v2, i2 = read_loop(folder, loop)
    ratio = return_ratio(v1, i1, v2, i2)
    crossover, phase = unity_crossing(freq, ratio)
    return LoopResult(margin_deg=180.0 + phase, crossover_hz=crossover, t0=float(abs(ratio[0])))


# ngspice

def run_ngspice(folder, deck, log_name="ngspice.log"):
    """Run ngspice in batch mode in the folder and raise RuntimeError on any error it reports."""
    folder = Path(folder)
    try:
        result = subprocess.run(
            ["ngspice", "-b", deck], cwd=folder, env=environment(),
            capture_output=True, text=True, timeout=NGSPICE_TIMEOUT,
        )
    except subprocess.TimeoutExpired:
        raise RuntimeError(f"ngspice ran longer than {NGSPICE_TIMEOUT} s on {folder / deck}") from None
    log = result.stdout + result.stderr
    (folder / log_name).write_text(log)

    errors = [line.strip() for line in log.splitlines() if _FAILURE.search(line)]
    if result.returncode != 0 or errors:
        shown = "; ".join(errors[:5]) or f"exit status {result.returncode}"
        raise RuntimeError(f"ngspice failed on {folder / deck}: {shown} (see {folder / log_name})")
    return log


def _environment(name):
    value = os.environ.get(name)
    if not value:
        raise RuntimeError(f"{name} is not set")
    return value


def figures(results):
    """Return the printed figures, the worst margin of each group first."""
    lines = []
    for group in GROUPS:
        margins = {loop: result.margin_deg for loop, (kind, result) in results.items() if kind == group}
        lines.append(f"{group}_pm_deg = {worst_loop(margins)[1]:.1f}")
    for loop, (_, result) in results.items():
        lines.append(f"pm_{loop}_deg = {result.margin_deg:.1f}")
        lines.append(f"{loop}_fu_mhz = {result.crossover_hz / 1e6:.4g}")
        lines.append(f"{loop}_t0 = {result.t0:.4g}")
    tuning = [result for kind, result in results.values() if kind == "tuning"]
    lines.append(f"tuning_t0 = {tuning[0].t0:.4g}")
    return lines


def main():
    try:
        folder = Path(_environment("SIGNOFF_DIR"))
        header = _environment("SIGNOFF_HEADER")
        netlist = _environment("SIGNOFF_NETLIST")
        fsel = signoff_fsel()
        root = Path.cwd()

        # probed copies beside the deck, so their relative includes resolve there
        texts, probes = probe_netlists(root / NETLIST_DIR)
        folder.mkdir(parents=True, exist_ok=True)
        for name, text in texts.items():
            (folder / name).write_text(text)
        shutil.copy(spiceinit(), folder / ".spiceinit")

        # one power-up
        deck = power_up_deck(header, netlist, folder / TOP_FILE, root / SOURCE, fsel)
        (folder / POWER_UP_DECK).write_text(deck)
        log = run_ngspice(folder, POWER_UP_DECK, POWER_UP_LOG)
        check_fsel(log, fsel)
        points = operating_points(log)
        if list(points) != [POWER_UP_POINT]:
            raise ValueError(f"the power-up printed operating points {list(points)}, expected [{POWER_UP_POINT!r}]")
        voltages = node_voltages(points[POWER_UP_POINT])
        (folder / NODESET).write_text("\n".join(nodeset_lines(voltages)) + "\n")

        # every sweep from that point
        deck = deck_text(header, netlist, folder / TOP_FILE, root / SOURCE, probes, folder / NODESET, fsel)
        (folder / DECK).write_text(deck)
        log = run_ngspice(folder, DECK)
        check_no_fallback(log)
        check_operating_points(operating_points(log), voltages, sweep_names(probes), checked_nodes(probes))
        results = {probe.loop: (probe.group, measure_loop(folder, probe.loop)) for probe in probes}
        lines = figures(results)
    except (OSError, RuntimeError, ValueError) as error:
        print(f"loops: {error}", file=sys.stderr)
        return 1

    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
