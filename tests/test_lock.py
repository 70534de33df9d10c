import numpy as np
import pytest

from listra import lock

PERIOD = 4e-9
EDGE = 40e-12
SUPPLY = 1.8
FIRST_EDGE = 12e-9


class Run:
    """Piecewise-linear waveforms of a locked line, written as ngspice wrdata files."""

    def __init__(self, periods=40, settled=7e-12, slot_offsets=None, overlap=125e-12, late_kick=None,
                 locked_period=12, locked_drop=None, kick=40e-12):
        self.periods = periods
        self.signals = {name: [(0.0, 0.0)] for name in lock.LOOP_NAMES + lock.PHASE_NAMES}
        self.signals["vdda"] = [(0.0, 0.0), (10e-9, SUPPLY)]
        self.signals["vctrl"] = [(0.0, 0.9)]
        self.signals["hold"] = [(0.0, 0.0)]
        self.locked_at = FIRST_EDGE + locked_period * PERIOD + 0.5e-9
        self.signals["locked"] = [(0.0, 0.0), (self.locked_at - EDGE / 2, 0.0), (self.locked_at + EDGE / 2, SUPPLY)]
        if locked_drop is not None:
            drop = FIRST_EDGE + locked_drop * PERIOD + 0.5e-9
            self.signals["locked"] += [(drop - EDGE / 2, SUPPLY), (drop + EDGE / 2, 0.0)]
        offsets = np.zeros(16) if slot_offsets is None else np.asarray(slot_offsets, dtype=float)
        for n in range(periods):
            start = FIRST_EDGE + n * PERIOD
            error = settled if n >= 6 else -1e-9 * 0.5 ** n
            if late_kick is not None and n == periods - late_kick:
                error += kick
            widths = PERIOD / 16 + offsets[:15]
            arrivals = start + np.concatenate([[0.0], np.cumsum(widths)])
            for i in range(16):
                self.pulse(f"bph{i}", arrivals[i])
            self.pulse("bph16", start + PERIOD + error)
            self.rise("ph16", start + PERIOD + error + 20e-12)
            self.rise("up", start + 100e-12)
            self.rise("dn", start + 100e-12)
            self.fall("up", start + 100e-12 + overlap)
            self.fall("dn", start + 100e-12 + overlap)
            self.fall("ph16", start + PERIOD + error + PERIOD / 2)

    def ramp(self, name, time, low, high):
        points = self.signals[name]
        points.append((time - EDGE / 2, low))
        points.append((time + EDGE / 2, high))

    def rise(self, name, time):
        self.ramp(name, time, 0.0, SUPPLY)

    def fall(self, name, time):
        self.ramp(name, time, SUPPLY, 0.0)

    def pulse(self, phase, time):
        self.rise(phase + "p", time)
        self.fall(phase + "n", time)
        self.fall(phase + "p", time + PERIOD / 2)
        self.rise(phase + "n", time + PERIOD / 2)

    def write(self, folder):
        end = FIRST_EDGE + (self.periods + 1) * PERIOD
        for name in ("bph16p", "bph16n", "ph16", "up", "dn"):
            self.signals[name][0] = (0.0, SUPPLY if name == "bph16n" else 0.0)
        for i in range(16):
            self.signals[f"bph{i}n"][0] = (0.0, SUPPLY)
        grid = sorted({time for points in self.signals.values() for time, _ in points} | {end})
        grid = np.array(grid)

        def values(name):
            points = sorted(self.signals[name])
            times = np.array([p[0] for p in points])
            levels = np.array([p[1] for p in points])
            return np.interp(grid, times, levels)

        for file, names in (("lock_loop.txt", lock.LOOP_NAMES), ("lock_phases.txt", lock.PHASE_NAMES)):
            columns = []
            for name in names:
                columns += [grid, values(name)]
            np.savetxt(folder / file, np.column_stack(columns))
        return folder


def figures(folder, *flags):
    t, loop, phases = lock.read_run(str(folder))
    if "--mismatch" in flags:
        return lock.measure_mismatch(t, loop, phases)
    return lock.measure_lock(t, loop, phases)


