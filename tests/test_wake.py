# ------------------------------------------------------------------------------
# test_wake.py  Routed netlist reader and power-down sums
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

from bucina import ngspice, wake
from bucina.wake import NetlistError
from conftest import CASES, ROOT

sys.path.insert(0, str(ROOT / "benches"))
import pd                                                              # noqa: E402

CASE = (CASES / "routed.cdl").read_text()


# ------------------------------------------------------------------------------
# CDL reader
# ------------------------------------------------------------------------------
def test_pins_keep_bus_names_and_order():
    pins, text, count = wake.cdl_subcircuit(CASE, "buffers")
    assert pins == ["A[0]", "A[1]", "Y[0]", "Y[1]", "VSS", "VDD"]
    assert count == 4
    assert text.splitlines()[0] == ".subckt buffers A_0_ A_1_ Y_0_ Y_1_ VSS VDD"


def test_continuations_joined_and_names_made_plain():
    _, text, _ = wake.cdl_subcircuit(CASE, "buffers")
    lines = text.splitlines()
    assert "XY_0___inv_ net_0_ A_0_ VDD VSS sg13g2_inv_1" in lines
    assert "Xhold1 Y_0_ net_0_ VDD VSS sg13g2_inv_1" in lines
    assert "Xoutput3 Y_1_ n_2 VDD VSS sg13g2_buf_1" in lines
    assert lines[-1] == ".ends buffers"
    assert not any("other" in line for line in lines)


def test_renaming_that_merges_two_nets_fails():
    merged = CASE.replace("Xinput2 n$2", "Xinput2 net_0_")
    with pytest.raises(NetlistError, match="both become"):
        wake.cdl_subcircuit(merged, "buffers")


@pytest.mark.parametrize("text, message", [
    (CASE.replace(".SUBCKT buffers", ".SUBCKT others"), "0 definitions"),
    (CASE.replace(".ENDS", "*"), "no .ENDS"),
    (CASE.replace("Xinput2 n$2", "Minput2 n$2"), "not a cell instance"),
    (CASE.replace("Xhold1", "Xinput2"), "repeats"),
])
def test_netlists_that_cannot_be_read_fail(text, message):
    with pytest.raises(NetlistError, match=message):
        wake.cdl_subcircuit(text, "buffers")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(NetlistError, match="no routed netlist"):
        wake.gate_netlist(tmp_path / "absent.cdl", tmp_path)


def test_routed_buffers_run_on_the_kit_cells(simulate, tmp_path):
    netlist = wake.gate_netlist(CASES / "routed.cdl", tmp_path, "buffers")
    nets = {"A[0]": "a0", "A[1]": "a1", "Y[0]": "y0", "Y[1]": "y1", "VSS": "0", "VDD": "vdd"}
    folder = simulate("routed_run", header=ngspice.typical_header(), cells=wake.CELL_LIBRARY,
                      netlist=netlist.path, pins=" ".join(nets[pin] for pin in netlist.pins))
    log = (folder / "routed_run.log").read_text()
    values = dict(line.replace(" ", "").split("=") for line in log.splitlines() if line.startswith("v(y"))
    assert float(values["v(y0)"]) == pytest.approx(1.2, abs=1e-3)
    assert float(values["v(y1)"]) == pytest.approx(0.0, abs=1e-3)


# ------------------------------------------------------------------------------
# Sequencer pins
# ------------------------------------------------------------------------------
def test_sequencer_pins_connect_by_name_in_any_order():
    pins = list(wake.sequencer_pin_nets())[::-1]
    words = wake.sequencer_instance(pins).split()
    nets = dict(zip(pins, words[1:-1]))
    assert words[-1] == "bucina_seq"
    assert nets["EN"] == "ens" and nets["CLK"] == "clkpin" and nets["VDD"] == "vddcells"
    assert nets["QCODE[4]"] == "qcode4_cell" and nets["BANKIN[0]"] == "bankin0"


def test_sequencer_with_a_strange_pin_fails():
    pins = [pin for pin in wake.sequencer_pin_nets() if pin != "READY"] + ["SCAN_IN"]
    with pytest.raises(NetlistError, match="unknown \\['SCAN_IN'\\], missing \\['READY'\\]"):
        wake.sequencer_instance(pins)


def test_sequencer_pins_are_those_of_the_flow():
    sys.path.insert(0, str(ROOT / "flow"))
    import netlist
    assert set(wake.sequencer_pin_nets()) == set(netlist.PORTS)


def test_mode_pins_reach_their_nets():
    nets = wake.sequencer_pin_nets()
    assert nets["MODEIN"] == "modein" and nets["QTRIMW[2]"] == "qtrimw2" and nets["MODE"] == "mode_cell"


