#!/usr/bin/env python3
"""d_cosim library build"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT_VERILOG = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
WIDEST_PORT = 31
PORT_LINE = re.compile(r"VL_DATA\((\d*),(\w+),(\d+),(\d+)\)")


def fail(message):
    print(f"cosim_build: {message}", file=sys.stderr)
    sys.exit(1)


def read_ports(header):
    """Return (name, msb, lsb) for each port in a vlnggen header, in order."""
    if not header.is_file():
        fail(f"{header} was not written")
    ports = []
    for line in header.read_text().splitlines():
        match = PORT_LINE.search(line)
        if match:
            ports.append((match.group(2), int(match.group(3)), int(match.group(4))))
    return ports


def check_ports(inputs, outputs, inouts):
    """Reject what the ngspice shim would garble."""
    if inouts:
        fail(f"inout ports are not supported: {inouts}")
    if len(inputs) != 1:
        fail(f"expected one input vector, found {len(inputs)}: {inputs}")
    if not outputs:
        fail("no output ports")
    for name, msb, lsb in inputs + outputs:
        if lsb != 0:
            fail(f"port {name} is [{msb}:{lsb}]; the shim needs the least significant bit at 0")
        if msb - lsb + 1 > WIDEST_PORT:
            fail(f"port {name} is {msb - lsb + 1} bits wide; the shim reads at most {WIDEST_PORT}")


def node_list(ports):
    # The first node of a vector is the port's most significant bit
    return [f"{name}_{bit}" for name, msb, lsb in ports for bit in range(msb, lsb - 1, -1)]


def write_instance(path, top, library, inputs, outputs, delay):
    lines = [
        f"* {top} for d_cosim, node order generated from vlnggen's headers",
        f"* inputs {' '.join(f'{n}[{m}:{l}]' for n, m, l in inputs)}",
        f"* outputs {' '.join(f'{n}[{m}:{l}]' for n, m, l in outputs)}",
        "acosim",
        "+ [" + " ".join(node_list(inputs)) + "]",
        "+ [" + " ".join(node_list(outputs)) + "]",
        f"+ {top}_model",
        f".model {top}_model d_cosim simulation=\"{library}\" delay={delay}",
    ]
    path.write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--top", required=True, help="top module, also the library name")
    parser.add_argument("--out", required=True, type=Path, help="build folder")
    parser.add_argument("--delay", default="100p", help="d_cosim output delay")
    parser.add_argument("--kit", action="store_true", help="add the kit's functional cell models")
    parser.add_argument("sources", nargs="+", type=Path)
    args = parser.parse_args()

    out = args.out.resolve()
    sources = [str(s.resolve()) for s in args.sources]
    if args.kit:
        sources += [str(KIT_VERILOG / "primitives.v"), str(KIT_VERILOG / "sky130_fd_sc_hd.v")]

    # Start from an empty folder
    # vlnggen refuses to run beside an old inputs.h, and it names the
    # library after the first .v argument, so the folder holds one build only.
    if out.exists():
        if any(out.iterdir()) and not (out / "vlnggen.log").exists():
            fail(f"{out} is not empty and holds no earlier build")
        shutil.rmtree(out)
    out.mkdir(parents=True)

    ngspice = shutil.which("ngspice")
    if not ngspice:
        fail("ngspice not found")
    vlnggen = Path(ngspice).resolve().parent.parent / "share/ngspice/scripts/vlnggen"
    command = [ngspice, "--", str(vlnggen), "--timescale", "1ns/1ps", "-DFUNCTIONAL",
               "+define+UNIT_DELAY=", "--top-module", args.top] + sources
    print(f"cosim_build: building {args.top} in {out}")
    result = subprocess.run(command, cwd=out, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (out / "vlnggen.log").write_text(log)

    # Check the build
    # vlnggen exits with 0 even when Verilator fails, so the library itself is the evidence.
    libraries = list(out.glob("*.so"))
    if result.returncode != 0 or len(libraries) != 1 or "%Error" in log:
        print(log[-4000:], file=sys.stderr)
        fail("vlnggen did not build a library")
    objdir = next(out.glob("*_obj_dir"))
    makefiles = "".join(p.read_text() for p in objdir.glob("*.mk"))
    if "march=native" in log or "march=native" in makefiles:
        fail("the build uses -march=native")
    library = out / f"{args.top}.so"
    libraries[0].rename(library)

    # Write the instance in header order
    inputs = read_ports(objdir / "inputs.h")
    outputs = read_ports(objdir / "outputs.h")
    inouts = read_ports(objdir / "inouts.h")
    check_ports(inputs, outputs, inouts)
    instance = out / f"{args.top}.spice"
    write_instance(instance, args.top, library, inputs, outputs, args.delay)
    widths = ", ".join(f"{n}[{m}:{l}]" for n, m, l in inputs + outputs)
    print(f"cosim_build: ports {widths}")
    print(f"cosim_build: wrote {library.relative_to(ROOT) if library.is_relative_to(ROOT) else library}")
    print(f"cosim_build: wrote {instance.relative_to(ROOT) if instance.is_relative_to(ROOT) else instance}")


if __name__ == "__main__":
    main()
