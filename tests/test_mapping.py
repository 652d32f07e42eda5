import numpy as np
import pytest

from kozeff import kits, liberty, mapping

SLEWS = (1e-11, 1e-10)
LOADS = (1e-15, 1e-14)
CELLS = {"kz_buf": ("A", "X", "A", "positive_unate"), "kz_inv": ("A", "Y", "!A", "negative_unate"),
         "kz_nor2": ("A B", "Y", "!(A|B)", "negative_unate")}


def write_library(path, names):
    tables = {name: np.array([[1e-11, 2e-11], [2e-11, 3e-11]]) for name in liberty.TABLE_ORDER}
    cells = []
    for name in names:
        inputs, output, function, sense = CELLS[name]
        timings = [liberty.TimingModel(pin, sense, None, None, tables) for pin in inputs.split()]
        cells.append(liberty.CellModel(name, 4.0, (("VDD", "primary_power"), ("VSS", "primary_ground")),
                                       tuple((pin, 2e-15, 2e-15) for pin in inputs.split()), output, function,
                                       SLEWS, LOADS, timings))
    liberty.write(liberty.LibraryModel("kz_map", "typ", 1.2, 25.0, {"VDD": "vdd", "VSS": "gnd"}, cells,
                                       kits.THRESHOLDS_2080), path)
    return path


def test_design_maps_onto_the_library(tmp_path):
    library = write_library(tmp_path / "full.lib", CELLS)

    assert set(mapping.map_design(library, tmp_path / "run")) <= set(CELLS)


def test_library_without_its_inverter_fails(tmp_path):
    library = write_library(tmp_path / "no_inverter.lib", ["kz_buf", "kz_nor2"])

    with pytest.raises(mapping.MapError, match="library is not available"):
        mapping.map_design(library, tmp_path / "run")


def test_missing_library_fails(tmp_path):
    with pytest.raises(mapping.MapError, match="missing"):
        mapping.map_design(tmp_path / "absent.lib", tmp_path / "run")


def test_foreign_cell_in_the_netlist_is_found(tmp_path):
    netlist = tmp_path / "mapped.v"
    netlist.write_text("module top(a, y);\n  input a;\n  output y;\n  kz_inv _1_ (\n    .A(a),\n    .Y(y)\n  );\n"
                       "  \\$_NOT_  _2_ (\n    .A(a),\n    .Y(y)\n  );\nendmodule\n")

    assert mapping.cells_used(netlist) == ["\\$_NOT_", "kz_inv"]
