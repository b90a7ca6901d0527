# ============================================================================
# sensitivities.py  Weights of each device on one cell's power-up
# ============================================================================
"""One cell's figures for the model at a corner and code: the weights of
its six devices on the power-up decision, where and how fast it parts, and
the gate-referred noise of its devices there.

A weight is in units of the pull-up PL's own: a cell whose devices carry the
drawn shifts dVth_j powers up as if PL alone carried sum_j s_j dVth_j. The
power-up weights come from one cell with an interior cell's extracted node
loads, driven by the VVDD waveform of the transistor ramp at the corner and
code. An offset in series with a device's gate stands for its shift, with
the sign of the kit's delvto (a gate offset of -dVth). A bisection by count
on PL's offset finds the flip point, once alone and once with +20 mV on each
other left-hand device. The cell is symmetric, so s_PR = -s_PL, s_NR = -s_NL
and s_AR = -s_AL. The static weights of the half-cell are printed beside
them.

The same cell 0.2 and 2 mV past its flip point parts by 20 mV a time
tau ln 10 apart, which gives its regeneration time tau. Where it parts, PL
and NL are biased at the half-cell's switching point and .noise gives each
one's gate-referred density, flicker noise included (default solver).

    python3 -m model.sensitivities [--corner tt] [--codes 0,15]
"""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from .devices import LEFT, MapError, subcircuit
from .draws import run

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "tools"))

PROBE = 0.020
SPAN = 0.100
HALVINGS = 16
INTERIOR = (7, 7)
ONE_CELL_STEP = 0.5e-9
WAVEFORM_STEP = 2e-9
GATES = {"PL": "qb", "PR": "q", "NL": "qb", "NR": "q", "AL": "wl", "AR": "wl"}
PRINTED = re.compile(r"^(flip|static)_(\w+) = (\S+)\s*$", re.M)
SLOPE_SPAN = 0.1
NOISE_POINTS = 10
NOISE_BAND = (1.0, 1e11)
# Every cell has parted by 70 % of VDD at every corner (1.12 V of 1.62 V at ss_cold).
STOP_SHARE = 0.85
# Largest step of the ramp's deck: (k + 1) x 1 ns, so the fast codes, whose
# VVDD rises 1.8 V in 0.3 us, are not left to the 5 ns print step. Halving
# 5 ns moved VVDD where the cell parts at k = 0 by 14 mV (tt).
RAMP_STEP_PER_CODE = 1e-9
# In batch mode ngspice runs the deck's analyses again after a control block
# that does not quit.
QUIT = "quit"


def no_mismatch(header):
    """The corner's header with the kit's mismatch turned off: the plain
    section for a .lib call, the switch off for signoff's own includes."""
    plain = re.sub(r"(?im)^(\.lib\s+\S+\s+)(\w+?)_mm[ \t]*$", r"\1\2", header)
    return re.sub(r"(?im)^\.param\s+mc_mm_switch\s*=\s*1[ \t]*$", ".param MC_MM_SWITCH=0", plain)


# ----------------------------------------------------------------------------
# Node loads of an interior cell
# ----------------------------------------------------------------------------
def node_loads(netlist, cell=INTERIOR):
    """Capacitors of the cell's Q and QB as (node, other node, farads) in the
    one-cell deck's names: its own nets keep their role, a neighbour's node
    goes to VSS."""
    row, column = cell
    own = {f"xr{row:02d}c{column:02d}_q": "q", f"xr{row:02d}c{column:02d}_qb": "qb",
           "vvdd": "vvdd", "vss": "0", f"wl{row}": "wl", f"bl{column}": "bl", f"blb{column}": "blb"}
    loads = []
    for line in subcircuit(netlist):
        words = line.split()
        if len(words) < 4 or words[0][0].lower() != "c":
            continue
        ends = [own.get(word.lower(), "0") for word in words[1:3]]
        if "q" not in ends and "qb" not in ends:
            continue
        try:
            farads = float(words[3])
        except ValueError:
            raise MapError(f"capacitor {words[0]} has no value: {words[3]}") from None
        loads.append((*ends, farads))
    if not any("q" in load[:2] for load in loads) or not any("qb" in load[:2] for load in loads):
        raise MapError(f"no capacitors on r{row:02d}c{column:02d} in {netlist}")
    return loads


# ----------------------------------------------------------------------------
# VVDD of the transistor ramp
# ----------------------------------------------------------------------------
def supply(header):
    """VDD of the corner, from the header's parameter line."""
    found = re.findall(r"(?im)^\.param\s+vdd\s*=\s*(\S+)", header)
    if not found:
        raise MapError("the header sets no vdd")
    return float(found[-1])


