import numpy as np
import pytest

from listra import convert, wave


def test_schedule_keeps_phases_and_order():
    times = convert.schedule()
    assert len(times) == 4
    for (start, stop), (length, phase) in zip(times, convert.PAIRS_NS):
        assert stop - start == pytest.approx(length)
        assert start % convert.PERIOD_NS == pytest.approx(phase)
    starts = [start for start, _ in times]
    assert starts == sorted(starts)
    assert times[1][0] - times[0][1] >= convert.GAP_NS


def test_errors_sign_and_worst_in_both_orders():
    errors, raw, spread = convert.interval_errors([4.1e-9, 9.7e-9], [66, 155])
    assert errors == pytest.approx([25.0, -12.5])
    assert raw == pytest.approx(25.0)
    assert spread == pytest.approx(18.75)
    _, raw_swapped, spread_swapped = convert.interval_errors([9.7e-9, 4.1e-9], [155, 66])
    assert (raw_swapped, spread_swapped) == pytest.approx((25.0, 18.75))
    _, raw_late, _ = convert.interval_errors([4.1e-9], [60])
    assert raw_late == pytest.approx(350.0)


def test_errors_need_one_code_a_pair():
    with pytest.raises(convert.BenchError):
        convert.interval_errors([4.1e-9, 9.7e-9], [66])
    with pytest.raises(convert.BenchError):
        convert.interval_errors([], [])


def test_power_from_idle_and_conversion_charge():
    t = np.arange(0, 400e-9, 10e-12)
    current = np.full_like(t, 1e-3)
    # two conversions of 10 pC each
    for start in (200e-9, 300e-9):
        current[(t >= start) & (t < start + 10e-9)] += 1e-3
    power, idle = convert.conversion_power(t, current, 1.8, (50e-9, 150e-9), (190e-9, 390e-9), 2)
    assert idle == pytest.approx(1.8e-3, rel=1e-3)
    assert power == pytest.approx(1.8 * (1e-3 + 10e-12 * 1e6), rel=1e-2)


def test_power_rejects_an_empty_window():
    t = np.arange(0, 10e-9, 1e-9)
    with pytest.raises(convert.BenchError):
        convert.conversion_power(t, np.ones_like(t), 1.8, (20e-9, 30e-9), (0, 9e-9), 1)


def square(t, edges_ns, width_ns=2.0):
    v = np.full_like(t, -1.0)
    for edge in edges_ns:
        v[(t >= edge * 1e-9) & (t < (edge + width_ns) * 1e-9)] = 1.0
    return v


def test_schedule_follows_the_reference_edges():
    times = convert.schedule(first_edge_ns=1.025)
    for (start, _), (_, phase) in zip(times, convert.PAIRS_NS):
        assert (start - 1.025) % convert.PERIOD_NS == pytest.approx(phase)
    assert times[0][0] >= convert.SETTLE_NS


def synthetic_run(codes, ready_high=True, phase_ps=5.0):
    """A run of the four pairs with ideal edges and the given codes on done."""
    times = convert.schedule(first_edge_ns=1.025)
    t = np.arange(0, (times[-1][1] + convert.GAP_NS) * 1e-9, 5e-12)
    high = 1.8

    def pulses(edges_ns, width_ns):
        v = np.zeros_like(t)
        for edge in edges_ns:
            v[(t >= edge * 1e-9) & (t < (edge + width_ns) * 1e-9)] = high
        return v

    run = {"start": pulses([start for start, _ in times], 2.0), "stop": pulses([stop for _, stop in times], 2.0)}
    done = np.zeros_like(t)
    bits = [np.zeros_like(t) for _ in range(convert.CODE_BITS)]
    for index, ((start, stop), code) in enumerate(zip(times, codes)):
        finish = times[index + 1][0] if index + 1 < len(times) else t[-1] * 1e9 + 1
        window = (t >= (stop + 30) * 1e-9) & (t < finish * 1e-9)
        done[window] = high
        for bit in range(convert.CODE_BITS):
            bits[bit][window] = high * ((code >> bit) & 1)
    run["done"] = done
    run["ready"] = np.full_like(t, high if ready_high else 0.0)
    run["vctrl"] = np.full_like(t, 0.87)
    run["idda"] = np.full_like(t, -1e-3)
    reference = [1.025 + 4 * k for k in range(int(t[-1] * 1e9 / 4) + 1)]
    run["ph0p"] = pulses(reference, 2.0)
    run["ph0n"] = high - run["ph0p"]
    run["ph16p"] = pulses([edge + phase_ps * 1e-3 for edge in reference], 2.0)
    run["ph16n"] = high - run["ph16p"]
    for k in range(convert.CODE_BITS):
        run[f"code{k}"] = bits[k]
    run["ref"] = pulses([edge - 0.2 for edge in reference], 2.0)
    for k in range(1, 16):
        run[f"ph{k}p"] = pulses([edge + 0.25 * k for edge in reference], 2.0)
        run[f"ph{k}n"] = high - run[f"ph{k}p"]
    for edge, index in (("start", 0), ("stop", 1)):
        for k in range(4):
            run[f"{edge}_tap{k}"] = pulses([pair[index] + 0.3 + 0.0625 * k for pair in times], 1.0)
    return t, run, times


