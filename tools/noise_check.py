#!/usr/bin/env python3
# ============================================================================
# noise_check.py  Model's flip probability against transient noise
# ============================================================================
"""At tt, for one cell at k = 0 and k = 15: the model's flip probability
against the share of seeded transient-noise power-ups that land the other
way.

The cell, its VVDD and its figures are the model's (one cell on the ramp's
own VVDD). In the transient run each of PL, NL, PR and NR has its own
seeded Gaussian sequence v_n, a sample every tenth of the regeneration
time joined by straight lines (a PWL source, as ngspice's trnoise takes no
seed), sized from the device's white gate-referred density from .noise:
s = sqrt(S_w / (2 t_sample)). The sequence drives a current g_m v_n between
the device's drain and source, g_m being the device's present drain
current times its g_m / I_D where the cell parts (read by a 1 mV gate step
at the switching point), so the noise sits in the channel and reaches no
node through the gate capacitance. Its density goes as the square of the
device's current: it equals the device's own where the cell parts and lies
below it before, so the check tests the model near the parting point and
not the noise that the devices add before it. With --gate the sequence
sits in series with the gate instead, which also drives its changes
through the gate capacitance into the cell's nodes. The cell is offset 1
and 2 sigma past its flip point, sigma being the model's with the white
density alone. Copies of the cell, each with its own noise, power up
together on one VVDD, a fixed count in all.

    python3 tools/noise_check.py [--repeats 300] [--jobs 4] [--seed 1] [--codes 0,15] [--sigmas 1,2]
                                 [--sample-share 0.1] [--gate]

A straight-line sequence of spread s has the density 2 s^2 t_sample at low
frequency, as a held one does. The exit code is 1 where a case's 95 %
interval misses the model's probability.
"""

import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.special import ndtr

from run_bench import ROOT, deck_inputs

sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench"))
from model import die  # noqa: E402
from model.devices import MapError  # noqa: E402
from model.draws import run  # noqa: E402
from model.sensitivities import (GATES, ONE_CELL_STEP, cell_lines, no_mismatch, noise_devices, node_loads,  # noqa: E402
                                 sensitivities, thinned, vvdd_waveform)

HOLD_SHARE = 0.1
COPIES = 25
NOISY = {"PL": "PL", "NL": "NL", "PR": "PL", "NR": "NL"}
GM_STEP = 0.001     # V, gate step that reads gm at the switching point


def white_floor(figures):
    """Each device's white gate-referred density: the least density between
    the window's two corners."""
    frequencies = figures["frequencies"]
    band = (frequencies >= 1 / (2 * math.pi * figures["conduction_s"])) & \
           (frequencies <= 1 / (2 * math.pi * figures["regeneration_s"]))
    if not band.any():
        raise MapError("no noise points between the window's corners")
    return {role: float(figures["density"][role][band].min()) for role in ("PL", "NL")}


def noise_points(rng, hold, t_end, spread, mean):
    """A seeded Gaussian sequence, a sample every hold, joined by straight lines."""
    count = int(t_end / hold) + 2
    values = mean + spread * rng.standard_normal(count)
    return " ".join(f"{index * hold:.6g} {value:.5g}" for index, value in enumerate(values))


def gm_over_id(folder, header, figures, name):
    """gm / I_D of PL and NL biased as the cell deck's noise run biases them:
    gate and drain at the switching point, supply at the VVDD where the cell
    parts; gm from a GM_STEP step of the gate."""
    lines = [f"* gm / I_D of PL and NL at the switching point", no_mismatch(header).rstrip(),
             *noise_devices(), f"Vsvdd svdd 0 {figures['split_vvdd']:.6g}", ".control",
             f"alter vtrip dc = {figures['trip_v']:.6g}", "op",
             'echo "current = $&i(vdpl) $&i(vdnl)"',
             f"alter vgpln dc = {GM_STEP:g}", f"alter vgnln dc = {GM_STEP:g}", "op",
             'echo "stepped = $&i(vdpl) $&i(vdnl)"', ".endc", ".end", ""]
    log = run(folder, name, "\n".join(lines))
    found = dict(re.findall(r"^(current|stepped) = (\S+ \S+)", log, re.M))
    if set(found) != {"current", "stepped"}:
        raise MapError("the gm run printed no currents")
    try:
        (pl, nl), (pl_step, nl_step) = ([float(word) for word in found[key].split()] for key in ("current", "stepped"))
    except ValueError:
        raise MapError("a current of the gm run is not a number") from None
    ratios = {"PL": abs(pl_step - pl) / GM_STEP / abs(pl), "NL": abs(nl_step - nl) / GM_STEP / abs(nl)}
    if not all(0 < ratio < 50 for ratio in ratios.values()):
        raise MapError(f"gm / I_D out of reach: {ratios}")
    return ratios


