"""Step control of every run that closes the loop: a coarse cap, and a fine step held by breakpoints around each reference edge."""

import os

import numpy as np

PERIOD_NS = 4.0


class StepError(ValueError):
    pass


# ngspice's step is capped at COARSE_PS, and around each reference edge PWL
# corners hold it finer. Every corner is a breakpoint, after which ngspice
# restarts at a tenth of the gap to the next one, so the step stays below half
# the gap. Two windows make up the fine part: the reference buffer's squaring
# stages just after the reference source's edge (corners every REFERENCE_GAP
# fine steps), and the PFD's inputs, its flip-flops, reset, switch drivers and
# the pump's switches around the buffered ph0 edge (corners every fine step).
COARSE_PS = 25
FINE_PS = 10
REFERENCE_WINDOW_PS = (0, 280)
REFERENCE_GAP = 2
WINDOW_PS = (-100, 450)

# Reference edge to buffered ph0 at each corner's lock point (development deck,
# schematic). A corner that is not listed takes the nearest one by process and
# temperature.
REFERENCE_DELAY_PS = {"tt": 550, "ss_cold": 620, "ss_hot": 630, "ff_cold": 500, "ff_hot": 500}


def reference_delay_ps(corner=None, process=None, temp=None):
    """Reference edge to buffered ph0 (ps) at a corner, or at the listed corner nearest by process and temperature."""
    if corner in REFERENCE_DELAY_PS:
        return REFERENCE_DELAY_PS[corner]
    if process is None or temp is None:
        raise StepError(f"no reference delay for corner {corner!r}")
    if process not in ("ss", "ff"):
        return REFERENCE_DELAY_PS["tt"]
    return REFERENCE_DELAY_PS[f"{process}_{'cold' if float(temp) < 30 else 'hot'}"]


def window_offsets(delay_ps, fine_ps=FINE_PS, window_ps=WINDOW_PS):
    """Corner times (ps) from where a reference edge begins, both windows in order.

    delay_ps is the time from there to the buffered ph0 edge.
    """
    if fine_ps <= 0 or window_ps[1] <= window_ps[0]:
        raise StepError(f"no step window from {window_ps} ps at {fine_ps} ps")
    reference = np.arange(REFERENCE_WINDOW_PS[0], REFERENCE_WINDOW_PS[1] + 1e-6, REFERENCE_GAP * fine_ps)
    pfd = delay_ps + np.arange(window_ps[0], window_ps[1] + 1e-6, fine_ps)
    if pfd[0] <= reference[-1]:
        raise StepError(f"the PFD's window at {pfd[0]:g} ps overlaps the reference's, which ends at {reference[-1]:g} ps")
    return list(reference) + list(pfd)


def window_corners(first_edge_ns, stop_ns, delay_ps, fine_ps=FINE_PS, window_ps=WINDOW_PS, period_ns=PERIOD_NS):
    """Times (ns) of the PWL corners that hold the fine step around every reference edge up to stop_ns.

    first_edge_ns is where the reference source's first rising edge begins.
    """
    offsets = [offset / 1000 for offset in window_offsets(delay_ps, fine_ps, window_ps)]
    times = []
    edge = first_edge_ns
    while edge < stop_ns:
        times += [edge + offset for offset in offsets if 0 < edge + offset < stop_ns]
        edge += period_ns
    return times


def window_source(times_ns):
    """A PWL source whose corners are the given times, on a node of its own."""
    if not times_ns:
        raise StepError("the step window has no corners")
    points = ["0 0"] + [f"{time:.4f}n 0" for time in times_ns]
    return ("* step window: its corners hold ngspice's step fine around each reference edge\n"
            f"Vstep_window step_window 0 pwl({' '.join(points)})\nRstep_window step_window 0 1meg\n")


def tran_line(stop_ns, print_ps=COARSE_PS, cap_ps=COARSE_PS, uic=False):
    return f"tran {print_ps}p {stop_ns}n 0 {cap_ps}p{' uic' if uic else ''}"


def step_settings():
    """The fine step (ps) of this run: FINE_PS, or SIGNOFF_FINE_STEP_PS where --at sets it."""
    value = os.environ.get("SIGNOFF_FINE_STEP_PS")
    if value is None:
        return FINE_PS
    try:
        fine = float(value)
    except ValueError as err:
        raise StepError(f"unreadable fine step {value!r}") from err
    if not 0 < fine <= COARSE_PS:
        raise StepError(f"fine step {fine} ps outside 0 to {COARSE_PS} ps")
    return fine


def corner_delay_ps():
    return reference_delay_ps(os.environ.get("SIGNOFF_CORNER"), os.environ.get("SIGNOFF_PROCESS"),
                              os.environ.get("SIGNOFF_TEMP"))


def window_misses(events, first_edge_ns, delay_ps, window_ps=WINDOW_PS, period_ns=PERIOD_NS):
    """Times (s) of the events that lie outside the step window of their period."""
    events = np.asarray(events, dtype=float)
    phase_ps = np.mod(events * 1e12 - first_edge_ns * 1e3 - delay_ps, period_ns * 1e3)
    # a phase near the end of the period belongs to the next edge's window
    phase_ps = np.where(phase_ps > period_ns * 1e3 / 2, phase_ps - period_ns * 1e3, phase_ps)
    outside = (phase_ps < window_ps[0]) | (phase_ps > window_ps[1])
    return events[outside]


def window_include(fine_ps=FINE_PS, window_ps=WINDOW_PS, period_ns=PERIOD_NS):
    """The step windows for plain decks, placed by the parameters reference_at and ph0_at."""
    reference = np.arange(REFERENCE_WINDOW_PS[0], REFERENCE_WINDOW_PS[1] + 1e-6, REFERENCE_GAP * fine_ps)
    pfd = np.arange(window_ps[0], window_ps[1] + 1e-6, fine_ps)
    corners = [f"{offset:g}p 0" for offset in reference]
    corners += [f"{{ph0_at{offset:+g}p}} 0" for offset in pfd]
    corners += [f"{period_ns:g}n 0 r=0 td={{reference_at}})"]
    rows = [" ".join(corners[index:index + 8]) for index in range(0, len(corners), 8)]
    return ("* LISTRA step windows, written by python3 -m listra.step (listra/step.py)\n"
            "* The including deck sets reference_at, where a reference edge begins, and\n"
            "* ph0_at, the time from there to the buffered ph0 edge.\n"
            "Vstep_window step_window 0 pwl(\n" + "".join(f"+ {row}\n" for row in rows)
            + "Rstep_window step_window 0 1meg\n")


if __name__ == "__main__":
    print(window_include(), end="")