def test_report_of_a_whole_run(capsys):
    ideal = [round(length / 0.0625) for length, _ in convert.PAIRS_NS]
    t, run, times = synthetic_run(ideal)
    power, locked = convert.report(t, run, times, 1.8)
    figures = wave.parse_figures(capsys.readouterr().out)
    assert [figures[f"pair{k}_code"] for k in range(1, 5)] == ideal
    assert figures["raw_error_ps"] < 32
    # the run is sampled every 5 ps, so edges are known to 5 ps
    assert figures["conversion_phase_error_ps"] == pytest.approx(5.0, abs=6)
    assert figures["fired_phase_error_ps"] == pytest.approx(5.0, abs=6)
    assert locked == pytest.approx(5e-12, abs=6e-12)
    assert figures["locked_phase_error_ps"] == pytest.approx(5.0, abs=6)
    assert power == pytest.approx(1.8e-3, rel=1e-3)


def test_mean_error_keeps_its_sign(capsys):
    ideal = [round(length / 0.0625) for length, _ in convert.PAIRS_NS]
    t, run, times = synthetic_run([code - 2 for code in ideal])
    convert.report(t, run, times, 1.8)
    figures = wave.parse_figures(capsys.readouterr().out)
    # every code two steps short, so the mean error is near -125 ps
    assert figures["mean_error_ps"] == pytest.approx(-125.0, abs=32)
    assert figures["interval_error_ps"] < 32


@pytest.mark.parametrize("first, second, worst", [(30.0, -45.0, -45.0), (-45.0, 30.0, -45.0), (25.0, 5.0, 25.0)])
def test_fired_error_keeps_the_largest_with_its_sign(capsys, first, second, worst):
    ideal = [round(length / 0.0625) for length, _ in convert.PAIRS_NS]
    t, run, times = synthetic_run(ideal, phase_ps=0.0)
    high = 1.8
    # ph16 late by `first` after the second pair's stop and by `second` after the fourth's
    for (stop, error) in ((times[1][1], first), (times[3][1], second)):
        edge = 1.025 + 4 * np.ceil((stop + 5 - 1.025) / 4)
        window = (t >= (edge + error * 1e-3) * 1e-9) & (t < (edge + 2.0 + error * 1e-3) * 1e-9)
        plain = (t >= edge * 1e-9) & (t < (edge + 2.0) * 1e-9)
        run["ph16p"][plain] = 0.0
        run["ph16p"][window] = high
        run["ph16n"] = high - run["ph16p"]
    convert.report(t, run, times, 1.8)
    figures = wave.parse_figures(capsys.readouterr().out)
    assert figures["fired_phase_error_ps"] == pytest.approx(worst, abs=6)
    assert figures["conversion_phase_error_ps"] == pytest.approx(worst, abs=6)


def test_report_fails_when_ready_is_low():
    t, run, times = synthetic_run([66, 155, 245, 398], ready_high=False)
    with pytest.raises(convert.BenchError):
        convert.report(t, run, times, 1.8)


def test_report_fails_on_a_missing_done():
    t, run, times = synthetic_run([66, 155, 245, 398])
    run["done"][t > times[2][1] * 1e-9] = 0.0
    with pytest.raises(convert.BenchError):
        convert.report(t, run, times, 1.8)


