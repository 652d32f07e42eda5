import pytest

from kozeff import kits, spice
from kozeff.liberty import Library

from built import library_of

RESISTANCE = 100e3
LOAD = 10e-15
DELAY = 100e-12
EDGE = 1e-12
WINDOW = 20e-9
LARGEST_STEP = 5e-12
TOLERANCE = 0.25

PINS = [
    ("sky130", "sky130_fd_sc_hd__buf_8", "A"),
    ("sg13g2", "sg13g2_buf_4", "A"),
]


def agrees(measured, reference, tolerance=TOLERANCE):
    return abs(measured / reference - 1) <= tolerance


def rc_bench(kit, corner, cell, pin):
    output = kit.driver(cell).output
    nets = []
    for port in kit.subckt_ports(cell):
        supply = kit.supplies.get(port)
        if supply:
            nets.append("vdd" if supply == "vdd" else "0")
        elif port == pin:
            nets.append("pin")
        elif port == output:
            nets.append("out")
        else:
            raise AssertionError(f"{cell}: port {port} has no net on the rc bench")
    body = spice.render("pin_rc.sp", kit=kit.name, corner=corner.name, cell=cell, pin=pin,
                        models="\n".join(kit.models(corner)), netlist=kit.netlist_text([cell]),
                        temp=spice.number(corner.temp), ports=" ".join(nets))
    defaults = {"vdd": corner.vdd, "tdelay": DELAY, "tedge": EDGE, "resistance": RESISTANCE, "cload": LOAD,
                "pin_from": 0.0, "pin_to": 0.0}
    return spice.Bench(f"pin_rc_{kit.name}_{corner.name}", kit, corner, body, defaults)


def rc_run(corner, cell, pin, edge):
    start, end = (0.0, corner.vdd) if edge == "rise" else (corner.vdd, 0.0)
    measures = [
        f"meas tran v_start find v(pin) at={spice.number(DELAY / 2)}",
        f"meas tran v_end find v(pin) at={spice.number(WINDOW)}",
        f"meas tran area integ v(pin) from={spice.number(DELAY + EDGE / 2)} to={spice.number(WINDOW)}",
    ]
    return spice.Run(f"{cell}.{pin}.{edge}.rc", {"pin_from": start, "pin_to": end}, WINDOW, LARGEST_STEP,
                     measures, ("v_start", "v_end", "area"))


def rc_capacitance(result, corner, edge):
    values = result.values
    start, end = (0.0, corner.vdd) if edge == "rise" else (corner.vdd, 0.0)
    assert abs(values["v_start"] - start) < 1e-3 * corner.vdd, f"{result.name}: pin starts at {values['v_start']} V"
    assert abs(values["v_end"] - end) < 1e-3 * corner.vdd, f"{result.name}: pin ends at {values['v_end']} V"

    # the time constant is taken from the area between the pin and its final rail, not from a threshold
    # crossing, because the input stage switches near half swing and its miller charge put t50 and t63
    # up to a third off, by an amount that moved with the resistor. the area gives r*c for any c(v).
    duration = WINDOW - DELAY - EDGE / 2
    area = corner.vdd * duration - values["area"] if edge == "rise" else values["area"]
    return area / corner.vdd / RESISTANCE


def test_agreement_rejects_factor_of_two():
    assert agrees(1.2e-15, 1e-15)
    assert agrees(0.8e-15, 1e-15)
    assert not agrees(2e-15, 1e-15)
    assert not agrees(0.5e-15, 1e-15)


@pytest.mark.ngspice
@pytest.mark.parametrize("kit_name, cell, pin", PINS)
def test_pin_capacitance_matches_rc_charging(tmp_path, kit_name, cell, pin):
    kit = kits.kit(kit_name)
    corner = kit.corner()
    edges = ("rise", "fall")
    library = Library(library_of(kit))

    with spice.Simulator(kit, tmp_path / "runs", workers=1) as simulator:
        results = simulator.run(rc_bench(kit, corner, cell, pin), [rc_run(corner, cell, pin, edge) for edge in edges])

    for edge, result in zip(edges, results):
        reference = rc_capacitance(result, corner, edge)
        measured = library.capacitance(cell, pin, edge)
        print(f"{kit_name} {cell} {pin} {edge}: library {measured * 1e15:.4g} fF, "
              f"rc {reference * 1e15:.4g} fF, ratio {measured / reference:.4f}")
        assert agrees(measured, reference), (
            f"{cell} {pin} {edge}_capacitance {measured * 1e15:.4g} fF against rc charging {reference * 1e15:.4g} fF")
