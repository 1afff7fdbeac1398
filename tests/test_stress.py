# Tests of the device stress deck and its table

import pathlib

import pytest

from fractia import stress

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "stress"


def test_flatten_maps_ports_and_internal_nodes():
    print("stress: flattening the small deck")
    top, subcircuits = stress.read_deck(str(CASES / "run.sp"))
    devices = {name: (model, nodes) for name, model, nodes in stress.flatten(top, subcircuits)}
    assert sorted(devices) == ["xc", "xtop.xm1"]
    model, nodes = devices["xtop.xm1"]
    assert model == "sg13_hv_nmos"
    assert nodes == {"d": "vdd", "g": "ctl", "s": "out", "b": "0"}
    assert "inverter" in subcircuits
    assert subcircuits["inverter"][1][0][-1] == "l=0.45u"


def test_nested_internal_nodes_take_the_instance_path():
    subcircuits = {"inner": (["a"], [["xm", "a", "g", "n1", "0", "sg13_hv_pmos"]]),
                   "outer": (["p"], [["xi", "p", "inner"]])}
    devices = stress.flatten([["xo", "top", "outer"]], subcircuits)
    assert devices == [("xo.xi.xm", "sg13_hv_pmos", {"d": "top", "g": "xo.xi.g", "s": "xo.xi.n1", "b": "0"})]


def test_unknown_subcircuit_fails():
    with pytest.raises(stress.StressError, match="neither"):
        stress.flatten([["xa", "n1", "n2", "mystery"]], {})


def test_wrong_node_count_fails():
    with pytest.raises(stress.StressError, match="ports"):
        stress.flatten([["xa", "n1", "inner"]], {"inner": (["a", "b"], [])})


def test_deck_keeps_the_circuit_and_the_tran():
    text, count = stress.stress_deck(str(CASES / "run.sp"), [("pd", "0", "1u")])
    assert count == 2
    assert "tran 1n 1u" in text
    assert text.count("set xtrtol=7") == 1
    assert "print v(out)" not in text
    assert "let across = vecmax(abs(v(vdd) - v(out)) * inside)" in text
    assert 'echo "stress xc cap_cmim pd $&across $&gate"' in text
    assert ".param vdd=3.3" in text


def test_worst_is_taken_in_both_orders():
    worst = stress.read_stress(str(CASES / "stress.log"))
    assert worst[("sg13_hv_nmos", "run")] == [3.3, "xtop.xm1", 3.6, "xtop2.xm1"]
    assert worst[("sg13_hv_nmos", "pd")][:2] == [3.6, "xtop.xm1"]
    assert worst[("cap_cmim", "run")][0] == pytest.approx(3.0)


def test_table_lists_every_class_and_window():
    worst = stress.read_stress(str(CASES / "stress.log"))
    text = stress.table(worst, ["pd", "run"])
    assert "| sg13_hv_nmos | run | 3.300 | xtop.xm1 | 3.600 | xtop2.xm1 |" in text
    assert "| cap_cmim | pd | 3.600 | xc |  |  |" in text
    with pytest.raises(stress.StressError, match="wake"):
        stress.table(worst, ["pd", "wake"])


def test_missing_and_garbled_logs_fail(tmp_path):
    with pytest.raises(stress.StressError, match="no stress log"):
        stress.read_stress(str(tmp_path / "none.log"))
    empty = tmp_path / "empty.log"
    empty.write_text("Circuit: stopped\n")
    with pytest.raises(stress.StressError, match="no stress line"):
        stress.read_stress(str(empty))
    garbled = tmp_path / "garbled.log"
    garbled.write_text("stress xa sg13_hv_nmos run $&across 1.0\n")
    with pytest.raises(stress.StressError, match="not numbers"):
        stress.read_stress(str(garbled))
