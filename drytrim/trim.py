"""NRL trim rule and the integrator test circuit"""

import math
import os
import re
from pathlib import Path

import numpy as np

from drytrim import devices, sim

SCHEMATIC_INT1 = Path(__file__).resolve().parent.parent / "build" / "schematic" / "int1.spice"
TARGET = 0.62
CEILING = 0.65
CODES = 16


# A printed node voltage: a plain or hierarchical node name, no branch current and no internal node
NODE = re.compile(r"^\s*([a-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", re.I | re.M)


class TrimError(RuntimeError):
    pass


def leak_slope(vod, current):
    """Net conductance from a forced output sweep: minus the least-squares slope of i_diff against vod."""
    vod = np.asarray(vod, dtype=float)
    current = np.asarray(current, dtype=float)
    if vod.ndim != 1 or vod.shape != current.shape or vod.size < 3:
        raise TrimError("a leak sweep needs at least three matching points")
    if not (np.all(np.isfinite(vod)) and np.all(np.isfinite(current))):
        raise TrimError("a leak sweep holds a value that is not a number")
    if np.ptp(vod) <= 0:
        raise TrimError("a leak sweep must move the output")
    slope = np.polyfit(vod, current, 1)[0]
    return -float(slope)


def _check(leaks):
    leaks = np.asarray(leaks, dtype=float)
    if leaks.shape != (CODES,) or not np.all(np.isfinite(leaks)):
        raise TrimError(f"the fit needs {CODES} finite leaks, one a code")
    if np.ptp(leaks) < 0.01 * np.max(np.abs(leaks)):
        raise TrimError("the leaks do not move with the code")
    return leaks


def _linear(codes, leaks, q):
    basis = np.column_stack([np.ones_like(codes), -q ** codes])
    solution, *_ = np.linalg.lstsq(basis, leaks, rcond=None)
    residual = float(np.sum((basis @ solution - leaks) ** 2))
    return solution, residual


def fit_free(leaks):
    """Least-squares fit of G_net(code) = G_p - g0 q^code with G_p free; returns G_p, g0, q and the rms residual.

    A real head runs from weak into moderate inversion over the 16 codes, so its step shrinks with the code
    and this fit then overstates G_p. It is kept to show that error beside the heads-off fit."""
    leaks = _check(leaks)
    codes = np.arange(CODES, dtype=float)

    # coarse grid over q, then golden-section refinement
    grid = np.linspace(1.005, 1.5, 200)
    errors = [_linear(codes, leaks, q)[1] for q in grid]
    best = int(np.argmin(errors))
    low, high = grid[max(best - 1, 0)], grid[min(best + 1, len(grid) - 1)]
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(60):
        first, second = high - ratio * (high - low), low + ratio * (high - low)
        if _linear(codes, leaks, first)[1] < _linear(codes, leaks, second)[1]:
            high = second
        else:
            low = first
    q = (low + high) / 2
    (gp, g0), residual = _linear(codes, leaks, q)
    if gp <= 0 or g0 <= 0:
        raise TrimError(f"the leaks do not follow G_p - g0 q^code (G_p {gp:.3g}, g0 {g0:.3g})")
    return float(gp), float(g0), float(q), math.sqrt(residual / CODES)


def fit(leaks, gp):
    """Fit of the head law to the 16 leaks with G_p measured with the heads held off.

    The strength G_p - G_net is fitted as g0 q^code in the log domain. Returns g0, q and the rms residual of
    the leaks against G_p - g0 q^code, in siemens."""
    leaks = _check(leaks)
    if not (math.isfinite(gp) and gp > 0):
        raise TrimError(f"the heads-off G_p must be positive (got {gp:.3g})")
    strength = gp - leaks
    if np.any(strength <= 0):
        raise TrimError("a leak exceeds the heads-off G_p, so some code gives a negative NRL strength")
    codes = np.arange(CODES, dtype=float)
    slope, offset = np.polyfit(codes, np.log(strength), 1)
    g0, q = math.exp(offset), math.exp(slope)
    model = gp - g0 * q ** codes
    return float(g0), float(q), math.sqrt(float(np.mean((model - leaks) ** 2)))


