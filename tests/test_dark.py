# Tests of the dark-current compensation figures and pattern

import pathlib

import pytest

from fractia import dark, dark_pattern, phases

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "dark"


def figures_of(path):
    return dark.read_figures(str(path), dark.FIGURES)


def printed(capsys):
    out = capsys.readouterr().out
    return {name: float(value) for name, value in
            (line.split(" = ") for line in out.splitlines() if " = " in line)}


def test_known_log_gives_its_figures(capsys):
    print("dark: a log with 0.6 V per nA and 6 mV code steps")
    assert dark.main([str(CASES / "known.log")]) == 0
    results = printed(capsys)
    assert results["range_na"] == pytest.approx(0.31, rel=1e-6)
    assert results["code_step_mv"] == pytest.approx(6.0, rel=1e-6)
    assert results["step_min_mv"] == pytest.approx(6.0, rel=1e-6)
    assert results["step_spread_pct"] == pytest.approx(0.0, abs=1e-6)
    assert results["residual_steps"] == pytest.approx(2.0, rel=1e-6)
    assert results["idle_mv"] == pytest.approx(0.8, rel=1e-6)
    assert results["headroom_v"] == pytest.approx(1.35, rel=1e-6)


def test_swapped_codes_give_a_negative_step():
    print("dark: held levels of codes 1 and 16 swapped")
    figures = figures_of(CASES / "known.log")
    figures["held_d1_v"], figures["held_d16_v"] = figures["held_d16_v"], figures["held_d1_v"]
    results = dark.summary(figures)
    assert results["step_min_mv"] < 0


def test_spread_takes_the_worst_step_in_either_order():
    print("dark: spread with the widest step first and last")
    assert dark.spread_pct([9.0, 6.0, 6.0]) == pytest.approx(28.5714, rel=1e-4)
    assert dark.spread_pct([6.0, 6.0, 9.0]) == pytest.approx(28.5714, rel=1e-4)
    assert dark.spread_pct([3.0, 6.0, 6.0]) == pytest.approx(40.0, rel=1e-6)


def test_reversed_path_still_gives_its_figures():
    print("dark: held level rising with code, as with a swapped steering pair")
    figures = figures_of(CASES / "known.log")
    figures["held_d1_v"], figures["held_d16_v"], figures["held_d31_v"] = 1.306, 1.396, 1.486
    figures["residual_light_a"] = figures["light_residual_a"] = -1.55e-10
    results = dark.summary(figures)
    assert results["step_min_mv"] == pytest.approx(-6.0, rel=1e-6)
    assert results["range_na"] == pytest.approx(-0.31, rel=1e-6)
    assert results["step_spread_pct"] == pytest.approx(0.0, abs=1e-6)
    with pytest.raises(dark.MeasurementError):
        dark.spread_pct([6.0, -3.0, -3.0])


def test_idle_takes_the_larger_excursion_in_either_direction():
    print("dark: dkr moving up more, then down more")
    figures = {"idle_start_v": 0.44, "idle_max_v": 0.4405, "idle_min_v": 0.4392, "idle_sample_v": 0.44}
    assert dark.idle_mv(figures) == pytest.approx(0.8, rel=1e-6)
    figures = {"idle_start_v": 0.44, "idle_max_v": 0.4408, "idle_min_v": 0.4395, "idle_sample_v": 0.44}
    assert dark.idle_mv(figures) == pytest.approx(0.8, rel=1e-6)


def test_idle_counts_a_level_that_has_not_returned_by_the_sample():
    print("dark: dkr 3 mV low at the signal sample")
    figures = {"idle_start_v": 0.44, "idle_max_v": 0.4401, "idle_min_v": 0.4399, "idle_sample_v": 0.437}
    assert dark.idle_mv(figures) == pytest.approx(3.0, rel=1e-6)


def test_residual_row_with_the_wrong_light_fails():
    print("dark: residual row run with the main run's light")
    figures = figures_of(CASES / "known.log")
    figures["light_residual_a"] = 1.2e-9
    with pytest.raises(dark.MeasurementError):
        dark.summary(figures)


