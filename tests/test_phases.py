# Tests of the phase table against the controller

import pathlib
import re

from fractia import phases

RTL = pathlib.Path(__file__).resolve().parent.parent / "rtl" / "fractia_ctrl.sv"
NAMES = ("ROW_CYCLES", "INTEGRATE_START", "TRACK_START", "SAMPLE_START", "REFERENCE_START",
         "RESET2_END", "RELEASE_START", "CONVERT_START", "CONVERT_END")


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