def test_known_lock(tmp_path):
    offsets = np.zeros(16)
    offsets[3] = 20e-12
    offsets[9] = -12e-12
    found = figures(Run(slot_offsets=offsets).write(tmp_path))
    assert found["phase_error_ps"] == pytest.approx(7.0, abs=0.2)
    assert found["locked_periods"] == pytest.approx((PERIOD + 7e-12) / PERIOD, abs=1e-4)
    assert found["slot_dnl_ps"] == pytest.approx(20.0, abs=0.2)
    assert found["slot_inl_ps"] == pytest.approx(20.0, abs=0.2)
    assert found["overlap_ps"] == pytest.approx(125.0, abs=0.5)
    # first ph16 edge: one period less the 1 ns start error, 20 ps after the buffered one
    assert found["startup_ns"] == pytest.approx((FIRST_EDGE + PERIOD - 1e-9 + 20e-12 - 9e-9) * 1e9, abs=0.01)


def test_lock_time_counts_to_the_settled_edge(tmp_path):
    found = figures(Run().write(tmp_path))
    # period 6 is the first within 10 ps; its comparison ends on ph0 edge 7
    assert found["lock_ns"] == pytest.approx((FIRST_EDGE + 7 * PERIOD - 9e-9) * 1e9, abs=0.01)


@pytest.mark.parametrize("rise, delay", [(12, 5.125), (3, -3.875)])
def test_locked_counts_periods_from_the_lock_edge(tmp_path, rise, delay):
    # lock edge at ph0 edge 7; locked rises half a nanosecond after ph0 edge `rise`
    found = figures(Run(locked_period=rise).write(tmp_path))
    assert found["locked_delay_periods"] == pytest.approx(delay, abs=0.01)
    assert found["locked_drops"] == 0


def test_locked_drops_are_counted(tmp_path):
    found = figures(Run(locked_drop=20).write(tmp_path))
    assert found["locked_drops"] == 1


def test_locked_that_never_rises_fails(tmp_path):
    run = Run()
    run.signals["locked"] = [(0.0, 0.0)]
    run.write(tmp_path)
    assert lock.main([str(tmp_path)]) == 1


def test_slow_line_gives_positive_error_and_fast_negative(tmp_path):
    (tmp_path / "slow").mkdir()
    (tmp_path / "fast").mkdir()
    slow = figures(Run(settled=15e-12).write(tmp_path / "slow"))
    fast = figures(Run(settled=-15e-12).write(tmp_path / "fast"))
    assert slow["phase_error_ps"] == pytest.approx(15.0, abs=0.2)
    assert fast["phase_error_ps"] == pytest.approx(-15.0, abs=0.2)


@pytest.mark.parametrize("first, second", [(30e-12, -22e-12), (-22e-12, 30e-12)])
def test_worst_slot_in_either_order(tmp_path, first, second):
    offsets = np.zeros(16)
    offsets[2] = first
    offsets[10] = second
    found = figures(Run(slot_offsets=offsets).write(tmp_path))
    assert found["slot_dnl_ps"] == pytest.approx(30.0, abs=0.3)
    # slot 15 absorbs the sum, so INL holds first from slot 2 to 9 and first + second after
    assert found["slot_inl_ps"] == pytest.approx(max(abs(first), abs(first + second)) * 1e12, abs=0.3)


def test_mismatch_reports_inl_and_phase_error(tmp_path):
    offsets = np.zeros(16)
    offsets[0] = 16e-12
    found = figures(Run(slot_offsets=offsets, settled=-9e-12).write(tmp_path), "--mismatch")
    assert list(found) == ["slot_inl_ps", "line_inl_ps", "phase_error_ps", "settle_move_ps"]
    assert found["settle_move_ps"] == pytest.approx(0.0, abs=0.1)
    assert found["slot_inl_ps"] == pytest.approx(16.0, abs=0.3)
    assert found["phase_error_ps"] == pytest.approx(-9.0, abs=0.2)
    # the line's own slots: slot 0 is 16 ps long, slot 15 takes the 9 ps early
    # ph16 and the 16 ps, so their mean is 9/16 ps short and the INL reaches
    # 16 + 15 x 9/16 ps at ph15
    assert found["line_inl_ps"] == pytest.approx(16.0 + 15 * 9.0 / 16, abs=0.3)


def test_line_inl_leaves_out_a_uniform_phase_error(tmp_path):
    # every element 1 ps slow: ph16 16 ps late, the line itself even
    found = figures(Run(settled=16e-12, slot_offsets=np.full(16, 1e-12)).write(tmp_path), "--mismatch")
    assert found["line_inl_ps"] == pytest.approx(0.0, abs=0.3)
    assert found["slot_inl_ps"] == pytest.approx(15.0, abs=0.3)
    assert found["phase_error_ps"] == pytest.approx(16.0, abs=0.2)