def measured_ratios(leaks, gp):
    """r = 1 - G_net/G_p at each code, from the leaks and the heads-off G_p."""
    leaks = _check(leaks)
    if not (math.isfinite(gp) and gp > 0):
        raise TrimError(f"the heads-off G_p must be positive (got {gp:.3g})")
    return [1.0 - leak / gp for leak in leaks]


def ratios(gp, g0, q):
    return [g0 * q ** code / gp for code in range(CODES)]


def pick(values, target=TARGET, ceiling=CEILING):
    """The code whose r is nearest the target without exceeding the ceiling."""
    allowed = [(abs(r - target), code) for code, r in enumerate(values) if r <= ceiling]
    if not allowed:
        raise TrimError(f"every code gives r above {ceiling}")
    return min(allowed)[1]


def choose(gp, g0, q, target=TARGET, ceiling=CEILING):
    """The code whose modelled r is nearest the target without exceeding the ceiling."""
    return pick(ratios(gp, g0, q), target, ceiling)


def step_extremes(values):
    """Largest relative rise of r between neighbouring codes, and its least rise (negative where r falls)."""
    values = np.asarray(values, dtype=float)
    if values.shape != (CODES,) or not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise TrimError(f"the step check needs {CODES} positive ratios")
    rise = values[1:] / values[:-1] - 1
    return float(rise.max()), float(rise.min())


def steps(values):
    """Largest relative step in r between neighbouring codes; a fall in r raises TrimError."""
    largest, least = step_extremes(values)
    if least <= 0:
        rise = np.asarray(values[1:], dtype=float) / np.asarray(values[:-1], dtype=float) - 1
        raise TrimError(f"r is not monotonic in the code (falls after code {int(np.argmin(rise))})")
    return largest


def subcircuit_span(lines, cell):
    """Indices of a subcircuit's .subckt and .ends lines."""
    start = next((k for k, line in enumerate(lines) if re.match(rf"\.subckt\s+{cell}\s", line, re.I)), None)
    if start is None:
        raise TrimError(f"the netlist holds no subcircuit {cell}")
    end = next((k for k in range(start, len(lines)) if re.match(r"\.ends\b", lines[k], re.I)), None)
    if end is None:
        raise TrimError(f"subcircuit {cell} has no .ends")
    return start, end


def with_subcircuit(text, other, cell="int1"):
    """Copy of a netlist with one subcircuit replaced by the one of that name in another netlist."""
    lines = text.split("\n")
    start, end = subcircuit_span(lines, cell)
    others = other.split("\n")
    other_start, other_end = subcircuit_span(others, cell)
    return "\n".join(lines[:start] + others[other_start:other_end + 1] + lines[end + 1:])


def heads_off(text, cell="int1"):
    """Copy of a netlist with the NRL head gates of one cell tied to VDD, for G_p without the NRL."""
    lines = text.split("\n")
    start, end = subcircuit_span(lines, cell)
    moved = 0
    for k in range(start, end):
        words = lines[k].split()
        # the heads are the cell's only transistors with their gate on VA, drawn or extracted
        if len(words) > 5 and words[2].upper() == "VA" and devices.MOS.match(words[5]):
            words[2] = "VDD"
            lines[k] = " ".join(words)
            moved += 1
    if moved == 0:
        raise TrimError(f"found no NRL head on VA in {cell}")
    return "\n".join(lines)


# Test circuit shared by the trim search and the integrator benches. Every deck built
# from it holds the same devices in the same order, so a mismatch sample is one die.
def circuit(vdd):
    # Raise the Newton iteration limits because the cold corners otherwise fall back to
    # gmin stepping at each code and some operating points then fail.
    return f"""
.option itl1=1000 itl2=1000
VDD vdd 0 {vdd}
VPD pd 0 0
VRST rst 0 0
VT0 trim0 0 0
VT1 trim1 0 0
VT2 trim2 0 0
VT3 trim3 0 0
VD d 0 0
VDB db 0 {vdd}
VIP sp 0 0.7
VIN sn 0 0.7
RIP sp inp 1k
RIN sn inn 1k
XREF vdd 0 pd vcm ib1 ib2 idac ilad bgood sgood ref
XLAD vdd 0 ilad trim0 trim1 trim2 trim3 va ladder
XINT1 vdd 0 pd rst ib1 va vcm inp inn x1p x1n int1
XINT2 vdd 0 pd rst ib2 va vcm x1p x1n x2p x2n int2
XDAC vdd 0 pd idac d db x1p x1n x2p x2n dac
VOD1 x1p x1n 0
VOD2 x2p x2n 0
"""


