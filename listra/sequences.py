"""Whole-macro sequences: starts right after ready from power-up and after rst_n, a reset
during a conversion, a lone stop and two starts before a stop."""

import os
import sys

import numpy as np

from listra import macro, step, wave
from listra.macro import CODE_BITS, STEP_PS, BenchError

PERIOD_NS = 4.0
LIMIT_PS = 250.0
TRIGGER_NS = 9.7
START_WIDTH_NS = 2.0

# First run, from power-up: every ready is followed 0.5 ns later by a start and
# 9.7 ns after that by its stop
POWER_UP_NS = 310.0

# Second run, from the lock run's state. Reference edges begin at k periods.
RESET_PULSE = (0.0, 0.1)
FIRST_GATE = (0.0, 30.0)
RESET_START_NS = 66.05
RESET_PULSE_DURING = (70.0, 70.1)
SECOND_GATE = (84.0, 100.0)
LONE_STOP_NS = 140.05
TWO_STARTS_NS = (150.05, 153.05)
TWO_STARTS_STOP_NS = 160.05
AFTER_NS = 200.0

SIGNALS = {
    "start": "v(start)", "stop": "v(stop)", "done": "v(done)", "ready": "v(ready)",
    "overflow": "v(overflow)", "locked": "v(locked)", "rst_n": "v(rst_n)",
    **{f"code{k}": f"v(code{k})" for k in range(CODE_BITS)},
}


def reset_pwl(pulses, high="{vdda}", ramp_ns=None):
    """PWL points for rst_n: rising with the supply until ramp_ns, or high from 0, then low for each (start, end) pulse (ns)."""
    points = [(0.0, "0"), (ramp_ns, high)] if ramp_ns else [(0.0, high)]
    for low, back in pulses:
        if low <= points[-1][0]:
            points[-1] = (points[-1][0], "0")
        else:
            points += [(low, high), (low + 0.01, "0")]
        points += [(back, "0"), (back + 0.01, high)]
    return " ".join(f"{time:.4f}n {value}" for time, value in points)


def gate_pwl(windows):
    """PWL points of a 0/1 gate that is 1 inside each (start, end) window (ns)."""
    points = []
    for low, high in windows:
        if low <= 0:
            points.append((0.0, "1"))
        else:
            points += [(0.0, "0")] if not points else []
            points += [(low - 0.001, "0"), (low, "1")]
        points += [(high, "1"), (high + 0.001, "0")]
    return " ".join(f"{time:.4f}n {value}" for time, value in points)


def conversions(t, run, level):
    """Every conversion that ended in done: (start, stop, done, code).

    Each done is paired with the first start after the previous done or the last
    release of rst_n, whichever is later, and with the first stop after that start.
    """
    starts = wave.crossings(t, run["start"], level, "rise")
    stops = wave.crossings(t, run["stop"], level, "rise")
    releases = wave.crossings(t, run["rst_n"], level, "rise")
    dones, codes = macro.decode_codes(t, run["done"], [run[f"code{k}"] for k in range(CODE_BITS)], level)
    found = []
    previous = t[0]
    for done, code in zip(dones, codes):
        released = releases[releases < done]
        if len(released):
            previous = max(previous, released[-1])
        own = starts[(starts > previous) & (starts < done)]
        if len(own) == 0:
            raise BenchError(f"done at {done * 1e9:.2f} ns follows no start")
        start = own[0]
        after = stops[(stops > start) & (stops < done)]
        if len(after) == 0:
            raise BenchError(f"done at {done * 1e9:.2f} ns follows no stop")
        found.append((start, after[0], done, code))
        previous = done
    return found


def wrong_code(start, stop, code, limit_ps=LIMIT_PS):
    return abs(code * STEP_PS - (stop - start) * 1e12) > limit_ps


def high_throughout(t, signal, level, window):
    mask = (t >= window[0]) & (t <= window[1])
    if mask.sum() == 0:
        raise BenchError(f"no samples between {window[0] * 1e9:.1f} and {window[1] * 1e9:.1f} ns")
    return bool(np.all(signal[mask] > level))


def rises_in(t, signal, level, window):
    edges = wave.crossings(t, signal, level, "rise")
    return edges[(edges > window[0]) & (edges < window[1])]


def judge_power_up(t, run, level):
    """Counts and lines for the run from power-up."""
    locked = wave.crossings(t, run["locked"], level, "rise")
    ready = wave.crossings(t, run["ready"], level, "rise")
    if len(locked) == 0:
        raise BenchError("locked never rose after power-up")
    if len(ready) == 0:
        raise BenchError("ready never rose after power-up")
    found = conversions(t, run, level)
    if not found:
        raise BenchError("no conversion ended in done after power-up")
    lines = [f"Power-up: locked at {locked[0] * 1e9:.2f} ns, ready at {ready[0] * 1e9:.2f} ns"]
    wrong = int(ready[0] < locked[0])
    for start, stop, done, code in found:
        bad = wrong_code(start, stop, code)
        wrong += int(bad)
        lines.append(f"  start {start * 1e9:.2f} ns, {(stop - start) * 1e9:.4f} ns reads {code}"
                     f"{' (wrong)' if bad else ''}, done {done * 1e9:.2f} ns")
    # every start after the first ready that had time to finish must have ended in done
    starts = wave.crossings(t, run["start"], level, "rise")
    due = starts[starts < t[-1] - 10 * PERIOD_NS * 1e-9]
    missed = len(due) - len(found)
    wrong += max(missed, 0)
    lines.append(f"  {len(found)} conversions, {max(missed, 0)} starts without done")
    return wrong, len(found), lines


