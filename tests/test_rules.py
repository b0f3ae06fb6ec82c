import math

import klayout.db as klayout_db
import pytest

from lasrc import rules

DBU = 0.001


def write(tmp_path, shapes, name="case.gds"):
    """A one-cell GDS with boxes given as (layer, x1, y1, x2, y2) in um."""
    layout = klayout_db.Layout()
    layout.dbu = DBU
    top = layout.create_cell("TOP")
    for layer, x1, y1, x2, y2 in shapes:
        index = layout.layer(*layer)
        top.shapes(index).insert(klayout_db.DBox(x1, y1, x2, y2))
    path = tmp_path / name
    layout.write(str(path))
    return path


def nplus(x, y=0.0, size=1.0):
    return [(rules.ACTIV, x, y, x + size, y + size)]


def tie(x, y=0.0, size=1.0):
    return [(rules.ACTIV, x, y, x + size, y + size), (rules.PSD, x - 0.2, y - 0.2, x + size + 0.2, y + size + 0.2)]


def metal(layer, x1, y1, x2, y2):
    return [(rules.METALS[layer], x1, y1, x2, y2)]


def test_tie_19_um_away_meets_lu_b(tmp_path):
    # the N+ area's far edge sits at x = 0, the tie's near edge at x = 19
    path = write(tmp_path, nplus(0) + tie(19) + metal("Metal1", 0, 0, 1, 1))
    top, distance, counts = rules.measure(path)
    assert distance == pytest.approx(19.0, abs=0.05)
    assert distance <= rules.LU_B_UM


def test_tie_21_um_away_breaks_lu_b(tmp_path):
    path = write(tmp_path, nplus(0) + tie(21) + metal("Metal1", 0, 0, 1, 1))
    top, distance, counts = rules.measure(path)
    assert distance == pytest.approx(21.0, abs=0.05)
    assert distance > rules.LU_B_UM


@pytest.mark.parametrize("first, second", [(13.0, 24.0), (24.0, 13.0)])
def test_worst_n_plus_area_in_both_orders(tmp_path, first, second):
    # two N+ areas left of a tie at x = 25, 5 um below and above it: the farther one sets the
    # figure, whichever is drawn first
    shapes = nplus(25 - first, y=0) + nplus(25 - second, y=10) + tie(25, y=5) + metal("Metal1", 0, 0, 1, 1)
    top, distance, counts = rules.measure(write(tmp_path, shapes))
    assert distance == pytest.approx(math.hypot(max(first, second), 5.0), abs=0.1)


def test_n_plus_inside_a_well_needs_no_tie(tmp_path):
    shapes = nplus(0) + [(rules.NWELL, -1, -1, 2, 2)] + tie(40) + metal("Metal1", 0, 0, 1, 1)
    top, distance, counts = rules.measure(write(tmp_path, shapes))
    assert distance == 0.0


def wide_pair(layer, wide, gap, run, narrow=0.2):
    """A line of width wide, and beside it, gap away, a narrow one; both run long."""
    return metal(layer, 0, 0, wide, run) + metal(layer, wide + gap, 0, wide + gap + narrow, run)


def violations(tmp_path, shapes):
    top, distance, counts = rules.measure(write(tmp_path, shapes + nplus(0) + tie(2)))
    return sum(counts.values())


def test_wide_metal2_at_0_23_um_breaks(tmp_path):
    assert violations(tmp_path, wide_pair("Metal2", 0.5, 0.23, 2.0)) == 1


def test_wide_metal2_at_0_25_um_passes(tmp_path):
    assert violations(tmp_path, wide_pair("Metal2", 0.5, 0.25, 2.0)) == 0


def test_narrow_metal2_at_0_23_um_is_not_wide(tmp_path):
    assert violations(tmp_path, wide_pair("Metal2", 0.3, 0.23, 2.0)) == 0


def test_short_run_is_not_checked(tmp_path):
    assert violations(tmp_path, wide_pair("Metal2", 0.5, 0.23, 0.8)) == 0


def test_metal1_limit_is_0_22_um(tmp_path):
    assert violations(tmp_path, wide_pair("Metal1", 0.4, 0.21, 2.0)) == 1
    assert violations(tmp_path, wide_pair("Metal1", 0.4, 0.23, 2.0)) == 0


def test_very_wide_line_needs_0_6_um(tmp_path):
    assert violations(tmp_path, wide_pair("Metal3", 12.0, 0.5, 12.0)) == 1
    assert violations(tmp_path, wide_pair("Metal3", 12.0, 0.61, 12.0)) == 0


def test_top_metal2_needs_5_um(tmp_path):
    assert violations(tmp_path, wide_pair("TopMetal2", 6.0, 4.0, 60.0, narrow=2.0)) == 1
    assert violations(tmp_path, wide_pair("TopMetal2", 6.0, 5.1, 60.0, narrow=2.0)) == 0


def test_missing_layout_fails(tmp_path):
    with pytest.raises(rules.RuleError):
        rules.measure(tmp_path / "none.gds")


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x00\x03 this is not a stream file")
    with pytest.raises(rules.RuleError):
        rules.measure(path)


def test_layout_without_devices_fails(tmp_path):
    with pytest.raises(rules.RuleError):
        rules.measure(write(tmp_path, metal("Metal1", 0, 0, 1, 1)))


def test_n_plus_without_any_tie_fails(tmp_path):
    with pytest.raises(rules.RuleError):
        rules.measure(write(tmp_path, nplus(0) + metal("Metal1", 0, 0, 1, 1)))


def test_command_prints_both_figures(tmp_path, capsys):
    path = write(tmp_path, nplus(0) + tie(19) + wide_pair("Metal2", 0.5, 0.23, 2.0))
    assert rules.main([str(path)], environment={}) == 0
    out = capsys.readouterr().out
    assert "lu_b_max_um = 19.0" in out
    assert "wide_space_violations = 1" in out


def test_command_fails_on_a_missing_layout(tmp_path):
    assert rules.main([str(tmp_path / "none.gds")], environment={}) != 0


def test_command_checks_the_extracted_netlist(tmp_path):
    path = write(tmp_path, nplus(0) + tie(19) + metal("Metal1", 0, 0, 1, 1))
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt TOP a b\nX1 a b c d sg13_lv_nmos w=1u l=0.13u\n.ends\n")
    assert rules.main([str(path)], environment={"SIGNOFF_NETLIST": str(netlist)}) == 0
    netlist.write_text(".subckt other a b\n.ends\n")
    assert rules.main([str(path)], environment={"SIGNOFF_NETLIST": str(netlist)}) != 0
    assert rules.main([str(path)], environment={"SIGNOFF_NETLIST": str(tmp_path / "none")}) != 0
