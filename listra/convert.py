"""Whole-macro conversion bench: the DLL locks from power-up, then the whole macro converts four pairs."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from listra import lock, wave

STEP_PS = 62.5
PERIOD_NS = 4.0

# Test pairs: length and start phase after a reference edge
PAIRS_NS = [(4.1, 0.05), (9.7, 1.3), (15.3, 2.45), (24.9, 3.6)]
SETTLE_NS = 36.0
GAP_NS = 36.0
START_WIDTH_NS = 2.0

# Phase error means, as in the lock bench
AVERAGED_PERIODS = 8


# The lock deck merges idle loads that are alike: one instance of eight latch inputs
# (loads<i>) stands for latch i of every bank, and one of two stagger chains for
# both, whose taps carry the start chain's names
BANKS = [f"x{edge}_bank{k}" for edge in ("start", "stop") for k in range(4)]
MERGED = {f"xloads{i}": [f"{bank}.x{i}" for bank in BANKS] for i in range(17)}
MERGED["xstaggers"] = ["xstart_stagger", "xstop_stagger"]
MERGED.update({f"start_tap{k}": [f"start_tap{k}", f"stop_tap{k}"] for k in range(4)})


class BenchError(RuntimeError):
    pass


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


def decode_codes(t, done, bits, level):
    """Codes read on each rising edge of done, 0.2 ns after it settles.

    bits are the code outputs, least significant first.
    """
    edges = wave.crossings(t, done, level, "rise")
    codes = []
    for edge in edges:
        index = np.searchsorted(t, edge + 0.2e-9)
        if index >= len(t):
            raise BenchError("done rose at the end of the run; its code cannot be read")
        value = 0
        for weight, bit in enumerate(bits):
            value |= int(bit[index] > level) << weight
        codes.append(value)
    return edges, codes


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


def phase_errors(t, ph0, ph16, window):
    """Buffered ph16 rising edges less the nearest buffered ph0 rising edge, within window (s)."""
    zero = wave.crossings(t, ph0, 0.0, "rise")
    last = wave.crossings(t, ph16, 0.0, "rise")
    last = last[(last >= window[0]) & (last <= window[1])]
    if len(zero) == 0 or len(last) == 0:
        raise BenchError(f"no phase edges between {window[0] * 1e9:.1f} and {window[1] * 1e9:.1f} ns")
    nearest = zero[np.clip(np.searchsorted(zero, last), 1, len(zero) - 1)]
    before = zero[np.clip(np.searchsorted(zero, last) - 1, 0, len(zero) - 1)]
    nearest = np.where(np.abs(last - before) < np.abs(last - nearest), before, nearest)
    return last - nearest


def settled_phase_error(t, ph0, ph16, end, periods=AVERAGED_PERIODS):
    """Mean phase error (s) of the last `periods` buffered ph16 edges before end."""
    errors = phase_errors(t, ph0, ph16, (t[0], end))
    # the last edge may lack the ph0 edge after it
    errors = errors[:-1] if len(errors) > periods else errors
    if len(errors) < periods:
        raise BenchError(f"only {len(errors)} ph16 edges before {end * 1e9:.1f} ns")
    return float(np.mean(errors[-periods:]))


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


def largest(values):
    """The value of largest magnitude, sign kept."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise BenchError("no values")
    return float(values[np.argmax(np.abs(values))])


STATE_LINE = re.compile(r"\.ic\s+v\(([^)\s]+)\)\s*=\s*(\S+)\s*$")


def subckt_ports(text, name):
    """Port names of subcircuit `name` in a SPICE netlist, continuation lines included."""
    lines = text.splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name:
            ports = words[2:]
            for more in lines[index + 1:]:
                if not more.startswith("+"):
                    break
                ports += more[1:].split()
            return [port.lower() for port in ports]
    raise BenchError(f"no subcircuit {name}")


def macro_state(text, ports, instance="xtop", skip=("rst_n",), merged=None):
    """.ic lines for the whole macro from the state that ngspice's wrnodev wrote at the end of the lock run.

    The lock deck names its nets and instances as circuits/listra.spice does, so a
    port of the macro (ports) keeps its name, every other net goes under the macro's instance, and the
    lock deck's own sources (nets ending in _source or _pin) are dropped. A node
    of a merged instance is given to every instance that it stands for.
    """
    merged = MERGED if merged is None else merged
    lines = []
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        match = STATE_LINE.fullmatch(line)
        if not match:
            raise BenchError(f"unreadable state line: {line[:80]!r}")
        name, value = match.group(1).lower(), match.group(2)
        try:
            float(value)
        except ValueError as err:
            raise BenchError(f"unreadable state value in {line[:80]!r}") from err
        if name.endswith(("_source", "_pin")) or name in skip:
            continue
        if name in ports:
            lines.append(f".ic v({name})={value}")
            continue
        head, _, rest = name.partition(".")
        for target in merged.get(head, [head]):
            node = f"{target}.{rest}" if rest else target
            lines.append(f".ic v({instance}.{node})={value}")
    if not any(line.startswith(f".ic v({instance}.vctrl)") for line in lines):
        raise BenchError("the lock run's state holds no vctrl")
    return "\n".join(lines) + "\n"


