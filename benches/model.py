#!/usr/bin/env python3
"""Column model from block runs"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT_CELLS = ("sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__inv_2")
MODEL_SOURCES = ("rtl/sar_logic.sv", "model/pitskim_column_analog.sv", "model/pitskim_column.sv")

VCM = 0.5
VREF = 0.95
TINT = 20e-6
CINT_NOMINAL = 16e-12
V_BLIND = 1.0
R_BLIND = 100e3
PIXEL = 100e3
BITS = 8
# Two trial codes this far either side of the pixel's ideal code hold out near 0.6 and 1.3 V
SPAN = 24
SWEEP_LOW = 80e3
SWEEP_HIGH = 120e3
SWEEP_PIXELS = 401
NGSPICE_MINUTES = 20

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


class ModelError(Exception):
    pass


def read_figures(text):
    """Return the name = number lines of a log as a dict of floats."""
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def need(values, names, source):
    missing = [name for name in names if name not in values]
    if missing:
        raise ModelError(f"{source}: no value for {', '.join(missing)}")
    return [values[name] for name in names]


def kit_subcircuits(library, names):
    """Return the text of the named subcircuits of a kit SPICE library."""
    text = Path(library).read_text()
    blocks = []
    for name in names:
        match = re.search(rf"^\.subckt {name} .*?^\.ends.*?$", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
        if not match:
            raise ModelError(f"{library}: no subcircuit {name}")
        blocks.append(match.group(0))
    return "\n".join(blocks) + "\n"


class Runner:
    def __init__(self, folder, header, netlist, kit):
        self.folder = folder
        self.header = header
        self.netlist = netlist
        self.kit = kit

    def spice(self, deck, name, params=(), expect=()):
        """Run a bench deck through the corner's header and cells, and return its figures."""
        lines = (ROOT / deck).read_text().splitlines()
        text = [lines[0], f".include {self.header}", f".include {self.netlist}", f".include {self.kit}"]
        text += list(params)
        text += [line.replace("$ROOT", str(ROOT)) for line in lines[1:]]
        path = self.folder / f"{name}.sp"
        path.write_text("\n".join(text) + "\n")

        print(f"model: ngspice {deck} as {name}", flush=True)
        log = self.folder / f"{name}.log"
        try:
            with open(log, "w") as handle:
                result = subprocess.run(["ngspice", "-b", path.name], cwd=self.folder, stdout=handle,
                                        stderr=subprocess.STDOUT, timeout=NGSPICE_MINUTES * 60)
        except subprocess.TimeoutExpired:
            raise ModelError(f"{name}: ngspice ran over {NGSPICE_MINUTES} minutes")
        output = log.read_text(errors="replace")
        if result.returncode != 0:
            raise ModelError(f"{name}: ngspice exited {result.returncode}, see {log}")
        for line in output.splitlines():
            if re.match(r"\s*(error|fatal)\b", line, re.IGNORECASE) or "simulation(s) aborted" in line:
                raise ModelError(f"{name}: {line.strip()}")
        values = read_figures(output)
        need(values, expect, name)
        return values

    def icarus(self, bench, name, plusargs=()):
        """Compile a model testbench with this folder's parameters and return its output."""
        binary = self.folder / f"{name}.vvp"
        sources = [str(ROOT / source) for source in MODEL_SOURCES] + [str(ROOT / bench)]
        command = ["iverilog", "-g2012", "-Wall", "-I", str(self.folder), "-I", str(ROOT / "model"),
                   "-o", str(binary)] + sources
        print(f"model: iverilog {bench} as {name}", flush=True)
        compiled = subprocess.run(command, capture_output=True, text=True)
        if compiled.returncode != 0:
            raise ModelError(f"{name}: iverilog failed\n{compiled.stdout}{compiled.stderr}")
        run = subprocess.run(["vvp", "-n", str(binary)] + list(plusargs), cwd=self.folder,
                             capture_output=True, text=True, timeout=600)
        (self.folder / f"{name}.log").write_text(run.stdout + run.stderr)
        if run.returncode != 0:
            raise ModelError(f"{name}: vvp exited {run.returncode}\n{run.stdout}{run.stderr}")
        return run.stdout


def bit_levels(prefix, code):
    return " ".join(f"{prefix}{bit}={(code >> bit) & 1}" for bit in range(BITS))


def dac_sink(parameters, code):
    sink = parameters["I_ZERO"]
    for bit in range(BITS):
        if (code >> bit) & 1:
            sink += parameters[f"I_BIT{bit}"]
    return sink


def net_current(parameters, code, pixel, vg):
    """Current leaving vg, as the model computes it in normal reading."""
    return (vg / (pixel + parameters["RON_PIXEL"]) + dac_sink(parameters, code)
            - (V_BLIND - vg) / R_BLIND - parameters["I_FIX"])


