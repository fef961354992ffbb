#!/usr/bin/env python3
"""Operating point of ldo_erramp at each corner and load, listing vds - vdsat of every device."""

import argparse
import os
import re
import subprocess
import sys
import tempfile

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import corner as corners  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELLS = ["ldo_bias", "ldo_erramp", "ldo_pass", "ldo_divider", "ldo_cout", "ldo_core", "ldo"]
LOADS = ["0", "100u", "1m", "5m"]
MARGIN = 0.05

# Devices that carry no signal and may leave saturation: the pass device's
# replica is a diode and the start-up branch switches off.
EXEMPT = {"xmrep"}


def amplifier_devices(path):
    """Instance names and kit models of the MOS devices in the cell file."""
    devices = []
    for line in open(path):
        match = re.match(r"^(XM\w+)\s+(\S+\s+){4}(sky130_fd_pr__[np]fet\w*)", line, re.I)
        if match:
            devices.append((match.group(1).lower(), match.group(3).lower()))
    if not devices:
        raise ValueError(f"no MOS device found in {path}")
    return devices


def deck(corner, load, devices, vdd=None, temp=None):
    lines = [f"* headroom {corner} {load}", corners.header(corner, vdd, temp)]
    for cell in CELLS:
        lines.append(open(os.path.join(ROOT, "cells", cell + ".spice")).read())
    lines += ["Vin vin 0 {vdd}", "Vref vr 0 0.6", "Rref vr vref 10k",
              "Vsel21 sel21 0 0", "Vsel22 sel22 0 0", "Vsel23 sel23 0 0", "Vsel24 sel24 0 0",
              "X1 vin 0 vref vout sel21 sel22 sel23 sel24 ldo",
              f"Iload vout 0 {load}", ".control", "set num_threads=1", "op"]
    lines.append('echo "vout = $&v(vout)"')
    for name, model in devices:
        base = f"@m.x1.xcore.xamp.{name}.m{model}"
        for quantity in ("id", "vds", "vdsat"):
            lines.append(f'echo "{name} {quantity} = $&{base}[{quantity}]"')
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse(log, devices):
    values = {}
    for line in log.splitlines():
        match = re.match(r"^(\w+)\s+(id|vds|vdsat)\s*=\s*(\S+)$", line.strip())
        if match:
            values.setdefault(match.group(1), {})[match.group(2)] = float(match.group(3))
    vout = re.search(r"^vout = (\S+)$", log, re.M)
    missing = [name for name, _ in devices if len(values.get(name, {})) != 3]
    if missing or not vout:
        raise ValueError(f"operating point incomplete: {', '.join(missing) or 'vout'}")
    return float(vout.group(1)), values


def low_devices(values, devices):
    """Signal-path devices whose vds - vdsat is under the margin, with that figure."""
    low = []
    for name, _ in devices:
        device = values[name]
        margin = abs(device["vds"]) - abs(device["vdsat"])
        if margin < MARGIN and name not in EXEMPT:
            low.append((name, margin))
    return low


def run(corner, load, devices, workdir):
    path = os.path.join(workdir, f"headroom_{corner}_{load}.sp")
    with open(path, "w") as handle:
        handle.write(deck(corner, load, devices))
    corners.write_spiceinit(workdir)
    result = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True, cwd=workdir)
    if result.returncode != 0 or "Error" in result.stdout:
        raise RuntimeError(f"ngspice failed at {corner} {load}:\n{result.stdout[-2000:]}")
    return parse(result.stdout, devices)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", default=",".join(corners.CORNERS))
    parser.add_argument("--loads", default=",".join(LOADS))
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "headroom"))
    args = parser.parse_args()
    os.makedirs(args.out, exist_ok=True)
    devices = amplifier_devices(os.path.join(ROOT, "cells", "ldo_erramp.spice"))

    failures = 0
    for corner in args.corners.split(","):
        for load in args.loads.split(","):
            vout, values = run(corner, load, devices, args.out)
            print(f"{corner} load {load}: vout {vout:.4f} V")
            low = dict(low_devices(values, devices))
            failures += len(low)
            for name, _ in devices:
                device = values[name]
                margin = abs(device["vds"]) - abs(device["vdsat"])
                flag = "  LOW" if name in low else ""
                print(f"  {name:8s} id {abs(device['id']) * 1e6:9.3f} uA  vds {abs(device['vds']):6.3f}  "
                      f"vdsat {abs(device['vdsat']):6.3f}  margin {margin * 1000:7.1f} mV{flag}")
    print(f"headroom: {failures} device operating points under {MARGIN * 1000:.0f} mV")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
