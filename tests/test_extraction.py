from pathlib import Path

import pytest

from tahsize import extraction, study

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt_27", "sf_m40"]


def values(schematic, extracted):
    return {"schematic": schematic, "extracted": extracted}


# TABLE
def test_change_is_extracted_minus_schematic():
    table = extraction.rows(values({"full_step@0:slew_rise": {"tt_27": 2.95, "sf_m40": 2.7}},
                                   {"full_step@0:slew_rise": {"tt_27": 2.61, "sf_m40": 2.9}}), CORNERS)
    assert table[0][:4] == ("full_step@0:slew_rise", "tt_27", 2.95, 2.61)
    assert table[0][4] == pytest.approx(-0.34)
    assert table[1][4] == pytest.approx(0.2)


def test_figure_of_one_view_only_fails():
    with pytest.raises(study.StudyError, match="one view only"):
        extraction.rows(values({"a": {"tt_27": 1, "sf_m40": 1}},
                               {"a": {"tt_27": 1, "sf_m40": 1}, "b": {"tt_27": 1, "sf_m40": 1}}), CORNERS)


def test_corner_missing_in_one_view_fails():
    with pytest.raises(study.StudyError, match="sf_m40"):
        extraction.rows(values({"a": {"tt_27": 1, "sf_m40": 1}}, {"a": {"tt_27": 1}}), CORNERS)


def test_nothing_to_compare_fails():
    with pytest.raises(study.StudyError, match="no figure"):
        extraction.rows(values({}, {}), CORNERS)


def test_markdown_names_the_command():
    table = extraction.rows(values({"a": {"tt_27": 1.0}}, {"a": {"tt_27": 1.5}}), ["tt_27"])
    text = extraction.markdown("buffer_50p", table, "tahsize compare buffer_50p tt_27")
    assert "`tahsize compare buffer_50p tt_27`" in text
    assert "| a | tt_27 | 1 | 1.5 | +0.5 |" in text


# INPUTS
def test_missing_extracted_netlist_fails(tmp_path):
    (tmp_path / "designs/cell").mkdir(parents=True)
    (tmp_path / "designs/cell/cell.spice").write_text("")
    with pytest.raises(study.StudyError, match="signoff extract"):
        extraction.netlists(tmp_path, "cell")


def test_unknown_corner_fails():
    with pytest.raises(study.StudyError, match="no corner nocorner"):
        extraction.run(ROOT, "buffer_50p", ["nocorner"])
