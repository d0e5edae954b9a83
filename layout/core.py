# Pitskim column layout

import importlib
import sys
from pathlib import Path

import klayout.db as db

CELLS = ("skim_dac", "pixel_switch", "ctia_core", "sample_hold", "comparator", "column_bias")


def main(folder, names):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name in names or CELLS:
        layout = db.Layout()
        layout.dbu = 0.001
        cell = getattr(importlib.import_module(name), name)(layout)
        path = folder / f"{cell.name}.gds"
        layout.write(str(path))
        box = cell.dbbox()
        print(f"{path}: {box.width():.2f} x {box.height():.2f} um")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds", sys.argv[2:])
