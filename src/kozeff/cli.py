import argparse
import sys
import time
from pathlib import Path

from . import characterise, kits, spice

ROOT = Path(__file__).resolve().parents[2]


def library_path(kit, corner):
    return ROOT / "build" / "lib" / kit.name / corner.name / f"{characterise.library_name(kit, corner)}.lib"


def command_library(arguments):
    kit = kits.kit(arguments.kit)
    corner = kit.corner(arguments.corner)
    folder = ROOT / "build" / "run" / kit.name / corner.name / "library"
    started = time.monotonic()
    with spice.Simulator(kit, folder, workers=arguments.workers, cache=spice.Cache(ROOT / "build" / "cache")) as simulator:
        library = characterise.characterise(kit, corner, simulator, arguments.cells or None)
    path = library_path(kit, corner)
    command = f"python -m kozeff library --kit {kit.name} --corner {corner.name}"
    characterise.write_liberty(kit, corner, library, path, command)
    for entry in library:
        cell = entry["cell"]
        worst = max(entry["centre_errors"], key=lambda error: error["ratio"])
        print(f"{cell.driver.name}: grid {len(cell.slews)} x {len(cell.loads)}, added {entry['added']['slew']} slew "
              f"and {entry['added']['load']} load points; worst centre {worst['kind']} {worst['pin']} {worst['edge']} "
              f"{worst['error'] * 1e12:+.3f} ps ({worst['ratio']:.2f} of the budget); "
              f"{len(entry['failing'])} centres over the budget")
    report = path.with_name("runs.csv")
    report.write_text("\n".join(simulator.report.lines()) + "\n")
    print(f"{path.relative_to(ROOT)}: {len(library)} cells, {simulator.report.summary()}, "
          f"build {time.monotonic() - started:.1f} s; run report {report.relative_to(ROOT)}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kozeff")
    commands = parser.add_subparsers(dest="command", required=True)
    library = commands.add_parser("library", help="characterise the kit's drivers and write the Liberty library")
    library.add_argument("--kit", required=True)
    library.add_argument("--corner")
    library.add_argument("--workers", type=int, default=2)
    library.add_argument("--cells", nargs="*")
    library.set_defaults(handler=command_library)
    arguments = parser.parse_args(argv)
    try:
        return arguments.handler(arguments)
    except (kits.KitError, spice.SpiceError, characterise.CharacteriseError) as problem:
        print(f"kozeff: {problem}", file=sys.stderr)
        return 1
