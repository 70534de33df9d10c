"""DLL lock measurement on the waveforms written by benches/lock.sp and benches/line_mismatch.sp."""

import argparse
import os
import sys

import numpy as np

from listra import step
from listra.wave import WaveError, crossings, differential_crossings, read_wrdata

PHASES = 16
LOOP_NAMES = ["vdda", "vctrl", "ph16", "bph16p", "bph16n", "up", "dn", "hold", "locked"]
PHASE_NAMES = [f"bph{i}{side}" for i in range(PHASES) for side in "pn"]
SETTLE_BAND = 10e-12
AVERAGED_PERIODS = 8


def phase_rises(t, phases):
    """Differential rising crossings of each buffered phase, ph0 to ph16."""
    rises = []
    for i in range(PHASES + 1):
        times = differential_crossings(t, phases[f"bph{i}p"], phases[f"bph{i}n"])
        if len(times) == 0:
            raise WaveError(f"bph{i} never switches")
        rises.append(times)
    return rises


def follow_edge(rises, start):
    """Times at which one ph0 rising edge reaches ph1 .. ph16, or None past the end."""
    times = [start]
    for i in range(1, PHASES + 1):
        later = rises[i][rises[i] > times[-1]]
        if len(later) == 0:
            return None
        times.append(later[0])
    return times


def periods(rises, end):
    """One entry per ph0 edge whose ph16 arrival and next ph0 edge come before end.

    Each entry holds the ph0 edge, its arrivals along the line and the next ph0 edge.
    """
    result = []
    ph0 = rises[0]
    for n in range(len(ph0) - 1):
        if ph0[n + 1] > end:
            break
        arrivals = follow_edge(rises, ph0[n])
        if arrivals is None or arrivals[-1] > end:
            break
        result.append((arrivals, ph0[n + 1]))
    return result


def slot_errors(entries):
    """Slot DNL and INL averaged over the given periods (seconds)."""
    widths = []
    for arrivals, next_ph0 in entries:
        bounds = list(arrivals[:PHASES]) + [next_ph0]
        widths.append(np.diff(bounds))
    widths = np.mean(widths, axis=0)
    dnl = widths - np.sum(widths) / PHASES
    inl = np.cumsum(dnl)
    return dnl, inl


def overlap_width(t, up, dn, level, start, end):
    """Mean width of the intervals where up and dn are both high, between start and end."""
    both = np.minimum(up, dn)
    rise = crossings(t, both, level, "rise")
    fall = crossings(t, both, level, "fall")
    widths = []
    for r in rise[(rise >= start) & (rise < end)]:
        after = fall[fall > r]
        if len(after):
            widths.append(after[0] - r)
    if not widths:
        raise WaveError("up and dn never overlap in the locked periods")
    return float(np.mean(widths))


def measure_lock(t, loop, phases):
    supply = float(np.max(loop["vdda"]))
    level = supply / 2
    supply_up = crossings(t, loop["vdda"], 0.9 * supply, "rise")
    if len(supply_up) == 0:
        raise WaveError("supply never reaches 90%")
    t90 = supply_up[0]

    line_out = crossings(t, loop["ph16"], level, "rise")
    line_out = line_out[line_out >= t90]
    if len(line_out) == 0:
        raise WaveError("no edge out of ph16")

    rises = phase_rises(t, {**phases, "bph16p": loop["bph16p"], "bph16n": loop["bph16n"]})
    entries = periods(rises, t[-1])
    if len(entries) < AVERAGED_PERIODS + 1:
        raise WaveError(f"only {len(entries)} whole periods in the run")
    errors = np.array([arrivals[-1] - next_ph0 for arrivals, next_ph0 in entries])
    settled = float(np.mean(errors[-AVERAGED_PERIODS:]))
    outside = np.nonzero(np.abs(errors - settled) > SETTLE_BAND)[0]
    first = outside[-1] + 1 if len(outside) else 0
    if first > len(entries) - AVERAGED_PERIODS:
        raise WaveError("the phase error has not settled before the last periods of the run")
    lock_edge = entries[first][1]

    last = entries[-AVERAGED_PERIODS:]
    arrivals, next_ph0 = entries[-1]
    locked_periods = (arrivals[-1] - arrivals[0]) / (next_ph0 - arrivals[0])
    dnl, inl = slot_errors(last)
    overlap = overlap_width(t, loop["up"], loop["dn"], level, last[0][0][0], t[-1])

    # locked: its first rise after the supply, against the lock edge, in periods
    period = float(np.mean([next_ph0 - arrivals[0] for arrivals, next_ph0 in last]))
    locked_rise = crossings(t, loop["locked"], level, "rise")
    locked_rise = locked_rise[locked_rise >= t90]
    if len(locked_rise) == 0:
        raise WaveError("locked never rises")
    locked_fall = crossings(t, loop["locked"], level, "fall")

    return {
        "startup_ns": (line_out[0] - t90) * 1e9,
        "lock_ns": (lock_edge - t90) * 1e9,
        "locked_periods": locked_periods,
        "phase_error_ps": settled * 1e12,
        "slot_dnl_ps": float(np.max(np.abs(dnl))) * 1e12,
        "slot_inl_ps": float(np.max(np.abs(inl))) * 1e12,
        "overlap_ps": overlap * 1e12,
        "locked_delay_periods": (locked_rise[0] - lock_edge) / period,
        "locked_drops": int(np.sum(locked_fall > locked_rise[0])),
    }


