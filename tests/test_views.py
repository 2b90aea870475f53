import pytest

from alktrim import spice, views


def test_gap_is_taken_against_the_signed_off_view():
    assert views.gap_pct(1.02e6, 1.00e6) == pytest.approx(2.0, abs=1e-9)
    assert views.gap_pct(1.00e6, 1.02e6) == pytest.approx(1.9608, abs=1e-4)
    assert views.gap_pct(0.98e6, 1.00e6) == pytest.approx(2.0, abs=1e-9)


@pytest.mark.parametrize("pair", [(0.0, 1e6), (1e6, -1e6), (float("nan"), 1e6)])
def test_gap_refuses_a_missing_f0(pair):
    with pytest.raises(ValueError):
        views.gap_pct(*pair)


def cells_text(leaves, extracted=("alktrim_rc_network",)):
    lines = ["* The cells of bench views"]
    for leaf in leaves:
        if leaf in extracted:
            lines.append(f"* {leaf}, extracted by Magic")
        lines += [f".subckt {leaf} A B", "R1 A B 1k", f".ends {leaf}"]
    return "\n".join(lines) + "\n"


def test_extracted_include_lists_the_cells_and_the_parents(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(cells_text(spice.LEAVES))
    target = tmp_path / "out" / "alktrimbandpass_extracted.inc"
    assert views.extracted_include(cells, target) == ["alktrim_rc_network"]
    text = target.read_text()
    assert f".include {target.with_name('alktrimbandpass_extracted_cells.spice')}" in text
    for parent in spice.PARENTS:
        assert f"spice/{parent}.spice" in text
    assert target.with_name("alktrimbandpass_extracted_cells.spice").read_text() == cells.read_text()


def test_extracted_include_needs_every_leaf(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(cells_text(spice.LEAVES[:-1]))
    with pytest.raises(ValueError, match=spice.LEAVES[-1]):
        views.extracted_include(cells, tmp_path / "x.inc")


def test_extracted_include_needs_an_extracted_cell(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(cells_text(spice.LEAVES, extracted=()))
    with pytest.raises(ValueError, match="no extracted cell"):
        views.extracted_include(cells, tmp_path / "x.inc")


def test_extracted_include_fails_on_a_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        views.extracted_include(tmp_path / "none.spice", tmp_path / "x.inc")
