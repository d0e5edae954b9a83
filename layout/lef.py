# LEF abstracts from the drawn cells

import os
import subprocess
import sys
from pathlib import Path

SCRIPT = """gds readonly true
gds read {gds}
load {cell}
select top cell
port makeall
lef write {lef} -hide
quit -noprompt
"""


def write(gds, folder):
    """Have Magic write one cell's LEF, its labels as pins and the rest of its metal as obstruction."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SystemExit("lef: PDK_ROOT is not set")
    rcfile = Path(pdk) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    cell = Path(gds).stem
    lef = (folder / f"{cell}.lef").resolve()
    lef.unlink(missing_ok=True)
    script = folder / f"{cell}.tcl"
    script.write_text(SCRIPT.format(gds=Path(gds).resolve(), cell=cell, lef=lef))
    with open(folder / f"{cell}.log", "w") as log:
        result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), script.name],
                                cwd=folder, stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    if result.returncode != 0 or not lef.is_file() or f"MACRO {cell}" not in lef.read_text():
        raise SystemExit(f"lef: Magic wrote no LEF for {cell}, see {folder / (cell + '.log')}")
    print(f"lef: wrote {lef.relative_to(Path.cwd()) if lef.is_relative_to(Path.cwd()) else lef}")


def main(folder, gds_files):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for gds in gds_files:
        write(gds, folder)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2:])
