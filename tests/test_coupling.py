import pytest

from measure.coupling import cell_capacitors, hold_couplings, node_figures
from measure.measure import MeasurementError

NETLIST = """* extracted
.subckt other n1 n2
C9 n1 n2 1p
.ends
.subckt hulda_core n1 n2 vss
X0 n1 g n2 vss sg13_hv_nmos w=4u l=0.45u
Cw1 n1 n2 2.2e-15
Cw2 n2 n1 0.3f
Cw3 n1 vss 4e-15
Cw4 n2 vss 1e-15
.ends
"""


def test_coupling_sums_both_orders_and_only_this_cell():
    coupling, first, second = node_figures(cell_capacitors(NETLIST.splitlines()))
    assert coupling == pytest.approx(2.5e-15)
    assert first == pytest.approx(6.5e-15)
    assert second == pytest.approx(3.5e-15)


def test_missing_cell_fails():
    with pytest.raises(MeasurementError):
        cell_capacitors(NETLIST.replace("hulda_core", "other_core").splitlines())


def test_garbled_value_fails():
    with pytest.raises(MeasurementError):
        cell_capacitors(NETLIST.replace("2.2e-15", "two").splitlines())


def test_schematic_without_wiring_fails():
    schematic = ".subckt hulda_core n1 n2 vss\nX0 n1 g n2 vss sg13_hv_nmos\n.ends\n"
    with pytest.raises(MeasurementError):
        node_figures(cell_capacitors(schematic.splitlines()))


HOLD = """.subckt hulda_core ch n1 n2 vrefp hd vss
C1 ch vrefp 0.4f
C2 vrefp ch 0.2f
C3 n1 ch 0.1f
C4 ch vss 9f
C5 hd n2 3f
.ends
"""


def test_hold_couplings_sum_both_orders_and_leave_ground_out():
    couplings = hold_couplings(cell_capacitors(HOLD.splitlines()))
    assert set(couplings) == {"vrefp", "n1"}
    assert couplings["vrefp"] == pytest.approx(0.6e-15)
    assert couplings["n1"] == pytest.approx(0.1e-15)
