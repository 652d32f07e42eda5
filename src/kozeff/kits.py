import hashlib
import math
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
    # one file, or a tuple of files where the kit ships its cells in groups
    shipped_liberty: object


@dataclass(frozen=True)
class Thresholds:
    """Shares of the supply at which an edge is measured: the lower slew threshold, the delay point and the upper
    slew threshold, as the kit's own libraries state them."""
    low: float
    middle: float
    high: float

    def __post_init__(self):
        if not 0 < self.low < self.middle < self.high < 1:
            raise KitError(f"thresholds {self.low}, {self.middle} and {self.high} do not rise inside the swing")

    @property
    def span(self):
        """The slew's share of a straight ramp's 0% to 100% time."""
        return self.high - self.low

    @property
    def time_constants(self):
        """The slew of a single pole in time constants, ln((1 - low) / (1 - high)): ln 4 at 20% to 80%, ln 9 at
        10% to 90%."""
        # the ratio is rounded so that 20% to 80% gives ln 4 to the last bit, as the constant it replaces did
        return math.log(round((1 - self.low) / (1 - self.high), 9))

    def levels(self, edge):
        """The three shares in the order in which an edge crosses them: rising low to high, falling high to low."""
        if edge == "rise":
            return self.low, self.middle, self.high
        if edge == "fall":
            return self.high, self.middle, self.low
        raise KitError(f"edge {edge!r} is neither rise nor fall")

    def percent(self):
        """The slew thresholds and delay point in percent, as Liberty states them."""
        return tuple(round(100 * value, 6) for value in (self.low, self.middle, self.high))


@dataclass(frozen=True)
class Conversion:
    """How the deck renderer rewrites a cell's subcircuits before ngspice reads them: transistors become OSDI
    devices under the prefix, the named parameters are dropped, and resistors below the least value are raised
    to it."""
    device_prefix: str
    dropped: tuple
    least_resistance: float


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
    thresholds: Thresholds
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
    # the netlist as ngspice cannot read it, rewritten per cell into every deck; None where it is included whole
    conversion: Conversion = None
    # model lines that every deck carries after the models
    options: tuple = ()
    # lumped loads of the tail-resistance check against the CCS vectors, inside every stage driver's load index
    tail_loads: tuple = (100e-15, 150e-15)
    # significant digits to which a transient's end time is rounded up, none where it is left as computed
    stop_digits: int = 0
    # where set, a characterisation run's largest time step is also at most its input ramp over this count
    ramp_steps: int = 0
    # how long the receiver check's second run holds the input after its ramp, for the cell to settle
    sense_hold: float = 2e-9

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

    def shipped_libraries(self, corner):
        """The kit's Liberty files of a corner, one or several."""
        files = corner.shipped_liberty
        return tuple(self.path(text) for text in ((files,) if isinstance(files, str) else files))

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
        lines = [line.format(root=pdk_root(), process=corner.process, corner=corner.name) for line in self.model_lines]
        return lines + list(self.options)

    def netlist_text(self, cells):
        """What a deck holds of the cell netlist: an include of the kit's file, or the named cells' subcircuits
        converted for ngspice where the kit needs a conversion."""
        netlist = self.path(self.netlist)
        if self.conversion is None:
            return f".include {netlist}"
        return converted_subcircuits(netlist, cells, self.conversion)

    def stop_time(self, stop):
        """A transient's end time, rounded up to the kit's significant digits. ngspice's last step into an end
        time that is no round number came out too small and failed the run in a few of every hundred ASAP7
        runs."""
        if not self.stop_digits:
            return stop
        exponent = math.floor(math.log10(stop)) - self.stop_digits + 1
        return float(f"{math.ceil(round(stop / 10.0 ** exponent, 6))}e{exponent}")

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
        lines.extend(line.format(root=pdk_root(), flow=flow_home()) for line in self.spiceinit_lines)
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


# the thresholds of the sky130 and sg13g2 libraries
THRESHOLDS_2080 = Thresholds(0.2, 0.5, 0.8)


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
    thresholds=THRESHOLDS_2080,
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
    thresholds=THRESHOLDS_2080,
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

