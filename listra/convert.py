"""Whole-macro conversion bench: the DLL locks from power-up, then the whole macro converts four pairs."""

import os
import subprocess
import sys

import numpy as np

from listra import macro, step, wave
from listra.macro import (AVERAGED_PERIODS, CODE_BITS, EDGE_NS, PERIOD_NS, STEP_PS, BenchError, decode_codes,
                          largest, phase_errors, settled_phase_error)

# Test pairs: length and start phase after a reference edge
PAIRS_NS = [(4.1, 0.05), (9.7, 1.3), (15.3, 2.45), (24.9, 3.6)]
SETTLE_NS = 36.0
GAP_NS = 36.0
START_WIDTH_NS = 2.0

# make ramp: the lock run alone, its supply rising over 2 us
SLOW_RAMP_NS = (2000.0, 2201.0)


def schedule(pairs=PAIRS_NS, settle_ns=SETTLE_NS, gap_ns=GAP_NS, period_ns=PERIOD_NS, first_edge_ns=0.0):
    """Start and stop times (ns) for each pair, each start at its phase after a reference edge.

    Reference edges cross half supply at first_edge_ns + k periods. Each start is the
    first at its phase that is not earlier than settle_ns, or than gap_ns after the
    stop before it.
    """
    times = []
    now = settle_ns
    for length, phase in pairs:
        edge = first_edge_ns + np.ceil((now - phase - first_edge_ns) / period_ns) * period_ns
        start = edge + phase
        times.append((start, start + length))
        now = start + length + gap_ns
    return times


def interval_errors(true_s, codes, step_ps=STEP_PS):
    """Raw error of each pair (ps), the largest raw error and the largest mean-removed error."""
    true_ps = np.asarray(true_s, dtype=float) * 1e12
    if len(true_ps) != len(codes) or len(codes) == 0:
        raise BenchError(f"{len(codes)} codes for {len(true_ps)} pairs")
    errors = np.asarray(codes, dtype=float) * step_ps - true_ps
    raw = float(np.max(np.abs(errors)))
    spread = float(np.max(np.abs(errors - errors.mean())))
    return errors, raw, spread


def conversion_power(t, current, vdd, quiet, busy, conversions, rate_hz=1e6):
    """Power (W) locked and converting at rate_hz.

    quiet is a (start, stop) window with the loop locked and no conversion,
    busy the window that holds all the conversions. current is drawn from the
    supply (positive).
    """
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)

    def charge(window):
        mask = (t >= window[0]) & (t <= window[1])
        if mask.sum() < 2:
            raise BenchError(f"window {window} holds fewer than two samples")
        return np.trapezoid(current[mask], t[mask]), t[mask][-1] - t[mask][0]

    quiet_charge, quiet_time = charge(quiet)
    idle_current = quiet_charge / quiet_time
    busy_charge, busy_time = charge(busy)
    extra = (busy_charge - idle_current * busy_time) / conversions
    return vdd * (idle_current + extra * rate_hz), vdd * idle_current


def stagger_steps(t, edges, taps, level, window=3e-9):
    """Steps (s) from each tap to the next of a stagger chain, one row for each edge.

    taps are the chain's four outputs in order, and each edge's row holds the first
    rise of each tap within window after the edge.
    """
    rows = []
    for edge in edges:
        rises = []
        for index, tap in enumerate(taps):
            times = wave.crossings(t, tap, level, "rise")
            times = times[(times > edge) & (times < edge + window)]
            if len(times) == 0:
                raise BenchError(f"tap {index} did not rise within {window * 1e9:.1f} ns of the edge at {edge * 1e9:.2f} ns")
            rises.append(times[0])
        rows.append(np.diff(rises))
    return np.array(rows)


def phase_delays(t, ref, phase, window, level, period=PERIOD_NS * 1e-9):
    """Delay (s) of each rising phase edge in window after the last rising reference edge before it."""
    references = wave.crossings(t, ref, level, "rise")
    edges = wave.crossings(t, phase, 0.0, "rise")
    edges = edges[(edges >= window[0]) & (edges <= window[1])]
    index = np.searchsorted(references, edges) - 1
    if len(edges) == 0 or np.any(index < 0):
        raise BenchError(f"no phase edge after a reference edge between {window[0] * 1e9:.2f} and {window[1] * 1e9:.2f} ns")
    delays = edges - references[index]
    # a phase near a period from the reference falls either side of an edge
    return np.mod(delays - delays[0] + period / 2, period) - period / 2 + delays[0]


