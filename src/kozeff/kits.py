import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path


class KitError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    shipped_liberty: str


@dataclass(frozen=True)
class Driver:
    name: str
    function: str
    output: str
    load_max: float
    extra: bool = False
    # the top of the driver's stage load range where it drives heavier nets than the kit's RC families
    stage_load_max: float = 0.0


@dataclass(frozen=True)
class Coupling:
    """The extraction rules that coupled groups read, the rules' metal number of each routing layer, the
    aggressor drivers, and the victim drivers and aggressor input slews of CI's sample with the reason for each."""
    rules: str
    metals: dict
    strong: str
    weak: str
    ci_victims: dict = field(default_factory=dict)
    ci_aggressor_slews: dict = field(default_factory=dict)


@dataclass(frozen=True)
class Kit:
    name: str
    pdk: str
    signoff_kit: str
    library: str
    model_lines: tuple
    netlist: str
    lef: str
    tech_lef: str
    verilog: str
    spiceinit_source: str
    spiceinit_lines: tuple
    supplies: dict
    corners: tuple
    drivers: tuple
    slew_range: tuple
    load_min: float
    settle_resistance: float
    routing_layers: tuple = ()
    local_layer: str = ""
    beyond_layer: str = ""
    lengths: dict = field(default_factory=dict)
    # the RLC family's layers, each with the layer below it that carries the return current
    rlc_layers: tuple = ()
    # heights and thicknesses of the layers: the technology LEF where it gives them, else this file, whose
    # layer names stack_names maps
    stack: str = ""
    stack_names: dict = field(default_factory=dict)
    receivers: tuple = ()
    reference_slews: tuple = ()
    stage_loads: tuple = ()
    physical_sample: tuple = ()
    linear_net: str = ""
    fault_nets: tuple = ()
    ci_cells: dict = field(default_factory=dict)
    coupling: Coupling = None
    # the drivers of the held-out RLC lines in CI's first-corner sample, with the reason for each
    ci_rlc_cells: dict = field(default_factory=dict)

    @property
    def ci_tuning_nets(self):
        return {self.linear_net, *self.fault_nets}

    def ci_rlc_sample(self):
        """The drivers that CI runs on the held-out RLC lines at the first corner."""
        chosen = tuple(self.ci_rlc_cells)
        unknown = [name for name in chosen if name not in {driver.name for driver in self.drivers if not driver.extra}]
        if unknown or not chosen:
            raise KitError(f"the RLC sample of {self.name} names no stage driver or unknown ones: {unknown}")
        return tuple(driver.name for driver in self.drivers if driver.name in chosen)

    def ci_sample(self, corner):
        """The drivers whose reference runs and held-out stage check CI makes at a corner: every driver at the
        first corner, the named sample with its reasons at a later one."""
        if corner.name == self.corners[0].name:
            return tuple(driver.name for driver in self.drivers)
        if corner.name not in self.ci_cells:
            raise KitError(f"kit {self.name} names no CI sample of cells at corner {corner.name}")
        chosen = tuple(self.ci_cells[corner.name])
        unknown = [name for name in chosen if name not in {driver.name for driver in self.drivers}]
        if unknown or not chosen:
            raise KitError(f"the CI sample of {self.name} at {corner.name} names no driver or unknown ones: {unknown}")
        return tuple(driver.name for driver in self.drivers if driver.name in chosen)

    @property
    def root(self):
        return Path(pdk_root())

    def path(self, text):
        return Path(text.format(root=pdk_root(), flow=flow_home()))

    def corner(self, name=None):
        if name is None:
            return self.corners[0]
        for corner in self.corners:
            if corner.name == name:
                return corner
        raise KitError(f"kit {self.name} has no corner {name}")

    def driver(self, name):
        for driver in self.drivers:
            if driver.name == name:
                return driver
        raise KitError(f"kit {self.name} has no driver {name}")

    def models(self, corner):
        return [line.format(root=pdk_root(), process=corner.process) for line in self.model_lines]

    def environment(self):
        return {"PDK": self.pdk, "PDK_ROOT": pdk_root(), "OMP_NUM_THREADS": "1"}

    def spiceinit(self):
        # the kit's own start-up file comes first where it has one, so its osdi loads stay as shipped
        lines = []
        if self.spiceinit_source:
            source = self.path(self.spiceinit_source)
            if not source.is_file():
                raise KitError(f"kit {self.name}: missing {source}")
            lines.append(source.read_text().rstrip("\n"))
        lines.extend(self.spiceinit_lines)
        return "\n".join(lines) + "\n"

    def subckt_ports(self, cell):
        return subckt_ports(self.path(self.netlist), cell)

    def macro(self, cell):
        return lef_macro(self.path(self.lef), cell)

    def input_pins(self, cell):
        pins = self.macro(cell).pins
        return tuple(port for port in self.subckt_ports(cell)
                     if port in pins and pins[port]["direction"] == "input" and pins[port]["use"] == "signal")

    def output_pin(self, cell):
        pins = self.macro(cell).pins
        found = [port for port in self.subckt_ports(cell)
                 if port in pins and pins[port]["direction"] == "output" and pins[port]["use"] == "signal"]
        if len(found) != 1:
            raise KitError(f"{cell} has {len(found)} signal outputs, not one")
        return found[0]


