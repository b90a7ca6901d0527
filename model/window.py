# ============================================================================
# window.py  Noise of one cell seen through its power-up window
# ============================================================================
"""sigma(k)^2 = integral S_n(f) |H_k(f)|^2 df, in volts of PL's gate.

The cell weighs its input most while it regenerates, and an input that came
tau_k earlier or later counts e^-1 as much, so the low-pass part of H_k is
the two-sided exponential of the regeneration time tau_k. Noise slower than
the time T_k the cell has been conducting when it decides is the same at
every wake-up: the traps that make flicker noise settle during the long OFF
time, and only those fast enough to change state during T_k differ from one
power-up to the next. A first-order high-pass at T_k stands for that.

    |H_k(f)|^2 = (2 pi f T_k)^2 / (1 + (2 pi f T_k)^2) / (1 + (2 pi f tau_k)^2)^2

White noise through this window goes as 1 / tau_k and flicker noise as
ln(T_k / tau_k), so a slower ramp lowers the first and raises the second.
"""

import numpy as np

POINTS_PER_DECADE = 40


def response(frequencies, regeneration, conduction):
    """|H(f)|^2 of the power-up window."""
    omega = 2 * np.pi * np.asarray(frequencies, dtype=float)
    high = (omega * conduction) ** 2 / (1 + (omega * conduction) ** 2)
    return high / (1 + (omega * regeneration) ** 2) ** 2


def windowed_sigma(frequencies, density, regeneration, conduction):
    """sigma in volts of the input-referred density (V^2/Hz at frequencies)
    through the window, integrated on a log grid by the trapezoid rule."""
    frequencies = np.asarray(frequencies, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequencies.ndim != 1 or frequencies.shape != density.shape or len(frequencies) < 2:
        raise ValueError("a spectrum needs matching frequency and density columns")
    if np.any(np.diff(frequencies) <= 0) or frequencies[0] <= 0:
        raise ValueError("spectrum frequencies must rise from above zero")
    if np.any(~np.isfinite(density)) or np.any(density <= 0):
        raise ValueError("spectrum densities must be finite and positive")
    if not (regeneration > 0 and conduction > 0):
        raise ValueError("window times must be positive")
    decades = np.log10(frequencies[-1] / frequencies[0])
    grid = np.logspace(np.log10(frequencies[0]), np.log10(frequencies[-1]),
                       int(decades * POINTS_PER_DECADE) + 1)
    fine = 10 ** np.interp(np.log10(grid), np.log10(frequencies), np.log10(density))
    return float(np.sqrt(np.trapezoid(fine * response(grid, regeneration, conduction) * grid, np.log(grid))))
