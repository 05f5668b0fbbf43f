import argparse
from pathlib import Path

from .bias import bias
from .frontend import frontend
from .island import dnw_guard_ring, mirror_island
from .mim import mim_array
from .mirror import shifted_mirror, shifted_mirror_p
from .pair import matched_pair
from .splitter import splitter_ladder

GENERATORS = {
    "shifted_mirror": shifted_mirror,
    "shifted_mirror_p": shifted_mirror_p,
    "matched_pair": matched_pair,
    "mim_array": mim_array,
    "splitter_ladder": splitter_ladder,
    "dnw_guard_ring": dnw_guard_ring,
    "mirror_island": mirror_island,
    "bias": bias,
    "frontend": frontend,
}
SCHEMATIC_ONLY = {"bias", "frontend"}      # blocks whose layout comes with the front end


def build(out_dir, names=None):
    out_dir = Path(out_dir)
    (out_dir / "gds").mkdir(parents=True, exist_ok=True)
    (out_dir / "netlist").mkdir(parents=True, exist_ok=True)
    built = []
    for name in names or GENERATORS:
        if name not in GENERATORS:
            raise SystemExit(f"unknown cell {name!r}; known: {', '.join(GENERATORS)}")
        cell = GENERATORS[name]()
        cell.write(out_dir / "gds" / f"{name}.gds", out_dir / "netlist" / f"{name}.spice")
        listed = out_dir / "netlist" / f"{name}.picoampere"
        if cell.island:
            listed.write_text("\n".join(cell.picoampere_nets) + "\n")
        else:
            listed.unlink(missing_ok=True)
        built.append(name)
    return built


def main():
    parser = argparse.ArgumentParser(prog="python -m smidgen.build", description="Write every cell's GDS and schematic netlist.")
    parser.add_argument("cells", nargs="*", help="cells to build (default: all)")
    parser.add_argument("--out", default="build", help="build folder")
    args = parser.parse_args()
    for name in build(args.out, args.cells):
        print(f"built {name}")


if __name__ == "__main__":
    main()
