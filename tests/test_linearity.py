# Tests of the linear swing measurement

from pathlib import Path

import numpy as np
import pytest

from fractia import linearity

CASES = Path(__file__).parent / "cases"
RESET_LEVEL = 0.7
SLOPE = 0.1e6
RELEASE = 1.1e-6


def integration(shape, before=2.0, pedestal=0.05, stop=26e-6):
    time = np.arange(0.0, stop, 10e-9)
    reset = np.interp(time, [0, 0.1e-6, 0.101e-6, RELEASE, RELEASE + 1e-9, stop],
                      [0, 0, 3.3, 3.3, 0, 0])
    column = np.full_like(time, before)
    column[time >= 0.1e-6] = RESET_LEVEL
    after = time > RELEASE
    linear = pedestal + SLOPE * (time[after] - RELEASE)
    column[after] = RESET_LEVEL + shape(linear)
    return time, column, reset


def write(path, time, column, reset):
    np.savetxt(path, np.column_stack([time, column, time, reset]))
    return path


def test_hard_knee_gives_its_swing():
    print("linearity: ramp clipped 1.5 V above the reset level")
    time, column, reset = integration(lambda swing: np.minimum(swing, 1.5))
    swing, level = linearity.linear_swing(time, column, reset)
    assert level == pytest.approx(RESET_LEVEL, abs=1e-9)
    assert swing == pytest.approx(1.5, abs=0.005)


def test_soft_knee_meets_the_one_percent_rule():
    # The compressed swing s - (s - 1.2)^2 leaves the 1% band at s = 1.3147, where it reads 1.3015.
    print("linearity: ramp compressed above 1.2 V")
    time, column, reset = integration(
        lambda swing: swing - np.maximum(swing - 1.2, 0.0) ** 2, pedestal=0.0)
    swing, _ = linearity.linear_swing(time, column, reset)
    assert swing == pytest.approx(1.3015, abs=0.004)


def test_reset_level_comes_from_the_falling_edge():
    print("linearity: column left high by the previous row")
    time, column, reset = integration(lambda swing: np.minimum(swing, 1.0), before=2.6)
    swing, level = linearity.linear_swing(time, column, reset)
    assert level == pytest.approx(RESET_LEVEL, abs=1e-9)
    assert swing == pytest.approx(1.0, abs=0.005)


def test_falling_column_fails():
    print("linearity: column that falls")
    time, column, reset = integration(lambda swing: -np.minimum(swing, 1.5))
    with pytest.raises(linearity.MeasurementError):
        linearity.linear_swing(time, column, reset)


def test_unclipped_ramp_fails():
    print("linearity: ramp that never leaves the band")
    time, column, reset = integration(lambda swing: swing)
    with pytest.raises(linearity.MeasurementError, match="never leaves"):
        linearity.linear_swing(time, column, reset)


def test_main_prints_the_swing(tmp_path, monkeypatch, capsys):
    print("linearity: whole script on a written waveform")
    write(tmp_path / linearity.WAVEFORM_NAME, *integration(lambda swing: np.minimum(swing, 1.2)))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert linearity.main([]) == 0
    lines = [line for line in capsys.readouterr().out.splitlines() if " = " in line]
    assert len(lines) == 1
    name, value = lines[0].split(" = ")
    assert name == "swing_v"
    assert float(value) == pytest.approx(1.2, abs=0.005)


def test_missing_file_fails(tmp_path):
    print("linearity: missing waveform")
    assert linearity.main([str(tmp_path / "absent.txt")]) == 1


def test_garbled_file_fails():
    print("linearity: garbled waveform")
    assert linearity.main([str(CASES / "linearity_garbled.txt")]) == 1


def test_missing_folder_fails(monkeypatch):
    print("linearity: no run folder")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert linearity.main([]) != 0
