import dataclasses
import gzip
import math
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


def shipped_head(path):
    opened = gzip.open(path, "rt") if path.suffix == ".gz" else path.open()
    with opened as handle:
        return handle.read(20000)


@pytest.mark.parametrize("name", sorted(kits.KITS))
def test_shipped_liberty_of_every_corner_states_its_supply_temperature_and_thresholds(name):
    kit = kits.kit(name)
    for corner in kit.corners:
        for path in kit.shipped_libraries(corner):
            head = shipped_head(path)
            library = re.search(r"^\s*library\s*\(\s*\"?(\w+)\"?\s*\)", head, re.M)[1]
            voltage = float(re.search(r"nom_voltage\s*:\s*([-\d.]+)", head)[1])
            temperature = float(re.search(r"nom_temperature\s*:\s*([-\d.]+)", head)[1])
            stated = [float(re.search(rf"{name}_{edge}\s*:\s*([-\d.]+)", head)[1])
                      for name in ("slew_lower_threshold_pct", "output_threshold_pct", "slew_upper_threshold_pct")
                      for edge in ("rise", "fall")]

            assert re.search(rf"(^|_){corner.name}(_|$)", library), (path, library)
            assert (voltage, temperature) == (corner.vdd, corner.temp)
            assert stated == [value for value in kit.thresholds.percent() for _ in range(2)], path


def test_every_asap7_cell_has_its_shipped_tables_at_every_corner():
    kit = kits.kit("asap7")
    for corner in kit.corners:
        heads = "".join(gzip.open(path, "rt").read() for path in kit.shipped_libraries(corner))
        for driver in kit.drivers:
            assert f"cell ({driver.name})" in heads, (corner.name, driver.name)


@pytest.mark.parametrize("name", sorted(kits.KITS))
def test_model_file_of_every_corner_holds_its_section(name):
    kit = kits.kit(name)
    for corner in kit.corners:
        for line in kit.models(corner)[:len(kit.model_lines)]:
            words = line.split()
            text = Path(words[1]).read_text(errors="replace")
            if words[0] == ".lib":
                assert words[2].endswith(corner.process)
                assert re.search(rf"^\.lib\s+{words[2]}\s*$", text, re.M | re.I), line
            else:
                assert words[0] == ".include" and f"_{corner.name}." in Path(words[1]).name
                assert re.search(r"^\.model\s+nmos_rvt\s", text, re.M | re.I), line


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
    for kit in (kit for kit in kits.KITS.values() if kit.rlc_layers):
        strongest = max((driver for driver in kit.drivers if not driver.extra), key=lambda driver: driver.load_max)
        assert kit.ci_rlc_sample() == (strongest.name,)
        assert len(kit.ci_rlc_cells[strongest.name].split()) >= 2


@pytest.mark.parametrize("cells", [{}, {"nokit_buf_1": "a made-up cell"}, {"sky130_fd_sc_hd__nand2_1": "no stage"}])
def test_ci_rlc_sample_without_a_stage_driver_fails(cells):
    kit = dataclasses.replace(kits.kit("sky130"), ci_rlc_cells=cells)

    with pytest.raises(kits.KitError, match="RLC sample of sky130 names no stage driver or unknown ones"):
        kit.ci_rlc_sample()


# thresholds

def test_thresholds_of_the_kits():
    assert kits.kit("sky130").thresholds == kits.kit("sg13g2").thresholds == kits.Thresholds(0.2, 0.5, 0.8)
    assert kits.kit("asap7").thresholds == kits.Thresholds(0.1, 0.5, 0.9)


def test_single_pole_slew_in_time_constants():
    assert kits.Thresholds(0.2, 0.5, 0.8).time_constants == math.log(4)
    assert kits.Thresholds(0.1, 0.5, 0.9).time_constants == pytest.approx(math.log(9), rel=1e-12)
    assert kits.Thresholds(0.1, 0.5, 0.9).span == pytest.approx(0.8, rel=1e-12)


def test_levels_in_time_order():
    thresholds = kits.Thresholds(0.1, 0.5, 0.9)

    assert thresholds.levels("rise") == (0.1, 0.5, 0.9)
    assert thresholds.levels("fall") == (0.9, 0.5, 0.1)
    with pytest.raises(kits.KitError, match="neither rise nor fall"):
        thresholds.levels("up")


@pytest.mark.parametrize("values", [(0.5, 0.5, 0.8), (0.2, 0.9, 0.8), (0.0, 0.5, 0.8), (0.2, 0.5, 1.0),
                                    (0.8, 0.5, 0.2)])
def test_thresholds_that_do_not_rise_inside_the_swing_fail(values):
    with pytest.raises(kits.KitError, match="do not rise inside the swing"):
        kits.Thresholds(*values)


# transient end times

@pytest.mark.parametrize("stop, rounded", [(1.2e-10, 1.2e-10), (1.2000001e-10, 1.3e-10), (1.19e-10, 1.2e-10),
                                           (9.91e-10, 1e-9), (3.05e-9, 3.1e-9)])
def test_asap7_end_time_rounds_up_to_two_digits(stop, rounded):
    assert kits.kit("asap7").stop_time(stop) == rounded


def test_end_time_of_a_kit_without_rounding_is_left_as_computed():
    assert kits.kit("sky130").stop_time(1.2345678e-10) == 1.2345678e-10