def pdk_root():
    return os.environ.get("PDK_ROOT", "/opt/pdk")


def flow_home():
    return os.environ.get("FLOW_HOME") or "/opt/orfs/flow"


# kit tables

SKY130 = Kit(
    name="sky130",
    pdk="sky130A",
    signoff_kit="sky130hd",
    library="sky130_fd_sc_hd",
    model_lines=(".lib {root}/sky130A/libs.tech/combined/sky130.lib.spice {process}",),
    netlist="{root}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
    lef="{root}/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef",
    tech_lef="{root}/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef",
    verilog="{root}/sky130A/libs.ref/sky130_fd_sc_hd/verilog/sky130_fd_sc_hd.v",
    spiceinit_source="",
    spiceinit_lines=("set num_threads=1", "set ngbehavior=hsa"),
    supplies={"VPWR": "vdd", "VPB": "vdd", "VGND": "gnd", "VNB": "gnd"},
    corners=(
        Corner("tt_025C_1v80", "tt", 1.80, 25.0,
               "{root}/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"),
        Corner("ss_100C_1v60", "ss", 1.60, 100.0,
               "{root}/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib"),
        Corner("ff_n40C_1v95", "ff", 1.95, -40.0,
               "{root}/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib"),
    ),
    drivers=(
        Driver("sky130_fd_sc_hd__buf_8", "A", "X", 600e-15),
        Driver("sky130_fd_sc_hd__a21oi_2", "!((A1&A2)|B1)", "Y", 250e-15),
        Driver("sky130_fd_sc_hd__clkinv_4", "!A", "Y", 300e-15),
        Driver("sky130_fd_sc_hd__nand2_1", "!(A&B)", "Y", 120e-15, extra=True),
        Driver("sky130_fd_sc_hd__buf_16", "A", "X", 1.2e-12, stage_load_max=600e-15),
    ),
    slew_range=(5e-12, 1.5e-9),
    load_min=0.5e-15,
    settle_resistance=40e3,
    routing_layers=("met1", "met2"),
    local_layer="li1",
    beyond_layer="li1",
    lengths={"near": (40.0, 300.0), "far": (500.0, 1500.0), "beyond": (300.0, 1000.0)},
    rlc_layers=(("met4", "met3"), ("met5", "met4")),
    stack="{root}/sky130A/libs.tech/magic/sky130A.tech",
    stack_names={"met3": "allm3", "met4": "allm4", "met5": "allm5"},
    receivers=(("sky130_fd_sc_hd__clkinv_4", "A"), ("sky130_fd_sc_hd__buf_8", "A"),
               ("sky130_fd_sc_hd__a21oi_2", "A1"), ("sky130_fd_sc_hd__a21oi_2", "B1")),
    reference_slews=(20e-12, 80e-12, 320e-12),
    stage_loads=(4e-15, 170e-15),
    physical_sample=("sky130_heldout_tree_near_2001", "sky130_heldout_tree_far_2003"),
    linear_net="sky130_tuning_ladder_far_1010",
    fault_nets=("sky130_tuning_ladder_far_1010", "sky130_tuning_ladder_far_1002", "sky130_tuning_tree_far_1003"),
    ci_cells={
        "ss_100C_1v60": {"sky130_fd_sc_hd__buf_16": "the strongest buffer, with both output edges listed",
                         "sky130_fd_sc_hd__buf_8": "its A fall is listed at this corner"},
        "ff_n40C_1v95": {"sky130_fd_sc_hd__buf_16": "the strongest buffer, with both output edges listed",
                         "sky130_fd_sc_hd__buf_8": "its A fall is listed at this corner",
                         "sky130_fd_sc_hd__clkinv_4": "its A fall and A rise are listed at this corner"},
    },
    ci_rlc_cells={"sky130_fd_sc_hd__buf_16": "the strongest buffer, whose fast edges show the inductance most"},
    coupling=Coupling("{flow}/platforms/sky130hd/rcx_patterns.rules", {"li1": 1, "met1": 2, "met2": 3},
                      strong="sky130_fd_sc_hd__buf_16", weak="sky130_fd_sc_hd__clkinv_4",
                      ci_victims={"sky130_fd_sc_hd__clkinv_4": "one arc, and the victim of design review R25"},
                      ci_aggressor_slews={20e-12: "the fastest input slew alone: with 320 ps as well the step took "
                                                  "233 s of ngspice CPU from an empty cache"}),
)