def vvdd_waveform(folder, header, netlist, code, after=()):
    """(times, volts, log) of VVDD in the power-up deck of the array and ramp at
    the code, up to where every cell has parted; after: control lines run at
    its end."""
    import stability  # the project's bench folder

    name = f"vvdd_k{code}"
    extra = [".control", f"stop when v(vvdd) > {STOP_SHARE * supply(header):.4g}", "run",
             f"wrdata {name}.txt v(vvdd)", *after, QUIT, ".endc"]
    text = stability.deck(header, netlist, code, (code + 1) * RAMP_STEP_PER_CODE, cells=False, extra=extra)
    # the ramp's own measures would fail on the shortened run
    text = "\n".join(line for line in text.split("\n") if not line.lower().startswith(".meas"))
    log = run(folder, name, text)
    return (*read_waveform(Path(folder) / f"{name}.txt"), log)


def read_waveform(path):
    """(times, volts) of a waveform that ngspice's wrdata wrote."""
    times, volts = [], []
    for line in Path(path).read_text().split("\n"):
        words = line.split()
        if len(words) >= 2:
            times.append(float(words[0]))
            volts.append(float(words[1]))
    if len(times) < 10:
        raise MapError(f"{path} holds {len(times)} points of a waveform")
    return times, volts


def thinned(times, volts, step=WAVEFORM_STEP):
    """The waveform with points at least step apart, first and last kept."""
    kept = [(times[0], volts[0])]
    for time, volt in zip(times[1:-1], volts[1:-1]):
        if time - kept[-1][0] >= step:
            kept.append((time, volt))
    kept.append((times[-1], volts[-1]))
    return kept


# ----------------------------------------------------------------------------
# One cell
# ----------------------------------------------------------------------------
def cell_lines(loads, prefix="", gates=None, vvdd="vvdd"):
    """The cell with an offset source in series with each gate. gates maps a
    role to the node its offset source starts from; a prefix names a copy."""
    gates = {**GATES, **(gates or {})}

    def node(name):
        return {"0": "0", "vvdd": vvdd}.get(name, prefix + name)

    sizes = {
        "PL": ("q", "vvdd", "vvdd", "pfet", "w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42"),
        "PR": ("qb", "vvdd", "vvdd", "pfet", "w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42"),
        "NL": ("q", "0", "0", "nfet", "w=2.1 l=0.15 ad=0.3675 as=0.5985 pd=2.55 ps=4.77"),
        "NR": ("qb", "0", "0", "nfet", "w=2.1 l=0.15 ad=0.3675 as=0.5985 pd=2.55 ps=4.77"),
        "AL": ("bl", "q", "0", "nfet", "w=0.42 l=0.15 ad=0.1197 as=0.3675 pd=1.41 ps=2.55"),
        "AR": ("blb", "qb", "0", "nfet", "w=0.42 l=0.15 ad=0.1197 as=0.3675 pd=1.41 ps=2.55"),
    }
    lines = [f"X{prefix}{role} {node(drain)} {node('g' + role.lower())} {node(source)} {node(body)} "
             f"sky130_fd_pr__{kind}_01v8 {size}" for role, (drain, source, body, kind, size) in sizes.items()]
    lines += [f"V{prefix}{role.lower()} {node('g' + role.lower())} {node(gates[role])} 0" for role in GATES]
    lines += [f"V{prefix}{line} {node(line)} 0 0" for line in ("wl", "bl", "blb")]
    lines += [f"C{prefix}load{index} {node(first)} {node(second)} {farads:.6g}"
              for index, (first, second, farads) in enumerate(loads)]
    return lines


def bisection(name, probe_role, t_end):
    """Control lines: the flip point of PL's offset, with +PROBE on probe_role."""
    lines = []
    if probe_role:
        lines.append(f"alter v{probe_role.lower()} dc = {-PROBE}")
    lines += [f"let low = {-SPAN}", f"let high = {SPAN}", "let count = 0",
              f"while count < {HALVINGS}",
              "  let middle = (low + high) / 2",
              "  alter vpl dc = -middle",
              f"  tran {ONE_CELL_STEP:g} {t_end:.6g} 0 {ONE_CELL_STEP:g}",
              "  let last = length(v(q)) - 1",
              "  let part = v(q)[last] - v(qb)[last]",
              "  if part > 0",
              "    let high = middle",
              "  else",
              "    let low = middle",
              "  end",
              "  destroy all",
              "  let count = count + 1",
              "end",
              f'echo "flip_{name} = $&low $&high"']
    if probe_role:
        lines.append(f"alter v{probe_role.lower()} dc = 0")
    return lines