# netlist conversion

def test_other_kits_include_their_netlist_whole():
    kit = kits.kit("sky130")

    assert kit.netlist_text(["sky130_fd_sc_hd__buf_8"]) == f".include {kit.path(kit.netlist)}"


def test_asap7_cell_is_converted_for_ngspice():
    kit = kits.kit("asap7")
    text = kit.netlist_text(["BUFx4_ASAP7_75t_R"])
    kit_text = kit.path(kit.netlist).read_text()
    called = set(re.findall(r"\s(PM_BUFx4_ASAP7_75t_R%\w+)\s*$", kit_text, re.M))
    raised = [line for line in text.splitlines() if line[0] in "rR" and float(line.split()[3]) == 1e-3]
    small = [match for match in re.finditer(r"^r\d+ \S+ \S+ 1e-05\b", kit_text, re.M)
             if kit_text.rfind(".subckt", 0, match.start()) == kit_text.rfind(".subckt PM_BUFx4_ASAP7_75t_R",
                                                                              0, match.start())]
    lines = text.splitlines()

    assert called == {"PM_BUFx4_ASAP7_75t_R%A", "PM_BUFx4_ASAP7_75t_R%4", "PM_BUFx4_ASAP7_75t_R%Y"}
    assert {line.split()[1] for line in lines if line.startswith(".subckt")} == called | {"BUFx4_ASAP7_75t_R"}
    assert lines.count(".ends") == 4
    devices = [line for line in lines if line.startswith("NM")]
    assert len(devices) == 10 and not [line for line in lines if line[0] in "mM"]
    assert all("nfin=" in line and not re.search(r"\bW=", line, re.I) for line in devices)
    assert "$" not in text and not [line for line in lines if line.startswith(("+", "*"))]
    assert len(raised) == len(small) > 0
    assert min(float(line.split()[3]) for line in lines if line[0] in "rR") == 1e-3


def test_subcircuit_of_a_cell_that_the_netlist_lacks_fails():
    with pytest.raises(kits.KitError, match="no subcircuit NOCELL_ASAP7_75t_R"):
        kits.kit("asap7").netlist_text(["NOCELL_ASAP7_75t_R"])


NETLIST = """* made-up cell in the ASAP7 layout
.subckt INV_T VSS VDD A Y
MM0 Y N_A VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.1 $Y=0.2
+ $X2=0.1
MM1 Y N_A VDD VDD pmos_rvt L=2e-08 W=8.1e-08 nfin=3
x_PM_INV_T%A vss A N_A
+ PM_INV_T%A
.ends
.subckt PM_INV_T%A vss 1 2
r1 1 3 {value} $l=2e-09 $X=0.05
r2 3 2 2.5
c1 3 vss 0.01f
.ends
"""


@pytest.mark.parametrize("value, written", [("1e-05", "0.001"), ("0.0009999", "0.001"), ("1m", "1m"),
                                            ("0.002", "0.002"), ("5u", "0.001")])
def test_resistor_below_the_least_value_is_raised_and_no_other(tmp_path, value, written):
    netlist = tmp_path / "cells.sp"
    netlist.write_text(NETLIST.format(value=value))
    text = kits.converted_subcircuits(netlist, ["INV_T"], kits.kit("asap7").conversion)

    assert f"r1 1 3 {written}" in text.splitlines()
    assert "r2 3 2 2.5" in text.splitlines()
    assert "NMM0 Y N_A VSS VSS nmos_rvt L=2e-08 nfin=3" in text.splitlines()


def test_garbled_resistor_value_fails_by_cell(tmp_path):
    netlist = tmp_path / "cells.sp"
    netlist.write_text(NETLIST.format(value="low"))

    with pytest.raises(kits.KitError, match=r"PM_INV_T%A: resistor r1: 'low' is not a SPICE number"):
        kits.converted_subcircuits(netlist, ["INV_T"], kits.kit("asap7").conversion)


def test_subcircuit_without_its_end_fails(tmp_path):
    netlist = tmp_path / "cells.sp"
    netlist.write_text(NETLIST.format(value="1").rsplit(".ends", 1)[0])

    with pytest.raises(kits.KitError, match="PM_INV_T%A has no .ends"):
        kits.converted_subcircuits(netlist, ["INV_T"], kits.kit("asap7").conversion)


def test_called_subcircuit_that_the_netlist_lacks_fails(tmp_path):
    netlist = tmp_path / "cells.sp"
    netlist.write_text(NETLIST.format(value="1").replace(".subckt PM_INV_T%A", ".subckt PM_OTHER%A"))

    with pytest.raises(kits.KitError, match="no subcircuit PM_INV_T%A"):
        kits.converted_subcircuits(netlist, ["INV_T"], kits.kit("asap7").conversion)


@pytest.mark.parametrize("word, value", [("1e-05", 1e-5), ("2.5k", 2500.0), ("1meg", 1e6), ("0.01f", 1e-17),
                                         ("3", 3.0), ("4.5mil", 4.5e-3)])
def test_spice_numbers(word, value):
    assert kits.spice_value(word) == pytest.approx(value, rel=1e-12)


def test_garbled_spice_number_fails():
    with pytest.raises(kits.KitError, match="not a SPICE number"):
        kits.spice_value("1e-5x3")
