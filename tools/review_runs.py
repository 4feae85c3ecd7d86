#!/usr/bin/env python3
"""Runs outside CI that cover the design review's findings."""
import argparse
import concurrent.futures
import os
import pathlib
import re
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from benches import run  # noqa: E402
from benches.run import BenchError, local_environment  # noqa: E402

ROOT = run.ROOT
WORK = ROOT / "build" / "review"


def local_deck(bench, env, supply_line=None, tran_line=None):
    """A bench deck made runnable outside signoff: models, blocks and kit cells put in front."""
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    text = text.replace(".include ../", f".include {ROOT}/").replace(".include fixture.spice",
                                                                     f".include {ROOT}/benches/fixture.spice")
    if supply_line:
        text = re.sub(r"^vsup .*$", supply_line, text, count=1, flags=re.M)
    if tran_line:
        text = re.sub(r"^  tran .*$", "  " + tran_line, text, count=1, flags=re.M)
    title, rest = text.split("\n", 1)
    head = (f".include {env['SIGNOFF_HEADER']}\n.include {run.CELL_LIBRARY}\n"
            f".include {env['SIGNOFF_NETLIST']}\n.options klu\n")
    return f"{title}\n{head}{rest}"


def run_deck(folder, deck):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(run.SPICEINIT)
    (folder / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=3600)
    (folder / "deck.log").write_text(result.stdout + result.stderr)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, flags=re.M))
    if result.returncode != 0 or not figures:
        raise BenchError(f"ngspice failed in {folder}; see deck.log")
    return figures


def run_control(folder, title, circuit, lines, prefix, expected):
    """Run a deck of control lines and return the lines it printed that start with prefix."""
    folder = pathlib.Path(folder)
    deck = f"{title}\n{circuit}.control\n" + "\n".join(lines) + "\nquit\n.endc\n.end\n"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(run.SPICEINIT)
    (folder / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "deck.log").write_text(result.stdout + result.stderr)
    found = [line for line in result.stdout.splitlines() if line.startswith(prefix)]
    if result.returncode != 0 or len(found) != expected:
        raise BenchError(f"{title} failed; see {folder}/deck.log")
    return found


def startup_sample(seed):
    folder = WORK / "startup_samples" / f"seed{seed}"
    env = local_environment("ss_cold", folder, seed=seed)
    figures = run_deck(folder, local_deck("startup", env))
    return seed, figures


def startup_samples(args):
    print(f"review: startup at ss_cold, codes 0 and 63, {args.samples} mismatch samples", flush=True)
    worst = None
    with concurrent.futures.ProcessPoolExecutor(max_workers=args.jobs) as pool:
        for seed, figures in pool.map(startup_sample, range(1, args.samples + 1)):
            t99 = float(figures["t99_us"])
            state = float(figures["state_err_pct"])
            print(f"review: sample {seed}: t99 {t99:.2f} us, final against operating point {state:.3f} %", flush=True)
            if worst is None or t99 > worst[1]:
                worst = (seed, t99, state)
    print(f"review: worst sample {worst[0]}: t99 {worst[1]:.2f} us (limit 20), state error {worst[2]:.3f} %")


def startup_variants(args):
    env_folder = WORK / "startup_variants"
    env = local_environment("ss_cold", env_folder)
    variants = {
        "ramp_1ms": ("vsup vdd 0 dc {vdd} pwl(0 0 1m {vdd})", "tran 100n 1.04m"),
        "dip_2us": ("vsup vdd 0 dc {vdd} pwl(0 0 10u {vdd} 20u {vdd} 20.1u 0.5 22u 0.5 22.1u {vdd})",
                    "tran 20n 40u"),
    }
    for name, (supply, tran) in variants.items():
        print(f"review: startup variant {name} at ss_cold", flush=True)
        figures = run_deck(env_folder / name, local_deck("startup", env, supply, tran))
        print(f"review: {name}: t99 {figures['t99_us']} us from t = 0, final against operating point "
              f"{figures['state_err_pct']} %")


def tc_codes(args):
    from benches import tc
    for code in (8, 32, 49):
        folder = WORK / f"tc_code{code}"
        print(f"review: tc at tt with the code forced to {code}", flush=True)
        os.environ.update(local_environment("tt", folder))
        tc.main(code)


def switch_op(args):
    env_folder = WORK / "switch_op"
    env = local_environment("ss_cold", env_folder)
    lines = []
    for temp in (-40, 27, 85):
        for code in (0, 32, 63):
            tap = "rtop" if code == 0 else f"xtrim.r1_{code}"
            bits = [(code >> bit) & 1 for bit in range(6)]
            lines += [f"set temp = {temp}"] + [f"alter vt{bit} dc = {1.62 * value}" for bit, value in enumerate(bits)]
            lines += ["op",
                      "let ib = @r.xdut.xbody.xtrim.xr2b_1.rbody[i]",
                      "let ia = @r.xdut.xbody.xtrim.xr2a_1.rbody[i]",
                      f"let rsw = (v(xdut.xbody.{tap}) - v(xdut.xbody.xtrim.connect)) / ib",
                      "let ratio = 1e6 * (ia / ib - 1)",
                      f"echo \"switch_{temp}C_code{code}: connect switch $&rsw ohm, R2a/R2b current ratio - 1 $&ratio ppm\""]
    circuit = run.circuit(env).replace("vsup vdd 0 1.8", "vsup vdd 0 1.62").replace("vt5 d5 0 1.8", "vt5 d5 0 0")
    print("review: connect switch and R2a/R2b balance at ss_cold, 1.62 V", flush=True)
    for line in run_control(env_folder, "megref switch operating points", circuit, lines, "switch_", 9):
        print(f"review: {line}")


def iq_hot(args):
    folder = WORK / "iq_hot"
    env = local_environment("ff_hot", folder)
    circuit = run.circuit(env).replace("1.8\n", "1.98\n")
    lines = ["op",
             "let leak = @m.xdut.xbody.xstartup.xpg.msky130_fd_pr__nfet_01v8[id]",
             "let supply = -i(vsup)",
             "echo \"iq_hot: start-up pull-down on vgp $&leak A, supply $&supply A\""]
    print("review: start-up current into vgp at ff, 85 C, 1.98 V", flush=True)
    found = run_control(folder, "megref iq at ff, 85 C", circuit, lines, "iq_hot", 1)
    print(f"review: {found[0]} (limit 4 nA)")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", choices=["startup-samples", "startup-variants", "tc-codes", "switch-op", "iq-hot"])
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--jobs", type=int, default=max(1, (os.cpu_count() or 2) - 2))
    args = parser.parse_args()
    try:
        globals()[args.run.replace("-", "_")](args)
    except BenchError as error:
        sys.exit(f"review: {error}")


if __name__ == "__main__":
    main()