def judge_resets(t, run, level):
    """Counts and lines for the run from the lock run's state."""
    ns = 1e-9
    found = conversions(t, run, level)
    lines = []
    wrong = 0

    def conversion_in(window):
        return [c for c in found if window[0] * ns < c[0] < window[1] * ns]

    cases = [
        ("start right after ready, after rst_n", (FIRST_GATE[0], FIRST_GATE[1]), 9.7),
        ("start right after ready, after a reset during a conversion", SECOND_GATE, 9.7),
        ("two starts before a stop", (TWO_STARTS_NS[0] - 1, TWO_STARTS_NS[0] + 1),
         TWO_STARTS_STOP_NS - TWO_STARTS_NS[0]),
    ]
    for name, window, length in cases:
        own = conversion_in(window)
        if len(own) != 1:
            wrong += 1
            lines.append(f"  {name}: {len(own)} conversions (wrong)")
            continue
        start, stop, done, code = own[0]
        bad = wrong_code(start, stop, code) or abs((stop - start) / ns - length) > 0.3
        wrong += int(bad)
        lines.append(f"  {name}: {(stop - start) / ns:.4f} ns reads {code}{' (wrong)' if bad else ''}, "
                     f"done {done / ns:.2f} ns")

    # the reset during a conversion ends it without done, and ready comes back
    window = (RESET_START_NS * ns, SECOND_GATE[0] * ns)
    stray = rises_in(t, run["done"], level, window)
    back = rises_in(t, run["ready"], level, (RESET_PULSE_DURING[1] * ns, SECOND_GATE[1] * ns))
    bad = len(stray) > 0 or len(back) == 0
    wrong += int(bad)
    lines.append(f"  reset during a conversion: {len(stray)} done, ready back at "
                 f"{back[0] / ns if len(back) else float('nan'):.2f} ns{' (wrong)' if bad else ''}")

    # a lone stop changes nothing
    window = (LONE_STOP_NS * ns, TWO_STARTS_NS[0] * ns - 0.5 * ns)
    bad = len(rises_in(t, run["done"], level, window)) > 0 or not high_throughout(t, run["ready"], level, window)
    wrong += int(bad)
    lines.append(f"  lone stop: ready {'dropped or done rose (wrong)' if bad else 'held, no done'}")
    return wrong, lines


def run_deck(root, workdir, name, fields, first_edge_ns, stop_ns, fine_ps):
    values = {"HEADER": os.environ["SIGNOFF_HEADER"], "NETLIST": os.environ["SIGNOFF_NETLIST"], "ROOT": root,
              "LOGIC": macro.logic_copy(root, workdir), "SAVE": " ".join(SIGNALS.values()),
              "OUTPUT": f"{name}.txt", "TRAN": step.tran_line(f"{stop_ns:.1f}", uic=True),
              "WINDOW": step.window_source(step.window_corners(first_edge_ns, stop_ns, step.corner_delay_ps(),
                                                                 fine_ps))}
    values.update(fields)
    deck = workdir / f"{name}.sp"
    deck.write_text(macro.fill_deck((root / "benches" / "sequences.sp").read_text(), values))
    macro.run_ngspice(deck, workdir)
    return wave.read_wrdata(workdir / f"{name}.txt", list(SIGNALS))


def main():
    root, workdir, vdd = macro.environment()
    level = vdd / 2
    fine_ps = step.step_settings()

    t, run = run_deck(root, workdir, "power_up", {
        "SUPPLY": "pwl(0 0 10n {vdd})", "REF_DELAY": "1n", "GATE_PWL": "0 1",
        "START_PWL": "0 0", "STOP_PWL": "0 0", "RST_PWL": reset_pwl([], ramp_ns=10), "STATE": ""},
        1.0, POWER_UP_NS, fine_ps)
    power_up_wrong, power_up_count, lines = judge_power_up(t, run, level)
    print("\n".join(lines))

    macro.lock_run(root, workdir, fine_ps)
    state = macro.handover(root, workdir)
    placed_starts = [RESET_START_NS, *TWO_STARTS_NS]
    placed_stops = [RESET_START_NS + TRIGGER_NS, LONE_STOP_NS, TWO_STARTS_STOP_NS]
    t, run = run_deck(root, workdir, "resets", {
        "SUPPLY": "{vdd}", "REF_DELAY": "0", "GATE_PWL": gate_pwl([FIRST_GATE, SECOND_GATE]),
        "START_PWL": macro.pwl_for(placed_starts, START_WIDTH_NS),
        "STOP_PWL": macro.pwl_for(placed_stops, START_WIDTH_NS),
        "RST_PWL": reset_pwl([RESET_PULSE, RESET_PULSE_DURING]), "STATE": f'.include "{state}"'},
        0.0, AFTER_NS, fine_ps)
    reset_wrong, lines = judge_resets(t, run, level)
    print("From the lock run's state:")
    print("\n".join(lines))

    print(f"power_up_conversions = {power_up_count}")
    print(f"power_up_wrong_outcomes = {power_up_wrong}")
    print(f"reset_wrong_outcomes = {reset_wrong}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, step.StepError, wave.WaveError, KeyError, OSError) as err:
        print(f"sequences failed: {err}", file=sys.stderr)
        sys.exit(1)
