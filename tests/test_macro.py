import numpy as np
import pytest

from listra import macro


def square(t, edges_ns, width_ns=2.0):
    v = np.full_like(t, -1.0)
    for edge in edges_ns:
        v[(t >= edge * 1e-9) & (t < (edge + width_ns) * 1e-9)] = 1.0
    return v


def waveforms(code, done_at=10e-9, level=0.9):
    t = np.arange(0, 20e-9, 10e-12)
    done = np.where(t > done_at, 1.8, 0.0)
    bits = [np.where(t > done_at - 1e-9, 1.8 * ((code >> k) & 1), 0.0) for k in range(14)]
    return t, done, bits


def test_decode_reads_lsb_first():
    t, done, bits = waveforms(0b00000001000010)
    edges, codes = macro.decode_codes(t, done, bits, 0.9)
    assert codes == [66]
    assert edges[0] == pytest.approx(10e-9, abs=20e-12)
    _, reversed_codes = macro.decode_codes(t, done, bits[::-1], 0.9)
    assert reversed_codes != [66]


def test_decode_without_done_reads_nothing():
    t, done, bits = waveforms(66, done_at=30e-9)
    _, codes = macro.decode_codes(t, done, bits, 0.9)
    assert codes == []


def test_phase_error_sign_late_and_early():
    t = np.arange(0, 40e-9, 1e-12)
    ph0 = square(t, [0.5 + 4 * k for k in range(10)])
    late = square(t, [4.52 + 4 * k for k in range(8)])
    early = square(t, [4.48 + 4 * k for k in range(8)])
    assert macro.phase_errors(t, ph0, late, (1e-9, 30e-9)) == pytest.approx([20e-12] * 7, abs=2e-12)
    assert macro.phase_errors(t, ph0, early, (1e-9, 30e-9)) == pytest.approx([-20e-12] * 7, abs=2e-12)


def test_phase_error_needs_edges_in_the_window():
    t = np.arange(0, 10e-9, 1e-12)
    ph0 = square(t, [0.5, 4.5])
    with pytest.raises(macro.BenchError):
        macro.phase_errors(t, ph0, ph0, (6e-9, 8e-9))


def test_deck_fields_must_all_be_filled():
    assert macro.fill_deck("a @X@ b {vdda}", {"X": 1}) == "a 1 b {vdda}"
    with pytest.raises(macro.BenchError):
        macro.fill_deck("a @X@ @Y@", {"X": 1})


def test_pwl_edges_rise_at_the_given_times():
    points = macro.pwl_for([10.0], 2.0, high="1").split()
    times = [float(value.rstrip("n")) for value in points[0::2]]
    values = points[1::2]
    assert times == pytest.approx([0, 9.975, 10.025, 11.975, 12.025])
    assert values == ["0", "0", "1", "1", "0"]


def test_settled_phase_error_is_a_mean_of_the_last_edges():
    t = np.arange(0, 60e-9, 1e-12)
    ph0 = square(t, [0.5 + 4 * k for k in range(16)])
    # ph16 early by 30 ps for the first edges, 10 ps late for the last ten
    ph16 = square(t, [4.5 + 4 * k + (-0.03 if k < 4 else 0.01) for k in range(14)])
    assert macro.settled_phase_error(t, ph0, ph16, 58e-9) == pytest.approx(10e-12, abs=1e-12)
    with pytest.raises(macro.BenchError):
        macro.settled_phase_error(t, ph0, ph16, 20e-9)


PORTS = ["vdda", "vccd", "vss", "ref_clk", "rst_n", "locked"]


def test_ports_of_the_top_level_are_read_with_continuations():
    text = "* top\n.subckt listra vdda vccd vss\n+ done Ready\n+ locked\nX1 a b c\n.ends\n"
    assert macro.subckt_ports(text, "listra") == ["vdda", "vccd", "vss", "done", "ready", "locked"]
    with pytest.raises(macro.BenchError):
        macro.subckt_ports(text, "other")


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
    state = macro.macro_state(text, PORTS).splitlines()
    assert state == [".ic v(vdda)=1.79", ".ic v(xtop.vctrl)=0.874", ".ic v(xtop.xdll.xbias.timer)=1.6",
                     ".ic v(xtop.xstart_bank0.x3.xp)=1.8", ".ic v(locked)=1.79"]


def test_state_of_a_merged_load_goes_to_every_bank():
    state = macro.macro_state(".ic v(vctrl) = 0.87\n.ic v(xloads5.tail) = 1.1\n.ic v(xloads6.tail) = 1.2\n", PORTS)
    tails = [line for line in state.splitlines() if "tail" in line]
    assert len(tails) == 16
    assert ".ic v(xtop.xstart_bank0.x5.tail)=1.1" in tails
    assert ".ic v(xtop.xstop_bank3.x5.tail)=1.1" in tails
    assert ".ic v(xtop.xstop_bank3.x6.tail)=1.2" in tails