def test_missing_run_fails(tmp_path, capsys):
    assert lock.main([str(tmp_path)]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_garbled_run_fails(tmp_path, capsys):
    Run().write(tmp_path)
    (tmp_path / "lock_loop.txt").write_text(open("tests/cases/lock_loop_garbled.txt").read())
    assert lock.main([str(tmp_path)]) == 1
    assert lock.main(["--mismatch", str(tmp_path)]) == 1


def test_unsettled_end_fails(tmp_path):
    # a 40 ps kick three periods before the end lies inside the averaged periods
    Run(late_kick=3).write(tmp_path)
    assert lock.main([str(tmp_path)]) == 1


@pytest.mark.parametrize("kick", [2, 10])
def test_mismatch_run_still_moving_fails(tmp_path, kick):
    # a 40 ps kick in one period moves the mean of eight periods by 5 ps: two periods
    # before the end it lies in the last eight periods only, ten periods before in
    # the eight that end four periods earlier only
    Run(late_kick=kick).write(tmp_path)
    with pytest.raises(lock.WaveError, match="not settled"):
        figures(tmp_path, "--mismatch")


@pytest.mark.parametrize("kick, move", [(2, 0.5), (10, -0.5)])
def test_mismatch_settle_move_has_its_size_and_sign(tmp_path, kick, move):
    # a 4 ps kick moves one window's mean by 0.5 ps, within the 1 ps allowed: late
    # in the run it raises the last eight periods' mean, earlier the other's
    found = figures(Run(late_kick=kick, kick=4e-12).write(tmp_path), "--mismatch")
    assert found["settle_move_ps"] == pytest.approx(move, abs=0.05)


def test_mismatch_run_settled_before_both_windows_passes(tmp_path):
    # the kick lies before both windows
    found = figures(Run(late_kick=14).write(tmp_path), "--mismatch")
    assert found["settle_move_ps"] == pytest.approx(0.0, abs=0.1)
    assert found["phase_error_ps"] == pytest.approx(7.0, abs=0.2)


def test_short_run_fails(tmp_path):
    Run(periods=8).write(tmp_path)
    assert lock.main([str(tmp_path)]) == 1


def test_prints_figures(tmp_path, capsys):
    Run().write(tmp_path)
    assert lock.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    for name in ("startup_ns", "lock_ns", "locked_periods", "phase_error_ps", "slot_dnl_ps", "slot_inl_ps",
                 "overlap_ps", "locked_delay_periods", "locked_drops"):
        assert f"{name} = " in out


def test_window_check_finds_a_late_pulse():
    t = np.arange(0, 60e-9, 5e-12)
    period = 4e-9
    phase = np.mod(t - 1e-9, period)
    up = np.where((phase > 0.75e-9) & (phase < 0.85e-9), 1.8, 0.0)
    loop = {"vdda": np.full_like(t, 1.8), "up": up, "dn": up.copy()}
    assert len(lock.pulses_outside_window(t, loop, 550)) == 0
    late = np.where((np.mod(t - 1e-9, period) > 1.2e-9) & (np.mod(t - 1e-9, period) < 1.3e-9), 1.8, 0.0)
    loop["dn"] = late
    assert len(lock.pulses_outside_window(t, loop, 550)) > 0


def ramp_figures(folder):
    t, loop, phases = lock.read_run(str(folder))
    return lock.measure_ramp(t, loop, phases)


def test_ramp_reads_the_settled_error_and_when_locked_rose(tmp_path):
    found = ramp_figures(Run(settled=-6e-12, late_kick=3).write(tmp_path))
    assert found["phase_error_ps"] == pytest.approx((-6 * 8 + 40) / 8, abs=0.2)
    assert found["locked_rise_ns"] == pytest.approx((FIRST_EDGE + 12 * PERIOD + 0.5e-9) * 1e9, abs=0.01)
    assert found["locked_rise_vdda_v"] == pytest.approx(SUPPLY)
    # after locked rose the error runs from -6 ps to the kicked period's +34 ps
    assert found["locked_error_max_ps"] == pytest.approx(34.0, abs=0.2)
    assert found["locked_drops"] == 0


def test_ramp_counts_drops_and_fails_without_locked(tmp_path):
    dropped = tmp_path / "dropped"
    dropped.mkdir()
    assert ramp_figures(Run(locked_drop=20).write(dropped))["locked_drops"] == 1
    run = Run()
    run.signals["locked"] = [(0.0, 0.0)]
    with pytest.raises(lock.WaveError):
        ramp_figures(run.write(tmp_path))
