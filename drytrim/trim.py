"""NRL trim rule and the integrator test circuit"""

import math

import numpy as np

from drytrim import sim

TARGET = 0.62
CEILING = 0.65
CODES = 16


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


def _linear(codes, leaks, q):
    basis = np.column_stack([np.ones_like(codes), -q ** codes])
    solution, *_ = np.linalg.lstsq(basis, leaks, rcond=None)
    residual = float(np.sum((basis @ solution - leaks) ** 2))
    return solution, residual


def fit(leaks):
    """Least-squares fit of G_net(code) = G_p - g0 q^code over the 16 codes; returns G_p, g0 and q."""
    leaks = np.asarray(leaks, dtype=float)
    if leaks.shape != (CODES,) or not np.all(np.isfinite(leaks)):
        raise TrimError(f"the fit needs {CODES} finite leaks, one a code")
    codes = np.arange(CODES, dtype=float)
    if np.ptp(leaks) < 0.01 * np.max(np.abs(leaks)):
        raise TrimError("the leaks do not move with the code")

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
    (gp, g0), _ = _linear(codes, leaks, q)
    if gp <= 0 or g0 <= 0:
        raise TrimError(f"the leaks do not follow G_p - g0 q^code (G_p {gp:.3g}, g0 {g0:.3g})")
    return float(gp), float(g0), float(q)


def ratios(gp, g0, q):
    return [g0 * q ** code / gp for code in range(CODES)]


def choose(gp, g0, q, target=TARGET, ceiling=CEILING):
    """The code whose r is nearest the target without exceeding the ceiling."""
    allowed = [(abs(r - target), code) for code, r in enumerate(ratios(gp, g0, q)) if r <= ceiling]
    if not allowed:
        raise TrimError(f"every code gives r above {ceiling}")
    return min(allowed)[1]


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


def set_code(code, vdd):
    return "\n".join(f"alter VT{bit} dc={vdd if code >> bit & 1 else 0}" for bit in range(4))


def leak_commands(source, vdd, span=0.005):
    """Control lines that write the forced sweep of one integrator at each of the 16 codes."""
    lines = []
    for code in range(CODES):
        lines += [set_code(code, vdd), f"dc {source} {-span} {span} {span / 2}",
                  f"wrdata leak{code}.txt i({source})"]
    return lines


def leaks_from_files(folder):
    found = []
    for code in range(CODES):
        vod, (current,) = sim.table(folder / f"leak{code}.txt", 1)
        found.append(leak_slope(vod, current))
    return found


def leak_search(name, head, vdd, source="VOD1"):
    """Run the 16-code leak sweep of one integrator and return the leaks in siemens."""
    control = [".control"] + leak_commands(source, vdd) + [".endc"]
    sim.run(name, circuit(vdd) + "\n".join(control), head=head)
    return leaks_from_files(sim.workdir())


def choose_code():
    """Trim code for the corner's process, from int1's leak at 27 C and 1.2 V."""
    leaks = leak_search("trim_search", sim.header(27, 1.2), 1.2)
    gp, g0, q = fit(leaks)
    code = choose(gp, g0, q)
    print(f"trim search: code {code}, G_p {gp * 1e9:.1f} nS, g0 {g0 * 1e9:.1f} nS, q {q:.4f}", flush=True)
    return code, {"leaks": leaks, "gp": gp, "g0": g0, "q": q, "r": ratios(gp, g0, q)[code]}
