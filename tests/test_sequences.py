import numpy as np
import pytest

from listra import convert, sequences


def pulse(t, edges, width=2e-9, high=1.8):
    out = np.zeros_like(t)
    for edge in edges:
        out[(t >= edge) & (t < edge + width)] = high
    return out


def synthetic(starts, stops, dones, codes, releases=(), end=200e-9):
    t = np.arange(0, end, 10e-12)
    run = {"start": pulse(t, starts), "stop": pulse(t, stops), "done": np.zeros_like(t),
           "rst_n": np.full_like(t, 1.8)}
    for k in range(convert.CODE_BITS):
        run[f"code{k}"] = np.zeros_like(t)
    for done, code in zip(dones, codes):
        held = t >= done
        run["done"][held & (t < done + 8e-9)] = 1.8
        for k in range(convert.CODE_BITS):
            run[f"code{k}"][held] = 1.8 * ((code >> k) & 1)
    for low, back in releases:
        run["rst_n"][(t >= low) & (t < back)] = 0.0
    return t, run


def test_conversions_pair_each_done_with_its_start_and_stop():
    t, run = synthetic([10e-9, 60e-9], [19.7e-9, 75e-9], [50e-9, 110e-9], [155, 240])
    found = sequences.conversions(t, run, 0.9)
    assert [code for *_, code in found] == [155, 240]
    assert found[0][0] == pytest.approx(10e-9, abs=20e-12)
    assert found[1][1] == pytest.approx(75e-9, abs=20e-12)


def test_a_reset_start_is_not_paired_with_the_next_done():
    t, run = synthetic([10e-9, 30e-9], [20e-9, 39.7e-9], [80e-9], [155], releases=[(15e-9, 15.1e-9)])
    (start, stop, _, _), = sequences.conversions(t, run, 0.9)
    assert start == pytest.approx(30e-9, abs=20e-12)
    assert stop == pytest.approx(39.7e-9, abs=20e-12)


def test_two_starts_pair_with_the_first():
    t, run = synthetic([10e-9, 13e-9], [20e-9], [60e-9], [160])
    (start, *_), = sequences.conversions(t, run, 0.9)
    assert start == pytest.approx(10e-9, abs=20e-12)


def test_a_done_without_a_start_fails():
    t, run = synthetic([], [20e-9], [60e-9], [160])
    with pytest.raises(convert.BenchError):
        sequences.conversions(t, run, 0.9)


def test_wrong_code_in_both_directions():
    assert not sequences.wrong_code(0.0, 9.7e-9, 155)
    assert sequences.wrong_code(0.0, 9.7e-9, 151)
    assert sequences.wrong_code(0.0, 9.7e-9, 160)
    assert not sequences.wrong_code(0.0, 9.7e-9, 153)


def test_pwl_times_rise_strictly():
    for text in (sequences.reset_pwl([(0.0, 0.1), (70.0, 70.1)]), sequences.reset_pwl([], ramp_ns=10),
                 sequences.gate_pwl([(0.0, 30.0), (84.0, 100.0)]), sequences.gate_pwl([(5.0, 10.0)])):
        times = [float(word[:-1]) for word in text.split()[::2]]
        assert all(b > a for a, b in zip(times, times[1:])), text


def test_power_up_without_a_conversion_fails():
    t, run = synthetic([], [], [], [])
    run["locked"] = np.where(t > 50e-9, 1.8, 0.0)
    run["ready"] = np.where(t > 60e-9, 1.8, 0.0)
    with pytest.raises(convert.BenchError):
        sequences.judge_power_up(t, run, 0.9)


def test_power_up_counts_ready_before_locked_and_a_wrong_code():
    t, run = synthetic([70e-9], [79.7e-9], [110e-9], [170])
    run["locked"] = np.where(t > 65e-9, 1.8, 0.0)
    run["ready"] = np.where(t > 60e-9, 1.8, 0.0)
    wrong, count, _ = sequences.judge_power_up(t, run, 0.9)
    assert (wrong, count) == (2, 1)
