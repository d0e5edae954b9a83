#!/usr/bin/env python3
"""Benches at the crossed corners"""

import argparse
import concurrent.futures
import datetime
import hashlib
import pathlib
import subprocess
import tomllib

PROJECT = pathlib.Path("signoff/pitskim.toml")
CONFIG = pathlib.Path("build/crossed/crossed.toml")
CELLS = ("skim_dac", "pixel_switch", "ctia_core", "sample_hold", "comparator", "column_bias")
WATCHED = (("circuits/ctia.sp", "circuits/column_analog.sp") + tuple(f"circuits/{cell}.sp" for cell in CELLS)
           + tuple(f"build/gds/{cell}.gds" for cell in CELLS))

# Run the longest benches first, so that the short ones fill the gaps
ORDER = ("column", "test_mode", "comparator", "inl", "sample_hold", "stability", "dac", "noise")


def load():
    project = tomllib.loads(PROJECT.read_text())
    limits = tomllib.loads(pathlib.Path(project["include"]).read_text())
    return project, limits


def crossings(limits):
    corners = {corner["name"]: corner for corner in limits["corner"]}
    slow, fast = corners["slow"], corners["fast"]
    return [
        dict(slow, name="slow_hot", temp=fast["temp"]),
        dict(fast, name="fast_cold", temp=slow["temp"]),
        dict(slow, name="slow_rc_low", res=fast["res"], cap=fast["cap"]),
        dict(fast, name="fast_rc_high", res=slow["res"], cap=slow["cap"]),
    ]


# Keep the rows that hold at every corner
# A mismatch row is judged here on the nominal draw, to its own limit. Statistic rows and
# repeats of another row are dropped.
def rows(project, limits):
    kept, seen = [], set()
    for spec in limits.get("spec", []) + project.get("spec", []):
        if "corners" in spec or "statistic" in spec:
            continue
        spec = {key: spec[key] for key in ("name", "figure", "unit", "min", "max", "at", "stretch")
                if key in spec}
        signature = repr({key: value for key, value in spec.items() if key != "name"})
        if signature not in seen:
            seen.add(signature)
            kept.append(spec)
    return kept


def value(item):
    if isinstance(item, bool):
        return "true" if item else "false"
    if isinstance(item, str):
        return '"' + item.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(item, list):
        return "[" + ", ".join(value(part) for part in item) + "]"
    if isinstance(item, dict):
        return "{" + ", ".join(f"{key} = {value(part)}" for key, part in item.items()) + "}"
    return repr(item)


def table(header, entries):
    lines = [f"[{header}]"] + [f"{key} = {value(item)}" for key, item in entries.items()]
    return "\n".join(lines) + "\n"


def write_config(project, limits, corners):
    parts = [
        f'kind = "models"\nkit = {value(limits["kit"])}\n',
        table("models", {"no_liberty": "scratch runs at crossed corners, never a sign-off"}),
        table("library", project["library"]),
        table("spice", project["spice"]),
    ]
    parts += [table("[cell]", cell) for cell in project.get("cell", [])]
    parts += [table("[corner]", corner) for corner in corners]
    parts += [table("[bench]", bench) for bench in project["bench"]]
    parts += [table("[spec]", spec) for spec in rows(project, limits)]
    CONFIG.parent.mkdir(parents=True, exist_ok=True)
    CONFIG.write_text("\n".join(parts))


def digest(name):
    path = pathlib.Path(name)
    return hashlib.md5(path.read_bytes()).hexdigest() if path.exists() else "missing"


def run(corner, bench, schematic):
    name = f"{corner}_{bench}"
    out = pathlib.Path(f"build/crossed_{name}")

    # Hash the circuits at launch, because signoff copies them into the run folder then
    files = [f"{pathlib.Path(name).name} {digest(name)}" for name in WATCHED]
    start = datetime.datetime.now(datetime.timezone.utc)
    log = CONFIG.parent / f"{name}_{start:%Y%m%d_%H%M%S}.log"
    print(f"{start:%H:%M:%S} start {name}", flush=True)
    command = ["signoff", "sim", str(CONFIG), bench, "--corner", corner, "--samples", "0",
               "-j", "1", "--out", str(out)] + ["--schematic"] * schematic
    result = subprocess.run(command, capture_output=True, text=True)
    output = result.stdout + result.stderr
    log.write_text(output)
    end = datetime.datetime.now(datetime.timezone.utc)
    minutes = (end - start).total_seconds() / 60

    # Keep the verdicts, and the tail of the output when the run failed
    verdicts = [line for line in output.splitlines() if line.startswith("row ")]
    if result.returncode != 0:
        verdicts += [f"exit {result.returncode}"] + output.splitlines()[-3:]
    print(f"{end:%H:%M:%S} done {name} ({minutes:.1f} min, exit {result.returncode})", flush=True)
    return name, start, minutes, files, log, verdicts


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("benches", nargs="*", help="benches to run (default: every bench that simulates a corner)")
    parser.add_argument("--corner", action="append", help="one crossing (default: all four)")
    parser.add_argument("--jobs", type=int, default=3, help="simulations at once")
    parser.add_argument("--schematic", action="store_true", help="schematics in place of layouts")
    args = parser.parse_args()

    project, limits = load()
    corners = crossings(limits)
    write_config(project, limits, corners)
    print(f"wrote {CONFIG}", flush=True)

    # Leave out the logic and flow, which simulate no corner and share one flow folder
    names = [bench["name"] for bench in project["bench"]]
    cornered = [bench["name"] for bench in project["bench"] if "no_corners" not in bench]
    benches = args.benches or sorted(cornered, key=lambda bench: ORDER.index(bench)
                                     if bench in ORDER else len(ORDER))
    crossing_names = [corner["name"] for corner in corners]
    chosen = args.corner or crossing_names
    unknown = (set(benches) - set(names)) | (set(chosen) - set(crossing_names))
    if unknown:
        parser.error(f"unknown bench or crossing: {', '.join(sorted(unknown))}")

    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        jobs = [pool.submit(run, corner, bench, args.schematic)
                for bench in benches for corner in chosen]
        results = [job.result() for job in jobs]

    # Append the summary, so that reruns keep the earlier records
    summary = CONFIG.parent / "summary.md"
    with summary.open("a") as handle:
        for name, start, minutes, files, log, verdicts in results:
            entry = (f"## {name}\n\nStarted {start:%Y-%m-%d %H:%M} UTC, {minutes:.1f} min, "
                     f"log {log}. Files (md5): {', '.join(files)}.\n\n"
                     + "".join(f"- {line}\n" for line in verdicts) + "\n")
            handle.write(entry)
            print(entry, end="")
    print(f"summary in {summary}")


if __name__ == "__main__":
    main()
