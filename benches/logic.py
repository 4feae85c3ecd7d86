"""Decoder bench in Icarus."""
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCES = ("rtl/trim_decode.sv", "benches/logic/trim_current.sv", "benches/logic/trim_decode_tb.sv")
TOP = "trim_decode_tb"
FIGURES = ("failures", "unknowns")
TIMEOUT_S = 120
RESULT = re.compile(r"^result (\w+)(?: (\S+))?$")


class LogicError(RuntimeError):
    """A bench run that did not give its results."""


def read_results(text):
    """Figures from the testbench's result lines, which must end with its finish line."""
    results = {}
    finished = False
    for line in text.splitlines():
        match = RESULT.match(line.strip())
        if not match:
            if line.startswith("result"):
                raise LogicError(f"unreadable result line: {line!r}")
            continue
        name, value = match.groups()
        if finished:
            raise LogicError(f"result line after the finish line: {line!r}")
        if name == "finished" and value is None:
            finished = True
            continue
        if name not in FIGURES or value is None or not value.isdigit():
            raise LogicError(f"unreadable result line: {line!r}")
        if name in results:
            raise LogicError(f"{name} is given twice")
        results[name] = int(value)
    if not finished:
        raise LogicError("the testbench did not reach its finish line")
    missing = [name for name in FIGURES if name not in results]
    if missing:
        raise LogicError(f"the testbench gave no {', '.join(missing)}")
    return results


def run(command, folder, label):
    print(f"logic: {label}: {' '.join(command)}", flush=True)
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise LogicError(f"{label} ran past {TIMEOUT_S} s") from None
    (folder / f"{label}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise LogicError(f"{label} exited with {done.returncode}:\n{done.stdout}{done.stderr}")
    return done.stdout


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)

    # find Icarus
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise LogicError(f"{tool} is not on PATH")

    # compile and run the testbench
    image = folder / "trim_decode_tb.vvp"
    run(["iverilog", "-g2012", "-Wall", "-s", TOP, "-o", str(image), *SOURCES], folder, "compile")
    output = run(["vvp", "-n", str(image)], folder, "simulate")
    for line in output.splitlines():
        if line.startswith("tb:"):
            print(f"logic: {line[3:].strip()}", flush=True)

    # print the figures only once the whole output reads
    results = read_results(output)
    for name in FIGURES:
        print(f"{name} = {results[name]}")


if __name__ == "__main__":
    try:
        main()
    except (LogicError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