ASAP7 = Kit(
    name="asap7",
    pdk="asap7",
    signoff_kit="asap7",
    library="asap7sc7p5t",
    model_lines=(".include {root}/asap7/models/ngspice/7nm_{corner}.pm",),
    netlist="{root}/asap7/netlist/asap7sc7p5t_28_R.sp",
    lef="{flow}/platforms/asap7/lef/asap7sc7p5t_28_R_1x_220121a.lef",
    tech_lef="{flow}/platforms/asap7/lef/asap7_tech_1x_201209.lef",
    verilog="{flow}/platforms/asap7/verilog/stdcell/asap7sc7p5t_INVBUF_RVT_TT_201020.v",
    spiceinit_source="",
    # BSIM-CMG is a compiled OSDI model, which the .spiceinit loads before the deck is read
    spiceinit_lines=("osdi {root}/asap7/models/osdi/bsimcmg.osdi", "set num_threads=1"),
    supplies={"VDD": "vdd", "VSS": "gnd"},
    # the kit's libraries measure slews from 10% to 90%
    thresholds=Thresholds(0.1, 0.5, 0.9),
    corners=(
        Corner("TT", "tt", 0.70, 25.0,
               ("{flow}/platforms/asap7/lib/NLDM/asap7sc7p5t_AO_RVT_TT_nldm_211120.lib.gz",
                "{flow}/platforms/asap7/lib/NLDM/asap7sc7p5t_INVBUF_RVT_TT_nldm_220122.lib.gz",
                "{flow}/platforms/asap7/lib/NLDM/asap7sc7p5t_SIMPLE_RVT_TT_nldm_211120.lib.gz")),
        Corner("SS", "ss", 0.63, 100.0,
               ("{flow}/platforms/asap7/lib/NLDM/asap7sc7p5t_AO_RVT_SS_nldm_211120.lib.gz",
                "{flow}/platforms/asap7/lib/NLDM/asap7sc7p5t_INVBUF_RVT_SS_nldm_220122.lib.gz",
                "{flow}/platforms/asap7/lib/NLDM/asap7sc7p5t_SIMPLE_RVT_SS_nldm_211120.lib.gz")),
        Corner("FF", "ff", 0.77, 0.0,
               ("{flow}/platforms/asap7/lib/NLDM/asap7sc7p5t_AO_RVT_FF_nldm_211120.lib.gz",
                "{flow}/platforms/asap7/lib/NLDM/asap7sc7p5t_INVBUF_RVT_FF_nldm_220122.lib.gz",
                "{flow}/platforms/asap7/lib/NLDM/asap7sc7p5t_SIMPLE_RVT_FF_nldm_211120.lib.gz")),
    ),
    drivers=(
        Driver("BUFx4_ASAP7_75t_R", "A", "Y", 150e-15),
        Driver("AOI21x1_ASAP7_75t_R", "!((A1&A2)|B)", "Y", 80e-15),
        Driver("CKINVDCx5p33_ASAP7_75t_R", "!A", "Y", 150e-15),
        Driver("NOR2x1_ASAP7_75t_R", "!(A|B)", "Y", 80e-15),
        Driver("INVx1_ASAP7_75t_R", "!A", "Y", 40e-15, extra=True),
        Driver("NAND2xp5_ASAP7_75t_R", "!(A&B)", "Y", 20e-15, extra=True),
    ),
    slew_range=(2e-12, 400e-12),
    load_min=0.1e-15,
    settle_resistance=20e3,
    reference_slews=(5e-12, 20e-12, 80e-12),
    stage_loads=(0.4e-15, 50e-15),
    ci_cells={
        "SS": {"BUFx4_ASAP7_75t_R": "the strongest buffer, which drives the heaviest loads"},
        "FF": {"BUFx4_ASAP7_75t_R": "the strongest buffer, which drives the heaviest loads"},
    },
    conversion=Conversion("N", ("W",), 1e-3),
    options=(".option klu",),
    tail_loads=(20e-15, 30e-15),
    stop_digits=2,
    # a fast input lifts the output past the supply through the Miller capacitance before it switches, and
    # with a step of a tenth of the output edge AOI21x1_ASAP7_75t_R A2 rising stopped there with a time step
    # too small in three of 500 runs; a tenth of the input ramp as well ran them all
    ramp_steps=10,
    # the second run's step is a thousandth of the ramp, and a hold of 2 ns took ASAP7's cells minutes per run
    sense_hold=0.3e-9,
)

