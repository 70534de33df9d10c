import json
from pathlib import Path

import pytest

from listra import crossings
from listra.crossings import CROSSINGS, CrossingError

CASES = Path(__file__).parent / "cases"
BY_NAME = {c.name: c for c in CROSSINGS}


# Split supplies
def test_inputs_take_the_vccd_level_on_a_vdda_rail():
    low = BY_NAME["vdda_low"]
    assert crossings.settings(low, "inputs") == ("tt", "nominal", 27, 1.71, 1.89)
    assert crossings.settings(BY_NAME["vdda_high"], "inputs") == ("tt", "nominal", 27, 1.89, 1.71)


def test_one_supply_benches_share_the_tt_run_at_their_own_supply():
    assert crossings.corner_of(BY_NAME["vdda_low"], "vdda") == "tt_1v71"
    assert crossings.corner_of(BY_NAME["vdda_low"], "vccd") == "tt_1v89"
    assert crossings.corner_of(BY_NAME["vdda_high"], "vdda") == "tt_1v89"
    assert crossings.corner_of(BY_NAME["vdda_high"], "vccd") == "tt_1v71"
    assert crossings.corner_of(BY_NAME["vdda_low"], "inputs") == "vdda_low"


def test_passives_swap_only_where_asked():
    corners = crossings.corners()
    assert corners["ff_rc_high_cold"] == ("ff", "high", -40, 1.89, 1.89)
    assert corners["ss_rc_low_hot"] == ("ss", "low", 100, 1.71, 1.71)
    assert corners["ss_1v89_cold"] == ("ss", "high", -40, 1.89, 1.89)
    config = crossings.scratch_config()
    assert config.count("[[corner]]") == len(corners)
    assert 'name = "ff_rc_high_hot"\nprocess = "ff"\nvdd = 1.89\ntemp = 100\nres = "high"' in config


# Pump figures
def test_pump_ratio_is_read_at_the_nearest_point_to_lock():
    text = (CASES / "cp_ratio_points.log").read_text()
    assert crossings.cp_ratio_figures(text, 0.84)["ratio_code0"] == 0.89
    assert crossings.cp_ratio_figures(text, 0.84)["saturation_margin_min_v"] == -0.20
    assert crossings.cp_ratio_figures(text, 0.97)["ratio_code0"] == 0.87
    figures = crossings.cp_ratio_figures(text, 0.91)
    assert figures["vctrl_point_v"] == 0.9
    assert figures["ratio_code0"] == 0.88
    assert figures["ratio_code8"] == 1.02
    assert figures["ratio_code15"] == 1.15
    # -0.20 at 0.85 V must not count
    assert figures["saturation_margin_min_v"] == 0.03


# Limits
@pytest.mark.parametrize("value, low, high, ok", [
    (-21.5, -20, 20, False), (21.5, -20, 20, False), (19.9, -20, 20, True),
    (0.9, 1, None, False), (1, 1, None, True), (151, None, 150, False), (None, None, 150, False),
])
def test_judge(value, low, high, ok):
    assert crossings.judge(value, low, high) is ok


def test_values_keep_a_missing_figure_as_none():
    values = crossings.read_values(CASES / "crossings_values.csv")
    assert values == {"lock_overlap": 188.4, "phase_error": -21.5, "locked_held": None}


def test_garbled_or_missing_values_fail(tmp_path):
    with pytest.raises(CrossingError):
        crossings.read_values(CASES / "crossings_values_garbled.csv")
    with pytest.raises(CrossingError):
        crossings.read_values(tmp_path / "values.csv")


