#!/usr/bin/env python3
# ============================================================================
# model_hd.py  Noise-only Hamming distance after the production trim
# ============================================================================
"""The die is trimmed at tt: each code's unstable bits and HD from the model
of the die at tt, the code with the fewest unstable bits, ties to the lower
HD. The same die at the bench's corner then keeps that code, and its HD there
is hd_pct. At a corner other than tt the tt die is simulated here too, with
the kit's tt mismatch section and the same seed, and the corner's own die at
the chosen code alone. The figures of every code simulated go to
model_codes.csv in the run folder.
"""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import die, trim  # noqa: E402
from model.devices import MapError  # noqa: E402
from stability import reference_header  # noqa: E402  (the bench folder)


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = os.environ["SIGNOFF_NETLIST"]
        seed = int(os.environ.get("SIGNOFF_SEED") or 1)
        corner = os.environ.get("SIGNOFF_CORNER", "tt")
        if corner == "tt":
            typical = rows = die.table(*die.simulate(folder, header, netlist))
        else:
            typical = die.table(*die.simulate(folder / "typical", reference_header(seed), netlist))
        chosen = trim.choose((row["code"], row["unstable"], row["hd_pct"]) for row in typical)
        if corner != "tt":
            rows = die.table(*die.simulate(folder, header, netlist, (chosen,)), (chosen,))
    except (KeyError, OSError, ValueError, MapError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    die.write_table(folder / "model_codes.csv", rows, chosen, corner)
    if typical is not rows:
        die.write_table(folder / "model_codes_tt.csv", typical, chosen, "tt")
    row = next(row for row in rows if row["code"] == chosen)
    print(f"hd_pct = {row['hd_pct']:.6g}")
    print(f"code = {chosen}")
    print(f"unstable_bits = {row['unstable']}")
    print(f"sigma_uv = {1e6 * row['sigma_v']:.6g}")
    print(f"hd_typical_pct = {typical[chosen]['hd_pct']:.6g}")
    print(f"offset_rms_mv = {1000 * float((row['offsets'] ** 2).mean() ** 0.5):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
