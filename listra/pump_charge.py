"""Pump charge a period against phase error, under the loops' step control and at a fine step (benches/pump_charge.sp).

The deck gives the charge as the move of vctrl on the loop capacitor over four periods."""

import glob
import os
import sys

import numpy as np

from listra import step
from listra.wave import WaveError, crossings, read_wrdata

PERIODS = 4
POINT = "charge_point"

# where the deck's reference source begins its first edge, and the window's place
FIRST_EDGE_NS = 1.0
DELAY_PS = 500
MEASURED_FROM_NS = 17.0


def read_points(text):
    """(offset ps, control V, fine V) of every charge_point line of the deck's log, by offset."""
    points = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != POINT:
            continue
        if len(words) < 4:
            raise WaveError(f"short line: {line.strip()!r}")
        try:
            points.append(tuple(float(word) for word in words[1:4]))
        except ValueError as err:
            raise WaveError(f"unreadable line: {line.strip()!r}") from err
    if len(points) < 3:
        raise WaveError(f"{len(points)} charge points, at least three are needed")
    offsets = [point[0] for point in points]
    if len(set(offsets)) != len(offsets):
        raise WaveError("an offset appears twice")
    return sorted(points)


def step_gap(points, periods=PERIODS):
    """Figures of the two curves of vctrl's move a period: the fine curve's slope (uV/ps)
    and zero (ps), and the largest gap between the curves in ps of phase at that slope."""
    offsets, control, fine = (np.array(column) for column in zip(*points))
    control = control / periods * 1e6
    fine = fine / periods * 1e6
    slope, intercept = np.polyfit(offsets, fine, 1)
    # a late ph16 (positive error) gives net up current, which raises vctrl
    if slope <= 0:
        raise WaveError(f"vctrl does not rise with phase error (slope {slope:.4f} uV/ps)")
    gaps = (control - fine) / abs(slope)
    worst = int(np.argmax(np.abs(gaps)))
    return {
        "vctrl_slope_uv_per_ps": float(slope),
        "vctrl_zero_ps": float(-intercept / slope),
        "step_gap_ps": float(abs(gaps[worst])),
        "step_gap_at_ps": float(offsets[worst]),
    }


def pulses_outside(folder, delay_ps=DELAY_PS, first_edge_ns=FIRST_EDGE_NS, start_ns=MEASURED_FROM_NS):
    """PFD edges of the measured periods that the step window misses, over every offset's run."""
    files = sorted(glob.glob(os.path.join(folder, "pump_charge_*.txt")))
    if not files:
        raise WaveError("no waveforms of the control runs")
    missed = []
    for path in files:
        t, waves = read_wrdata(path, ["bph0p", "bph0n", "upq", "dnq"])
        level = float(np.max(waves["upq"])) / 2
        events = np.concatenate([crossings(t, waves[name], level, "both") for name in ("upq", "dnq")])
        events = np.concatenate([events, crossings(t, waves["bph0p"] - waves["bph0n"], 0.0, "rise")])
        missed += list(step.window_misses(events[events > start_ns * 1e-9], first_edge_ns, delay_ps))
    return missed


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("pump_charge: no run folder (SIGNOFF_DIR is not set)", file=sys.stderr)
        return 2
    try:
        with open(os.path.join(folder, "run.log"), errors="replace") as handle:
            points = read_points(handle.read())
        figures = step_gap(points)
        missed = pulses_outside(folder)
    except (OSError, WaveError) as err:
        print(f"pump_charge: {err}", file=sys.stderr)
        return 1
    if missed:
        print(f"pump_charge: {len(missed)} PFD edges lie outside the step window, the first at "
              f"{missed[0] * 1e9:.3f} ns", file=sys.stderr)
        return 1
    for offset, control, fine in points:
        print(f"Phase error {offset:+.0f} ps: vctrl moves {control / PERIODS * 1e6:+.2f} uV a period under "
              f"the loops' control, {fine / PERIODS * 1e6:+.2f} uV at 2 ps")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