# Whole table on made-up runs
def make_runs(root, figure=lambda bench, row, corner: 1.0, skip=None, crashed=None):
    limits = crossings.load_limits()
    for bench, corner in crossings.plan():
        if (bench, corner) == skip:
            continue
        folder = root / corner
        where = f"{corner}_vctrl_bias_0.874" if bench in crossings.VCTRL_PARAMETER else corner
        logs = folder / bench / "spec" / bench / where
        logs.mkdir(parents=True)
        if (bench, corner) == crashed:
            (folder / f"{bench}.log").write_text(f"{bench} {corner}: ngspice: timestep too small\n")
            record = {"command": "signoff sim", "returncode": 1, "commit": "abc1234", "cpu_s": 1.0}
            (folder / f"{bench}.json").write_text(json.dumps(record))
            continue
        rows = crossings.bench_rows(bench, limits)
        lines = ["row,where,value,unit,netlist"]
        lines += [f"{row},{corner},{figure(bench, row, corner)},,schematic" for row in rows]
        (folder / bench / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
        names = next(b.figures for b in crossings.BENCHES if b.name == bench)
        text = "".join(f"{name} = 2.5\n" for name in names)
        if bench == "cp_ratio":
            text = (CASES / "cp_ratio_points.log").read_text()
        if bench == "lock_detect":
            text += "fundamental_vctrl = 0.874\n"
        (logs / "run.log").write_text(text)
        (folder / f"{bench}.log").write_text(f"{bench} {corner}: done\n")
        record = {"command": f"signoff sim x {bench} --corner {corner}", "returncode": 0,
                  "commit": "abc1234", "cpu_s": 60.0, "wall_s": 61.0}
        (folder / f"{bench}.json").write_text(json.dumps(record))


def test_table_marks_a_missed_row(tmp_path):
    def figure(bench, row, corner):
        if row == "phase_error" and corner == "ss_rc_low_cold":
            return -20.5
        return {"lock_overlap": 100, "pfd_wrong_pairings": 0, "cp_buffer_phase_margin": 90,
                "locked_held": 0, "locked_periods": 1.0, "startup": 20, "lock_time": 200,
                "edge_odd_sequences": 0}.get(row, 1.0)
    make_runs(tmp_path, figure)
    output = tmp_path / "crossings.rst"
    text = crossings.table(runs=str(tmp_path), output=str(output))
    assert text.startswith(".. Generated by listra/crossings.py")
    assert "ss_rc_low_cold\n     - phase_error -20.5 (-20 to 20 ps)" in text
    assert text.count("(missed)") == 1
    assert "commit abc1234." in text


def test_missing_run_fails(tmp_path):
    make_runs(tmp_path, skip=("latch", "tt_hot"))
    with pytest.raises(CrossingError, match="latch did not run at tt_hot"):
        crossings.collect(runs=str(tmp_path))


def test_missing_allowed_only_when_named(tmp_path):
    make_runs(tmp_path, skip=("line_delay", "tt_hot"))
    limits, results = crossings.collect(runs=str(tmp_path), not_run={"line_delay": "too long"})
    assert results[("line_delay", "tt_hot")][1][0] == "not run"
    with pytest.raises(CrossingError):
        crossings.collect(runs=str(tmp_path), not_run={"latch": "too long"})


# Stagger steps at lock
def test_stagger_steps_interpolate_in_speed():
    text = (CASES / "stagger_points.log").read_text()
    figures = crossings.stagger_figures(text, 0.874)
    assert figures["lock_step2_ps"] == 60
    assert figures["lock_step_error_ps"] == pytest.approx(17.5)
    # halfway between 100 ps and 70 ps in speed is 82.4 ps, not 85 ps
    figures = crossings.stagger_figures(text, 0.862)
    assert figures["lock_step1_ps"] == pytest.approx(1 / (0.5 / 100 + 0.5 / 70))
    # a little below the sweep it carries on from 0.85 V and 0.874 V
    figures = crossings.stagger_figures(text, 0.838)
    assert figures["lock_step1_ps"] == pytest.approx(1 / (1.5 / 100 - 0.5 / 70))
    assert crossings.stagger_figures(text, 0.80) == {}
    assert crossings.stagger_figures(text, 1.9) == {}


def test_crashed_bench_is_shown_as_failed(tmp_path):
    make_runs(tmp_path, crashed=("latch", "tt_hot"))
    limits, results = crossings.collect(runs=str(tmp_path))
    corner, cells, misses, record = results[("latch", "tt_hot")]
    assert cells[0] == "failed"
    assert misses == ["bench failed (latch tt_hot: ngspice: timestep too small)"]


def test_values_missing_from_a_clean_exit_fail(tmp_path):
    make_runs(tmp_path)
    (tmp_path / "tt_hot" / "latch" / "spec" / "values.csv").unlink()
    with pytest.raises(CrossingError, match="missing"):
        crossings.collect(runs=str(tmp_path))