def test_clamp_cell_has_a_port_for_each_output():
    header = [line for line in ngspice.statements(wake.SUPPLY_CELL.read_text())
              if line.lower().startswith(".subckt seqpower")]
    ports = header[0].split()[2:]
    assert ports[-len(wake.SEQUENCER_OUTPUTS):] == list(wake.SEQUENCER_OUTPUTS)
    assert ports[5:5 + len(wake.SEQUENCER_OUTPUTS)] == [f"{name}_in" for name in wake.SEQUENCER_OUTPUTS]


# ------------------------------------------------------------------------------
# Top levels and words
# ------------------------------------------------------------------------------
def deck_line(text, start):
    return next(line for line in ngspice.statements(text) if line.startswith(start))


def test_bucina_ties_the_mode_inputs_low():
    with pytest.raises(ValueError, match="ties MODEIN and QTRIMW low"):
        wake.Wake(stop=1e-6, enable_time=0.0, trim=5, bank=3, mode=1)
    with pytest.raises(ValueError, match="ties MODEIN and QTRIMW low"):
        wake.Wake(stop=1e-6, enable_time=0.0, trim=5, bank=3, wide_trim=9)


def test_bucina_keeps_its_sequencer_and_ports():
    text = wake.Wake(stop=1e-6, enable_time=0.0, trim=5, bank=3).circuit(1.2, 1.2, 27.0)
    assert deck_line(text, "xsequencer").split()[-1] == "sequencer"
    assert deck_line(text, "xdut").split()[4:6] == ["en", "qon"]
    assert deck_line(text, "xdut").split()[-1] == "bucina"
    assert "modein" not in text and "qtrimw" not in text


def test_routed_sequencer_of_bucina_has_its_mode_inputs_tied_low():
    cells = wake.GateNetlist(Path("cells.spice"), list(wake.sequencer_pin_nets()), 1)
    text = wake.Wake(stop=1e-6, enable_time=0.0, trim=5, bank=3, cells=cells).circuit(1.2, 1.2, 27.0)
    assert deck_line(text, "vmodein ").split()[1:4] == ["modein", "0", "dc"]
    assert deck_line(text, "vqtrimw3 ").split()[1:4] == ["qtrimw3", "0", "dc"]
    assert deck_line(text, "vqtrim2 ").split()[2] == "vddcodes"


def test_dual_top_takes_mode_after_en():
    run = wake.Wake(stop=1e-6, enable_time=0.0, trim=5, bank=3, mode=1, wide_trim=9, top="bucina_dual")
    text = run.circuit(1.2, 1.2, 27.0)
    assert deck_line(text, "xdut").split()[4:7] == ["en", "mode", "qon"]
    assert deck_line(text, "xdut").split()[-1] == "bucina_dual"
    words = deck_line(text, "xsequencer").split()
    assert words[-1] == "sequencer_dual" and words[3] == "modein" and "mode" in words
    assert deck_line(text, "vmodein ").split()[2] == "vddcodes"
    assert deck_line(text, "vqtrimw3 ").split()[2] == "vddcodes"
    assert deck_line(text, "vqtrimw2 ").split()[2] == "0"


def test_fixed_codes_on_the_dual_top_set_mode():
    run = wake.Wake(stop=1e-6, enable_time=0.0, trim=0, bank=3, mode=1, fixed_codes=(7, 3), top="bucina_dual")
    assert deck_line(run.circuit(1.2, 1.2, 27.0), "vmode ").split()[1:] == ["mode", "0", "dc", "1.2"]


def test_unknown_top_fails():
    with pytest.raises(ValueError, match="no top level"):
        wake.Wake(stop=1e-6, enable_time=0.0, trim=5, bank=3, top="bucina_triple")


def test_changing_word_steps_each_bit_at_its_times():
    points = wake.word_points([(0.0, 2), (1e-6, 1), (2e-6, 3)], 0, 1.2, edge=1e-10)
    assert points == [(0.0, 0.0), (1e-6, 0.0), (1e-6 + 1e-10, 1.2), (2e-6, 1.2), (2e-6 + 1e-10, 1.2)]
    with pytest.raises(ValueError, match="time 0"):
        wake.word_points([(1e-9, 2)], 0, 1.2)
    with pytest.raises(ValueError, match="time order"):
        wake.word_points([(0.0, 2), (2e-6, 1), (1e-6, 3)], 0, 1.2)


def test_changing_mode_word_is_a_source_from_vss():
    run = wake.Wake(stop=3e-6, enable_time=0.0, trim=5, bank=3, mode=[(0.0, 0), (1e-6, 1)], wide_trim=9,
                    top="bucina_dual")
    line = deck_line(run.circuit(1.2, 1.2, 27.0), "vmodein ")
    assert line.split()[1:3] == ["modein", "0"] and "pwl(" in line


