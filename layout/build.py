import argparse
import importlib
from pathlib import Path

import klayout.db as db

from layout.finish import finish

ROOT = Path(__file__).resolve().parents[1]


def draw_slice(layout, name):
    """Draw and finish slice `name` in `layout`; returns its cell."""
    try:
        drawer = importlib.import_module(f"layout.draw.{name}")
    except ModuleNotFoundError:
        raise SystemExit(f"build: no drawer layout/draw/{name}.py for slice {name}")
    canvas, sites, pins = drawer.draw(layout)
    finish(canvas, sites, pins)
    return canvas.cell


def build(name, out_dir):
    layout = db.Layout()
    layout.dbu = 0.001
    draw_slice(layout, name)
    out_dir.mkdir(parents=True, exist_ok=True)
    path = out_dir / f"{name}.gds"
    layout.write(str(path))
    return path


def main():
    parser = argparse.ArgumentParser(description="Draw slices and finish them to the row template.")
    parser.add_argument("slices", nargs="+")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "gds")
    args = parser.parse_args()
    for name in args.slices:
        print(f"build: {build(name, args.out)}")


if __name__ == "__main__":
    main()
