#!/usr/bin/env python3
"""Runs outside CI that cover the design review's findings."""
import argparse
import concurrent.futures
import os
import pathlib
import re
import subprocess
import sys
import tomllib

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from benches import run  # noqa: E402
from benches.run import BenchError, local_environment  # noqa: E402

ROOT = run.ROOT
WORK = ROOT / "build" / "review"


def local_deck(bench, env, supply_line=None, tran_line=None):
    """A bench deck made runnable outside signoff: models, blocks and kit cells put in front."""
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    # the block netlist already holds the core, as signoff's does
    text = text.replace(".include ../spice/megref_core.spice\n", "")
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


def row_table():
    """Every row of the lock and of the project's own configuration, by figure."""
    rows = {}
    for path in (run.LIMITS, ROOT / "signoff" / "megref.toml"):
        with open(path, "rb") as handle:
            for row in tomllib.load(handle).get("spec", []):
                rows.setdefault(row["figure"], []).append(row)
    return rows


def judge(rows, bench, figures, signoff_lines=()):
    """Each row on this bench's figures at one run: (row, value, limit, verdict).

    A row that signoff sim judged keeps signoff's verdict. The others are held to their limits here,
    because signoff has no corner for them or left them out."""
    judged = {}
    for line in signoff_lines:
        found = re.match(r"row (\w+), (\w+) ", line)
        if found:
            judged[found.group(1)] = found.group(2)
    verdicts = []
    for figure, entries in rows.items():
        name, _, quantity = figure.partition(".")
        if name != bench:
            continue
        for row in entries:
            if row.get("stretch") or row.get("corners") == ["tt"]:
                continue
            bounds = " and ".join(f"{word} {row[key]:g}" for key, word in (("min", "at least"), ("max", "at most"))
                                  if key in row)
            value = figures.get(quantity)
            if row["name"] in judged:
                verdict = "pass (signoff)" if judged[row["name"]] == "met" else f"fail (signoff: {judged[row['name']]})"
                verdicts.append((row["name"], value or "none", bounds, verdict))
                continue
            if value is None:
                verdicts.append((row["name"], "none", bounds, "fail: not printed"))
                continue
            if "statistic" in row:
                verdicts.append((row["name"], value, bounds, f"not judged: a {row['statistic']} needs samples"))
                continue
            try:
                number = float(value)
            except ValueError:
                verdicts.append((row["name"], value, bounds, "fail: not a number"))
                continue
            met = ("min" not in row or number >= row["min"]) and ("max" not in row or number <= row["max"])
            verdicts.append((row["name"], value, bounds, "pass" if met else "fail"))
    return verdicts


def bench_figures(text):
    return dict(re.findall(r"^(\w+) = (\S+)$", text, flags=re.M))


def startup_sample(seed):
    folder = WORK / "startup_samples" / f"seed{seed}"
    env = local_environment("ss_cold", folder, seed=seed)
    figures = run_deck(folder, local_deck("startup", env))
    return seed, figures


def startup_samples(args):
    print(f"review: startup at ss_cold, codes 0 and 63, {args.samples} mismatch samples", flush=True)
    worst = highest = None
    with concurrent.futures.ProcessPoolExecutor(max_workers=args.jobs) as pool:
        for seed, figures in pool.map(startup_sample, range(1, args.samples + 1)):
            t99 = float(figures["t99_us"])
            state = float(figures["state_err_pct"])
            peak = float(figures["peak_ratio"])
            print(f"review: sample {seed}: t99 {t99:.2f} us, final against operating point {state:.3f} %, "
                  f"peak over settled {peak:.3f}", flush=True)
            if worst is None or t99 > worst[1]:
                worst = (seed, t99, state)
            if highest is None or peak > highest[1]:
                highest = (seed, peak)
    print(f"review: worst sample {worst[0]}: t99 {worst[1]:.2f} us (limit 20), state error {worst[2]:.3f} %")
    print(f"review: highest peak in sample {highest[0]}: {highest[1]:.3f} times the settled output (limit 2)")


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


def pd_toggle(args):
    folder = WORK / "pd_toggle"
    env = local_environment("ss_cold", folder)
    print("review: pd toggled at 10 kHz for five cycles at ss_cold, -40 C, codes 0 and 63", flush=True)
    figures = run_deck(folder, local_deck("pd_toggle", env))
    for line in (folder / "deck.log").read_text().splitlines():
        if line.startswith("code run "):
            print(f"review: {line}")
    missing = [name for name in ("released", "t99_us", "state_err_pct") if name not in figures]
    if missing:
        raise BenchError(f"pd_toggle printed no {', '.join(missing)}; see {folder}/deck.log")
    print(f"review: released {figures['released']}, worst t99 {figures['t99_us']} us after pd falls (limit 20), "
          f"worst settled value against the operating point {figures['state_err_pct']} %")
    if figures["released"] != "1" or float(figures["t99_us"]) > 20:
        sys.exit(1)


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