def test_residual_sign_follows_the_held_level():
    print("dark: residual below V0 reads negative")
    figures = figures_of(CASES / "known.log")
    figures["held_residual_v"] = 0.494
    assert dark.summary(figures)["residual_steps"] == pytest.approx(-1.0, rel=1e-6)


def test_falling_light_response_fails():
    print("dark: held level falling with light")
    figures = figures_of(CASES / "known.log")
    figures["held_d0_low_v"] = 1.4
    with pytest.raises(dark.MeasurementError):
        dark.summary(figures)


@pytest.mark.parametrize("name", ["failed_meas.log", "garbled.log", "missing_top.log", "absent.log"])
def test_bad_logs_fail(name, capsys):
    print(f"dark: {name} must fail")
    assert dark.main([str(CASES / name)]) == 1
    assert "range_na" not in capsys.readouterr().out


def test_pattern_file_matches_its_generator():
    print("dark: benches/dark_pattern.spice against python3 -m fractia.dark_pattern")
    committed = (ROOT / dark_pattern.OUTPUT).read_text()
    assert committed == dark_pattern.render()


def test_pattern_pulses_follow_the_phase_table():
    print("dark: pulse times of code 31 in its row")
    row = dark_pattern.MAIN_CODES.index(31)
    points = dark_pattern.pulse_points([[]] * row + [phases.dark_on_cycles(31)], "1")
    highs = sum(1 for first, last in dark_pattern.spans(phases.dark_on_cycles(31))
                for _ in range(first, last + 1))
    assert highs == phases.dark_on_count(31) == 192
    start = row * dark_pattern.row_s()
    assert points[1] == (pytest.approx(start + 6 * phases.CLOCK_S), "0")
    assert points[2] == (pytest.approx(start + 6 * phases.CLOCK_S + dark_pattern.EDGE_S), "1")


def test_spans_merge_neighbouring_cycles():
    assert dark_pattern.spans([7, 6, 9, 10, 12]) == [(6, 7), (9, 10), (12, 12)]
    assert dark_pattern.spans([]) == []


def test_reset_pulse_starts_high_at_each_row():
    points = dark_pattern.pulse_points([range(phases.DARK_RESET_END)] * 2, "1")
    assert points[0] == (0.0, "1")
    assert points[1] == (pytest.approx(0.5e-6), "1")
    assert points[2] == (pytest.approx(0.501e-6), "0")
    assert points[3] == (pytest.approx(dark_pattern.row_s()), "0")


def test_model_fit_returns_the_charge_per_on_cycle():
    print("dark: held levels that follow the on-cycle counts of 100 aC")
    figures = figures_of(CASES / "known.log")
    per_na = dark.volts_per_na(figures)
    for code in (1, 16, 31):
        current_na = phases.dark_on_count(code) * 100e-18 / phases.net_integration_s() * 1e9
        figures[f"held_d{code}_v"] = figures["held_d0_v"] - current_na * per_na
    results = dark.summary(figures)
    assert results["step_charge_ac"] == pytest.approx(100.0, rel=1e-6)
    assert results["model_error_pct"] == pytest.approx(0.0, abs=1e-6)
    assert results["compensated_16_na"] == pytest.approx(99 * 100e-18 / 19.8e-6 * 1e9, rel=1e-6)


def test_model_fit_reports_a_point_off_the_model():
    print("dark: code 16 compensating 10% more than the counts give")
    figures = figures_of(CASES / "known.log")
    per_na = dark.volts_per_na(figures)
    for code, scale in ((1, 1.0), (16, 1.1), (31, 1.0)):
        current_na = scale * phases.dark_on_count(code) * 100e-18 / phases.net_integration_s() * 1e9
        figures[f"held_d{code}_v"] = figures["held_d0_v"] - current_na * per_na
    assert dark.summary(figures)["model_error_pct"] > 2.0
