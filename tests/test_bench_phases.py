# Bench phase times against the phase table

import pathlib
import re
import sys

import pytest

from fractia import gain, phases

BENCHES = pathlib.Path(__file__).resolve().parent.parent / "benches"
NUMBER = re.compile(r"(?<![\w.])((?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)")

# edge of each bench parameter, in cycles of the row
GAIN_EDGES = {
    "row": phases.ROW_CYCLES,
    "reset_end": phases.INTEGRATE_START,
    "track_start": phases.TRACK_START,
    "sample_end": phases.SAMPLE_START,
    "hold_start": phases.SAMPLE_START + 1,
    "reset2_start": phases.REFERENCE_START,
    "reset2_end": phases.RESET2_END,
    "track_end": phases.RELEASE_START,
    "select_end": phases.RELEASE_START + 1,
    "convert": phases.CONVERT_START,
}


def evaluate(expression, known):
    # SPICE numbers and names of earlier parameters, with + and - between them
    text = expression.strip().strip("{}")
    text = NUMBER.sub(lambda match: repr(gain.spice_number(match.group(0))), text)
    if not re.fullmatch(r"[\w.+\-*/() eE]+", text):
        raise ValueError(f"cannot read '{expression}'")
    return eval(text, {"__builtins__": {}}, dict(known))


def bench_parameters(name):
    known = {}
    for line in (BENCHES / name).read_text().splitlines():
        if not line.lower().startswith(".param"):
            continue
        for key, value in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", line[len(".param"):]):
            known[key] = evaluate(value, known)
    return known


def test_gain_bench_edges_fall_on_their_cycles():
    print("bench phases: benches/gain.sp against the controller's phase table")
    found = bench_parameters("gain.sp")
    for name, cycle in GAIN_EDGES.items():
        assert found[name] == pytest.approx(cycle * phases.CLOCK_S, abs=1e-12), name


def test_offset_bench_keeps_the_table_from_track_start():
    print("bench phases: benches/offset.sp, short integration, later edges on their cycles")
    found = bench_parameters("offset.sp")
    assert found["reset_end"] == pytest.approx(phases.INTEGRATE_START * phases.CLOCK_S, abs=1e-12)
    assert found["track_start"] - found["reset_end"] >= 6 * phases.CLOCK_S - 1e-12
    for name, cycle in GAIN_EDGES.items():
        if name in ("row", "reset_end", "track_start"):
            continue
        expected = found["track_start"] + (cycle - phases.TRACK_START) * phases.CLOCK_S
        assert found[name] == pytest.approx(expected, abs=1e-12), name


def test_a_moved_edge_is_caught(tmp_path, monkeypatch):
    print("bench phases: gain deck with its hold edge one cycle late")
    text = (BENCHES / "gain.sp").read_text().replace("hold_start=21.1u", "hold_start=21.2u")
    assert "hold_start=21.2u" in text
    (tmp_path / "gain.sp").write_text(text)
    monkeypatch.setattr(sys.modules[__name__], "BENCHES", tmp_path)
    with pytest.raises(AssertionError):
        test_gain_bench_edges_fall_on_their_cycles()


def test_expressions_are_read():
    print("bench phases: parameter expressions with suffixes")
    assert evaluate("{track_start+1.1u}", {"track_start": 2e-6}) == pytest.approx(3.1e-6, rel=1e-12)
    assert evaluate("48.4u", {}) == pytest.approx(48.4e-6, rel=1e-12)
    with pytest.raises(ValueError):
        evaluate("{__import__('os')}", {})
