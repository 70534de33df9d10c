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


def waveforms(code, done_at=10e-9, level=0.9):
    t = np.arange(0, 20e-9, 10e-12)
    done = np.where(t > done_at, 1.8, 0.0)
    bits = [np.where(t > done_at - 1e-9, 1.8 * ((code >> k) & 1), 0.0) for k in range(14)]
    return t, done, bits


def test_decode_reads_lsb_first():
    t, done, bits = waveforms(0b00000001000010)
    edges, codes = convert.decode_codes(t, done, bits, 0.9)
    assert codes == [66]
    assert edges[0] == pytest.approx(10e-9, abs=20e-12)
    _, reversed_codes = convert.decode_codes(t, done, bits[::-1], 0.9)
    assert reversed_codes != [66]


def test_decode_without_done_reads_nothing():
    t, done, bits = waveforms(66, done_at=30e-9)
    _, codes = convert.decode_codes(t, done, bits, 0.9)
    assert codes == []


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


def test_phase_error_sign_late_and_early():
    t = np.arange(0, 40e-9, 1e-12)
    ph0 = square(t, [0.5 + 4 * k for k in range(10)])
    late = square(t, [4.52 + 4 * k for k in range(8)])
    early = square(t, [4.48 + 4 * k for k in range(8)])
    assert convert.phase_errors(t, ph0, late, (1e-9, 30e-9)) == pytest.approx([20e-12] * 7, abs=2e-12)
    assert convert.phase_errors(t, ph0, early, (1e-9, 30e-9)) == pytest.approx([-20e-12] * 7, abs=2e-12)


def test_phase_error_needs_edges_in_the_window():
    t = np.arange(0, 10e-9, 1e-12)
    ph0 = square(t, [0.5, 4.5])
    with pytest.raises(convert.BenchError):
        convert.phase_errors(t, ph0, ph0, (6e-9, 8e-9))


def test_deck_fields_must_all_be_filled():
    assert convert.fill_deck("a @X@ b {vdda}", {"X": 1}) == "a 1 b {vdda}"
    with pytest.raises(convert.BenchError):
        convert.fill_deck("a @X@ @Y@", {"X": 1})


def test_pwl_edges_rise_at_the_given_times():
    points = convert.pwl_for([10.0], width_ns=2.0, high="1").split()
    times = [float(value.rstrip("n")) for value in points[0::2]]
    values = points[1::2]
    assert times == pytest.approx([0, 9.975, 10.025, 11.975, 12.025])
    assert values == ["0", "0", "1", "1", "0"]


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


def test_settled_phase_error_is_a_mean_of_the_last_edges():
    t = np.arange(0, 60e-9, 1e-12)
    ph0 = square(t, [0.5 + 4 * k for k in range(16)])
    # ph16 early by 30 ps for the first edges, 10 ps late for the last ten
    ph16 = square(t, [4.5 + 4 * k + (-0.03 if k < 4 else 0.01) for k in range(14)])
    assert convert.settled_phase_error(t, ph0, ph16, 58e-9) == pytest.approx(10e-12, abs=1e-12)
    with pytest.raises(convert.BenchError):
        convert.settled_phase_error(t, ph0, ph16, 20e-9)


PORTS = ["vdda", "vccd", "vss", "ref_clk", "rst_n", "locked"]


def test_ports_of_the_top_level_are_read_with_continuations():
    text = "* top\n.subckt listra vdda vccd vss\n+ done Ready\n+ locked\nX1 a b c\n.ends\n"
    assert convert.subckt_ports(text, "listra") == ["vdda", "vccd", "vss", "done", "ready", "locked"]
    with pytest.raises(convert.BenchError):
        convert.subckt_ports(text, "other")


def test_state_maps_ports_and_inner_nets():
    text = """* Intermediate Transient Solution
* Recorded at simulation time: 3.01e-07
.ic v(vdda) = 1.79
.ic v(vdda_pin) = 1.8
.ic v(ref_source) = 0
.ic v(rst_n) = 1.8
.ic v(vctrl) = 0.874
.ic v(xdll.xbias.timer) = 1.6
.ic v(xstart_bank0.x3.xp) = 1.8
.ic v(locked) = 1.79
"""
    state = convert.macro_state(text, PORTS).splitlines()
    assert state == [".ic v(vdda)=1.79", ".ic v(xtop.vctrl)=0.874", ".ic v(xtop.xdll.xbias.timer)=1.6",
                     ".ic v(xtop.xstart_bank0.x3.xp)=1.8", ".ic v(locked)=1.79"]


def test_state_of_a_merged_load_goes_to_every_bank():
    state = convert.macro_state(".ic v(vctrl) = 0.87\n.ic v(xloads5.tail) = 1.1\n.ic v(xloads6.tail) = 1.2\n", PORTS)
    tails = [line for line in state.splitlines() if "tail" in line]
    assert len(tails) == 16
    assert ".ic v(xtop.xstart_bank0.x5.tail)=1.1" in tails
    assert ".ic v(xtop.xstop_bank3.x5.tail)=1.1" in tails
    assert ".ic v(xtop.xstop_bank3.x6.tail)=1.2" in tails


