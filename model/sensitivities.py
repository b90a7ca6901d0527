# ============================================================================
# sensitivities.py  Weights of each device on one cell's power-up
# ============================================================================
"""Weights of the six devices of a cell on its power-up decision, and the
static weights of its half-cells beside them.

A weight is in units of the pull-up PL's own: a cell whose devices carry the
drawn shifts dVth_j powers up as if PL alone carried sum_j s_j dVth_j. The
power-up weights come from one cell with an interior cell's extracted node
loads, driven by the VVDD waveform of the transistor ramp at the corner and
code. An offset in series with a device's gate stands for its shift, with
the sign of the kit's delvto (a gate offset of -dVth). A bisection by count
on PL's offset finds the flip point, once alone and once with +20 mV on each
other left-hand device. The cell is symmetric, so s_PR = -s_PL, s_NR = -s_NL
and s_AR = -s_AL.

    python3 -m model.sensitivities [--corner tt] [--codes 0,15]
"""

import argparse
import os
import re
import sys
from pathlib import Path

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
def vvdd_waveform(folder, header, netlist, code):
    """(times, volts) of VVDD in the power-up deck of the array and ramp at the code."""
    import stability  # the project's bench folder

    name = f"vvdd_k{code}"
    extra = [".control", "run", f"wrdata {name}.txt v(vvdd)", ".endc"]
    run(folder, name, stability.deck(header, netlist, code, cells=False, extra=extra))
    times, volts = [], []
    for line in (Path(folder) / f"{name}.txt").read_text().split("\n"):
        words = line.split()
        if len(words) >= 2:
            times.append(float(words[0]))
            volts.append(float(words[1]))
    if len(times) < 10:
        raise MapError(f"VVDD of k = {code} has {len(times)} points")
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
def cell_lines(loads):
    lines = [
        "XPL q  gpl vvdd vvdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42",
        "XPR qb gpr vvdd vvdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42",
        "XNL q  gnl 0 0 sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.3675 as=0.5985 pd=2.55 ps=4.77",
        "XNR qb gnr 0 0 sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.3675 as=0.5985 pd=2.55 ps=4.77",
        "XAL bl  gal q  0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1197 as=0.3675 pd=1.41 ps=2.55",
        "XAR blb gar qb 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1197 as=0.3675 pd=1.41 ps=2.55",
        *[f"V{role.lower()} g{role.lower()} {GATES[role]} 0" for role in GATES],
        "Vwl wl 0 0", "Vbl bl 0 0", "Vblb blb 0 0",
    ]
    lines += [f"Cload{index} {first} {second} {farads:.6g}" for index, (first, second, farads) in enumerate(loads)]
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


def power_up_deck(header, loads, waveform):
    points = " ".join(f"{time:.6g} {volt:.5g}" for time, volt in waveform)
    t_end = waveform[-1][0]
    lines = ["* one cell on the ramp's own VVDD", no_mismatch(header).rstrip(), *cell_lines(loads),
             f"Vvvdd vvdd 0 pwl({points})", ".option klu", ".control"]
    lines += bisection("alone", None, t_end)
    for role in ("NL", "AL"):
        lines += bisection(role, role, t_end)
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def static_deck(header, loads, vvdd):
    """The left half-cell's switching point at VVDD = vvdd: the inverter PL,
    NL with its gates on its own output, alone and with +PROBE on PL and on NL."""
    own_output = [line.replace(" qb 0", " q 0") if line.split()[0] in ("Vpl", "Vnl") else line
                  for line in cell_lines(loads)]
    lines = ["* switching point of the left half-cell", no_mismatch(header).rstrip(), *own_output,
             f"Vvvdd vvdd 0 {vvdd:.5g}", ".control"]
    for name, role in (("alone", None), ("PL", "PL"), ("NL", "NL")):
        if role:
            lines.append(f"alter v{role.lower()} dc = {-PROBE}")
        lines += ["op", f'echo "static_{name} = $&v(q)"', "destroy all"]
        if role:
            lines.append(f"alter v{role.lower()} dc = 0")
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


def sensitivities(folder, header, netlist, code):
    """Power-up weights, static weights and the split VVDD at the code."""
    folder = Path(folder)
    loads = node_loads(netlist)
    times, volts = vvdd_waveform(folder, header, netlist, code)
    waveform = thinned(times, volts)
    log = run(folder, f"cell_k{code}", power_up_deck(header, loads, waveform))
    flips = flip_points(log)
    dynamic = weights_from_flips(flips)
    vsplit = split_level(folder, header, loads, waveform, flips["alone"], code)
    points = printed(run(folder, f"static_k{code}", static_deck(header, loads, vsplit)), "static")
    if set(points) != {"alone", "PL", "NL"}:
        raise MapError(f"switching points missing at k = {code}")
    return {"code": code, "power_up": dynamic, "static": weights_from_static(points), "split_vvdd": vsplit,
            "flip_alone_mv": 1000.0 * flips["alone"]}


def split_level(folder, header, loads, waveform, offset, code):
    """VVDD at which the cell, 2 mV off its flip point, parts by 20 mV."""
    lines = ["* parting of one cell", no_mismatch(header).rstrip(), *cell_lines(loads),
             "Vvvdd vvdd 0 pwl(" + " ".join(f"{time:.6g} {volt:.5g}" for time, volt in waveform) + ")",
             ".option klu", ".control", f"alter vpl dc = {-(offset + 0.002):.6g}",
             f"tran {ONE_CELL_STEP:g} {waveform[-1][0]:.6g} 0 {ONE_CELL_STEP:g}",
             "meas tran t_part when v(q)=v(qb)+0.02 cross=last",
             "meas tran v_part find v(vvdd) when v(q)=v(qb)+0.02 cross=last",
             'echo "split_vvdd = $&v_part"', ".endc", ".end", ""]
    log = run(folder, f"split_k{code}", "\n".join(lines))
    found = re.findall(r"^split_vvdd = (\S+)\s*$", log, re.M)
    if not found:
        raise MapError(f"the cell did not part at k = {code}")
    return float(found[-1])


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
