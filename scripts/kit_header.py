#!/usr/bin/env python3
"""Write the kit's model header and an ngspice start-up file for one corner, for benches run by hand."""

import argparse
import os
from pathlib import Path

CORNERS = {
    "tt": {"mos": "tt", "res": "typ", "cap": "typ", "hbt": "typ", "dio": "tt", "temp": 27, "vdd": 3.3, "vddd": 1.2},
    "slow_cold": {"mos": "ss", "res": "wcs", "cap": "wcs", "hbt": "wcs", "dio": "ss", "temp": -40, "vdd": 3.0, "vddd": 1.08},
    "fast_hot": {"mos": "ff", "res": "bcs", "cap": "bcs", "hbt": "bcs", "dio": "ff", "temp": 125, "vdd": 3.6, "vddd": 1.32},
}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=CORNERS)
    parser.add_argument("--out", default="build/kit")
    args = parser.parse_args()
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice"
    if not kit.is_dir():
        raise SystemExit(f"no ngspice models under {kit}")
    corner, out = CORNERS[args.corner], Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    models = kit / "models"
    lines = [
        f".lib {models}/cornerMOSlv.lib mos_{corner['mos']}",
        f".lib {models}/cornerMOShv.lib mos_{corner['mos']}",
        f".lib {models}/cornerRES.lib res_{corner['res']}",
        f".lib {models}/cornerCAP.lib cap_{corner['cap']}",
        f".lib {models}/cornerHBT.lib hbt_{corner['hbt']}",
        f".lib {models}/cornerDIO.lib dio_{corner['dio']}",
        f".include {models}/sg13g2_bondpad.lib",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']} vddd={corner['vddd']}",
    ]
    (out / f"header_{args.corner}.spice").write_text("\n".join(lines) + "\n")
    init = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    init += [f"osdi {path}" for path in sorted((kit / "osdi").glob("*.osdi"))]
    (out / ".spiceinit").write_text("\n".join(init) + "\n")


if __name__ == "__main__":
    main()
