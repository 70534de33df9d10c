from pathlib import Path

import pytest

from listra import logic

CASES = Path(__file__).parent / "cases"


def read(name):
    return (CASES / name).read_text()


def test_clean_run():
    assert logic.parse_results(read("logic_pass.txt"), ("conversions", "failures")) == {"conversions": 2846, "failures": 0}


def test_failures_are_counted():
    assert logic.parse_results(read("logic_fail.txt"), ("failures",))["failures"] == 2


def test_count_must_match_fail_lines():
    text = read("logic_fail.txt").replace("result failures 2", "result failures 1")
    with pytest.raises(logic.LogicError):
        logic.parse_results(text, ("failures",))


def test_garbled_result_fails():
    with pytest.raises(logic.LogicError):
        logic.parse_results(read("logic_garbled.txt"), ("failures",))


def test_missing_result_fails():
    with pytest.raises(logic.LogicError):
        logic.parse_results(read("logic_pass.txt"), ("failures", "unknown_outputs"))


def test_run_that_stopped_early_fails():
    with pytest.raises(logic.LogicError):
        logic.parse_results(read("logic_unfinished.txt"), ("failures",))


def test_broken_source_fails(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module broken(; endmodule\n")
    with pytest.raises(logic.LogicError):
        logic.compile_sources([str(broken)], "broken", tmp_path / "broken.vvp")
