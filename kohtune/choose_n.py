"""Choice of the capacitive ratio n of the Colpitts core from eq. 32."""

import argparse
from pathlib import Path

import numpy as np

from kohtune import colpitts_noise

# design values per side of the differential core
TANK_CAPACITANCE = 0.633e-12
TANK_RESISTANCE = 230.0
BIAS_CURRENT = 2.0e-3
TEMPERATURE = 300.15
SIDES = 2
OFFSET = 1e6
PLANNED_N = 0.3
DESIGN_N = 0.6

# The tank may swing about 0.4 V per side, so that the bases stay under the collectors' forward
# bias limit with the centre tap 0.1 V below vdd.
AMPLITUDE_BOUND = 0.4

# npn13G2 with Nx = 8: rbx + rbi of the kit model scaled by (4/Nx)^0.95
BASE_RESISTANCE = 15.0


def design_values():
    return dict(
        c_tank=TANK_CAPACITANCE,
        r_tank=TANK_RESISTANCE,
        i_bias=BIAS_CURRENT,
        r_base=BASE_RESISTANCE,
        temp=TEMPERATURE,
        offset_hz=OFFSET,
        n_sides=SIDES,
    )


def bounded_amplitude(n, values, bound=AMPLITUDE_BOUND):
    """Eq. 1 and 9, clipped where the junctions would otherwise limit the swing."""
    return min(colpitts_noise.amplitude(n, values["i_bias"], values["r_tank"], values["temp"]),
               bound)


def bounded_phase_noise(n, values, bound=AMPLITUDE_BOUND):
    return colpitts_noise.phase_noise_dbc_hz(n, amplitude=bounded_amplitude(n, values, bound),
                                             **values)


def table_rows(values, grid):
    rows = []
    for n in grid:
        a_tank = colpitts_noise.amplitude(n, values["i_bias"], values["r_tank"], values["temp"])
        a_e = colpitts_noise.emitter_drive(n, a_tank, values["temp"])
        phase_noise = colpitts_noise.phase_noise_dbc_hz(n, amplitude=a_tank, **values)
        rows.append((n, a_tank, a_e, phase_noise, bounded_phase_noise(n, values)))
    return rows


def plot(choice, bounded, design, path):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(6, 4), dpi=100)
    axes.plot(choice.n, choice.phase_noise, color="tab:blue", label="eq. 32, free amplitude")
    axes.plot(bounded[0], bounded[1], color="tab:orange",
              label=f"eq. 32, amplitude at most {AMPLITUDE_BOUND:.1f} V")
    axes.plot(choice.best_n, choice.best_phase_noise, "o", color="tab:blue",
              label=f"free optimum n = {choice.best_n:.2f}")
    axes.plot(design[0], design[1], "s", color="tab:red", label=f"design n = {design[0]:.2f}")
    axes.set_xlabel("capacitive ratio n = C2 / (C1 + C2)")
    axes.set_ylabel("phase noise at 1 MHz (dBc/Hz)")
    axes.grid(True, alpha=0.4)
    axes.legend(fontsize="small")
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100)
    pyplot.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=Path("doc/n_choice.png"),
                        help="PNG of phase noise against n")
    arguments = parser.parse_args(argv)

    values = design_values()
    choice = colpitts_noise.optimum_n(**values)
    planned = colpitts_noise.phase_noise_dbc_hz(PLANNED_N, **values)
    grid = choice.n[np.isfinite(choice.phase_noise)]
    bounded = np.array([bounded_phase_noise(n, values) for n in grid])
    best = int(np.argmin(bounded))
    design = bounded_phase_noise(DESIGN_N, values)

    print(f"C = {TANK_CAPACITANCE * 1e12:.3f} pF, R_T = {TANK_RESISTANCE:.0f} ohm, "
          f"I_BIAS = {BIAS_CURRENT * 1e3:.2f} mA, r_b = {BASE_RESISTANCE:.0f} ohm, "
          f"T = {TEMPERATURE:.2f} K, N = {SIDES}, offset {OFFSET / 1e6:.0f} MHz")
    print(f"optimum_n = {choice.best_n:.2f}")
    print(f"phase_noise_at_optimum_dbc_hz = {choice.best_phase_noise:.2f}")
    print(f"phase_noise_at_n_{PLANNED_N:.2f}_dbc_hz = {planned:.2f}")
    print(f"bounded_optimum_n = {grid[best]:.2f}")
    print(f"bounded_phase_noise_at_optimum_dbc_hz = {bounded[best]:.2f}")
    print(f"bounded_phase_noise_at_n_{DESIGN_N:.2f}_dbc_hz = {design:.2f}")
    if choice.at_edge:
        print("note: the optimum lies at the edge of the grid")

    print()
    print(f"{'n':>5} {'A_tank (V)':>11} {'a_e':>7} {'L (dBc/Hz)':>11} {'L bounded':>10}")
    rows = np.round(np.arange(0.10, 0.85 + 1e-9, 0.05), 2)
    for n, a_tank, a_e, phase_noise, capped in table_rows(values, rows):
        print(f"{n:5.2f} {a_tank:11.3f} {a_e:7.2f} {phase_noise:11.2f} {capped:10.2f}")

    plot(choice, (grid, bounded), (DESIGN_N, design), arguments.out)
    print()
    print(f"wrote {arguments.out}")


if __name__ == "__main__":
    main()
