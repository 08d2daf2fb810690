"""muster_edge.crossings: the crossing runs' figures, tabulated (records of tests/cases/make_cases.py)."""
import os

from muster_edge import crossings

CASES = os.path.join(os.path.dirname(__file__), "cases", "crossings")


def test_figures_of_each_run_in_order(tmp_path):
    out = tmp_path / "x.rst"
    assert crossings.main([str(out), "tt,fs_hot_1v6", f"{CASES}/good=signoff sim X"]) == 0
    text = out.read_text()
    assert "``signoff sim X``" in text
    assert "31 / 33 / 30" in text and "     - 15\n" in text
    assert "1.454" in text
    assert "no figure (Error: measure vm1 failed)" in text
    assert text.index("   * - tt") < text.index("   * - fs_hot_1v6")


def test_a_folder_with_no_run_fails(tmp_path):
    assert crossings.main([str(tmp_path / "x.rst"), "tt", f"{CASES}/empty=cmd"]) == 1
    assert crossings.main([str(tmp_path / "x.rst"), "tt", f"{CASES}/absent=cmd"]) == 1


def test_a_run_at_no_listed_corner_fails(tmp_path):
    assert crossings.main([str(tmp_path / "x.rst"), "ss_cold", f"{CASES}/good=cmd"]) == 1