def load_shift(t, ref, phase, idle, fired, level, period=PERIOD_NS * 1e-9):
    """Mean delay of a phase after the reference while the other edge's banks have fired, less while idle (s)."""
    before = phase_delays(t, ref, phase, idle, level, period)
    after = phase_delays(t, ref, phase, fired, level, period)
    shift = np.mean(after) - np.mean(before)
    return float(np.mod(shift + period / 2, period) - period / 2)


SIGNALS = {
    "start": "v(start)", "stop": "v(stop)", "ref": "v(ref_clk)", "done": "v(done)", "ready": "v(ready)",
    "vctrl": "v(xtop.vctrl)", "idda": "i(vdda)", "hold": "v(xtop.xdll.hold)",
    "ph0p": "v(xtop.bph0p)", "ph0n": "v(xtop.bph0n)",
    "ph16p": "v(xtop.bph16p)", "ph16n": "v(xtop.bph16n)",
    **{f"code{k}": f"v(code{k})" for k in range(CODE_BITS)},
    **{f"{edge}_tap{k}": f"v(xtop.{edge}_tap{k})" for edge in ("start", "stop") for k in range(4)},
    **{f"ph{k}{side}": f"v(xtop.bph{k}{side})" for k in range(1, 16) for side in "pn"},
}


def logic_power(folder):
    """The logic's power (mW) from its synthesised netlist on the kit's cells, run in folder."""
    folder.mkdir(exist_ok=True)
    result = subprocess.run([sys.executable, "-m", "listra.logic_power"], capture_output=True, text=True,
                            env=os.environ | {"SIGNOFF_DIR": str(folder)}, check=False)
    (folder / "logic_power.log").write_text(result.stdout + result.stderr)
    figures = wave.parse_figures(result.stdout)
    if result.returncode != 0 or "logic_power_mw" not in figures:
        raise BenchError(f"logic power failed: {result.stderr.strip()[-300:]}")
    return figures["logic_power_mw"]


def report(t, run, times, vdd):
    """Print each pair beside its code and the bench's figures; return the vdda power (W)."""
    level = vdd / 2
    start_edges = wave.crossings(t, run["start"], level, "rise")
    stop_edges = wave.crossings(t, run["stop"], level, "rise")
    if len(start_edges) != len(times) or len(stop_edges) != len(times):
        raise BenchError(f"{len(start_edges)} starts and {len(stop_edges)} stops for {len(times)} pairs")
    ready = run["ready"][np.searchsorted(t, start_edges[0]) - 1]
    if ready < level:
        raise BenchError("ready was low at the first start")
    done_edges, codes = decode_codes(t, run["done"], [run[f"code{k}"] for k in range(CODE_BITS)], level)
    if len(codes) != len(times):
        raise BenchError(f"done rose {len(codes)} times for {len(times)} pairs")
    for stop, done, next_start in zip(stop_edges, done_edges, list(start_edges[1:]) + [t[-1]]):
        if not stop < done < next_start:
            raise BenchError(f"done at {done * 1e9:.2f} ns is not between its stop and the next start")
    true_s = stop_edges - start_edges
    errors, raw, spread = interval_errors(true_s, codes)

    ph0 = run["ph0p"] - run["ph0n"]
    ph16 = run["ph16p"] - run["ph16n"]
    locked = settled_phase_error(t, ph0, ph16, start_edges[0] - 1e-9)
    print(f"Locked before the first start: vctrl {np.interp(start_edges[0], t, run['vctrl']):.4f} V, "
          f"phase error {locked * 1e12:.1f} ps")
    during_all, fired_all = [], []
    for index, (length, code, error, start, stop, done) in enumerate(
            zip(true_s, codes, errors, start_edges, stop_edges, done_edges), start=1):
        during = phase_errors(t, ph0, ph16, (start, done))
        fired = phase_errors(t, ph0, ph16, (stop + 1e-9, done))
        during_all.extend(during)
        fired_all.extend(fired)
        print(f"Pair {index}: {length * 1e9:.4f} ns reads code {code} ({code * STEP_PS / 1000:.4f} ns), "
              f"error {error:.1f} ps, phase error up to {largest(during) * 1e12:.1f} ps")
        print(f"pair{index}_code = {code}")
    quarter = STEP_PS * 1e-12
    step_errors = []
    for edge, edges in (("start", start_edges), ("stop", stop_edges)):
        steps = stagger_steps(t, edges, [run[f"{edge}_tap{k}"] for k in range(4)], level)
        for index, row in enumerate(steps, start=1):
            print(f"Stagger steps of the {edge} of pair {index}: "
                  + ", ".join(f"{step * 1e12:.1f}" for step in row) + " ps")
        step_errors.extend((steps - quarter).ravel())
    print(f"stagger_step_error_ps = {abs(largest(step_errors)) * 1e12:.2f}")

    # Phase edges after the reference while the start's banks hold their decision,
    # against the four periods before the start
    shifts = []
    for index, (start, stop) in enumerate(zip(start_edges, stop_edges), start=1):
        idle = (start - 4 * PERIOD_NS * 1e-9, start - 0.2e-9)
        fired = (start + 0.5e-9, stop - 0.1e-9)
        pair = {}
        for k in range(1, 16):
            phase = run[f"ph{k}p"] - run[f"ph{k}n"]
            # a pair shorter than a period holds an edge of only some phases
            if fired[1] - fired[0] < PERIOD_NS * 1e-9:
                edges = wave.crossings(t, phase, 0.0, "rise")
                if not np.any((edges >= fired[0]) & (edges <= fired[1])):
                    continue
            pair[k] = load_shift(t, run["ref"], phase, idle, fired, level)
        if not pair:
            raise BenchError(f"no phase edge between the start and the stop of pair {index}")
        worst = max(pair, key=lambda k: abs(pair[k]))
        print(f"Pair {index}: phases move by up to {pair[worst] * 1e12:.1f} ps (ph{worst}) "
              f"while the start's banks have fired")
        shifts.extend(pair.values())
    print(f"latch_load_shift_ps = {abs(largest(shifts)) * 1e12:.2f}")
    print(f"raw_error_ps = {raw:.2f}")
    print(f"interval_error_ps = {spread:.2f}")
    print(f"mean_error_ps = {np.mean(errors):.2f}")
    print(f"locked_phase_error_ps = {locked * 1e12:.2f}")
    print(f"conversion_phase_error_ps = {largest(during_all) * 1e12:.2f}")
    print(f"fired_phase_error_ps = {largest(fired_all) * 1e12:.2f}")

    quiet = (start_edges[0] - AVERAGED_PERIODS * PERIOD_NS * 1e-9, start_edges[0] - 2e-9)
    busy = (start_edges[0] - 2e-9, t[-1])
    power, idle = conversion_power(t, -run["idda"], vdd, quiet, busy, len(times))
    print(f"power_vdda_idle_mw = {idle * 1e3:.4f}")
    return power, locked