def drain_noise(lines, prefix, noise, ratios):
    """The cell's lines with each noisy device's gate noise moved into its
    channel: a current gm v_n between drain and source, gm taken as the
    device's present current times its gm / I_D at the switching point, so
    that the noise follows the device as it turns on and reaches no node
    through the gate capacitance. noise maps a role to its PWL text."""
    out = []
    for line in lines:
        words = line.split()
        role = words[0][1 + len(prefix):].upper()
        if words[0].startswith("X") and role in NOISY:
            drain, source = words[1], words[3]
            sense = f"{prefix}d_{role.lower()}"
            out += [" ".join([words[0], sense, *words[2:]]),
                    f"V{prefix}i{role.lower()} {drain} {sense} 0",
                    f"V{prefix}z{role.lower()} {prefix}z_{role.lower()} 0 pwl({noise[role]})",
                    f"B{prefix}n{role.lower()} {drain} {source} I = v({prefix}z_{role.lower()}) * "
                    f"abs(i(V{prefix}i{role.lower()})) * {ratios[NOISY[role]]:.6g}"]
        else:
            out.append(line)
    return out


def noisy_deck(header, loads, waveform, figures, floor, offset, copies, seed, share=HOLD_SHARE, ratios=None):
    """copies of the cell on one VVDD, each with its own noise: in series
    with the gates, or with ratios (gm / I_D of PL and NL) in the channels."""
    hold = share * figures["regeneration_s"]
    shift = figures["flip_alone_mv"] / 1000.0 + offset
    t_end = waveform[-1][0]
    rng = np.random.default_rng(seed)
    points = " ".join(f"{time:.6g} {volt:.5g}" for time, volt in waveform)
    lines = [f"* {copies} cells with gate noise, {offset * 1000:.3f} mV past the flip point",
             no_mismatch(header).rstrip(), f"Vvvdd vvdd 0 pwl({points})"]
    for copy in range(copies):
        prefix = f"c{copy}_"
        # one sequence a device, drawn in the order of the gate sources; in
        # the gates PL's carries the offset, in the channels it stays on PL's gate
        noise = {role: noise_points(rng, hold, t_end, math.sqrt(floor[NOISY[role]] / (2 * hold)),
                                    -shift if role == "PL" and not ratios else 0.0)
                 for role in GATES if role in NOISY}
        cell = []
        for line in cell_lines(loads, prefix):
            words = line.split()
            role = words[0][1 + len(prefix):].upper()
            if words[0].startswith("V") and role in NOISY:
                line = " ".join(words[:3]) + (f" {-shift if role == 'PL' else 0.0:.6g}" if ratios
                                              else f" pwl({noise[role]})")
            cell.append(line)
        lines += drain_noise(cell, prefix, noise, ratios) if ratios else cell
        lines += [f".meas tran q_{copy} find v({prefix}q) at={t_end - 1e-9:.6g}",
                  f".meas tran qb_{copy} find v({prefix}qb) at={t_end - 1e-9:.6g}"]
    lines += [".option klu", f".tran {ONE_CELL_STEP:g} {t_end:.6g} 0 {ONE_CELL_STEP:g}", ".end", ""]
    return "\n".join(lines)


