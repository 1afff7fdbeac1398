# Tests of the crossings record

import pytest

from fractia import crossings

CASES = "tests/cases/crossings"


def read_case():
    with open(f"{CASES}/output.txt") as handle:
        return handle.read()


def test_figures_and_rows():
    runs, rows = crossings.parse_output(read_case())
    comparator = next(run for run in runs if run["bench"] == "comparator")
    assert comparator["where"] == "ss_cold_high"
    assert comparator["figures"]["delay_low_ns"] == pytest.approx(23.992)
    assert comparator["figures"]["delay_ns"] == pytest.approx(24.803)
    level_up = next(run for run in runs if run["bench"] == "level_up")
    assert level_up["where"] == "ss_cold_high vdd=3.0 vddd=1.08"
    assert level_up["figures"]["delay_ns"] == pytest.approx(2.6871)
    verdicts = {row["row"]: row["status"] for row in rows}
    assert verdicts["comparator_delay"] == "met on the schematic"
    assert verdicts["linear_swing"] == "not measured"


def test_failed_run_is_kept():
    runs, _ = crossings.parse_output(read_case())
    linearity = next(run for run in runs if run["bench"] == "linearity")
    assert linearity["figures"] == {}
    assert "never leaves the 1% band" in linearity["error"]


def test_shortened_list_counts_the_rest():
    runs, _ = crossings.parse_output(read_case())
    sh_loop = next(run for run in runs if run["bench"] == "sh_loop")
    assert sh_loop["more"] > 0
    assert sh_loop["figures"]["gate_coarse_1"] == pytest.approx(0.84102)


def test_figure_that_is_not_a_number_fails():
    text = read_case().replace("delay_ns=24.803", "delay_ns=fast")
    with pytest.raises(crossings.RecordError):
        crossings.parse_output(text)


def test_unknown_line_fails():
    text = "Traceback (most recent call last):\n" + read_case()
    with pytest.raises(crossings.RecordError):
        crossings.parse_output(text)


def test_unfinished_output_fails():
    text = read_case().replace("Not a sign-off.", "")
    with pytest.raises(crossings.RecordError):
        crossings.parse_output(text)


def test_missing_output_fails(tmp_path):
    assert crossings.main([str(tmp_path / "absent.txt"), str(tmp_path / "record.md")]) == 1
    assert not (tmp_path / "record.md").exists()


def test_record_names_the_corners(tmp_path):
    record = tmp_path / "record.md"
    assert crossings.main([f"{CASES}/output.txt", str(record)]) == 0
    text = record.read_text()
    assert "| ss_cold_high | ss | -40 C | 3.6 V | 1.08 V | wcs, wcs, wcs |" in text
    assert "| ff_hot_low | ff | 85 C | 3.0 V | 1.08 V | bcs, bcs, bcs |" in text
    assert "| linear_swing | not measured |" in text


def test_drawn_cells_follow_the_includes(tmp_path):
    print("crossings: drawn cells from a configuration and the file it includes")
    (tmp_path / "base.limits.toml").write_text('[[cell]]\nname = "locked"\nlayout = "x.gds"\n')
    (tmp_path / "top.toml").write_text(f'include = "{tmp_path / "base.limits.toml"}"\n'
                                       '[[cell]]\nname = "column"\nlayout = "a.gds"\n'
                                       '[[cell]]\nname = "bias"\nschematic = "b.spice"\n'
                                       '[[cell]]\nname = "sample_hold"\nlayout = "c.gds"\n')
    (tmp_path / "crossings.toml").write_text(f'include = "{tmp_path / "top.toml"}"\n')
    cells = crossings.drawn_cells(tmp_path / "crossings.toml")
    assert cells == ["column", "sample_hold"]
    assert crossings.drawn_sentence(cells) == ("The column and sample-and-hold are extracted layouts, "
                                               "and every other block is a schematic.")
    assert crossings.drawn_sentence(["column"]) == "The column is an extracted layout, and every other block is a schematic."


def test_drawn_cells_of_a_garbled_configuration_fail(tmp_path):
    print("crossings: a configuration that is not TOML")
    (tmp_path / "bad.toml").write_text("include = [\n")
    with pytest.raises(crossings.RecordError):
        crossings.drawn_cells(tmp_path / "bad.toml")