def whole_macro(root, workdir, fine_ps):
    """Second run: the whole macro from the lock run's state converts the four pairs."""
    state = macro.handover(root, workdir)
    times = schedule(first_edge_ns=EDGE_NS / 2)
    stop_ns = times[-1][1] + GAP_NS
    window = step.window_source(step.window_corners(0.0, stop_ns, step.corner_delay_ps(), fine_ps))
    deck = macro.fill_deck((root / "benches" / "convert.sp").read_text(), {
        "HEADER": os.environ["SIGNOFF_HEADER"], "NETLIST": os.environ["SIGNOFF_NETLIST"],
        "ROOT": root, "LOGIC": macro.logic_copy(root, workdir), "STATE": state, "WINDOW": window,
        "START_PWL": macro.pwl_for([start for start, _ in times], START_WIDTH_NS),
        "STOP_PWL": macro.pwl_for([stop for _, stop in times], START_WIDTH_NS),
        "TRAN": step.tran_line(f"{stop_ns:.1f}", uic=True), "SAVE": " ".join(SIGNALS.values()),
        "OUTPUT": "convert.txt"})
    (workdir / "convert.sp").write_text(deck)
    macro.run_ngspice(workdir / "convert.sp", workdir)
    return times, wave.read_wrdata(workdir / "convert.txt", list(SIGNALS))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    run = argv[0] if argv else "pairs"
    if run not in ("pairs", "lock", "ramp"):
        raise BenchError(f"unknown run {run!r}: pairs, lock or ramp")
    root, workdir, vdd = macro.environment()
    fine_ps = step.step_settings()

    ramp = SLOW_RAMP_NS if run == "ramp" else None
    _, figures, lock_error = macro.lock_run(root, workdir, fine_ps, ramp)
    macro.print_lock_figures(figures)
    print(f"lock_phase_error_ps = {lock_error * 1e12:.2f}")
    if run != "pairs":
        return

    times, (t, waves) = whole_macro(root, workdir, fine_ps)
    power, locked = report(t, waves, times, vdd)
    print(f"locked_phase_difference_ps = {(locked - lock_error) * 1e12:.2f}")
    logic = logic_power(workdir / "logic_power")
    print(f"power_vdda_mw = {power * 1e3:.4f}")
    print(f"power_logic_mw = {logic:.4f}")
    print(f"power_mw = {power * 1e3 + logic:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, step.StepError, wave.WaveError, KeyError, OSError) as err:
        print(f"convert failed: {err}", file=sys.stderr)
        sys.exit(1)
