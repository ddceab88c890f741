import numpy as np
import pytest

from measure.measure import MeasurementError
from measure.nodes_bench import curves, mended, slope

EXTRACTED = """* extracted
.subckt hulda_buf a b
X0 a b a a sg13_hv_pmos w=1u l=1u as=0 ad=0 ps=0 pd=0
.ends
.subckt hulda_core n1 n2 sh vss
X0 n1 sh n2 vss sg13_hv_nmos w=4u l=0.45u
+ as=0 ad=0.76p ps=0 pd=8.76u
X1 n2 sh n1 vss sg13_hv_nmos w=4u l=0.45u as=0.76p ad=0p ps=8.76u pd=0
X2 n1 sh n2 vss sg13_hv_nmos w=4u l=0.45u as=0.0 ad=0.76p ps=0 pd=8.76u
X3 n1 shb n1 vss sg13_hv_nmos w=4u l=0.45u as=0.15488n ad=0.76p ps=1.91788m pd=4.38u
C0 n1 n2 2f
.ends
"""


def test_mended_gives_zero_area_fingers_a_tiny_area_in_the_core_alone():
    text, zero, lumped = mended(EXTRACTED)
    assert (zero, lumped) == (2, 1)
    lines = text.splitlines()
    assert "as=1e-24 ad=0.76p" in lines[[i for i, l in enumerate(lines) if l.startswith("X0 n1")][0]]
    assert "as=0.76p" in [l for l in lines if l.startswith("X1")][0]
    assert "X0 a b a a sg13_hv_pmos w=1u l=1u as=0" in text
    assert "C0 n1 n2 2f" in text
    lump = [l for l in lines if l.startswith("X3")][0]
    assert "as=7.6e-13" in lump and "ps=4.38e-06" in lump and "ad=0.76p" in lump


def test_an_outer_stripe_is_no_lump_but_a_finger_lumped_on_both_sides_fails():
    outer = ".subckt hulda_core n1 g vss\nX0 n1 g n1 vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u\n.ends\n"
    assert mended(outer)[1:] == (0, 0)
    with pytest.raises(MeasurementError):
        mended(outer.replace("ad=1.36p", "ad=20p").replace("as=1.36p", "as=20p"))


def test_mended_fails_without_the_core_or_an_area():
    with pytest.raises(MeasurementError):
        mended(EXTRACTED.replace("hulda_core", "other"))
    with pytest.raises(MeasurementError):
        mended(EXTRACTED.replace(" as=0.76p", ""))


def test_slope_of_a_known_line_and_its_sign():
    levels = np.arange(0.25, 0.751, 0.05)
    falling = [(v, 16e-12 - 41e-15 * (v - 0.5)) for v in levels]
    assert slope(falling) == pytest.approx(-41e-15, rel=1e-6)
    rising = [(v, 16e-12 + 3e-15 * (v - 0.5) + 2e-15 * (v - 0.5) ** 2) for v in levels]
    assert slope(rising) == pytest.approx(3e-15, rel=1e-6)


def test_slope_needs_the_whole_span():
    with pytest.raises(MeasurementError):
        slope([(0.4, 16e-12), (0.5, 16e-12), (0.6, 16e-12), (0.7, 16e-12)])


def block(node, level, farad):
    return f"capacitance {node} {level}\nfarad = {farad}\n"


def test_curves_read_both_nodes():
    log = block("vn1", 0.3, 16.2e-12) + block("vn2", 0.3, 16.1e-12) + block("vn1", 0.5, 16.19e-12)
    found = curves(log)
    assert found["n1"] == [(0.3, 16.2e-12), (0.5, 16.19e-12)]
    assert found["n2"] == [(0.3, 16.1e-12)]


def test_curves_fail_on_a_dead_core_or_garbled_block():
    with pytest.raises(MeasurementError):
        curves(block("vn1", 0.3, 1.6e-14))
    with pytest.raises(MeasurementError):
        curves(block("vn1", 0.3, "nan"))
    with pytest.raises(MeasurementError):
        curves("capacitance vn3 0.3\nfarad = 16e-12\n")
