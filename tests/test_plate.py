import pytest

from stepic.plate import PlateError, figure, without_plate_wiring

NETLIST = """.subckt stepic_packet VG VCOPY VREFP VREFN VDD VSS
X1 top bot sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X2 VG PH2 top VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
Cw0 bot top 2.5894e-15
Cw1 top VSS 1.26887e-15
Cw2 VG top 2.1262e-16
.ends
"""


def test_the_parallel_capacitor_goes_and_the_rest_stays():
    corrected, removed = without_plate_wiring(NETLIST)
    assert removed == pytest.approx(2.5894e-15)
    assert "Cw0" not in corrected
    for kept in ("Cw1", "Cw2", "X1 top bot", "X2 VG"):
        assert kept in corrected


def test_either_terminal_order_is_found():
    netlist = NETLIST.replace("Cw0 bot top", "Cw0 top bot") + "Cw9 bot top 1e-16\n"
    _, removed = without_plate_wiring(netlist)
    assert removed == pytest.approx(2.6894e-15)


def test_a_netlist_without_a_mim_fails():
    with pytest.raises(PlateError, match="no MIM"):
        without_plate_wiring(NETLIST.replace("sky130_fd_pr__cap_mim_m3_1", "sky130_fd_pr__cap_var"))


def test_the_figure_is_read_and_a_missing_one_fails():
    assert figure("fire_count = 5\nq_fire_fc = 50.11\n", "q_fire_fc") == pytest.approx(50.11)
    with pytest.raises(PlateError):
        figure("q_fire_fc = \n", "q_fire_fc")
