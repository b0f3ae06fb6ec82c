"""Area estimate from device footprints"""

import pytest

from lasrc import area
from lasrc.measure import MeasurementError

LOOP = """.subckt lasrc_loop A B
XCT A B cap_cmim w=10u l=20u
XN A G 0 0 sg13_lv_nmos w=4u l=1u ng=2 ; two fingers
XC A B lasrc_cmp
XC2 A B lasrc_cmp
.ends lasrc_loop
"""
CMP = """.subckt lasrc_cmp A B
XR A B rppd w=1u l=9u b=0
.ends lasrc_cmp
"""
DAC = """.subckt lasrc_dac A
XU A G 1 1 sg13_lv_pmos w=2u l=500n m=3
.ends lasrc_dac
"""


def test_footprints():
    assert area.footprint("XCT A B cap_cmim w=10u l=20u") == pytest.approx(11.2 * 21.2)
    assert area.footprint("XN A G 0 0 sg13_lv_nmos w=4u l=1u ng=2") == pytest.approx(2.5 * 3.5)
    assert area.footprint("XR A B rppd w=1u l=9u b=0") == pytest.approx(10.0)
    assert area.footprint("XU A G 1 1 sg13_lv_pmos w=2u l=500n m=3") == pytest.approx(3 * 2.5 * 1.5)
    assert area.footprint("Cwire a b 20f") is None


def test_cell_counts_each_instance():
    texts = {"lasrc_loop": LOOP, "lasrc_cmp": CMP}
    assert area.cell_area("lasrc_loop", texts) == pytest.approx(11.2 * 21.2 + 2.5 * 3.5 + 2 * 10.0)


def test_estimate_scales_by_the_drawn_density():
    texts = {"lasrc_loop": LOOP, "lasrc_cmp": CMP, "lasrc_dac": DAC, "lasrc_opamp": ".subckt lasrc_opamp\n.ends\n",
             "lasrc_vi": ".subckt lasrc_vi\n.ends\n", "lasrc_ldo": ".subckt lasrc_ldo\n.ends\n",
             "lasrc_out": ".subckt lasrc_out\n.ends\n"}
    loop = 11.2 * 21.2 + 2.5 * 3.5 + 2 * 10.0
    figures = area.estimate(2 * loop, texts)
    assert figures["core_ratio"] == pytest.approx(2.0)
    assert figures["macro_um2"] == pytest.approx(2 * loop + 2 * 11.25)


def test_bad_lines_fail():
    with pytest.raises(MeasurementError):
        area.footprint("XN A G 0 0 sg13_lv_nmos w=4u")
    with pytest.raises(MeasurementError):
        area.footprint("XN A G 0 0 sg13_lv_nmos w=4x l=1u")
    with pytest.raises(MeasurementError):
        area.cell_area("lasrc_dac", {"lasrc_dac": "* nothing here\n"})