SG13G2 = Kit(
    name="sg13g2",
    pdk="ihp-sg13g2",
    signoff_kit="ihp-sg13g2",
    library="sg13g2_stdcell",
    model_lines=(".lib {root}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_{process}",),
    netlist="{root}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
    lef="{root}/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef",
    tech_lef="{root}/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef",
    verilog="{root}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v",
    spiceinit_source="{root}/ihp-sg13g2/libs.tech/ngspice/.spiceinit",
    spiceinit_lines=("set num_threads=1",),
    supplies={"VDD": "vdd", "VSS": "gnd"},
    corners=(
        Corner("typ_1p20V_25C", "tt", 1.20, 25.0,
               "{root}/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"),
        Corner("slow_1p08V_125C", "ss", 1.08, 125.0,
               "{root}/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib"),
        Corner("fast_1p32V_m40C", "ff", 1.32, -40.0,
               "{root}/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_fast_1p32V_m40C.lib"),
    ),
    drivers=(
        Driver("sg13g2_mux2_1", "(!S&A0)|(S&A1)", "X", 250e-15),
        Driver("sg13g2_nor2_1", "!(A|B)", "Y", 250e-15),
        Driver("sg13g2_buf_4", "A", "X", 400e-15),
        Driver("sg13g2_inv_1", "!A", "Y", 120e-15, extra=True),
        Driver("sg13g2_buf_16", "A", "X", 1.2e-12, stage_load_max=600e-15),
    ),
    slew_range=(5e-12, 1.2e-9),
    load_min=0.5e-15,
    settle_resistance=60e3,
    routing_layers=("Metal2", "Metal3"),
    local_layer="Metal1",
    beyond_layer="Metal1",
    lengths={"near": (40.0, 300.0), "far": (500.0, 2000.0), "beyond": (3000.0, 5000.0)},
    rlc_layers=(("TopMetal1", "Metal5"), ("TopMetal2", "TopMetal1")),
    receivers=(("sg13g2_inv_1", "A"), ("sg13g2_nor2_1", "A"), ("sg13g2_buf_4", "A"), ("sg13g2_mux2_1", "S")),
    reference_slews=(25e-12, 100e-12, 400e-12),
    stage_loads=(4.5e-15, 225e-15),
    physical_sample=("sg13g2_heldout_tree_near_2001", "sg13g2_heldout_tree_far_2003"),
    linear_net="sg13g2_tuning_ladder_far_1010",
    fault_nets=("sg13g2_tuning_ladder_far_1006", "sg13g2_tuning_tree_far_1003", "sg13g2_tuning_ladder_near_1004"),
    ci_cells={
        "slow_1p08V_125C": {"sg13g2_buf_16": "the strongest buffer, with both output edges listed"},
        "fast_1p32V_m40C": {"sg13g2_buf_16": "the strongest buffer, with both output edges listed",
                            "sg13g2_buf_4": "its A fall is listed at this corner"},
    },
    ci_rlc_cells={"sg13g2_buf_16": "the strongest buffer, whose fast edges show the inductance most"},
    coupling=Coupling("{flow}/platforms/ihp-sg13g2/IHP_rcx_patterns.rules", {"Metal1": 1, "Metal2": 2, "Metal3": 3},
                      strong="sg13g2_buf_16", weak="sg13g2_nor2_1",
                      ci_victims={"sg13g2_buf_4": "one arc; sg13g2_nor2_1 doubles the runs and the ngspice time"},
                      ci_aggressor_slews={25e-12: "the fastest input slew", 400e-12: "the slowest input slew"}),
)

