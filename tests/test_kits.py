import dataclasses
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from kozeff import kits

ROOT = Path(__file__).resolve().parents[1]


def test_unknown_kit():
    with pytest.raises(kits.KitError, match="nokit"):
        kits.kit("nokit")


@pytest.mark.parametrize("name", sorted(kits.KITS))
def test_default_corner_is_first(name):
    kit = kits.kit(name)

    assert kit.corner() is kit.corners[0]
    assert kit.corner(kit.corners[0].name) is kit.corners[0]


def test_unknown_corner():
    with pytest.raises(kits.KitError, match="ff_n40C_1v60"):
        kits.kit("sky130").corner("ff_n40C_1v60")


# corners against the locked limits and the kit's own files

@pytest.mark.parametrize("name", sorted(kits.KITS))
def test_corners_follow_the_locked_limits(name):
    kit = kits.kit(name)
    locked = tomllib.loads((ROOT / "signoff" / f"{name}.limits.toml").read_text())["corner"]

    assert [(corner.name, corner.process, corner.vdd, corner.temp) for corner in kit.corners] == \
        [(corner["name"], corner["process"], corner["vdd"], corner["temp"]) for corner in locked]


@pytest.mark.parametrize("name", sorted(kits.KITS))
def test_shipped_liberty_of_every_corner_states_its_supply_and_temperature(name):
    kit = kits.kit(name)
    for corner in kit.corners:
        path = kit.path(corner.shipped_liberty)
        with path.open() as handle:
            head = handle.read(20000)
        library = re.search(r"^\s*library\s*\(\s*\"?(\w+)\"?\s*\)", head, re.M)[1]
        voltage = float(re.search(r"nom_voltage\s*:\s*([-\d.]+)", head)[1])
        temperature = float(re.search(r"nom_temperature\s*:\s*([-\d.]+)", head)[1])

        assert library.endswith(corner.name)
        assert (voltage, temperature) == (corner.vdd, corner.temp)


@pytest.mark.parametrize("name", sorted(kits.KITS))
def test_model_section_of_every_corner_is_in_the_model_file(name):
    kit = kits.kit(name)
    for corner in kit.corners:
        line, = kit.models(corner)
        _, path, section = line.split()
        text = Path(path).read_text(errors="replace")

        assert section.endswith(corner.process)
        assert re.search(rf"^\.lib\s+{section}\s*$", text, re.M | re.I), line


def test_model_lines_differ_only_in_the_section():
    kit = kits.kit("sg13g2")

    assert [line.split()[-1] for corner in kit.corners for line in kit.models(corner)] == \
        ["mos_tt", "mos_ss", "mos_ff"]


def corners_command(*arguments):
    return subprocess.run([sys.executable, "-m", "kozeff.kits", *arguments], capture_output=True, text=True,
                          env={"PYTHONPATH": str(ROOT / "src")})


def test_corner_list_for_make_and_ci():
    done = corners_command("sg13g2")

    assert done.returncode == 0
    assert done.stdout == "typ_1p20V_25C slow_1p08V_125C fast_1p32V_m40C\n"


@pytest.mark.parametrize("arguments", [("nokit",), ()])
def test_corner_list_refuses_a_wrong_or_missing_kit(arguments):
    done = corners_command(*arguments)

    assert done.returncode != 0
    assert done.stdout == ""
    assert "python -m kozeff.kits KIT" in done.stderr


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


def test_ci_builds_every_driver_at_the_first_corner():
    kit = kits.kit("sky130")

    assert kit.ci_sample(kit.corner()) == tuple(driver.name for driver in kit.drivers)


def test_ci_sample_of_a_later_corner_is_named_with_reasons():
    for kit in kits.KITS.values():
        for corner in kit.corners[1:]:
            chosen = kit.ci_sample(corner)
            assert chosen and len(chosen) < len(kit.drivers)
            assert all(len(kit.ci_cells[corner.name][name].split()) >= 2 for name in chosen)


def test_ci_sample_of_a_corner_without_one_fails():
    kit = dataclasses.replace(kits.kit("sky130"), ci_cells={})

    with pytest.raises(kits.KitError, match="names no CI sample of cells at corner ss_100C_1v60"):
        kit.ci_sample(kit.corner("ss_100C_1v60"))


def test_ci_sample_naming_an_unknown_cell_fails():
    kit = dataclasses.replace(kits.kit("sky130"), ci_cells={"ss_100C_1v60": {"nokit_buf_1": "a made-up cell"}})

    with pytest.raises(kits.KitError, match="unknown ones"):
        kit.ci_sample(kit.corner("ss_100C_1v60"))


def test_ci_rlc_sample_is_the_strongest_buffer_with_its_reason():
    for kit in kits.KITS.values():
        strongest = max((driver for driver in kit.drivers if not driver.extra), key=lambda driver: driver.load_max)
        assert kit.ci_rlc_sample() == (strongest.name,)
        assert len(kit.ci_rlc_cells[strongest.name].split()) >= 2


@pytest.mark.parametrize("cells", [{}, {"nokit_buf_1": "a made-up cell"}, {"sky130_fd_sc_hd__nand2_1": "no stage"}])
def test_ci_rlc_sample_without_a_stage_driver_fails(cells):
    kit = dataclasses.replace(kits.kit("sky130"), ci_rlc_cells=cells)

    with pytest.raises(kits.KitError, match="RLC sample of sky130 names no stage driver or unknown ones"):
        kit.ci_rlc_sample()