KITS = {kit.name: kit for kit in (SKY130, SG13G2, ASAP7)}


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


_SCALES = {"meg": 1e6, "t": 1e12, "g": 1e9, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
           "a": 1e-18, "": 1.0}


def spice_value(word):
    """A SPICE number with its scale suffix, or a KitError."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa]?)[a-z]*", word.lower())
    if not match:
        raise KitError(f"{word!r} is not a SPICE number")
    return float(match[1]) * _SCALES[match[2]]


def _statements(text):
    """The netlist's statements with continuation lines joined. Comment lines go, and so does everything after
    a dollar sign that follows a space, which carries the extractor's coordinates and which ngspice ignores."""
    found = []
    for line in text.splitlines():
        line = re.split(r"\s\$", line, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not found:
                raise KitError(f"the netlist continues a line before any statement: {line[:60]!r}")
            found[-1] += " " + line[1:].strip()
        else:
            found.append(line.strip())
    return found


_PARSED = {}


def _subcircuits(netlist):
    """{name in lower case: (name, its statements from .subckt to .ends)} of a netlist, parsed once per content."""
    data = Path(netlist).read_bytes()
    digest = hashlib.sha256(data).hexdigest()
    if digest not in _PARSED:
        found = {}
        current = None
        for statement in _statements(data.decode(errors="replace")):
            words = statement.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                if current is not None:
                    raise KitError(f"{netlist}: subcircuit {words[1]} opens inside {current[0]}")
                current = (words[1], [statement])
            elif keyword == ".ends":
                if current is None:
                    raise KitError(f"{netlist}: .ends outside a subcircuit")
                current[1].append(".ends")
                found[current[0].lower()] = (current[0], tuple(current[1]))
                current = None
            elif current is not None:
                current[1].append(statement)
        if current is not None:
            raise KitError(f"{netlist}: subcircuit {current[0]} has no .ends")
        _PARSED[digest] = found
    return _PARSED[digest]


def _convert(statement, conversion, where):
    words = statement.split()
    kind = words[0][0].lower()
    if kind == "m":
        dropped = {name.lower() for name in conversion.dropped}
        words = [conversion.device_prefix + words[0]] + [word for word in words[1:]
                                                         if word.split("=")[0].lower() not in dropped]
    elif kind == "r":
        if len(words) < 4:
            raise KitError(f"{where}: resistor {words[0]} has no value")
        try:
            value = spice_value(words[3])
        except KitError as problem:
            raise KitError(f"{where}: resistor {words[0]}: {problem}") from None
        if value < conversion.least_resistance:
            words[3] = f"{conversion.least_resistance:.9g}"
    return " ".join(words)


def converted_subcircuits(netlist, cells, conversion):
    """The subcircuits of the cells, with every subcircuit that they call, as ngspice reads them under the
    kit's conversion."""
    known = _subcircuits(netlist)
    wanted, order = list(cells), []
    while wanted:
        name = wanted.pop(0)
        if name.lower() not in known:
            raise KitError(f"{netlist}: no subcircuit {name}")
        if name.lower() in order:
            continue
        order.append(name.lower())
        for statement in known[name.lower()][1][1:-1]:
            words = statement.split()
            if words[0][0].lower() == "x":
                wanted.append(next(word for word in reversed(words) if "=" not in word))
    lines = []
    for name in order:
        cell, statements = known[name]
        lines.append(statements[0])
        lines += [_convert(statement, conversion, f"{netlist}: {cell}") for statement in statements[1:-1]]
        lines.append(".ends")
    return "\n".join(lines)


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
