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