def parting(name, past, t_end):
    """Control lines: time and VVDD where the cell, past mV beyond its flip
    point, parts by 20 mV."""
    return [f"alter vpl dc = -((flip_low + flip_high) / 2 + {past / 1000:.6g})",
            f"tran {ONE_CELL_STEP:g} {t_end:.6g} 0 {ONE_CELL_STEP:g}",
            f"meas tran t_{name} when v(q)=v(qb)+0.02 cross=last",
            f"meas tran v_{name} find v(vvdd) when v(q)=v(qb)+0.02 cross=last",
            f'echo "part_{name} = $&t_{name} $&v_{name}"']


def noise_devices(vvdd="svdd"):
    """PL and NL, each with its gate and drain at the switching point and its
    drain current read out as volts, for the gate-referred noise of each."""
    sizes = {"pl": ("pfet", vvdd, "w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42"),
             "nl": ("nfet", "0", "w=2.1 l=0.15 ad=0.3675 as=0.5985 pd=2.55 ps=4.77")}
    lines = ["Vtrip trip 0 0"]
    for role, (kind, rail, size) in sizes.items():
        lines += [f"Xd{role} d{role} g{role}n {rail} {rail} sky130_fd_pr__{kind}_01v8 {size}",
                  f"Vg{role}n g{role}n trip 0 ac 1", f"Vd{role} trip d{role} 0", f"Ho{role} o{role} 0 Vd{role} 1"]
    return lines


