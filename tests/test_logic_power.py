from pathlib import Path

import pytest

from listra import logic_power as power

CASES = Path(__file__).parent / "cases"


def test_port_order_with_continuation():
    ports = power.read_subckt_ports(CASES / "power_cells.spice")
    assert ports["sky130_fd_sc_hd__inv_1"] == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert ports["sky130_fd_sc_hd__nand2_1"] == ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]


def test_missing_cell_file_fails():
    with pytest.raises(power.PowerError):
        power.read_subckt_ports(CASES / "no_such.spice")


def test_netlist_is_read():
    inputs, outputs, instances, aliases = power.parse_netlist((CASES / "power_netlist.v").read_text())
    assert inputs == ["a", "b[1]", "b[0]"]
    assert outputs == ["y"]
    assert instances[0] == ("sky130_fd_sc_hd__nand2_1", "_1_", {"A": "a", "B": "b[0]", "Y": "inner.net"})
    assert aliases == []


def test_garbled_netlist_fails():
    with pytest.raises(power.PowerError):
        power.parse_netlist((CASES / "power_netlist_garbled.v").read_text())


def test_net_loads():
    parsed = power.parse_netlist((CASES / "power_netlist.v").read_text())
    loads, sinks = power.net_loads(parsed)
    # inner.net: driver and one sink; y: driver and the output port
    assert loads["inner.net"] == pytest.approx(power.wire_load_ff(2) + power.SINK_PIN_FF)
    assert loads["y"] == pytest.approx(power.wire_load_ff(2) + power.OUTPUT_LOAD_FF)


def test_function_and_sensitising_input():
    function = "(!A1&!B1) | (!A2&!B1)"
    table = [power.evaluate(function, {"A1": a, "A2": b, "B1": c}) for a in (0, 1) for b in (0, 1) for c in (0, 1)]
    assert table == [1, 0, 1, 0, 1, 0, 0, 0]
    assert power.sensitising(function, ["A1", "A2", "B1"]) == ("A1", {"A2": 1, "B1": 0})


def test_constant_function_fails():
    with pytest.raises(power.PowerError):
        power.sensitising("(A&!A)", ["A"])


def test_unreadable_function_fails():
    with pytest.raises(power.PowerError):
        power.evaluate("A % B", {"A": 1, "B": 0})


def test_thermometer_levels():
    bits = power.levels(6)
    assert sum(bits) == 8
    assert bits[6] == 1 and bits[7] == 0 and bits[15] == 1 and bits[14] == 0


def test_example_code_from_the_logic_notes():
    # start 0.1 ns after a rising edge, stop 9.7 ns later: 2 periods and fine sums 1 and 28
    assert power.expected_code(50.1, 59.8) == 155
    assert power.expected_code(59.8, 50.1) == -155


def test_vcd_toggles_in_a_window():
    changes = power.read_vcd((CASES / "power_activity_vcd.txt").read_text())
    full = power.toggles(changes, (0, 5))
    assert full == {"clk": 4, "b[1]": 2, "b[0]": 1, "inner.net": 1}
    assert power.toggles(changes, (1.5, 3.5))["clk"] == 2


def test_garbled_vcd_fails():
    text = (CASES / "power_activity_vcd.txt").read_text().replace("1#", "?#")
    with pytest.raises(power.PowerError):
        power.read_vcd(text)


def test_measured_values():
    text = "measured q_idle -2.5E-12\nmeasured q_conversion -1e-11\n"
    assert power.parse_measured(text, ["q_idle", "q_conversion"]) == {"q_idle": -2.5e-12, "q_conversion": -1e-11}
    with pytest.raises(power.PowerError):
        power.parse_measured(text, ["q_idle", "arm_fall"])
    with pytest.raises(power.PowerError):
        power.parse_measured("measured q_idle nan-ish\n", ["q_idle"])


def test_cell_energies_from_supply_charge():
    setups = {"a_logic": ("logic", "A", {}, 5.0), "b_flop": ("flop", "CLK", 5.0)}
    measured = {"q_switch_0": -20e-15, "q_quiet_0": -1e-18, "q_hold1": -40e-15, "q_toggle1": -100e-15}
    energies = power.cell_energies(measured, setups, 2.0)
    # 20 fC at 2 V over two transitions, less 4 ns of leakage at 1 fC per ns
    assert energies["a_logic"]["leakage"] == pytest.approx(2e-9)
    assert energies["a_logic"]["transition"] == pytest.approx((40e-15 - 8e-18) / 2)
    assert energies["b_flop"]["period"] == pytest.approx(40e-15)
    assert energies["b_flop"]["q_transition"] == pytest.approx(60e-15)


def test_power_known_answer():
    times = {"idle": (0.0, 40.0), "conversion": (40.0, 104.0)}
    energies = {power.CLOCK_BUFFER: {"transition": 1e-12}, "gate": {"transition": 10e-15, "leakage": 0.0},
                "flop": {"period": 20e-15, "q_transition": 30e-15}}
    cells = {"g1": "gate", "f1": "flop"}
    counts = {"idle": {"g1": 10, "f1": 0}, "conversion": {"g1": 16, "f1": 4}}
    idle, conversion, total = power.logic_power(energies, counts, cells, times, 1.8)
    # idle: 10 periods of 2 pJ clock and 20 fJ flop, and 100 fJ of gate toggles, over 40 ns
    assert idle == pytest.approx((10 * 2e-12 + 10 * 20e-15 + 100e-15) / 40e-9)
    # conversion adds 6 gate toggles and 4 Q transitions to the idle rate
    assert conversion == pytest.approx(6 * 10e-15 + 4 * 30e-15)
    assert total == pytest.approx(idle + conversion * 1e6)


def test_clock_gate_energies():
    setups = {"c_gate": ("gate", "CLK", 50.0)}
    measured = {"q_hold0": -20e-15, "q_toggle0": -140e-15}
    energies = power.cell_energies(measured, setups, 2.0)
    # held off: two periods of its own clock; held on: four gated-clock transitions more
    assert energies["c_gate"]["period"] == pytest.approx(20e-15)
    assert energies["c_gate"]["q_transition"] == pytest.approx(60e-15)


def test_gated_flop_is_charged_only_its_pulses():
    times = {"idle": (0.0, 40.0), "conversion": (40.0, 104.0)}
    energies = {power.CLOCK_BUFFER: {"transition": 0.0}, "flop": {"period": 20e-15, "q_transition": 0.0}}
    counts = {"idle": {"f1": 0}, "conversion": {"f1": 0}}
    clocked = {"idle": {"f1": 0}, "conversion": {"f1": 3}}
    idle, conversion, _ = power.logic_power(energies, counts, {"f1": "flop"}, times, 1.8, clocked=clocked)
    assert idle == pytest.approx(0.0)
    assert conversion == pytest.approx(3 * 20e-15)


def test_plan_clears_the_taps_after_the_stop():
    times = power.plan()
    # start 0.1 ns after edge 28, stop 9.7 ns later, taps clear 0.6 ns after edge 33
    assert times["stop"] == pytest.approx(123.8)
    assert times["clear"] - times["stop"] == pytest.approx(10.8)
    events = power.input_events(times)
    assert events["locked"] == (1, [])
    assert events["stop_tap"] == (0, [(times["stop"], 1), (times["clear"], 0)])