def ideal_code(parameters, pixel, vg, cint):
    """Code whose held output lies nearest the reference, from the DC figures alone."""
    target = (VREF - vg) * cint / TINT
    return min(range(2**BITS), key=lambda code: abs(net_current(parameters, code, pixel, vg) - target))


def fit_windows(parameters, code_a, code_b, integ):
    """Fit vg's offset, Cint, the reset step and the pedestal line to two integrated windows."""
    need(integ, ["vg_reset_v", "vcm_v", "out_a_v", "held_a_v", "out_b_v", "held_b_v"], "integration")
    vg = integ["vg_reset_v"]
    fitted = {"VG_OFFSET": vg - integ["vcm_v"]}

    # Fit Cint and the reset step through the two output levels
    current_a = net_current(parameters, code_a, PIXEL, vg)
    current_b = net_current(parameters, code_b, PIXEL, vg)
    out_a, out_b = integ["out_a_v"], integ["out_b_v"]
    if abs(out_b - out_a) < 0.1:
        raise ModelError(f"codes {code_a} and {code_b} held {out_a:.3f} and {out_b:.3f} V, too close to fit")
    cint = TINT * (current_b - current_a) / (out_b - out_a)
    if cint <= 0:
        raise ModelError(f"codes {code_a} and {code_b} gave a negative Cint: out {out_a:.3f} and {out_b:.3f} V")
    fitted["CINT"] = cint
    fitted["RESET_STEP"] = out_a - vg - current_a * TINT / cint

    # Fit the pedestal as a line through the two held levels
    pedestal_a = integ["held_a_v"] - out_a
    pedestal_b = integ["held_b_v"] - out_b
    slope = (pedestal_b - pedestal_a) / (out_b - out_a)
    fitted["PEDESTAL_SLOPE"] = slope
    fitted["PEDESTAL"] = pedestal_a + slope * (VREF - out_a)
    return fitted


def characterise(runner):
    """Take the model's parameters from the block runs at this corner."""
    dc = runner.spice("benches/model_dc.sp", "blocks_dc",
                      expect=["ron_pixel_ohm", "r_test_ohm", "i_fix_a", "i_zero_a"]
                      + [f"i_bit{bit}_a" for bit in range(BITS)])
    parameters = {
        "RON_PIXEL": dc["ron_pixel_ohm"],
        "R_TEST": dc["r_test_ohm"],
        "I_FIX": dc["i_fix_a"],
        "I_ZERO": dc["i_zero_a"],
    }
    for bit in range(BITS):
        parameters[f"I_BIT{bit}"] = dc[f"i_bit{bit}_a"]

    # Integrate two trial codes around the pixel's ideal code
    centre = ideal_code(parameters, PIXEL, VCM, CINT_NOMINAL)
    code_a = max(0, centre - SPAN)
    code_b = min(2**BITS - 1, centre + SPAN)
    integ = runner.spice("benches/model_integ.sp", "blocks_integ",
                         params=[f".param {bit_levels('a', code_a)}", f".param {bit_levels('b', code_b)}"],
                         expect=["vg_reset_v", "vcm_v", "out_a_v", "held_a_v", "out_b_v", "held_b_v",
                                 "window_a_s", "window_b_s"])
    parameters.update(fit_windows(parameters, code_a, code_b, integ))

    comparator = runner.spice("benches/comparator.sp", "blocks_comparator", expect=["offset_mv"])
    parameters["CMP_OFFSET"] = comparator["offset_mv"] * 1e-3

    print(f"model: trial codes {code_a} and {code_b}, out {integ['out_a_v']:.4f} and {integ['out_b_v']:.4f} V, "
          f"windows {integ['window_a_s'] * 1e6:.3f} and {integ['window_b_s'] * 1e6:.3f} us", flush=True)
    return parameters


def write_parameters(path, parameters, corner):
    order = ["VG_OFFSET", "RON_PIXEL", "R_TEST", "I_FIX", "I_ZERO"] + [f"I_BIT{bit}" for bit in range(BITS)]
    order += ["CINT", "RESET_STEP", "PEDESTAL", "PEDESTAL_SLOPE", "CMP_OFFSET"]
    lines = [f"// Generated by benches/model.py from the block runs at {corner}"]
    lines += [f".{name}({parameters[name]:.6e})," for name in order]
    lines[-1] = lines[-1].rstrip(",")
    path.write_text("\n".join(lines) + "\n")


