import dataclasses
import os
import shutil

import pytest

from kozeff import benches, characterise, kits, spice

ASAP7 = kits.kit("asap7")


# pins by name

@pytest.mark.parametrize("name, ports", [("AOI21x1_ASAP7_75t_R", "0 vdd c1_B c1_A1 c1_A2 c1_Y"),
                                         ("NOR2x1_ASAP7_75t_R", "0 vdd c3_A c3_B c3_Y")])
def test_bench_binds_every_pin_by_name(name, ports):
    corner = ASAP7.corner()
    cell, = characterise.cells_of(ASAP7, corner, [name])
    deck = benches.bench(ASAP7, corner, cell)

    assert f"x{cell.tag} {ports} {name}" in deck.body.splitlines()
    assert cell.ports[:2] == ("VSS", "VDD")


# the cache key

NETLIST = """* made-up cell in the ASAP7 layout
.subckt INV_T VSS VDD A Y
MM0 Y A VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3
MM1 Y A VDD VDD pmos_rvt L=2e-08 W=8.1e-08 nfin=3
r1 Y Z 1e-05
c1 Z VSS 0.01f
.ends
.subckt OTHER_T VSS VDD A Y
r1 A Y 2.5
.ends
"""


@pytest.fixture
def kit_copy(tmp_path, monkeypatch):
    """The ASAP7 model file and OSDI model copied under a PDK root of the test's own, beside a small netlist."""
    root = tmp_path / "pdk"
    for part in ("models/ngspice/7nm_TT.pm", "models/osdi/bsimcmg.osdi"):
        (root / "asap7" / part).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ASAP7.root / "asap7" / part, root / "asap7" / part)
    (root / "asap7" / "netlist").mkdir()
    (root / "asap7" / "netlist" / "asap7sc7p5t_28_R.sp").write_text(NETLIST)
    monkeypatch.setenv("PDK_ROOT", str(root))
    return root / "asap7"


def key(tmp_path, kit=ASAP7):
    corner = kit.corner()
    body = "\n".join(["* probe", *kit.models(corner), kit.netlist_text(["INV_T"]), "vsupply vdd 0 0.7",
                      "x1 0 vdd vdd out INV_T", ".end", ""])
    bench = spice.Bench("probe", kit, corner, body, {})
    run = spice.Run("probe.op", {}, 1e-10, 1e-12, ["meas tran v_out find v(out) at=5e-11"], ("v_out",))
    cache = spice.Cache(tmp_path / "cache")
    environment = {**os.environ, **kit.environment()}
    return cache.key(bench, run, cache.context(bench, kit.spiceinit(), environment))


def flip_byte(path):
    data = bytearray(path.read_bytes())
    data[len(data) // 2] ^= 1
    path.write_bytes(bytes(data))


@pytest.mark.parametrize("part", ["models/osdi/bsimcmg.osdi", "models/ngspice/7nm_TT.pm"])
def test_changed_osdi_or_model_file_changes_the_key(tmp_path, kit_copy, part):
    before = key(tmp_path)
    flip_byte(kit_copy / part)

    assert key(tmp_path) != before


def test_converted_text_is_in_the_key_and_nothing_else_of_the_netlist(tmp_path, kit_copy):
    netlist = kit_copy / "netlist" / "asap7sc7p5t_28_R.sp"
    before = key(tmp_path)
    netlist.write_text(NETLIST.replace("r1 A Y 2.5", "r1 A Y 2.6"))
    unused = key(tmp_path)
    netlist.write_text(NETLIST.replace("c1 Z VSS 0.01f", "c1 Z VSS 0.02f"))

    assert unused == before
    assert key(tmp_path) != before


def test_raised_resistor_is_in_the_key(tmp_path, kit_copy):
    raised = dataclasses.replace(ASAP7, conversion=dataclasses.replace(ASAP7.conversion, least_resistance=2e-3))

    assert key(tmp_path, raised) != key(tmp_path)


# raised resistors

def bufx2_delays(tmp_path, kit):
    """Delay and slew of both edges at a fast input into a light load and a slow one into a heavy load, with
    the windows and steps of the characteriser's own calibration."""
    corner = kit.corner()
    cell, = characterise.cells_of(kit, corner)
    arc, = cell.arcs
    state, = arc.states
    deck = benches.bench(kit, corner, cell)
    with spice.Simulator(kit, tmp_path, workers=1) as simulator:
        measurements = characterise.Measurements(kit, corner, simulator, deck)
        measurements.calibrate(cell)
        measurements.need((cell, arc, state, edge, slew, load) for edge in ("rise", "fall")
                          for slew, load in ((cell.slews[1], cell.loads[1]), (cell.slews[5], cell.loads[6])))
    return [measurements.points[key] for key in sorted(measurements.points)]


@pytest.mark.ngspice
def test_raised_resistors_keep_the_delays_of_a_cell_that_converges_without(tmp_path):
    # BUFx2 holds resistors of 1e-5 ohm and its operating point converges with KLU as the kit gives them
    raised = dataclasses.replace(ASAP7, drivers=(kits.Driver("BUFx2_ASAP7_75t_R", "A", "Y", 20e-15),))
    plain = dataclasses.replace(raised, conversion=dataclasses.replace(ASAP7.conversion, least_resistance=0.0))
    assert "1e-05" in plain.netlist_text(["BUFx2_ASAP7_75t_R"]).split()
    assert "1e-05" not in raised.netlist_text(["BUFx2_ASAP7_75t_R"]).split()

    for kept, given in zip(bufx2_delays(tmp_path / "raised", raised), bufx2_delays(tmp_path / "plain", plain)):
        assert kept.delay == pytest.approx(given.delay, rel=1e-3, abs=0)
        assert kept.slew == pytest.approx(given.slew, rel=1e-3, abs=0)