def test_state_of_the_merged_chains_goes_to_both():
    state = convert.macro_state(".ic v(vctrl) = 0.87\n.ic v(xstaggers.vbps) = 0.9\n.ic v(start_tap2) = 0.01\n", PORTS)
    lines = state.splitlines()
    assert ".ic v(xtop.xstart_stagger.vbps)=0.9" in lines
    assert ".ic v(xtop.xstop_stagger.vbps)=0.9" in lines
    assert ".ic v(xtop.start_tap2)=0.01" in lines
    assert ".ic v(xtop.stop_tap2)=0.01" in lines


def test_state_must_hold_vctrl_and_read_cleanly():
    with pytest.raises(convert.BenchError):
        convert.macro_state(".ic v(vdda) = 1.8\n", PORTS)
    with pytest.raises(convert.BenchError):
        convert.macro_state(".ic v(vctrl) = 0.87\n.ic v(xdll.hold) = abc\n", PORTS)
    with pytest.raises(convert.BenchError):
        convert.macro_state(".ic v(vctrl) = 0.87\nvdda 1.8\n", PORTS)


def test_lock_end_must_meet_a_reference_edge():
    assert convert.lock_end_ns("title\n.control\ntran 50p 301n\n.endc\n") == pytest.approx(301.0)
    with pytest.raises(convert.BenchError):
        convert.lock_end_ns("title\n.control\ntran 50p 300n\n.endc\n")
    with pytest.raises(convert.BenchError):
        convert.lock_end_ns("title\n.control\nop\n.endc\n")


def test_lock_deck_gets_models_and_writes_its_state():
    deck = convert.lock_deck("LISTRA lock\n.include \"$ROOT/x.spice\"\n.control\ntran 50p 301n\n.endc\n.end\n",
                             "/h.spice", "/n.spice", "/root", "state.ic")
    lines = deck.splitlines()
    assert lines[:4] == ["LISTRA lock", ".include \"/h.spice\"", ".include \"/n.spice\"", ".include \"/root/x.spice\""]
    assert lines.index("wrnodev state.ic") == lines.index(".endc") - 1


def test_report_fails_when_ready_is_low():
    t, run, times = synthetic_run([66, 155, 245, 398], ready_high=False)
    with pytest.raises(convert.BenchError):
        convert.report(t, run, times, 1.8)


def test_report_fails_on_a_missing_done():
    t, run, times = synthetic_run([66, 155, 245, 398])
    run["done"][t > times[2][1] * 1e-9] = 0.0
    with pytest.raises(convert.BenchError):
        convert.report(t, run, times, 1.8)


def test_log_errors_include_a_lost_initial_condition():
    log = "Warning: redefinition of .subckt x, ignored\nWarning : IC on non-existent node - xtop.locked, ignored\n"
    assert len(convert.log_errors(log)) == 1
    assert convert.log_errors("Error: time reversal (1->0.9) in Icarus Shim VPI!\n")
    assert convert.log_errors("Note: Simulation executed from .control section\n") == []


def test_log_errors_include_cosimulation_warnings():
    log = ("WARNING: output scheduled with impossible delay (-1e-12) at 1e-08/1.1e-08.\n"
           "WARNING: client simulator requested output in the past: 1e-08 < 1.1e-08\n"
           "Warning simulated event is in the past:\n"
           "XSPICE time is behind vtime:\n"
           "Error: Event queue overflow at 1.000000e-08.\n"
           "Warning: redefinition of .subckt listra_delay_cell, ignored\n")
    assert len(convert.log_errors(log)) == 5


def test_idle_state_covers_every_bank_and_latch():
    lines = convert.idle_latch_state(1.71).splitlines()
    assert len(lines) == 8 * 17 * 6 + 8 * 6
    assert ".ic v(xtop.xstop_bank1.pclk)=0" in lines
    assert ".ic v(xtop.xstart_bank2.pclkb)=1.71" in lines
    assert ".ic v(xtop.xstart_bank0.x0.outm)=1.71" in lines
    assert ".ic v(xtop.xstop_bank3.x16.rstn)=0" in lines
    assert ".ic v(xtop.xstop_bank2.x5.b1)=1.71" in lines
    assert not any(".q)" in line or ".qb)" in line for line in lines)


def test_state_supply_reads_vdda_and_fails_without_it():
    assert convert.state_supply(".ic v(vctrl) = 0.87\n.ic v(vdda) = 1.7893\n") == pytest.approx(1.7893)
    with pytest.raises(convert.BenchError):
        convert.state_supply(".ic v(vctrl) = 0.87\n")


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