# The same test on the whole macro, for a mismatch sample: the trim deck holds the macro's netlist as the
# transient deck does, so each device takes the same mismatch draw there (the draws follow the order in which
# ngspice expands the instances). The sources below reach the macro's internal nets by their hierarchical
# names: they hold the integrators out of reset, hold the DAC's drive, and short and sweep each integrator's
# output as the separate test circuit does.
MACRO = "drytrim"
MACRO_NETS = ("int_reset", "q", "qb", "x1p", "x1n", "x2p", "x2n", "vcm", "va", "ib1", "ib2", "idac", "ilad",
              "bias_good", "supply_good")


def die_circuit(vdd):
    return f"""
.option itl1=1000 itl2=1000
VDD vdd 0 {vdd}
VPD pd 0 0
VCLK clk 0 0
VT0 trim0 0 0
VT1 trim1 0 0
VT2 trim2 0 0
VT3 trim3 0 0
VIP sp 0 0.7
VIN sn 0 0.7
RIP sp inp 1k
RIN sn inn 1k
XDUT vdd 0 inp inn clk pd trim0 trim1 trim2 trim3 dout ready {MACRO}
VRST xdut.int_reset 0 0
VD xdut.q 0 0
VDB xdut.qb 0 {vdd}
VOD1 xdut.x1p xdut.x1n 0
VOD2 xdut.x2p xdut.x2n 0
"""


def check_macro_nets(text):
    """A source on a hierarchical name that the macro lacks would sit on a new, open node without a word from
    ngspice, so every internal net that the die circuit reaches must be in the macro's subcircuit."""
    lines = text.split("\n")
    start, end = subcircuit_span(lines, MACRO)
    words = set()
    for line in lines[start:end + 1]:
        words.update(word.lower() for word in re.split(r"[\s=()]+", line.split(";")[0]))
    missing = [net for net in MACRO_NETS if net not in words]
    if missing:
        raise TrimError(f"the {MACRO} subcircuit has no net {', '.join(missing)}")


# Nodes of the separate test circuit that the macro names otherwise, and those at the top of both circuits
_RENAMED = {"bgood": "bias_good", "sgood": "supply_good", "rst": "int_reset", "d": "q", "db": "qb"}
_TOP = {"vdd", "pd", "trim0", "trim1", "trim2", "trim3", "sp", "sn", "inp", "inn"}


def die_name(name):
    """The die circuit's name of a node of the separate test circuit: the sources and input pins keep theirs,
    and every other node moves inside XDUT."""
    if name in _TOP:
        return name
    return "xdut." + _RENAMED.get(name, name)


def has_mismatch(head):
    """Whether a model header draws mismatch (a sample): it then selects a kit library section ending in
    _mismatch."""
    return re.search(r"(?im)^\.lib\s+\S+\s+\w+_mismatch\s*$", Path(head).read_text()) is not None


# Nodes that a source of the test circuits drives: a nodeset on them would fight the source.
DRIVEN = {"vdd", "pd", "rst", "trim0", "trim1", "trim2", "trim3", "d", "db", "sp", "sn",
          "clk", "xdut.int_reset", "xdut.q", "xdut.qb"}
_GUESSES = {}

# The trim search's start (27 C, 1.2 V) solves under ngspice's own iteration limits, about six times faster than
# under the test circuit's raised ones, which let each failing gmin step run 1000 iterations. The starts at the
# corners and extremes keep the raised limits: int2's idle NRL head node, free when cold, then lands where the
# decks at the held code did not converge (doc/failures/trim-start-free-head-node.md).
QUICK_START = ".option itl1=100 itl2=50\n"