# Crossings of the specification's ranges that the corners leave out. A locked corner with its supply
# or temperature moved runs through signoff sim, and a crossing that benches.run builds runs from a
# local header.
CROSSINGS = (
    ("slow_cold", "ss_cold", None, -40),
    ("fast_hot_1v62", "ff_hot", 1.62, 85),
    ("ss_cold_res_low_m40", "ss_cold_res_low", None, -40),
    ("ss_cold_res_low_85", "ss_cold_res_low", None, 85),
    ("ff_hot_res_high_m40", "ff_hot_res_high", None, -40),
    ("ff_hot_res_high_85", "ff_hot_res_high", None, 85),
)
CROSSING_BENCHES = ("loop", "startup", "trim", "accuracy")


def crossing_signoff(label, corner, supply, temp, bench):
    """One bench at a locked corner through signoff sim; returns its command, figures and row lines."""
    folder = WORK / "crossings" / label / bench
    command = ["signoff", "sim", "signoff/megref.toml", bench, "--corner", corner, "-j", "1",
               "--out", str(folder.relative_to(ROOT)), "--at", f"temp={temp}"]
    if supply is not None:
        command += ["--at", f"vdd={supply}"]
    if bench == "accuracy":
        command += ["--samples", "0"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (WORK / "crossings" / label).mkdir(parents=True, exist_ok=True)
    (WORK / "crossings" / label / f"{bench}.txt").write_text(result.stdout + result.stderr)
    logs = [log for log in sorted((folder / "spec" / bench).glob("*/*.log"))
            if log.name in ("run.log", "command.log")]
    figures = bench_figures("".join(log.read_text() for log in logs))
    lines = [line for line in result.stdout.splitlines() if line.startswith("row ")]
    if result.returncode != 0 and not lines:
        lines = [f"signoff sim exited {result.returncode}; see {label}/{bench}.txt"]
    return " ".join(command), figures, lines


def crossing_local(label, corner, temp, bench):
    """One bench at a crossing that no locked corner holds, from a local header."""
    folder = WORK / "crossings" / label / bench
    env = local_environment(corner, folder, temp=temp)
    command = f"python3 tools/review_runs.py crossings --only {label}"
    if bench == "accuracy":
        result = subprocess.run([sys.executable, "-m", "benches.accuracy"], cwd=ROOT, capture_output=True,
                                text=True, env={**os.environ, **env})
        (folder / "bench.log").write_text(result.stdout + result.stderr)
        figures = bench_figures(result.stdout)
        if result.returncode != 0:
            return command, figures, [f"accuracy exited {result.returncode}; see {label}/{bench}/bench.log"]
        return command, figures, []
    try:
        figures = run_deck(folder, local_deck(bench, env))
    except BenchError as error:
        return command, {}, [str(error)]
    return command, figures, []


def crossing_run(job):
    label, corner, supply, temp, bench = job
    if corner in run.CROSSINGS:
        command, figures, lines = crossing_local(label, corner, temp, bench)
    else:
        command, figures, lines = crossing_signoff(label, corner, supply, temp, bench)
    return job, command, figures, lines


def crossings(args):
    chosen = [entry for entry in CROSSINGS if not args.only or entry[0] in args.only]
    if not chosen:
        sys.exit(f"review: no crossing named {', '.join(args.only)}")
    jobs = [(*entry, bench) for entry in chosen for bench in CROSSING_BENCHES]
    rows = row_table()
    print(f"review: {len(jobs)} crossing runs on the schematic, {args.jobs} at a time", flush=True)
    report = ["| Crossing | Bench | Row | Figure | Limit | Result |", "|---|---|---|---|---|---|"]
    failures = 0
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        for (label, corner, supply, temp, bench), command, figures, lines in pool.map(crossing_run, jobs):
            print(f"review: {label} {bench}: {command}", flush=True)
            for line in lines:
                print(f"review:   {line}", flush=True)
            verdicts = judge(rows, bench, figures, lines)
            for name, value, bounds, verdict in verdicts:
                print(f"review:   {name}: {value} ({bounds}) {verdict}", flush=True)
                report.append(f"| {label} | {bench} | {name} | {value} | {bounds} | {verdict} |")
                failures += verdict.startswith("fail")
            if not verdicts or (lines and not any(line.startswith("row ") for line in lines)):
                failures += 1
                report.append(f"| {label} | {bench} | | | | fail: {'; '.join(lines) or 'no figures'} |")
    summary = WORK / "crossings" / "summary.md"
    summary.write_text("\n".join(report) + "\n")
    print(f"review: {failures} rows failed or could not run; table in {summary.relative_to(ROOT)}")
    if failures:
        sys.exit(1)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", choices=["startup-samples", "startup-variants", "tc-codes", "switch-op", "iq-hot",
                                        "pd-toggle", "crossings"])
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--jobs", type=int, default=max(1, (os.cpu_count() or 2) - 2))
    parser.add_argument("--only", nargs="+", help="crossings to run, by label")
    args = parser.parse_args()
    try:
        globals()[args.run.replace("-", "_")](args)
    except BenchError as error:
        sys.exit(f"review: {error}")


if __name__ == "__main__":
    main()
