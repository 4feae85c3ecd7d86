"""Flow report readers."""
import re

DRC_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANTENNA_COUNT = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
CORNER = re.compile(r"^corner (\S+)$")
GROUP = re.compile(r"^(max_delay/setup|min_delay/hold) group \S+$")
ENDPOINT = re.compile(r"^\S.*\s(-?\d+\.\d+) \((MET|VIOLATED)\)$")
CHECKS = {"max_delay/setup": "setup", "min_delay/hold": "hold"}


class ReportError(ValueError):
    """A report that is missing a figure or can't be read."""


def route_violations(text):
    """Detailed-route DRC violations left at the end, plus antenna nets found after them."""
    drc_count = antenna_count = None
    for number, line in enumerate(text.splitlines(), start=1):
        for tag, pattern in (("DRT-0199", DRC_COUNT), ("ANT-0002", ANTENNA_COUNT)):
            if tag not in line:
                continue
            match = pattern.search(line)
            if not match:
                raise ReportError(f"line {number}: unreadable count: {line.strip()!r}")
            if tag == "DRT-0199":
                drc_count, antenna_count = int(match.group(1)), None
            elif drc_count is not None:
                antenna_count = int(match.group(1))
    if drc_count is None:
        raise ReportError("the route log has no count of DRC violations")
    if antenna_count is None:
        raise ReportError("the route log has no antenna check after the last routing pass")
    return drc_count + antenna_count


def corner_slacks(text, corners):
    """Worst setup and hold slack of each corner, as {corner: {"setup": ns, "hold": ns}}."""
    slacks = {}
    corner = check = None
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.rstrip()
        match = CORNER.match(line)
        if match:
            corner, check = match.group(1), None
            if corner in slacks:
                raise ReportError(f"line {number}: corner {corner} is reported twice")
            slacks[corner] = {}
            continue
        match = GROUP.match(line)
        if match:
            if corner is None:
                raise ReportError(f"line {number}: a path group before any corner")
            check = CHECKS[match.group(1)]
            continue
        match = ENDPOINT.match(line)
        if match and check is not None:
            slack = float(match.group(1))
            slacks[corner][check] = min(slack, slacks[corner].get(check, slack))
            check = None
    for name in corners:
        for check in CHECKS.values():
            if check not in slacks.get(name, {}):
                raise ReportError(f"no {check} slack at corner {name}")
    return {name: slacks[name] for name in corners}


def worst(slacks, check):
    """Lowest slack of one check over the corners, with its corner."""
    if not slacks:
        raise ReportError("no corner to pick from")
    corner = min(slacks, key=lambda name: slacks[name][check])
    return slacks[corner][check], corner
