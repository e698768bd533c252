#!/usr/bin/env python3
"""Write gm/ID tables of the kit's sg13_hv MOS devices from ngspice sweeps."""

import argparse
import csv
import os
import subprocess
import tempfile
from pathlib import Path

MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"
LENGTHS = {"sg13_hv_nmos": [0.45, 1, 2, 4, 8], "sg13_hv_pmos": [0.4, 1, 2, 4, 8]}
WIDTH = 4.0
VDS = 1.0


def spiceinit(folder):
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {path}" for path in sorted((MODELS / "osdi").glob("*.osdi"))]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def deck(device, length, corner, temp):
    sign = -1 if device.endswith("pmos") else 1
    return f"""gm/ID sweep of {device}
.lib {MODELS}/models/cornerMOShv.lib mos_{corner}
.temp {temp}
xm d g 0 0 {device} w={WIDTH}u l={length}u
vd d 0 {sign * VDS}
vg g 0 0
.control
dc vg 0 {sign * 2.5} {sign * 0.01}
let id = abs(i(vd))
let gm = abs(deriv(id))
let gmid = gm / (id + 1e-18)
wrdata out.txt v(g) id gm gmid
.endc
.end
"""


def sweep(device, length, corner, temp, folder):
    (folder / "deck.sp").write_text(deck(device, length, corner, temp))
    subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, check=True, capture_output=True,
                   env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
    rows = []
    for line in (folder / "out.txt").read_text().split("\n"):
        words = line.split()
        if len(words) == 8:
            vgs, current, gm, gmid = (abs(float(words[i])) for i in (1, 3, 5, 7))
            rows.append((vgs, current, gm, gmid))
    if not rows:
        raise SystemExit(f"ngspice gave no sweep for {device} L={length}")
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gmid")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, default=27)
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory() as scratch:
        folder = Path(scratch)
        spiceinit(folder)
        for device, lengths in LENGTHS.items():
            path = out / f"{device}_{args.corner}_{args.temp:g}C.csv"
            with open(path, "w", newline="") as stream:
                table = csv.writer(stream)
                table.writerow(["l_um", "vgs_v", "id_per_w_a_per_um", "gm_s", "gm_per_id"])
                for length in lengths:
                    for vgs, current, gm, gmid in sweep(device, length, args.corner, args.temp, folder):
                        table.writerow([length, f"{vgs:.3f}", f"{current / WIDTH:.5e}", f"{gm:.5e}", f"{gmid:.4f}"])
            print(f"wrote {path}")


if __name__ == "__main__":
    main()
