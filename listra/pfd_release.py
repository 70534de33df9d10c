"""Edge pairing of the PFD after its start state is released (benches/pfd_release.sp)."""

import glob
import os
import sys

import numpy as np

from listra.wave import WaveError, crossings, read_wrdata

# up and dn are the flip-flop outputs; the four gates are the steering switches
SIGNALS = ["ref", "fb", "hold", "up", "dn", "up_gate", "upb_gate", "dn_gate", "dnb_gate"]
PATTERN = "pfd_release_*.txt"

# up and dn of one reset fall within this of each other
SAME_RESET = 100e-12

# a slightly slow line: fb this long after a ref edge still pairs with it
LATE = 0.5e-9

# the switch gates settle within this after the flip-flops fall
GATE_SETTLE = 300e-12


def pulses(t, v, level):
    """(rise, fall) pairs of a signal; fall is None for a pulse still high at the end."""
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")
    result = []
    for rise in rises:
        later = falls[falls > rise]
        result.append((rise, later[0] if len(later) else None))
    return result


def gate_swing(t, signals, start, end, supply):
    """Smallest swing of the four switch gates over one pulse, as a fraction of the supply."""
    window = (t >= start) & (t <= end)
    if not np.any(window):
        raise WaveError("no samples within a pulse")
    return min(
        np.max(signals["up_gate"][window]) / supply,
        1 - np.min(signals["upb_gate"][window]) / supply,
        np.max(signals["dn_gate"][window]) / supply,
        1 - np.min(signals["dnb_gate"][window]) / supply,
    )


def check_run(t, signals):
    """Wrong pairings, overlaps, checked pairs and switch-gate swings of one release.

    A pair is right when dn comes before up by the offset of fb from the ref edge it
    belongs to, to within a quarter period: the first ref edge after fb, or one
    up to LATE before it. A line shorter than half a period therefore gives dn. A pulse without a partner, a pulse
    while hold is high, a second pair in one period and a missing period all
    count as wrong.
    """
    level = 0.5 * np.max(signals["ref"])
    ref = crossings(t, signals["ref"], level, "rise")
    fb = crossings(t, signals["fb"], level, "rise")
    hold = crossings(t, signals["hold"], level, "fall")
    if len(ref) < 4 or len(fb) < 2 or len(hold) != 1:
        raise WaveError("ref, fb or hold has too few edges")
    period = float(np.median(np.diff(ref)))
    released = hold[0]
    end = t[-1]

    # fb pairs with the first ref edge after it, or with one up to LATE before it
    later = ref[None, :] > fb[:, None] - LATE
    if not np.all(np.any(later, axis=1)):
        fb = fb[np.any(later, axis=1)]
        later = later[np.any(later, axis=1)]
    paired = ref[np.argmax(later, axis=1)]
    offset = float(np.median(fb - paired))

    up = pulses(t, signals["up"], level)
    dn = pulses(t, signals["dn"], level)
    wrong = sum(1 for rise, _ in up + dn if rise < released)
    up = [p for p in up if p[0] >= released]
    dn = [p for p in dn if p[0] >= released]

    supply = float(np.max(signals["ref"]))
    overlaps = []
    swings = []
    used = set()
    right = []
    for up_rise, up_fall in up:
        if up_fall is None:
            if up_rise < end - period:
                wrong += 1
            continue
        partner = None
        for index, (dn_rise, dn_fall) in enumerate(dn):
            if dn_fall is not None and abs(dn_fall - up_fall) < SAME_RESET and index not in used:
                partner = index
                break
        if partner is None:
            wrong += 1
            continue
        used.add(partner)
        dn_rise, dn_fall = dn[partner]
        if abs((dn_rise - up_rise) - offset) < period / 4:
            right.append(up_rise)
            overlaps.append(min(up_fall, dn_fall) - max(up_rise, dn_rise))
            swings.append(gate_swing(t, signals, min(up_rise, dn_rise), max(up_fall, dn_fall) + GATE_SETTLE, supply))
        else:
            wrong += 1
    for index, (dn_rise, dn_fall) in enumerate(dn):
        if index in used:
            continue
        if dn_fall is not None or dn_rise < end - period:
            wrong += 1

    # one right pair a period, and one in every period from three after
    # the release to the last whole one
    right = np.array(right)
    for edge in ref:
        near = np.count_nonzero(np.abs(right - edge) < period / 2)
        if near > 1:
            wrong += near - 1
        elif near == 0 and released + 2.5 * period < edge < end - period:
            wrong += 1
    return wrong, overlaps, len(right), swings


def main(directory):
    files = sorted(glob.glob(os.path.join(directory, PATTERN)))
    if not files:
        raise WaveError(f"{directory}: no {PATTERN}")
    wrong = 0
    pairs = 0
    overlaps = []
    swings = []
    for path in files:
        t, signals = read_wrdata(path, SIGNALS)
        run_wrong, run_overlaps, run_pairs, run_swings = check_run(t, signals)
        if run_wrong:
            print(f"{os.path.basename(path)}: {run_wrong} wrong")
        wrong += run_wrong
        pairs += run_pairs
        overlaps.extend(run_overlaps)
        swings.extend(run_swings)
    if not overlaps:
        raise WaveError("no right pair in any run")
    print(f"releases = {len(files)}")
    print(f"pairs_checked = {pairs}")
    print(f"wrong_pairings = {wrong}")
    print(f"overlap_ps = {max(overlaps) * 1e12:.1f}")
    print(f"overlap_min_ps = {min(overlaps) * 1e12:.1f}")
    print(f"switch_swing_pct = {min(swings) * 100:.1f}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except WaveError as err:
        print(f"pfd_release: {err}", file=sys.stderr)
        sys.exit(1)
