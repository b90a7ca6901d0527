#!/usr/bin/env python3
# ============================================================================
# model_hd.py  Hamming distance of the die after trim, voted and masked
# ============================================================================
"""The die is trimmed at tt: each code's unstable bits and HD from the model
of the die at tt, the code with the fewest unstable bits, ties to the lower
HD. The same die at the bench's corner then keeps that code, and its HD there
is hd_pct. At a corner other than tt the tt die is simulated here too, with
the tt models and the same seed, and the corner's own die at the chosen code
alone.

The modes take the same code. hd_voted_pct is HD_5 at the corner, and the
mask is one enrollment of 7 votes at the corner, read with 5. Across
temperature the die of the corner's process is simulated at -40, 27 and
85 C and 1.8 V, one after another, each an enrollment of 7 votes, and the
read is the corner with 5. The figures of every code simulated go to
model_codes.csv in the run folder.
"""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import die, modes, trim  # noqa: E402
from model.devices import MapError  # noqa: E402
from stability import reference_header  # noqa: E402  (the bench folder)

READ_VOTES, ENROLLED_VOTES = 5, 7
CURVE_VOTES = (1, 3, 5, 7)
ENROLLMENT_VDD = 1.8
ENROLLMENT_TEMPERATURES = {-40: "cold", 27: "room", 85: "hot"}
SETTING = re.compile(r"(?im)^\s*(\.temp\s+\S+|\.param\s+vdd\s*=\s*\S+)\s*$")


def at_temperature(header, temp, vdd=ENROLLMENT_VDD):
    """The corner's header with its temperature and supply replaced."""
    corner_setting(header)
    kept = [line for line in header.split("\n") if not SETTING.match(line)]
    return "\n".join(kept).rstrip() + f"\n.temp {temp}\n.param vdd={vdd}\n"


def same_die(shifts, other, label):
    """Every drawn shift of the enrollment's die equals the read die's."""
    if shifts.keys() != other.keys() or any(shifts[key] != other[key] for key in shifts):
        raise MapError(f"the die at {label} drew other mismatch than the die at the corner")


def chances_of(row):
    return modes.chances(row["offsets"], row["sigma_v"])


def enrollments(folder, header, netlist, chosen, corner_row, shifts):
    """(label, row) of the die of the corner's process at each enrollment
    temperature and the chosen code. The corner's own die stands in where
    its header is the enrollment's."""
    found = []
    setting = corner_setting(header)
    for temp, label in ENROLLMENT_TEMPERATURES.items():
        if (temp, ENROLLMENT_VDD) == setting:
            found.append((label, corner_row))
            continue
        drawn, ends = die.simulate(folder / f"enrollment_{label}", at_temperature(header, temp), netlist, (chosen,))
        same_die(shifts, drawn, label)
        found.append((label, die.table(drawn, ends, (chosen,))[0]))
    return found


def corner_setting(header):
    """(temperature, vdd) that the header sets last."""
    temps = re.findall(r"(?im)^\s*\.temp\s+(\S+)", header)
    supplies = re.findall(r"(?im)^\s*\.param\s+vdd\s*=\s*(\S+)", header)
    if not temps or not supplies:
        raise ValueError("the header sets no temperature or no vdd")
    return float(temps[-1]), float(supplies[-1])


def mode_figures(row, enrolled):
    """The modes' figures of the read row against its own and the enrolled rows."""
    read = chances_of(row)
    figures = {f"hd_voted_{count}_pct": modes.hd_voted_pct(*read, count) for count in CURVE_VOTES}
    figures["hd_voted_pct"] = figures[f"hd_voted_{READ_VOTES}_pct"]
    figures["hd_masked_pct"], figures["masked_share_pct"] = modes.masked([read], read, ENROLLED_VOTES, READ_VOTES)
    across = [chances_of(enrolled_row) for _, enrolled_row in enrolled]
    hd, share = modes.masked(across, read, ENROLLED_VOTES, READ_VOTES)
    figures["hd_across_temperature_pct"], figures["masked_share_across_temperature_pct"] = hd, share
    for label, enrolled_row in enrolled:
        figures[f"hd_enrollment_{label}_pct"] = enrolled_row["hd_pct"]
    return figures


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = os.environ["SIGNOFF_NETLIST"]
        seed = int(os.environ.get("SIGNOFF_SEED") or 1)
        corner = os.environ.get("SIGNOFF_CORNER", "tt")
        if corner == "tt":
            shifts, ends = die.simulate(folder, header, netlist)
            typical = rows = die.table(shifts, ends)
        else:
            typical = die.table(*die.simulate(folder / "typical", reference_header(seed), netlist))
        chosen = trim.choose((row["code"], row["unstable"], row["hd_pct"]) for row in typical)
        if corner != "tt":
            shifts, ends = die.simulate(folder, header, netlist, (chosen,))
            rows = die.table(shifts, ends, (chosen,))
        row = next(row for row in rows if row["code"] == chosen)
        enrolled = enrollments(folder, header, netlist, chosen, row, shifts)
        figures = mode_figures(row, enrolled)
    except (KeyError, OSError, ValueError, MapError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    die.write_table(folder / "model_codes.csv", rows, chosen, corner)
    if typical is not rows:
        die.write_table(folder / "model_codes_tt.csv", typical, chosen, "tt")
    print(f"hd_pct = {row['hd_pct']:.6g}")
    print(f"code = {chosen}")
    print(f"unstable_bits = {row['unstable']}")
    print(f"sigma_uv = {1e6 * row['sigma_v']:.6g}")
    print(f"hd_typical_pct = {typical[chosen]['hd_pct']:.6g}")
    print(f"offset_rms_mv = {1000 * float((row['offsets'] ** 2).mean() ** 0.5):.6g}")
    for name, number in figures.items():
        print(f"{name} = {number:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
