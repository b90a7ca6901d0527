# ============================================================================
# die.py  One die's flip probabilities at every ramp code
# ============================================================================
"""The cell figures are simulated at k = 0 and k = 15, or at the one code a
trimmed die uses. A code between the ends takes them by (k + 1): times,
slope and noise density as powers of (k + 1) through both ends, weights and
flip point linear in ln(k + 1).

    V_os,i(k) = sum_j s_j(k) dVth_ij - flip(k)
    sigma(k)^2 = 2 sum_j s_j(k)^2 sigma_j(k)^2   over PL and NL, sigma_j their windowed gate noise
    p_i(k)    = Phi(-|V_os,i(k)| / sigma(k))
"""

import csv
import shutil
from math import log
from pathlib import Path

import numpy as np

from .devices import MapError, ROLES, array_map, kinds
from .draws import echo_lines, read_shifts
from .flips import hd_pct, probabilities, unstable
from .offsets import offsets
from .sensitivities import sensitivities, vvdd_waveform
from .window import windowed_sigma

CODES = range(16)
FASTEST, SLOWEST = 0, 15
GEOMETRIC = ("regeneration_s", "conduction_s", "slope_v_per_s", "split_vvdd")
# The access devices are off through the power-up, and their shot noise is
# about a thousandth of the pull-ups' (pA against nA), so they are left out.
NOISY = ("PL", "NL")
COLUMNS = ("code", "sigma_v", "hd_pct", "unstable", "slope_v_per_s", "regeneration_s", "conduction_s",
           "split_vvdd", "s_nl", "s_al")


def share(code):
    """Where the code sits between the ends, by ln(k + 1)."""
    return log(code + 1) / log(SLOWEST + 1)


def code_inputs(ends, code):
    """The cell figures at a code: those simulated there, or else those
    taken from the two ends."""
    if code in ends:
        fast = slow = ends[code]
        x = 0.0
    else:
        fast, slow = ends[FASTEST], ends[SLOWEST]
        x = share(code)
    if not np.allclose(fast["frequencies"], slow["frequencies"]):
        raise MapError("the two codes' noise spectra are on different frequencies")
    found = {name: fast[name] ** (1 - x) * slow[name] ** x for name in GEOMETRIC}
    found["density"] = {role: fast["density"][role] ** (1 - x) * slow["density"][role] ** x for role in NOISY}
    found["frequencies"] = fast["frequencies"]
    found["weights"] = {role: (1 - x) * fast["power_up"][role] + x * slow["power_up"][role] for role in ROLES}
    found["flip_v"] = ((1 - x) * fast["flip_alone_mv"] + x * slow["flip_alone_mv"]) / 1000.0
    return found


def cell_sigma(inputs):
    """Noise of the cell in volts of PL's gate: each device's gate-referred
    noise through the window, weighted as its threshold shift is, both sides."""
    parts = [inputs["weights"][role] * windowed_sigma(inputs["frequencies"], inputs["density"][role],
                                                      inputs["regeneration_s"], inputs["conduction_s"])
             for role in NOISY]
    return float(np.sqrt(2 * sum(part * part for part in parts)))


def table(shifts, ends, codes=CODES):
    """Each code's noise, offsets and flip figures for one die."""
    rows = []
    for code in codes:
        inputs = code_inputs(ends, code)
        sigma = cell_sigma(inputs)
        grid = np.array(offsets(shifts, inputs["weights"], inputs["flip_v"]))
        chances = probabilities(grid, sigma)
        rows.append({"code": code, "sigma_v": sigma, "hd_pct": hd_pct(chances), "unstable": unstable(chances),
                     "offsets": grid, "probabilities": chances, **{name: inputs[name] for name in GEOMETRIC},
                     "s_nl": inputs["weights"]["NL"], "s_al": inputs["weights"]["AL"]})
    return rows


def simulate(folder, header, netlist, codes=(SLOWEST, FASTEST)):
    """The array's drawn shifts and one cell's figures at each code, at the
    header's corner. The shifts are read at the end of the first code's
    ramp, in the transistor benches' own deck."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    start_up = folder.parent / ".spiceinit"
    if start_up.exists() and not (folder / ".spiceinit").exists():
        shutil.copy(start_up, folder / ".spiceinit")
    cells, _ = array_map(netlist)
    kind_of = kinds(netlist)
    names = sorted(cells.values())
    ends, shifts = {}, None
    for code in codes:
        echo = echo_lines(names, kind_of) if shifts is None else []
        times, volts, log_text = vvdd_waveform(folder, header, netlist, code, after=echo)
        if shifts is None:
            drawn = read_shifts(log_text, names)
            shifts = {key: drawn[name] for key, name in cells.items()}
        ends[code] = sensitivities(folder, header, netlist, code, (times, volts))
    return shifts, ends


def write_table(path, rows, chosen, corner):
    """Each code's figures as CSV, the trimmed code marked."""
    with open(path, "w", newline="") as file:
        writer = csv.writer(file)
        writer.writerow(["corner", *COLUMNS, "mean_flip_pct", "chosen"])
        for row in rows:
            writer.writerow([corner, *(f"{row[name]:.6g}" for name in COLUMNS),
                             f"{100 * float(row['probabilities'].mean()):.6g}", int(row["code"] == chosen)])