def nodesets(text, driven=DRIVEN):
    """.nodeset cards from a printed operating point ("name = value" lines), skipping driven nodes, branch
    currents and the devices' internal nodes; a print with no node voltage raises TrimError."""
    cards = []
    for match in NODE.finditer(text):
        name, value = match[1].lower(), match[2]
        if name in driven:
            continue
        cards.append(f".nodeset v({name})={value}")
    if not cards:
        raise TrimError("the operating point printed no node voltage")
    return "\n".join(cards) + "\n"


CARD = re.compile(r"^\.nodeset v\(([^)]+)\)=(\S+)$", re.M)


def renamed_cards(text, rename):
    """The .nodeset cards of a file with each node renamed, dropping nodes that a source drives."""
    cards = [f".nodeset v({rename(name)})={value}" for name, value in CARD.findall(text)
             if rename(name) not in DRIVEN]
    if not cards:
        raise TrimError("the start holds no .nodeset card")
    return "\n".join(cards) + "\n"


def guess(head, vdd, code=0, limits=""):
    return f'.include "{guess_path(head, vdd, code, limits)}"\n'


def guess_path(head, vdd, code=0, limits=""):
    """An include of .nodeset cards at the test circuit's operating point under one header and supply.

    Each DC solution in a deck starts from zero, and at most corners Newton, gmin stepping and source stepping
    then fail in turn before ngspice's transient operating point succeeds. That took 3.4 minutes for the int1
    bench's deck of five solutions at fast, against 1 s from these cards, and its solutions differed by up to
    6e-7 of the DAC current that flows in the forced source, which is the size of the leak over a 5 mV sweep.
    The cards only start Newton, and every deck still solves its own circuit. They are made once per header and
    supply, at the code of the first deck that asks. Two header files of equal text, such as the corner's own and
    its copy at 27 C and 1.2 V at tt, share one start."""
    key = (Path(head).read_text(), vdd)
    if key not in _GUESSES:
        name = f"guess_{len(_GUESSES)}"
        _GUESSES[key] = schematic_start(name, circuit(vdd) + limits, head, [set_code(code, vdd)])
    return _GUESSES[key]


def schematic_start(name, body, head, commands=(), driven=DRIVEN):
    """A file of .nodeset cards from one DC point of a deck solved on int1's schematic, whose 94 devices take about
    a quarter of the time of the extracted cell's 500. Cards for nodes that the extracted cell lacks are ignored
    with a warning. One DC point rather than op, because the plain op of the balanced input did not converge at
    slow, -40 C, 1.08 V."""
    if not SCHEMATIC_INT1.is_file():
        raise TrimError(f"{SCHEMATIC_INT1} is missing: run make layout")
    cells = sim.workdir() / f"{name}_cells.spice"
    cells.write_text(with_subcircuit(sim.netlist().read_text(), SCHEMATIC_INT1.read_text()))
    control = [".control", *commands, "dc VIP 0.7 0.7 0.001", "print all", ".endc"]
    text = sim.run(name, body + "\n".join(control), head=head, cells=cells)
    path = sim.workdir() / f"{name}.nodeset"
    path.write_text(nodesets(text, driven))
    return path


def set_code(code, vdd):
    return "\n".join(f"alter VT{bit} dc={vdd if code >> bit & 1 else 0}" for bit in range(4))


def leak_commands(source, vdd, span=0.005):
    """Control lines that write the forced sweep of one integrator at each of the 16 codes."""
    lines = []
    for code in range(CODES):
        lines += [set_code(code, vdd), f"dc {source} {-span} {span} {span}",
                  f"wrdata leak{code}.txt i({source})"]
    return lines


def leaks_from_files(folder):
    found = []
    for code in range(CODES):
        vod, (current,) = sim.table(folder / f"leak{code}.txt", 1)
        found.append(leak_slope(vod, current))
    return found