def landed_low(log, copies):
    found = {(side, int(copy)): word for side, copy, word in re.findall(r"^(q|qb)_(\d+)\s*=\s*(\S+)", log, re.M)}
    if len(found) != 2 * copies:
        raise MapError(f"the noise run printed {len(found)} node voltages for {copies} cells")
    try:
        return sum(float(found[("q", copy)]) < float(found[("qb", copy)]) for copy in range(copies))
    except ValueError:
        raise MapError("a node voltage of the noise run is not a number") from None


def wilson(hits, count, z=1.96):
    """95 % interval of a share from a count."""
    share = hits / count
    middle = (share + z * z / (2 * count)) / (1 + z * z / count)
    half = z * math.sqrt(share * (1 - share) / count + z * z / (4 * count * count)) / (1 + z * z / count)
    return middle - half, middle + half


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--repeats", type=int, default=300)
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "noise_check")
    parser.add_argument("--codes", default="0,15")
    parser.add_argument("--sigmas", default="1,2")
    parser.add_argument("--sample-share", type=float, default=HOLD_SHARE,
                        help="the noise's sample time over the regeneration time")
    parser.add_argument("--gate", action="store_true",
                        help="the noise in series with each device's gate, not as a current in its channel")
    args = parser.parse_args(argv[1:])
    folder = args.folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = deck_inputs("tt", args.seed, folder)
    try:
        loads = node_loads(netlist)
        cases = []
        for code in (int(word) for word in args.codes.split(",")):
            times, volts, _ = vvdd_waveform(folder, header, netlist, code)
            figures = sensitivities(folder, header, netlist, code, (times, volts))
            inputs = die.code_inputs({code: figures}, code)
            floor = white_floor(figures)
            white = die.cell_sigma({**inputs, "density": {role: np.full_like(inputs["frequencies"], floor[role])
                                                          for role in floor}})
            ratios = gm_over_id(folder, header, figures, f"gm_k{code}") if not args.gate else None
            if ratios:
                print(f"k = {code}: gm / I_D at the switching point {ratios['PL']:.2f} /V (PL), "
                      f"{ratios['NL']:.2f} /V (NL)")
            for sigmas in (float(word) for word in args.sigmas.split(",")):
                cases.append((code, sigmas, white, die.cell_sigma(inputs), figures, floor, thinned(times, volts), ratios))
    except (MapError, OSError, ValueError) as error:
        print(f"noise_check: {error}", file=sys.stderr)
        return 1

    def attempt(job):
        (code, sigmas, white, _, figures, floor, waveform, ratios), batch = job
        name = f"noisy_k{code}_{sigmas:g}sigma_{batch}"
        seed = args.seed * 1000 + batch
        text = noisy_deck(header, loads, waveform, figures, floor, sigmas * white, COPIES, seed, args.sample_share,
                          ratios)
        return landed_low(run(folder, name, text), COPIES)

    batches = -(-args.repeats // COPIES)
    jobs = [(case, batch) for case in cases for batch in range(batches)]
    with ThreadPoolExecutor(args.jobs) as pool:
        lows = list(pool.map(attempt, jobs))
    counts = [(sum(lows[index * batches:(index + 1) * batches]), batches * COPIES) for index in range(len(cases))]

    print("| code | offset | model sigma mV (white / with flicker) | model p (white / with flicker) "
          "| transient noise: landed low of runs | share, 95 % interval | agree |")
    print("|---|---|---|---|---|---|---|")
    differ = 0
    for (code, sigmas, white, full, *_), (low, count) in zip(cases, counts):
        offset = sigmas * white
        expected, with_flicker = float(ndtr(-offset / white)), float(ndtr(-offset / full))
        least, most = wilson(low, count)
        agree = least <= expected <= most
        differ += not agree
        print(f"| {code} | {sigmas:g} sigma, {offset * 1000:.3f} mV | {white * 1000:.3f} / {full * 1000:.3f} "
              f"| {expected:.3f} / {with_flicker:.3f} | {low} of {count} | {low / count:.3f}, "
              f"{least:.3f} to {most:.3f} | {'yes' if agree else 'no'} |")
    return 1 if differ else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