def cell_deck(header, loads, waveform, spectrum_file):
    """One cell on the ramp's own VVDD: its flip points and its parting, and
    at the VVDD where it parts, the half-cell's switching point and the
    gate-referred noise of PL and NL biased there. spectrum_file takes the
    device's role in place of {role}."""
    points = " ".join(f"{time:.6g} {volt:.5g}" for time, volt in waveform)
    t_end = waveform[-1][0]
    # half-cell for the switching point: PL and NL take their gates from their own output
    static = cell_lines(loads, "s", {"PL": "q", "NL": "q"}, "svdd")
    lines = ["* one cell on the ramp's own VVDD", no_mismatch(header).rstrip(), *cell_lines(loads),
             f"Vvvdd vvdd 0 pwl({points})", *static, "Vsvdd svdd 0 0", *noise_devices(), ".control"]

    # flip points
    lines += bisection("alone", None, t_end) + ["let flip_low = low", "let flip_high = high"]
    for role in ("NL", "AL"):
        lines += bisection(role, role, t_end)

    # parting 0.2 and 2 mV past the flip point
    lines += parting("near", 0.2, t_end) + parting("far", 2.0, t_end)

    # switching point and noise where the cell parts
    lines += ["alter vsvdd dc = v_far", "op", 'echo "static_alone = $&v(sq)"', "alter vtrip dc = v(sq)"]
    for role in ("PL", "NL"):
        lines += [f"alter vs{role.lower()} dc = {-PROBE}", "op", f'echo "static_{role} = $&v(sq)"',
                  f"alter vs{role.lower()} dc = 0"]
    for role in ("pl", "nl"):
        # the spectra are the plot before the integrated noise
        lines += [f"noise v(o{role}) vg{role}n dec {NOISE_POINTS} {NOISE_BAND[0]:g} {NOISE_BAND[1]:g}",
                  "setplot previous", f"wrdata {spectrum_file.format(role=role)} inoise_spectrum"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def printed(log, kind):
    found = {}
    for what, name, word in PRINTED.findall(log):
        if what == kind:
            try:
                found[name] = float(word)
            except ValueError:
                raise MapError(f"{what}_{name} is not a number: {word}") from None
    return found


def flip_points(log):
    """{name: PL offset at the flip} from the bisection's printed lines (low and high)."""
    found = {}
    for name, low, high in re.findall(r"^flip_(\w+) = (\S+) (\S+)\s*$", log, re.M):
        low, high = float(low), float(high)
        if min(abs(low), abs(high)) >= SPAN * (1 - 2.0 ** -HALVINGS):
            raise MapError(f"flip point of {name} is outside +-{SPAN * 1e3:.0f} mV")
        found[name] = (low + high) / 2
    for name in ("alone", "NL", "AL"):
        if name not in found:
            raise MapError(f"no flip point for {name}")
    return found


def partings(log):
    """{name: (seconds, VVDD)} of the printed partings."""
    found = {}
    for name, time, volts in re.findall(r"^part_(\w+) = (\S+) (\S+)\s*$", log, re.M):
        try:
            found[name] = (float(time), float(volts))
        except ValueError:
            raise MapError(f"parting {name} is not a number: {time} {volts}") from None
    for name in ("near", "far"):
        if name not in found:
            raise MapError(f"the cell did not part {name} its flip point")
    return found


def spectrum(path):
    """(hertz, V^2/Hz) of the input-referred noise written by the cell deck."""
    try:
        rows = [line.split() for line in Path(path).read_text().split("\n") if line.strip()]
        table = np.array([[float(row[0]), float(row[1])] for row in rows])
    except (OSError, ValueError, IndexError) as error:
        raise MapError(f"noise spectrum {path} is unreadable: {error}") from None
    if len(table) < 20 or not np.all(np.isfinite(table)) or np.any(table[:, 1] <= 0):
        raise MapError(f"noise spectrum {path} has {len(table)} usable points")
    return table[:, 0], table[:, 1] ** 2


def weights_from_flips(flips):
    """{role: weight} for the six roles, from PL's flip points."""
    left = {"PL": 1.0, **{role: (flips["alone"] - flips[role]) / PROBE for role in ("NL", "AL")}}
    return {**left, **{right: -left[mirror] for right, mirror in LEFT.items()}}


def weights_from_static(points):
    """{role: weight} from the half-cell's switching points, in volts of
    switching point per volt of shift, and the same over PL's."""
    raw = {role: (points[role] - points["alone"]) / PROBE for role in ("PL", "NL")}
    left = {**raw, "AL": 0.0}
    return {**left, **{right: -left[mirror] for right, mirror in LEFT.items()}}


def crossing(times, volts, level):
    """First time the waveform rises through level."""
    for index in range(1, len(volts)):
        if volts[index - 1] < level <= volts[index]:
            share = (level - volts[index - 1]) / (volts[index] - volts[index - 1])
            return times[index - 1] + share * (times[index] - times[index - 1])
    raise MapError(f"VVDD never reaches {level:.3f} V")


def sensitivities(folder, header, netlist, code, waveform=None):
    """Everything the model takes from one cell at the code: power-up and
    static weights, flip point, where and when it parts, how fast it
    regenerates, the ramp's slope and conduction time there, and its noise."""
    folder = Path(folder)
    loads = node_loads(netlist)
    times, volts = waveform or vvdd_waveform(folder, header, netlist, code)[:2]
    log = run(folder, f"cell_k{code}", cell_deck(header, loads, thinned(times, volts), f"noise_k{code}_{{role}}.txt"))
    flips = flip_points(log)
    parts = partings(log)
    points = printed(log, "static")
    if set(points) != {"alone", "PL", "NL"}:
        raise MapError(f"switching points missing at k = {code}")
    t_far, v_far = parts["far"]
    regeneration = (parts["near"][0] - t_far) / np.log(10.0)
    if regeneration <= 0:
        raise MapError(f"the cell parts later 2 mV past its flip point than 0.2 mV past it at k = {code}")
    vdd = supply(header)  # the ramp deck's waveform stops at STOP_SHARE of it
    slope = SLOPE_SPAN / (crossing(times, volts, v_far + SLOPE_SPAN / 2) - crossing(times, volts, v_far - SLOPE_SPAN / 2))
    frequencies, density_pl = spectrum(folder / f"noise_k{code}_pl.txt")
    frequencies_nl, density_nl = spectrum(folder / f"noise_k{code}_nl.txt")
    if not np.allclose(frequencies, frequencies_nl):
        raise MapError(f"the noise spectra of PL and NL are on different frequencies at k = {code}")
    return {"code": code, "power_up": weights_from_flips(flips), "static": weights_from_static(points),
            "split_vvdd": v_far, "flip_alone_mv": 1000.0 * flips["alone"], "regeneration_s": regeneration,
            "conduction_s": t_far - crossing(times, volts, 0.1 * vdd), "slope_v_per_s": slope,
            "trip_v": points["alone"], "frequencies": frequencies, "density": {"PL": density_pl, "NL": density_nl}}


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--codes", default="0,15")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--folder", type=Path)
    args = parser.parse_args(argv[1:])
    from run_bench import command_environment  # the project's tools folder

    folder = (args.folder or ROOT / "build" / "sensitivities" / args.corner).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    environment = command_environment(args.corner, args.seed, folder)
    header = Path(environment["SIGNOFF_HEADER"]).read_text()
    os.environ.update(environment)
    print(f"| corner | code | weights | PL | NL | AL | PR | NR | AR | split VVDD V |")
    print("|---|---|---|---|---|---|---|---|---|---|")
    try:
        for code in (int(word) for word in args.codes.split(",")):
            found = sensitivities(folder, header, environment["SIGNOFF_NETLIST"], code)
            for kind in ("power_up", "static"):
                weights = found[kind]
                print(f"| {args.corner} | {code} | {kind} | "
                      + " | ".join(f"{weights[role]:+.3f}" for role in ("PL", "NL", "AL", "PR", "NR", "AR"))
                      + f" | {found['split_vvdd']:.3f} |")
    except (MapError, OSError, ValueError) as error:
        print(f"sensitivities: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
