#!/usr/bin/env python3
"""gm/ID tables for the devices that megref uses."""
import argparse
import concurrent.futures
import os
import pathlib
import subprocess
import sys

import numpy as np

PDK_LIB = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/sky130.lib.spice")
DEVICES = {
    "nfet_01v8_lvt": "n",
    "pfet_01v8_lvt": "p",
    "nfet_01v8": "n",
    "pfet_01v8": "p",
}
LENGTHS = [0.5, 1.0, 2.0, 4.0, 8.0]
WIDTH = 2.0
VDS = 0.3


def deck(device, polarity, corner, temp):
    name = f"sky130_fd_pr__{device}"
    sign = 1 if polarity == "n" else -1
    area = 0.29 * WIDTH
    perim = 2 * (WIDTH + 0.29)
    lines = [f"gm/ID sweep of {device}", f".lib {PDK_LIB} {corner}", f".temp {temp}",
             f"vd d 0 {sign * VDS}", "vg g 0 0"]
    probes = ["v(g)"]
    for index, length in enumerate(LENGTHS):
        lines.append(f"xm{index} d g 0 0 {name} w={WIDTH} l={length} ad={area} as={area} pd={perim} ps={perim}")
        probes += [f"@m.xm{index}.m{name}[{quantity}]" for quantity in ("id", "gm", "gds")]
    sweep = "dc vg 0 1.8 0.005" if polarity == "n" else "dc vg -1.8 0 0.005"
    lines += [".control", "set num_threads=1", "save " + " ".join(probes), sweep,
              "wrdata sweep.txt " + " ".join(probes), ".endc", ".end", ""]
    return "\n".join(lines)


def run_one(job):
    outdir, device, polarity, corner, temp = job
    work = outdir / f"run_{device}_{corner}_{temp:g}"
    work.mkdir(parents=True, exist_ok=True)
    (work / "sweep.sp").write_text(deck(device, polarity, corner, temp))
    result = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=work, capture_output=True, text=True)
    if result.returncode != 0 or not (work / "sweep.txt").exists():
        sys.exit(f"gmid: ngspice failed for {device} {corner} {temp} C\n{result.stdout[-2000:]}")
    raw = np.loadtxt(work / "sweep.txt")
    vgs = np.abs(raw[:, 1])
    rows = []
    for index, length in enumerate(LENGTHS):
        # wrdata writes a scale column before every vector
        ident = np.abs(raw[:, 3 + 6 * index])
        gm = np.abs(raw[:, 5 + 6 * index])
        gds = np.abs(raw[:, 7 + 6 * index])
        keep = ident > 1e-13
        rows.append(np.column_stack([np.full(keep.sum(), length), vgs[keep], ident[keep] / WIDTH,
                                     gm[keep] / ident[keep], gm[keep] / np.maximum(gds[keep], 1e-15)]))
    path = outdir / f"{device}_{corner}_{temp:g}C.csv"
    np.savetxt(path, np.vstack(rows), delimiter=",", fmt="%.6g",
               header=f"l_um,vgs_v,id_per_w_a_per_um,gm_id_per_v,gm_gds (vds {VDS} V, w {WIDTH} um)")
    return path


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gmid")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temps", default="-40,27,85")
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    args = parser.parse_args()
    outdir = pathlib.Path(args.out)
    outdir.mkdir(parents=True, exist_ok=True)

    # sweep every device and temperature, one ngspice run each
    jobs = [(outdir, device, polarity, args.corner, float(temp))
            for device, polarity in DEVICES.items() for temp in args.temps.split(",")]
    with concurrent.futures.ProcessPoolExecutor(max_workers=args.jobs) as pool:
        for path in pool.map(run_one, jobs):
            print(f"gmid: wrote {path}")

    # print a short summary at gm/ID 15 for each length
    for device in DEVICES:
        data = np.loadtxt(outdir / f"{device}_{args.corner}_27C.csv", delimiter=",")
        for length in LENGTHS:
            part = data[data[:, 0] == length]
            part = part[np.argsort(part[:, 3])]
            at = np.interp(15.0, part[:, 3], part[:, 2])
            vgs = np.interp(15.0, part[:, 3], part[:, 1])
            print(f"gmid: {device} l={length:g} um at gm/ID 15: {at * 1e6:.4g} uA/um, vgs {vgs:.3f} V")


if __name__ == "__main__":
    main()