# Latch nodes that the lock run lacks, at their values with clk low: the
# regenerative pair precharged, both output inverters low, and the NOR latch's
# series nodes at vdda. q and qb start from the latch's own .ic.
IDLE_LATCH = {"outm": "vdda", "outp": "vdda", "setn": "0", "rstn": "0", "q1": "vdda", "b1": "vdda"}
LATCHES_PER_BANK = 17
# The bank's clock pulse with its tap low: the delay chain's inverters alternate,
# the NAND is high and the latches' clock low
IDLE_BANK = {"d1": "vdda", "d2": "0", "d3": "vdda", "pclkb": "vdda", "gx": "0", "pclk": "0"}


def idle_latch_state(vdda, instance="xtop", banks=BANKS, latches=LATCHES_PER_BANK):
    """.ic lines that start every bank's clock pulse and every latch's decision and output stage idle, at supply vdda (V)."""
    lines = []
    for bank in banks:
        for node, level in IDLE_BANK.items():
            value = vdda if level == "vdda" else 0.0
            lines.append(f".ic v({instance}.{bank}.{node})={value:.6g}")
        for index in range(latches):
            for node, level in IDLE_LATCH.items():
                value = vdda if level == "vdda" else 0.0
                lines.append(f".ic v({instance}.{bank}.x{index}.{node})={value:.6g}")
    return "\n".join(lines) + "\n"


def state_supply(text, node="vdda"):
    """The voltage of node in a wrnodev state file."""
    for line in text.splitlines():
        match = STATE_LINE.fullmatch(line.strip())
        if match and match.group(1).lower() == node:
            return float(match.group(2))
    raise BenchError(f"the lock run's state holds no {node}")


def lock_end_ns(deck_text, period_ns=PERIOD_NS, first_edge_ns=1.0):
    """The lock deck's stop time, which must be where a reference edge begins."""
    match = re.search(r"^\s*tran\s+\S+\s+([0-9.]+)n\b", deck_text, re.MULTILINE)
    if not match:
        raise BenchError("the lock deck has no tran line in ns")
    end = float(match.group(1))
    if abs((end - first_edge_ns) / period_ns - round((end - first_edge_ns) / period_ns)) > 1e-9:
        raise BenchError(f"the lock run ends at {end} ns, not where a reference edge begins")
    return end


def lock_deck(deck_text, header, netlist, root, state_file):
    """The lock bench's deck as the convert bench's first run, writing the final state."""
    lines = deck_text.splitlines()
    if not lines or ".endc" not in deck_text:
        raise BenchError("the lock deck has no title or no control section")
    body = "\n".join(lines[1:]).replace("$ROOT", str(root))
    body = body.replace(".endc", f"wrnodev {state_file}\n.endc", 1)
    return f"{lines[0]}\n.include \"{header}\"\n.include \"{netlist}\"\n{body}\n"


EDGE_NS = 0.05
CODE_BITS = 14
SIGNALS = {
    "start": "v(start)", "stop": "v(stop)", "ref": "v(ref_clk)", "done": "v(done)", "ready": "v(ready)",
    "vctrl": "v(xtop.vctrl)", "idda": "i(vdda)", "hold": "v(xtop.xdll.hold)",
    "ph0p": "v(xtop.bph0p)", "ph0n": "v(xtop.bph0n)",
    "ph16p": "v(xtop.bph16p)", "ph16n": "v(xtop.bph16n)",
    **{f"code{k}": f"v(code{k})" for k in range(CODE_BITS)},
    **{f"{edge}_tap{k}": f"v(xtop.{edge}_tap{k})" for edge in ("start", "stop") for k in range(4)},
    **{f"ph{k}{side}": f"v(xtop.bph{k}{side})" for k in range(1, 16) for side in "pn"},
}


def pwl_for(edges_ns, width_ns=START_WIDTH_NS, high="{vdda}"):
    """PWL points for rising edges at edges_ns, each held high for width_ns."""
    points = ["0 0"]
    for edge in edges_ns:
        points.append(f"{edge - EDGE_NS / 2:.4f}n 0")
        points.append(f"{edge + EDGE_NS / 2:.4f}n {high}")
        points.append(f"{edge + width_ns - EDGE_NS / 2:.4f}n {high}")
        points.append(f"{edge + width_ns + EDGE_NS / 2:.4f}n 0")
    return " ".join(points)


