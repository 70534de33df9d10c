"""Whole-macro runs: the lock run, the handover of its state, the loop's step control and the decks."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

from listra import lock, step, wave

STEP_PS = 62.5
PERIOD_NS = 4.0
AVERAGED_PERIODS = 8
EDGE_NS = 0.05
CODE_BITS = 14


class BenchError(RuntimeError):
    pass


# Phase error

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


def largest(values):
    """The value of largest magnitude, sign kept."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise BenchError("no values")
    return float(values[np.argmax(np.abs(values))])


# Handover from the lock run

# The lock deck merges idle loads that are alike: one instance of eight latch inputs
# (loads<i>) stands for latch i of every bank, and one of two stagger chains for
# both, whose taps carry the start chain's names
BANKS = [f"x{edge}_bank{k}" for edge in ("start", "stop") for k in range(4)]
MERGED = {f"xloads{i}": [f"{bank}.x{i}" for bank in BANKS] for i in range(17)}
MERGED["xstaggers"] = ["xstart_stagger", "xstop_stagger"]
MERGED.update({f"start_tap{k}": [f"start_tap{k}", f"stop_tap{k}"] for k in range(4)})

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
    lock deck's own sources (nets ending in _source or _pin, and the step window) are dropped. A node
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
        if name.endswith(("_source", "_pin")) or name in skip or name == "step_window":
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


def handover(root, workdir):
    """Write the whole macro's starting state from the lock run's and return its path."""
    ports = subckt_ports((root / "circuits" / "listra.spice").read_text(), "listra")
    lock_state = (workdir / "lock_state.ic").read_text()
    state = macro_state(lock_state, ports) + idle_latch_state(state_supply(lock_state))
    path = workdir / "macro_state.ic"
    path.write_text(state)
    return path


# Decks and runs

LOCK_FIRST_EDGE_NS = 1.0
TRAN_LINE = re.compile(r"^\s*tran\s+\S+\s+([0-9.]+)n\b.*$", re.MULTILINE)


def lock_end_ns(deck_text, period_ns=PERIOD_NS, first_edge_ns=LOCK_FIRST_EDGE_NS):
    """The lock deck's stop time, which must be where a reference edge begins."""
    match = TRAN_LINE.search(deck_text)
    if not match:
        raise BenchError("the lock deck has no tran line in ns")
    end = float(match.group(1))
    if abs((end - first_edge_ns) / period_ns - round((end - first_edge_ns) / period_ns)) > 1e-9:
        raise BenchError(f"the lock run ends at {end} ns, not where a reference edge begins")
    return end


def lock_deck(deck_text, header, netlist, root, state_file, window):
    """The lock deck as the convert bench's first run: its step window in, writing the final state."""
    lines = deck_text.splitlines()
    if not lines or ".endc" not in deck_text or ".control" not in deck_text:
        raise BenchError("the lock deck has no title or no control section")
    body = "\n".join(lines[1:]).replace("$ROOT", str(root))
    body = body.replace(".control", f"{window}\n.control", 1)
    body = body.replace(".endc", f"wrnodev {state_file}\n.endc", 1)
    return f"{lines[0]}\n.include \"{header}\"\n.include \"{netlist}\"\n{body}\n"


def pwl_for(edges_ns, width_ns, high="{vdda}"):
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
        raise BenchError(f"unfilled fields in the deck: {leftover}")
    return text


# Warnings that void a run: an initial condition on a node that the deck lacks
# leaves that node of the handed-over state at 0 V, and d_cosim's own warnings
# mean that the logic saw an input or gave an output at the wrong time.
VOIDING_WARNINGS = ("ic on non-existent node", "time reversal", "impossible delay", "output in the past",
                    "event is in the past", "behind vtime", "queue overflow", "timestep too small")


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


def logic_copy(root, workdir):
    """The logic's cosimulation netlist with the project's path filled in."""
    logic = (root / "circuits" / "listra_logic.spice").read_text().replace("$ROOT", str(root))
    path = workdir / "listra_logic.spice"
    path.write_text(logic)
    return path


RAMP_LINE = re.compile(r"^\.param supply_ramp = \S+$", re.MULTILINE)


def slow_ramp(deck_text, ramp_ns, end_ns):
    """The lock deck with its supply ramped over ramp_ns and the run ending at end_ns."""
    if not RAMP_LINE.search(deck_text) or not TRAN_LINE.search(deck_text):
        raise BenchError("the lock deck has no supply_ramp parameter or no tran line")
    text = RAMP_LINE.sub(f".param supply_ramp = {ramp_ns:g}n", deck_text)
    return TRAN_LINE.sub(f"tran {step.COARSE_PS}p {end_ns:g}n 0 {step.COARSE_PS}p", text)


def lock_run(root, workdir, fine_ps=None, ramp=None):
    """First run: the DLL from power-up with the macro's loads, under the step control.

    ramp is (ramp, end) in ns for a slow supply ramp. Returns the run's end (ns),
    its lock figures (listra.lock) and the mean phase error of its last eight
    periods (s).
    """
    fine_ps = step.step_settings() if fine_ps is None else fine_ps
    delay = step.corner_delay_ps()
    text = (root / "benches" / "lock.sp").read_text()
    if ramp is not None:
        text = slow_ramp(text, *ramp)
    end_ns = lock_end_ns(text)
    window = step.window_source(step.window_corners(LOCK_FIRST_EDGE_NS, end_ns, delay, fine_ps))
    deck = workdir / "lock.sp"
    deck.write_text(lock_deck(text, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], root,
                              "lock_state.ic", window))
    run_ngspice(deck, workdir)
    t, loop, phases = lock.read_run(workdir)
    figures = lock.measure_lock(t, loop, phases) if ramp is None else lock.measure_ramp(t, loop, phases)
    error = settled_phase_error(t, phases["bph0p"] - phases["bph0n"], loop["bph16p"] - loop["bph16n"], t[-1])

    # the PFD's pulses of the settled periods must lie in the window
    missed = lock.pulses_outside_window(t, loop, delay, LOCK_FIRST_EDGE_NS)
    if len(missed):
        raise BenchError(f"{len(missed)} PFD edges of the settled periods lie outside the step window, "
                         f"the first at {missed[0] * 1e9:.3f} ns")
    print(f"Lock run: vctrl {loop['vctrl'][-1]:.4f} V at {end_ns:.0f} ns, phase error {error * 1e12:.1f} ps, "
          f"step {step.COARSE_PS} ps, corners every {fine_ps:g} ps from {step.WINDOW_PS[0]} to "
          f"{step.WINDOW_PS[1]} ps around each buffered ph0 edge ({delay} ps after the reference's)")
    return end_ns, figures, error


LOCK_FIGURES = ("startup_ns", "lock_ns", "locked_periods", "phase_error_ps", "slot_dnl_ps", "slot_inl_ps",
                "overlap_ps", "locked_delay_periods", "locked_drops")


def print_lock_figures(figures):
    for name in figures:
        print(f"{name} = {figures[name]:.4g}")


def environment():
    """Project root, run folder and vdda (V) of a command bench."""
    return Path.cwd(), Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDDA"])