def measure_ramp(t, loop, phases):
    """A slow supply ramp: the settled phase error and slots, and when locked rose against the supply."""
    rises = phase_rises(t, {**phases, "bph16p": loop["bph16p"], "bph16n": loop["bph16n"]})
    entries = periods(rises, t[-1])
    if len(entries) < AVERAGED_PERIODS + 1:
        raise WaveError(f"only {len(entries)} whole periods in the run")
    errors = np.array([arrivals[-1] - next_ph0 for arrivals, next_ph0 in entries])
    ends = np.array([next_ph0 for _, next_ph0 in entries])
    dnl, inl = slot_errors(entries[-AVERAGED_PERIODS:])
    level = float(np.max(loop["vdda"])) / 2
    locked_rise = crossings(t, loop["locked"], level, "rise")
    if len(locked_rise) == 0:
        raise WaveError("locked never rises")
    first = locked_rise[0]
    after = errors[ends > first]
    if len(after) == 0:
        raise WaveError("no whole period after locked rose")
    return {
        "phase_error_ps": float(np.mean(errors[-AVERAGED_PERIODS:])) * 1e12,
        "slot_dnl_ps": float(np.max(np.abs(dnl))) * 1e12,
        "slot_inl_ps": float(np.max(np.abs(inl))) * 1e12,
        "locked_rise_ns": first * 1e9,
        "locked_rise_vdda_v": float(np.interp(first, t, loop["vdda"])),
        "locked_error_max_ps": float(np.max(np.abs(after))) * 1e12,
        "locked_drops": int(np.sum(crossings(t, loop["locked"], level, "fall") > first)),
    }


def line_inl(entries):
    """INL of the line's own sixteen slots, ph0 to ph16, against their mean, so without the phase error."""
    widths = np.mean([np.diff(arrivals) for arrivals, _ in entries], axis=0)
    return np.cumsum(widths - np.mean(widths))


# A run started near lock is read only once its loop has settled: the mean phase
# error of its last eight periods and of the eight periods that end four periods
# earlier lie within MISMATCH_SETTLE of each other.
MISMATCH_SETTLE = 1e-12
MISMATCH_SETTLE_SHIFT = 4


def measure_mismatch(t, loop, phases):
    rises = phase_rises(t, {**phases, "bph16p": loop["bph16p"], "bph16n": loop["bph16n"]})
    entries = periods(rises, t[-1])
    if len(entries) < AVERAGED_PERIODS + MISMATCH_SETTLE_SHIFT:
        raise WaveError(f"only {len(entries)} whole periods")
    errors = np.array([arrivals[-1] - next_ph0 for arrivals, next_ph0 in entries])
    last = entries[-AVERAGED_PERIODS:]
    settled = float(np.mean(errors[-AVERAGED_PERIODS:]))
    earlier = float(np.mean(errors[-AVERAGED_PERIODS - MISMATCH_SETTLE_SHIFT:-MISMATCH_SETTLE_SHIFT]))
    if abs(settled - earlier) > MISMATCH_SETTLE:
        raise WaveError(f"the phase error has not settled: its mean over the last {AVERAGED_PERIODS} periods is "
                        f"{settled * 1e12:.2f} ps, {MISMATCH_SETTLE_SHIFT} periods earlier {earlier * 1e12:.2f} ps")
    _, inl = slot_errors(last)
    return {
        "slot_inl_ps": float(np.max(np.abs(inl))) * 1e12,
        "line_inl_ps": float(np.max(np.abs(line_inl(last)))) * 1e12,
        "phase_error_ps": settled * 1e12,
        "settle_move_ps": (settled - earlier) * 1e12,
    }


def pulses_outside_window(t, loop, delay_ps, first_edge_ns=1.0, periods=AVERAGED_PERIODS):
    """upq and dnq edges of the last periods that the step window misses (s)."""
    level = float(np.max(loop["vdda"])) / 2
    settled = t[-1] - periods * step.PERIOD_NS * 1e-9
    events = np.concatenate([crossings(t, loop[name], level, "both") for name in ("up", "dn")])
    return step.window_misses(events[events > settled], first_edge_ns, delay_ps)


def read_run(folder):
    t, loop = read_wrdata(os.path.join(folder, "lock_loop.txt"), LOOP_NAMES)
    t_phases, phases = read_wrdata(os.path.join(folder, "lock_phases.txt"), PHASE_NAMES)
    if len(t_phases) != len(t) or not np.allclose(t_phases, t):
        raise WaveError("the two waveform files do not share one time axis")
    return t, loop, phases


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m listra.lock")
    parser.add_argument("--mismatch", action="store_true", help="slot INL only, for a run started near lock")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    if not args.folder:
        print("lock: no run folder (SIGNOFF_DIR is not set)", file=sys.stderr)
        return 2
    try:
        t, loop, phases = read_run(args.folder)
        figures = measure_mismatch(t, loop, phases) if args.mismatch else measure_lock(t, loop, phases)
        if args.mismatch:
            missed = pulses_outside_window(t, loop, step.corner_delay_ps())
            if len(missed):
                raise WaveError(f"{len(missed)} PFD edges lie outside the step window, the first at "
                                f"{missed[0] * 1e9:.3f} ns")
    except (WaveError, step.StepError) as err:
        print(f"lock: {err}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