def fill_deck(template, values):
    text = template
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    leftover = sorted(set(part for part in text.split("@")[1::2] if part.isupper()))
    if leftover:
        raise BenchError(f"unfilled fields in the convert deck: {leftover}")
    return text


# Warnings that void a run: an initial condition on a node that the deck lacks
# leaves that node of the handed-over state at 0 V, and d_cosim's own warnings
# mean that the logic saw an input or gave an output at the wrong time.
VOIDING_WARNINGS = ("ic on non-existent node", "time reversal", "impossible delay", "output in the past",
                    "event is in the past", "behind vtime", "queue overflow")


def log_errors(text):
    """Error lines of an ngspice log, and the warnings that void a run of this bench."""
    return [line for line in text.splitlines()
            if line.lstrip().lower().startswith("error") or any(warning in line.lower() for warning in VOIDING_WARNINGS)]


def run_ngspice(deck, workdir):
    log = workdir / (deck.stem + ".log")
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, stdout=out,
                                stderr=subprocess.STDOUT, check=False)
    text = log.read_text(errors="replace")
    errors = log_errors(text)
    if result.returncode != 0 or errors:
        raise BenchError(f"ngspice failed on {deck.name} (exit {result.returncode}): {errors[:5]}")
    return text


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


def lock_run(root, workdir):
    """First run: the DLL from power-up with the macro's loads. Returns its end (ns) and locked phase error (s)."""
    text = (root / "benches" / "lock.sp").read_text()
    end_ns = lock_end_ns(text)
    deck = workdir / "lock.sp"
    deck.write_text(lock_deck(text, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], root,
                              "lock_state.ic"))
    run_ngspice(deck, workdir)
    t, loop, phases = lock.read_run(workdir)
    error = settled_phase_error(t, phases["bph0p"] - phases["bph0n"], loop["bph16p"] - loop["bph16n"], t[-1])
    print(f"Lock run: vctrl {loop['vctrl'][-1]:.4f} V at {end_ns:.0f} ns, phase error {error * 1e12:.1f} ps")
    return end_ns, error


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    run = argv[0] if argv else "pairs"
    if run == "sequences":
        from listra import sequences
        sequences.main()
        return
    if run != "pairs":
        raise BenchError(f"unknown run {run!r}: pairs or sequences")
    root = Path.cwd()
    workdir = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDDA"])

    _, lock_error = lock_run(root, workdir)
    ports = subckt_ports((root / "circuits" / "listra.spice").read_text(), "listra")
    lock_state = (workdir / "lock_state.ic").read_text()
    state = macro_state(lock_state, ports) + idle_latch_state(state_supply(lock_state))
    (workdir / "macro_state.ic").write_text(state)

    times = schedule(first_edge_ns=EDGE_NS / 2)
    stop_ns = times[-1][1] + GAP_NS
    logic = (root / "circuits" / "listra_logic.spice").read_text().replace("$ROOT", str(root))
    (workdir / "listra_logic.spice").write_text(logic)
    deck = fill_deck((root / "benches" / "convert.sp").read_text(), {
        "HEADER": os.environ["SIGNOFF_HEADER"], "NETLIST": os.environ["SIGNOFF_NETLIST"],
        "ROOT": root, "LOGIC": workdir / "listra_logic.spice", "STATE": workdir / "macro_state.ic",
        "START_PWL": pwl_for([start for start, _ in times]),
        "STOP_PWL": pwl_for([stop for _, stop in times]),
        "STOP_NS": f"{stop_ns:.1f}", "SAVE": " ".join(SIGNALS.values()), "OUTPUT": "convert.txt"})
    (workdir / "convert.sp").write_text(deck)
    run_ngspice(workdir / "convert.sp", workdir)
    t, run = wave.read_wrdata(workdir / "convert.txt", list(SIGNALS))

    power, locked = report(t, run, times, vdd)
    print(f"lock_phase_error_ps = {lock_error * 1e12:.2f}")
    print(f"locked_phase_difference_ps = {(locked - lock_error) * 1e12:.2f}")
    logic = logic_power(workdir / "logic_power")
    print(f"power_vdda_mw = {power * 1e3:.4f}")
    print(f"power_logic_mw = {logic:.4f}")
    print(f"power_mw = {power * 1e3 + logic:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, wave.WaveError, KeyError, OSError) as err:
        print(f"convert failed: {err}", file=sys.stderr)
        sys.exit(1)