def test_stagger_steps_in_order_and_sign():
    t = np.arange(0, 20e-9, 1e-12)
    taps = [square(t, [5.3 + step, 15.3 + step]) for step in (0.0, 0.060, 0.125, 0.195)]
    steps = convert.stagger_steps(t, [5e-9, 15e-9], taps, 0.0)
    assert (steps * 1e12).ravel() == pytest.approx([60, 65, 70, 60, 65, 70], abs=2)
    swapped = convert.stagger_steps(t, [5e-9], [taps[1], taps[0], taps[2], taps[3]], 0.0)
    assert swapped[0] * 1e12 == pytest.approx([-60, 125, 70], abs=2)


def test_stagger_steps_need_every_tap():
    t = np.arange(0, 20e-9, 1e-12)
    taps = [square(t, [5.3 + 0.0625 * k]) for k in range(3)] + [np.full_like(t, -1.0)]
    with pytest.raises(convert.BenchError):
        convert.stagger_steps(t, [5e-9], taps, 0.0)


@pytest.mark.parametrize("late, worst", [(0.080, 17.5), (0.045, 17.5)])
def test_stagger_error_is_the_largest_either_way(capsys, late, worst):
    ideal = [round(length / 0.0625) for length, _ in convert.PAIRS_NS]
    t, run, times = synthetic_run(ideal)
    # one stop chain's last tap late or early by 17.5 ps
    stop = times[2][1]
    tap = np.zeros_like(t)
    for pair in times:
        shift = late if pair[1] == stop else 0.0625
        edge = pair[1] + 0.3 + 2 * 0.0625 + shift
        tap[(t >= edge * 1e-9) & (t < (edge + 1.0) * 1e-9)] = 1.8
    run["stop_tap3"] = tap
    convert.report(t, run, times, 1.8)
    figures = wave.parse_figures(capsys.readouterr().out)
    assert figures["stagger_step_error_ps"] == pytest.approx(worst, abs=6)


def test_phase_delays_after_the_reference():
    t = np.arange(0, 40e-9, 1e-12)
    ref = square(t, [1.0 + 4 * k for k in range(10)])
    phase = square(t, [1.3 + 4 * k for k in range(10)])
    assert convert.phase_delays(t, ref, phase, (2e-9, 30e-9), 0.0) == pytest.approx([0.3e-9] * 7, abs=2e-12)
    with pytest.raises(convert.BenchError):
        convert.phase_delays(t, ref, phase, (33.5e-9, 34.5e-9), 0.0)


def test_phase_delays_near_a_period_do_not_wrap():
    t = np.arange(0, 40e-9, 1e-12)
    ref = square(t, [1.0 + 4 * k for k in range(10)])
    # edges alternate 10 ps either side of the next reference edge
    phase = square(t, [4.99 + 4 * k + (0.02 if k % 2 else 0.0) for k in range(8)], width_ns=1.0)
    delays = convert.phase_delays(t, ref, phase, (2e-9, 34e-9), 0.0)
    assert np.ptp(delays) == pytest.approx(20e-12, abs=3e-12)


@pytest.mark.parametrize("moves, worst", [((0.020, -0.012), 20.0), ((-0.012, 0.020), 20.0), ((0.0, -0.031), 31.0)])
def test_load_shift_is_the_largest_either_way(capsys, moves, worst):
    ideal = [round(length / 0.0625) for length, _ in convert.PAIRS_NS]
    t, run, times = synthetic_run(ideal)
    high = 1.8
    # ph5 moves by the first amount while pair 3 converts and ph11 by the second during pair 4
    for (start, stop), k, move in ((times[2], 5, moves[0]), (times[3], 11, moves[1])):
        fired = (t > (start + 0.4) * 1e-9) & (t < stop * 1e-9)
        shifted = np.interp(t - move * 1e-9, t, run[f"ph{k}p"])
        run[f"ph{k}p"] = np.where(fired, shifted, run[f"ph{k}p"])
        run[f"ph{k}n"] = high - run[f"ph{k}p"]
    convert.report(t, run, times, 1.8)
    figures = wave.parse_figures(capsys.readouterr().out)
    assert figures["latch_load_shift_ps"] == pytest.approx(worst, abs=6)