# ------------------------------------------------------------------------------
# Halt of an oscillating run
# ------------------------------------------------------------------------------
def test_halt_breaks_on_either_polarity_after_its_time():
    run = wake.Wake(stop=1e-6, enable_time=0.0, trim=5, bank=3, halt_level=0.1, halt_after=5e-7)
    lines = run.halt_lines()
    assert lines == ["stop when time > 5.000000e-07 when v(mixin) > 1.000000e-01",
                     "stop when time > 5.000000e-07 when v(mixin) < -1.000000e-01"]
    assert wake.Wake(stop=1e-6, enable_time=0.0, trim=5, bank=3).halt_lines() == []


def test_halt_needs_mixin_saved():
    run = wake.Wake(stop=1e-6, enable_time=0.0, trim=5, bank=3, halt_level=0.1, saves=("v(qon)",))
    with pytest.raises(ValueError, match="must save it"):
        run.halt_lines()


def test_run_that_reaches_its_stop_has_not_halted():
    run = wake.Wake(stop=1e-6, enable_time=0.0, trim=5, bank=3, halt_level=0.1)
    assert not run.halted({"time": np.linspace(0, 1e-6, 11)})
    assert run.halted({"time": np.linspace(0, 0.8e-6, 11)})
    assert not wake.Wake(stop=1e-6, enable_time=0.0, trim=5, bank=3).halted({"time": np.linspace(0, 0.8e-6, 11)})


def test_breakpoint_ends_a_growing_ring_and_keeps_its_record(simulate):
    run = wake.Wake(stop=200e-9, enable_time=0.0, trim=5, bank=3, halt_level=0.1, halt_after=20e-9)
    folder = simulate("halt_ring", halt="\n".join(run.halt_lines()))
    table = ngspice.read_table(folder / "halt_ring.txt")
    assert run.halted(table)

    # the ring passes 100 mV near ln(100) time constants, 46 ns
    assert 40e-9 < table["time"][-1] < 50e-9
    assert np.abs(table["v(mixin)"]).max() == pytest.approx(0.1, rel=0.05)


# ------------------------------------------------------------------------------
# Power-down sums
# ------------------------------------------------------------------------------
def steady_table(stop, points, values):
    time = np.linspace(0, stop, points)
    table = {"time": time}
    for part, (vector, sign) in pd.PARTS.items():
        table[vector] = np.full(points, sign * values[part])
    high = ((time - wake.clock_edge(0)) % wake.CLOCK_PERIOD) < wake.CLOCK_PERIOD / 2
    table[pd.PIN] = np.where(high, 2 * values["pin"], -2 * values["pin"])
    return table


VALUES = {"analog": 1.3e-6, "digital": 1.3e-6, "clock": 1.1e-6, "pin": 0.5e-6, "switch": 0.15e-6,
          "codes": 0.05e-6, "header": 0.1e-6}


def test_parts_add_up_to_the_figure():
    means = pd.window_means(steady_table(250e-9, 20000, VALUES), 250e-9)
    total, parts = pd.split(means)
    assert total == pytest.approx(2.6e-6)
    assert parts["clamps and ENS"] == pytest.approx(0.05e-6)
    assert parts["clock buffer"] == pytest.approx(0.6e-6, rel=0.01)
    assert sum(parts.values()) == pytest.approx(total)


def test_clock_pin_counts_only_the_charge_into_it():
    means = pd.window_means(steady_table(250e-9, 20000, VALUES), 250e-9)
    assert means["pin"] == pytest.approx(0.5e-6, rel=0.01)


def test_ringing_from_step_to_step_adds_no_pin_charge():
    table = steady_table(250e-9, 20000, VALUES)
    table[pd.PIN] = table[pd.PIN] + np.where(np.arange(20000) % 2 == 0, 5e-6, -5e-6)
    means = pd.window_means(table, 250e-9)
    assert means["pin"] == pytest.approx(0.5e-6, rel=0.01)


def test_a_current_no_part_explains_fails():
    values = dict(VALUES, digital=1.5e-6)
    means = pd.window_means(steady_table(250e-9, 2000, values), 250e-9)
    with pytest.raises(ngspice.SimulationError, match="miss"):
        pd.split(means)


def test_a_short_or_sparse_run_fails():
    with pytest.raises(ngspice.SimulationError):
        pd.window_means(steady_table(250e-9, 60, VALUES), 250e-9)
    with pytest.raises(ngspice.SimulationError):
        pd.window_means(steady_table(200e-9, 2000, VALUES), 250e-9)


def test_power_down_holds_every_free_input_high():
    cells = wake.GateNetlist(Path("cells.spice"), list(wake.sequencer_pin_nets()), 1)
    for top, words in pd.INPUTS.items():
        text = wake.Wake(stop=1e-6, enable_time=2e-6, top=top, cells=cells, **words).circuit(1.2, 1.2, 27.0)
        sources = [line.split() for line in ngspice.statements(text)
                   if line.startswith(("vqtrim", "vbankin", "vmodein"))]
        tied = {words[1] for words in sources if words[2] == "0"}
        assert len(sources) == 16
        assert tied == (set() if top == "bucina_dual" else {"modein", *(f"qtrimw{bit}" for bit in range(5))})
