#!/usr/bin/env python3
#----------------------------------------------------------------------
# fill_check.py  Kit metal fill around the array, extracted
#----------------------------------------------------------------------

import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from measure import array_caps  # noqa: E402

CONFIG = "signoff/cdac.toml"
CELL = "cdac"
EDGE_SEAL = (39, 0)
FILL_BLOCK = (160, 0)
FRONT_FILL = (1, 5)      # Activ and GatPoly, whose fill is taken out before extraction
SEAL_CLEAR_UM = 20.0     # chip area filled around the boundary
SEAL_WIDTH_UM = 5.0
FIGURES = ["cp1_p_ff", "cp1_n_ff", "cp2_p_ff", "cp2_n_ff", "cross1_p_ff", "cross2_p_ff", "top_wiring_p_ff"]


class FillError(Exception):
    pass

#--- Copies --------------------------------------------------------------


def framed_copy(gds, target, keep_block):
    """A copy of the array inside an edge-seal ring, since the kit's filler
    fills only what a seal encloses. The ring stands off the boundary, so
    the copy is filled as a chip would be around it."""
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(CELL)
    if cell is None:
        raise FillError(f"{gds}: no cell {CELL}")
    if not keep_block:
        index = layout.find_layer(*FILL_BLOCK)
        if index is None:
            raise FillError(f"{gds}: no fill block on {FILL_BLOCK[0]}/{FILL_BLOCK[1]} to remove")
        layout.clear_layer(index)

    inner = cell.dbbox().enlarged(SEAL_CLEAR_UM, SEAL_CLEAR_UM)
    outer = inner.enlarged(SEAL_WIDTH_UM, SEAL_WIDTH_UM)
    ring = db.Region(outer.to_itype(layout.dbu)) - db.Region(inner.to_itype(layout.dbu))
    cell.shapes(layout.layer(*EDGE_SEAL)).insert(ring)
    layout.write(str(target))


def as_drawn(gds):
    """Takes off the seal and moves every fill shape to its drawing layer.
    Magic gives the kit's fill types no capacitance of their own, yet lets
    them screen the substrate, so fill left on its own layers lowers every
    figure. Drawn, each metal fill square is a floating net of its own.
    Activ and GatPoly fill is taken out instead, since drawn it would form
    transistors and it lies at the substrate anyway. Each fill net's
    capacitance is then counted as if it were grounded, an upper bound."""
    layout = db.Layout()
    layout.read(str(gds))
    index = layout.find_layer(*EDGE_SEAL)
    if index is not None:
        layout.clear_layer(index)
    for index in list(layout.layer_indexes()):
        info = layout.get_info(index)
        if info.datatype != 22:
            continue
        if info.layer in FRONT_FILL:
            layout.clear_layer(index)
        else:
            layout.move_layer(index, layout.layer(info.layer, 0))
    layout.write(str(gds))

#--- Kit tools -----------------------------------------------------------


def run(command, log, env=None):
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT, timeout=900, env=env)
    if result.returncode != 0:
        raise FillError(f"{' '.join(command[:2])} failed, see {log}")


def fill(source, target, log):
    filler = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/scripts/filler.py"
    if not filler.is_file():
        raise FillError(f"no kit filler at {filler}")
    # The filler finds its macros through PDK, which may name another kit here
    env = dict(os.environ, PDK="ihp-sg13g2")
    run(["klayout", "-zz", "-n", "sg13g2", "-r", str(filler), "-rd", f"output_file={target}", str(source)], log, env)
    if not target.is_file():
        raise FillError(f"the filler wrote no {target}")


def extract(folder):
    run(["signoff", "extract", CONFIG, CELL, "-D", f"gds={folder}",
         "--out", str(folder / "signoff"), "--to", str(folder)], folder / "extract.log")
    netlist = folder / f"{CELL}.spice"
    if not netlist.is_file():
        raise FillError(f"extraction wrote no {netlist}")
    return array_caps.read(netlist)


def fill_shapes(gds):
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(CELL)
    return sum(db.Region(cell.begin_shapes_rec(index)).count() for index in layout.layer_indexes()
               if layout.get_info(index).datatype == 22 and layout.get_info(index).layer not in FRONT_FILL)

#--- Cases ---------------------------------------------------------------


def case(gds, folder, keep_block):
    folder.mkdir(parents=True, exist_ok=True)
    framed = folder / "framed.gds"
    filled = folder / f"{CELL}.gds"
    framed_copy(gds, framed, keep_block)
    fill(framed, filled, folder / "filler.log")
    shapes = fill_shapes(filled)
    as_drawn(filled)
    return shapes, extract(folder)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Kit metal fill around the array, extracted")
    parser.add_argument("--gds", default="build/gds/cdac.gds")
    parser.add_argument("--out", default=str(Path(os.environ.get("SIGNOFF_DIR", "build")) / "fill"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="extracted netlist of the unfilled array (default: extract it here)")
    parser.add_argument("--unblocked", action="store_true", help="also fill a copy without the fill block")
    args = parser.parse_args(argv)

    gds = ROOT / args.gds
    out = (ROOT / args.out).resolve()
    if not gds.is_file():
        print(f"fill_check: error: no {gds}", file=sys.stderr)
        return 1
    shutil.rmtree(out, ignore_errors=True)

    try:
        if args.netlist:
            base = array_caps.read(args.netlist)
        else:
            plain = out / "plain"
            plain.mkdir(parents=True)
            shutil.copy(gds, plain / f"{CELL}.gds")
            base = extract(plain)
        cases = [("blocked", True)] + ([("unblocked", False)] if args.unblocked else [])
        results = {name: case(gds, out / name, keep) for name, keep in cases}
    except (FillError, array_caps.RecordError, subprocess.TimeoutExpired) as error:
        print(f"fill_check: error: {error}", file=sys.stderr)
        return 1

    worst = 0.0
    for name, (shapes, filled) in results.items():
        print(f"{name}_metal_fill_shapes = {shapes}")
        for figure in FIGURES:
            shift = filled[figure] - base[figure]
            print(f"{name}_{figure} = {filled[figure]:.3f}")
            print(f"{name}_{figure.removesuffix('_ff')}_shift_ff = {shift:+.3f}")
            if name == "blocked" and figure.startswith(("cp1", "cp2")):
                worst = max(worst, abs(shift))
    for figure in FIGURES:
        print(f"plain_{figure} = {base[figure]:.3f}")
    print(f"fill_shift_ff = {worst:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