def test_state_of_the_merged_chains_goes_to_both():
    state = macro.macro_state(".ic v(vctrl) = 0.87\n.ic v(xstaggers.vbps) = 0.9\n.ic v(start_tap2) = 0.01\n", PORTS)
    lines = state.splitlines()
    assert ".ic v(xtop.xstart_stagger.vbps)=0.9" in lines
    assert ".ic v(xtop.xstop_stagger.vbps)=0.9" in lines
    assert ".ic v(xtop.start_tap2)=0.01" in lines
    assert ".ic v(xtop.stop_tap2)=0.01" in lines


def test_state_must_hold_vctrl_and_read_cleanly():
    with pytest.raises(macro.BenchError):
        macro.macro_state(".ic v(vdda) = 1.8\n", PORTS)
    with pytest.raises(macro.BenchError):
        macro.macro_state(".ic v(vctrl) = 0.87\n.ic v(xdll.hold) = abc\n", PORTS)
    with pytest.raises(macro.BenchError):
        macro.macro_state(".ic v(vctrl) = 0.87\nvdda 1.8\n", PORTS)


def test_lock_end_must_meet_a_reference_edge():
    assert macro.lock_end_ns("title\n.control\ntran 50p 301n\n.endc\n") == pytest.approx(301.0)
    with pytest.raises(macro.BenchError):
        macro.lock_end_ns("title\n.control\ntran 50p 300n\n.endc\n")
    with pytest.raises(macro.BenchError):
        macro.lock_end_ns("title\n.control\nop\n.endc\n")


def test_lock_deck_gets_models_and_writes_its_state():
    deck = macro.lock_deck("LISTRA lock\n.include \"$ROOT/x.spice\"\n.control\ntran 50p 301n\n.endc\n.end\n",
                             "/h.spice", "/n.spice", "/root", "state.ic", "Vstep_window step_window 0 pwl(0 0)")
    lines = deck.splitlines()
    assert lines[:4] == ["LISTRA lock", ".include \"/h.spice\"", ".include \"/n.spice\"", ".include \"/root/x.spice\""]
    assert lines.index("wrnodev state.ic") == lines.index(".endc") - 1


def test_log_errors_include_a_lost_initial_condition():
    log = "Warning: redefinition of .subckt x, ignored\nWarning : IC on non-existent node - xtop.locked, ignored\n"
    assert len(macro.log_errors(log)) == 1
    assert macro.log_errors("Error: time reversal (1->0.9) in Icarus Shim VPI!\n")
    assert macro.log_errors("Note: Simulation executed from .control section\n") == []


def test_log_errors_include_cosimulation_warnings():
    log = ("WARNING: output scheduled with impossible delay (-1e-12) at 1e-08/1.1e-08.\n"
           "WARNING: client simulator requested output in the past: 1e-08 < 1.1e-08\n"
           "Warning simulated event is in the past:\n"
           "XSPICE time is behind vtime:\n"
           "Error: Event queue overflow at 1.000000e-08.\n"
           "Warning: redefinition of .subckt listra_delay_cell, ignored\n")
    assert len(macro.log_errors(log)) == 5


def test_idle_state_covers_every_bank_and_latch():
    lines = macro.idle_latch_state(1.71).splitlines()
    assert len(lines) == 8 * 17 * 6 + 8 * 6
    assert ".ic v(xtop.xstop_bank1.pclk)=0" in lines
    assert ".ic v(xtop.xstart_bank2.pclkb)=1.71" in lines
    assert ".ic v(xtop.xstart_bank0.x0.outm)=1.71" in lines
    assert ".ic v(xtop.xstop_bank3.x16.rstn)=0" in lines
    assert ".ic v(xtop.xstop_bank2.x5.b1)=1.71" in lines
    assert not any(".q)" in line or ".qb)" in line for line in lines)


def test_state_supply_reads_vdda_and_fails_without_it():
    assert macro.state_supply(".ic v(vctrl) = 0.87\n.ic v(vdda) = 1.7893\n") == pytest.approx(1.7893)
    with pytest.raises(macro.BenchError):
        macro.state_supply(".ic v(vctrl) = 0.87\n")


def test_log_errors_include_a_collapsed_step():
    assert macro.log_errors("doAnalyses: TRAN:  Timestep too small; time = 1.1e-08, timestep = 6e-23\n")


def test_slow_ramp_changes_the_ramp_and_the_end():
    deck = "LISTRA lock\n.param supply_ramp = 10n\nV1 a 0 pwl(0 0 {supply_ramp} 1.8)\n.control\ntran 50p 449n 0 50p\n.endc\n"
    text = macro.slow_ramp(deck, 2000, 2201)
    assert ".param supply_ramp = 2000n" in text
    assert macro.lock_end_ns(text) == pytest.approx(2201)
    with pytest.raises(macro.BenchError):
        macro.slow_ramp(deck.replace(".param supply_ramp = 10n\n", ""), 2000, 2201)