KITS = {kit.name: kit for kit in (SKY130, SG13G2)}


def kit(name):
    if name not in KITS:
        raise KitError(f"unknown kit {name!r}; known kits: {', '.join(sorted(KITS))}")
    return KITS[name]


# kit views read at run time

def subckt_ports(netlist, cell):
    netlist = Path(netlist)
    if not netlist.is_file():
        raise KitError(f"missing netlist {netlist}")
    text = netlist.read_text()
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", text, re.M | re.I)
    if not match:
        raise KitError(f"{netlist}: no subcircuit {cell}")
    return tuple(match[1].split())


@dataclass(frozen=True)
class Macro:
    name: str
    width: float
    height: float
    pins: dict

    @property
    def area(self):
        return self.width * self.height


def lef_macro(lef, cell):
    lef = Path(lef)
    if not lef.is_file():
        raise KitError(f"missing LEF {lef}")
    text = lef.read_text()
    match = re.search(rf"^MACRO\s+{re.escape(cell)}\s*$(.*?)^END\s+{re.escape(cell)}\s*$", text, re.M | re.S)
    if not match:
        raise KitError(f"{lef}: no macro {cell}")
    body = match[1]
    size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", body, re.M)
    if not size:
        raise KitError(f"{lef}: macro {cell} has no SIZE")
    pins = {}
    for pin in re.finditer(r"^\s*PIN\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", body, re.M | re.S):
        direction = re.search(r"DIRECTION\s+(\w+)", pin[2])
        use = re.search(r"USE\s+(\w+)", pin[2])
        pins[pin[1]] = {
            "direction": direction[1].lower() if direction else "",
            "use": use[1].lower() if use else "signal",
        }
    return Macro(cell, float(size[1]), float(size[2]), pins)


if __name__ == "__main__":
    # the Makefile and scripts/check.sh loop over these, first corner first; with a corner, the drivers that CI
    # checks there
    try:
        found = kit(sys.argv[1])
        if len(sys.argv) > 2:
            print(" ".join(found.ci_sample(found.corner(sys.argv[2]))))
        else:
            print(" ".join(corner.name for corner in found.corners))
    except (IndexError, KitError) as problem:
        sys.exit(f"python -m kozeff.kits KIT [CORNER]: {problem}")