def die_guess(head, vdd, cells):
    """An include of .nodeset cards at the whole macro's operating point in the die circuit. It starts from the
    separate test circuit's cards under the macro's names and solves the macro once, so that the comparator,
    the sequencer's nets and the bias lines have cards too."""
    name = "die_guess"
    path = sim.workdir() / f"{name}.nodeset"
    if (str(head), vdd, str(cells)) not in _GUESSES:
        start = sim.workdir() / f"{name}_start.nodeset"
        start.write_text(renamed_cards(guess_path(head, vdd, limits=QUICK_START).read_text(), die_name))
        control = [".control", set_code(0, vdd), "dc VIP 0.7 0.7 0.001", "print all", ".endc"]
        text = sim.run(name, f'.include "{start}"\n' + die_circuit(vdd) + QUICK_START + "\n".join(control),
                       head=head, cells=cells)
        path.write_text(nodesets(text))
        _GUESSES[(str(head), vdd, str(cells))] = path
    return f'.include "{path}"\n'


def leak_search(name, head, vdd, source="VOD1", cells=None, limits=""):
    """Run the 16-code leak sweep of one integrator and return the leaks in siemens: on the separate test
    circuit, or on the whole macro in the netlist file cells when that is given."""
    control = [".control"] + leak_commands(source, vdd) + [".endc"]
    if cells is None:
        sim.run(name, guess(head, vdd, limits=limits) + circuit(vdd) + "\n".join(control), head=head)
    else:
        sim.run(name, die_guess(head, vdd, cells) + die_circuit(vdd) + "\n".join(control), head=head,
                cells=cells)
    return leaks_from_files(sim.workdir())


def heads_off_gp(name, head, vdd, source="VOD1", cell="int1", cells=None, limits=""):
    """G_p of one integrator with its NRL head held off, from a copy of the netlist (of the whole macro in the
    netlist file cells when that is given)."""
    copy = sim.workdir() / f"{name}_cells.spice"
    control = [".control", f"dc {source} -0.005 0.005 0.0025", f"wrdata {name}.txt i({source})", ".endc"]
    if cells is None:
        start = guess(head, vdd, limits=limits)
        copy.write_text(heads_off(sim.netlist().read_text(), cell))
        # The copy stands in for the netlist in this one run only.
        saved = os.environ["SIGNOFF_NETLIST"]
        os.environ["SIGNOFF_NETLIST"] = str(copy)
        try:
            sim.run(name, start + circuit(vdd) + "\n".join(control), head=head)
        finally:
            os.environ["SIGNOFF_NETLIST"] = saved
    else:
        start = die_guess(head, vdd, cells)
        copy.write_text(heads_off(Path(cells).read_text(), cell))
        sim.run(name, start + die_circuit(vdd) + "\n".join(control), head=head, cells=copy)
    vod, (current,) = sim.table(sim.workdir() / f"{name}.txt", 1)
    return leak_slope(vod, current)


def choose_code(cells=None):
    """Trim code for the corner's process, from int1's leaks and heads-off G_p at 27 C and 1.2 V.

    Given the netlist file of a whole-circuit deck, a mismatch sample is trimmed on that macro, the die that
    the deck simulates. Without mismatch every instance of int1 is the same, and the separate test circuit,
    which solves in a fraction of the time, gives the same leaks."""
    head = sim.header(27, 1.2)
    die = None
    if cells is not None and has_mismatch(head):
        die = Path(cells)
        check_macro_nets(die.read_text())
        print(f"trim search: on the macro in {die.name}, the die of this mismatch sample", flush=True)
    leaks = leak_search("trim_search", head, 1.2, cells=die, limits=QUICK_START)
    gp = heads_off_gp("trim_heads_off", head, 1.2, cells=die, limits=QUICK_START)
    measured = measured_ratios(leaks, gp)
    code = pick(measured)
    g0, q, residual = fit(leaks, gp)
    free_gp, _, _, free_residual = fit_free(leaks)
    print(f"trim search: code {code}, r {measured[code]:.3f}, heads-off G_p {gp * 1e9:.2f} nS, "
          f"g0 {g0 * 1e9:.2f} nS, q {q:.4f}, fit residual {residual * 1e9:.3f} nS rms; "
          f"free fit G_p {free_gp * 1e9:.2f} nS, residual {free_residual * 1e9:.3f} nS rms", flush=True)
    return code, {"leaks": leaks, "gp": gp, "g0": g0, "q": q, "r": measured[code], "ratios": measured,
                  "residual": residual, "free_gp": free_gp, "free_residual": free_residual}