def print_parameters(parameters):
    print(f"vg_offset_mv = {parameters['VG_OFFSET'] * 1e3:.4f}")
    print(f"ron_pixel_ohm = {parameters['RON_PIXEL']:.2f}")
    print(f"r_test_kohm = {parameters['R_TEST'] / 1e3:.3f}")
    print(f"i_fix_ua = {parameters['I_FIX'] * 1e6:.5f}")
    print(f"lsb_na = {parameters['I_BIT0'] * 1e9:.4f}")
    print(f"msb_na = {parameters['I_BIT7'] * 1e9:.3f}")
    print(f"cint_pf = {parameters['CINT'] * 1e12:.4f}")
    print(f"reset_step_mv = {parameters['RESET_STEP'] * 1e3:.4f}")
    print(f"pedestal_mv = {parameters['PEDESTAL'] * 1e3:.4f}")
    print(f"cmp_offset_mv = {parameters['CMP_OFFSET'] * 1e3:.4f}")


def model_held(runner, code, pixel):
    output = runner.icarus("tb/model_held_tb.sv", f"model_held_{code}", [f"+code={code}", f"+r_pixel={pixel:g}"])
    return need(read_figures(output), ["held_v"], "model_held_tb")[0]


def parse_sweep(output, count):
    """Rows of (pixel, code, finished, error in mV) from the sweep testbench's output."""
    rows = []
    for line in output.splitlines():
        fields = line.split()
        if fields[:1] == ["pixel"]:
            try:
                if len(fields) != 5:
                    raise ValueError
                rows.append((float(fields[1]), int(fields[2]), int(fields[3]), float(fields[4])))
            except ValueError:
                raise ModelError(f"model_sweep_tb: garbled row: {line}")
    if len(rows) != count:
        raise ModelError(f"model_sweep_tb: {len(rows)} pixels reported, {count} swept")
    return rows


def sweep(runner, low, high, count):
    output = runner.icarus("tb/model_sweep_tb.sv", "model_sweep",
                           [f"+r_low={low:g}", f"+r_high={high:g}", f"+pixels={count}"])
    return parse_sweep(output, count)


def summarise_sweep(rows):
    """Figures of a sweep's (pixel, code, finished, error) rows; the worst error is the largest in magnitude."""
    if not rows:
        raise ModelError("the sweep holds no pixel")
    unfinished = [pixel for pixel, _, finished, _ in rows if not finished]
    if unfinished:
        raise ModelError(f"{len(unfinished)} searches did not finish, first at {unfinished[0]:.0f} Ohm")
    errors = [error for _, _, _, error in rows]
    codes = [code for _, code, _, _ in rows]
    return {
        "sweep_pixels": len(rows),
        "sweep_code_low": min(codes),
        "sweep_code_high": max(codes),
        "sweep_error_min_mv": f"{min(errors):.3f}",
        "sweep_error_max_mv": f"{max(errors):.3f}",
        "error_worst_mv": f"{max(errors, key=abs):.3f}",
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=["agree", "sweep"])
    arguments = parser.parse_args()

    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        corner = os.environ["SIGNOFF_CORNER"]
        pdk = os.environ["PDK_ROOT"]
        # ngspice takes the start-up file that signoff gives its own decks, for the same kit behaviour
        os.environ["SPICE_USERINIT_DIR"]
    except KeyError as missing:
        print(f"model: {missing.args[0]} is not set", file=sys.stderr)
        return 2

    try:
        library = Path(pdk) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
        kit = folder / "kit_cells.spice"
        kit.write_text(kit_subcircuits(library, KIT_CELLS))
        runner = Runner(folder, header, netlist, kit)

        parameters = characterise(runner)
        write_parameters(folder / "column_params.svh", parameters, corner)
        print_parameters(parameters)

        if arguments.mode == "agree":
            # Search the nominal pixel on transistors, then hold the model at the same code
            column = runner.spice("benches/column.sp", "column_search", params=[f".param rbolo={PIXEL:g}"],
                                  expect=["code", "held_v", "done"])
            if column["done"] < 0.9:
                raise ModelError("the transistor search did not finish")
            code = int(column["code"])
            held = model_held(runner, code, PIXEL)
            own = sweep(runner, PIXEL, PIXEL, 1)[0]
            print(f"transistor_code = {code}")
            print(f"transistor_held_v = {column['held_v']:.6f}")
            print(f"model_code = {own[1]}")
            print(f"model_held_v = {held:.6f}")
            print(f"error_mv = {(held - column['held_v']) * 1e3:.4f}")
        else:
            rows = sweep(runner, SWEEP_LOW, SWEEP_HIGH, SWEEP_PIXELS)
            (folder / "sweep.txt").write_text("".join(f"{r:.1f} {code} {done} {error:.4f}\n"
                                                      for r, code, done, error in rows))
            for name, value in summarise_sweep(rows).items():
                print(f"{name} = {value}")
    except (ModelError, OSError, subprocess.SubprocessError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
