# Tests of the phase table against the controller

import pathlib
import re

from fractia import phases

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "fractia_ctrl.sv"
DARK_TABLE = ROOT / "tests" / "cases" / "dark_on_cycles.txt"
NAMES = ("ROW_CYCLES", "INTEGRATE_START", "TRACK_START", "SAMPLE_START", "REFERENCE_START",
         "RESET2_END", "RELEASE_START", "CONVERT_START", "CONVERT_END", "DARK_RESET_END", "DARK_CODES")


def controller_parameters():
    text = RTL.read_text()
    found = dict(re.findall(r"localparam\s+int\s+(\w+)\s*=\s*(\d+)\s*;", text))
    return {name: int(found[name]) for name in NAMES if name in found}


def test_every_phase_matches_the_controller():
    print("phases: comparing the phase table with rtl/fractia_ctrl.sv")
    parameters = controller_parameters()
    assert sorted(parameters) == sorted(NAMES)
    for name in NAMES:
        assert getattr(phases, name) == parameters[name], name


def test_net_integration_is_198_cycles():
    assert phases.signal_cycles() == 204
    assert phases.reference_cycles() == 6
    assert phases.net_integration_cycles() == 198
    assert abs(phases.net_integration_s() - 19.8e-6) < 1e-12


def test_a_moved_release_changes_the_net_integration(monkeypatch):
    monkeypatch.setattr(phases, "RESET2_END", 216)
    assert phases.net_integration_cycles() == 196


def test_dark_counts_follow_the_nearest_integer():
    print("phases: dark on-cycle counts")
    assert phases.dark_on_count(0) == 0
    assert phases.dark_on_count(1) == 6
    assert phases.dark_on_count(8) == 50
    assert phases.dark_on_count(16) == 99
    assert phases.dark_on_count(31) == 192
    for code in range(32):
        assert abs(phases.dark_on_count(code) - 198 * code / 32) <= 0.5


def test_dark_cycles_are_spread_over_the_signal_interval():
    for code in range(32):
        cycles = phases.dark_on_cycles(code)
        assert len(cycles) == phases.dark_on_count(code)
        assert all(6 <= cycle < 210 for cycle in cycles)
        if len(cycles) > 1:
            gaps = [b - a for a, b in zip(cycles, cycles[1:])]
            assert max(gaps) - min(gaps) <= 1, code


def test_dark_code_out_of_range_fails():
    for code in (-1, 32):
        try:
            phases.dark_on_count(code)
        except ValueError:
            continue
        raise AssertionError(code)


def test_dark_cycles_of_code_one():
    assert phases.dark_on_cycles(1) == [22, 56, 90, 124, 158, 192]
    assert phases.dark_on_cycles(0) == []


def test_dark_table_of_the_logic_bench_matches_the_phase_table():
    # The logic bench checks its reference model against this file.
    print("phases: comparing tests/cases/dark_on_cycles.txt with the phase table")
    assert DARK_TABLE.read_text() == phases.dark_table()
    rows = [line.split() for line in DARK_TABLE.read_text().splitlines() if not line.startswith("#")]
    assert len(rows) == 32
    for code, (number, count, pattern) in enumerate(rows):
        assert int(number) == code
        assert len(pattern) == 204
        on = [phases.INTEGRATE_START + index for index, bit in enumerate(pattern) if bit == "1"]
        assert on == phases.dark_on_cycles(code)
        assert int(count) == len(on)


def test_dark_table_writer(tmp_path):
    target = tmp_path / "table.txt"
    assert phases.main([str(target)]) == 0
    assert target.read_text() == phases.dark_table()
    assert phases.main([]) == 2
