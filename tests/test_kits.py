import pytest

from kozeff import kits


def test_unknown_kit():
    with pytest.raises(kits.KitError, match="nokit"):
        kits.kit("nokit")


@pytest.mark.parametrize("name", sorted(kits.KITS))
def test_default_corner_is_first(name):
    kit = kits.kit(name)

    assert kit.corner() is kit.corners[0]
    assert kit.corner(kit.corners[0].name) is kit.corners[0]


def test_unknown_corner():
    with pytest.raises(kits.KitError, match="ff_n40C_1v95"):
        kits.kit("sky130").corner("ff_n40C_1v95")


def test_subckt_ports():
    assert kits.kit("sky130").subckt_ports("sky130_fd_sc_hd__buf_8") == ("A", "VGND", "VNB", "VPB", "VPWR", "X")


def test_lef_macro():
    macro = kits.kit("sg13g2").macro("sg13g2_inv_1")

    assert macro.area > 0
    assert macro.pins["A"] == {"direction": "input", "use": "signal"}
    assert macro.pins["VDD"]["use"] == "power"


def test_missing_cell_in_netlist():
    with pytest.raises(kits.KitError, match="sky130_fd_sc_hd__nocell"):
        kits.kit("sky130").subckt_ports("sky130_fd_sc_hd__nocell")


def test_missing_cell_in_lef():
    with pytest.raises(kits.KitError, match="sg13g2_nocell"):
        kits.kit("sg13g2").macro("sg13g2_nocell")


def test_missing_views(tmp_path):
    with pytest.raises(kits.KitError, match="missing netlist"):
        kits.subckt_ports(tmp_path / "cells.spice", "inv")
    with pytest.raises(kits.KitError, match="missing LEF"):
        kits.lef_macro(tmp_path / "cells.lef", "inv")
