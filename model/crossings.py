import argparse
import json
import math
import re
import resource
import subprocess
import sys
import time
import tomllib
from pathlib import Path

RUN_FILE = "run.json"
LOG_FILE = "sim.log"
SIGNOFF_FOLDER = "signoff"

NAME = re.compile(r"^[A-Za-z_]\w*$")
FIGURE = re.compile(r"^(?P<name>[A-Za-z_]\w*)\s*=\s*(?P<value>\S+)(?:\s.*)?$")
ROW = re.compile(r"^row (?P<name>\w+), (?P<status>[^:]+): (?P<value>\S+)(?: (?P<unit>[^(]*?))? "
                 r"\((?P<limit>[^)]*)\) at (?P<where>.+)$")
# a deck's own pass flags and error counts, by the end of the name
DECK_CHECKS = {"_ok": 1, "_errors": 0, "_mismatches": 0}
# ngspice messages that void a run even where the deck printed its figures
SIMULATOR_FAULTS = re.compile(r"^\s*error\b|\bmeas(?:ure)?\b.*\bfailed\b|timestep too small|aborted",
                              re.IGNORECASE)


class CrossingError(RuntimeError):
    pass


# one run

def run(folder, bench, case, corner, settings, config, signoff):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    command = [*signoff.split(), "sim", config, bench, "--corner", corner]
    for setting in settings:
        command += ["--at", setting]
    command += ["--out", str(folder / SIGNOFF_FOLDER)]

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    with open(folder / LOG_FILE, "w") as log:
        try:
            status = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT).returncode
        except OSError as error:
            log.write(f"{command[0]}: {error}\n")
            status = 127
    wall = time.monotonic() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    record = {"bench": bench, "case": case, "corner": corner, "settings": list(settings),
              "command": command, "status": status, "wall_s": round(wall, 1), "cpu_s": round(cpu, 1)}
    (folder / RUN_FILE).write_text(json.dumps(record, indent=1) + "\n")
    return status


# reading a run

def number(text):
    value = float(text)
    if not math.isfinite(value):
        raise ValueError(text)
    return value


def parse_summary(line, bench):
    """Where and figure names from signoff's line 'BENCH WHERE: name=value, ... and N more'."""
    head, separator, body = line.partition(": ")
    if not separator or not head.startswith(bench + " "):
        raise CrossingError(f"not a figure line of {bench}: {line!r}")
    body = re.sub(r" and \d+ more$", "", body)
    names = []
    for item in body.split(", "):
        name, equals, text = item.partition("=")
        if not equals or not NAME.match(name):
            raise CrossingError(f"signoff read no figures: {body}")
        names.append(name)
    return head[len(bench) + 1:], names


def parse_figures(text):
    """Figures that a deck printed as 'name = number', a range where a name is printed several times."""
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, printed = match["name"], match["value"]
        try:
            value = number(printed)
        except ValueError:
            raise CrossingError(f"figure {name} is not a number: {printed!r}") from None
        values.setdefault(name, []).append(value)
    if not values:
        raise CrossingError("the deck printed no figures")
    return {name: found[0] if len(found) == 1 else (min(found), max(found)) for name, found in values.items()}


def parse_row(line):
    match = ROW.match(line)
    if not match:
        raise CrossingError(f"unparsed row verdict {line!r}")
    try:
        value = number(match["value"])
    except ValueError:
        raise CrossingError(f"row {match['name']} value is not a number: {match['value']!r}") from None
    return {"name": match["name"], "status": match["status"], "value": value,
            "unit": (match["unit"] or "").strip(), "limit": match["limit"], "where": match["where"],
            "passed": match["status"].startswith("met")}


def expected_rows(limits, bench, corner):
    """Rows of the limits file whose figure the bench prints at this corner."""
    rows = {}
    for spec in limits.get("spec", []):
        if not spec["figure"].startswith(bench + "."):
            continue
        if "corners" in spec and corner not in spec["corners"]:
            continue
        rows[spec["name"]] = {"figure": spec["figure"].split(".", 1)[1], "stretch": spec.get("stretch", False)}
    return rows


def misplaced(where, corner, settings):
    """Settings of the run that signoff's line does not show it ran at."""
    process, *points = where.split()
    ran = dict(point.partition("=")[::2] for point in points)
    wrong = [] if process == corner else [f"ran at corner {process}, not {corner}"]
    for setting in settings:
        name, _, wanted = setting.partition("=")
        try:
            if number(ran[name]) != number(wanted):
                wrong.append(f"ran at {name}={ran[name]}, not {wanted}")
        except (KeyError, ValueError):
            wrong.append(f"signoff shows no {name}={wanted} in {where!r}")
    return wrong


def deck_check(name, value):
    """True or False for a figure that the deck prints as its own check, None for any other."""
    for ending, wanted in DECK_CHECKS.items():
        if name.endswith(ending):
            return all(each == wanted for each in (value if isinstance(value, tuple) else (value,)))
    return None


def simulator_faults(text):
    return [line.strip() for line in text.splitlines() if SIMULATOR_FAULTS.search(line)]


def read_run(folder, limits):
    """Everything one run left: its record, figures, row verdicts and failures.

    A run that is missing, crashed, printed nothing or left a line that cannot be read fails.
    """
    folder = Path(folder)
    result = {"bench": folder.name, "case": folder.parent.name, "where": "", "cpu_s": None, "wall_s": None,
              "figures": {}, "rows": [], "failures": []}
    failures = result["failures"]
    try:
        record = json.loads((folder / RUN_FILE).read_text())
        bench, corner, status = record["bench"], record["corner"], record["status"]
        result.update(bench=bench, case=record["case"], cpu_s=record["cpu_s"], wall_s=record["wall_s"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        failures.append(f"no readable run record ({type(error).__name__})")
        return result
    if status != 0:
        failures.append(f"signoff sim exited with {status}")

    try:
        lines = (folder / LOG_FILE).read_text(errors="replace").splitlines()
    except OSError:
        failures.append("no signoff log")
        return result

    # deck figures from the simulator log
    logs = sorted((folder / SIGNOFF_FOLDER / "spec" / bench).glob("*/run.log"))
    if len(logs) != 1:
        failures.append(f"{len(logs)} simulator logs")
    else:
        text = logs[0].read_text(errors="replace")
        try:
            result["figures"] = parse_figures(text)
        except CrossingError as error:
            failures.append(str(error))
        failures.extend(f"simulator: {fault}" for fault in simulator_faults(text))

    # signoff's own reading of the same run
    summaries = [line for line in lines if line.startswith(bench + " ") and ": " in line]
    if len(summaries) != 1:
        last = next((line.strip() for line in reversed(lines) if line.strip()), "empty log")
        failures.append(f"{len(summaries)} figure lines in the signoff log, last line {last!r}")
    else:
        try:
            result["where"], names = parse_summary(summaries[0], bench)
            failures.extend(misplaced(result["where"], corner, record.get("settings", [])))
            missing = [name for name in names if name not in result["figures"]]
            if missing and result["figures"]:
                failures.append(f"signoff read figures the simulator log lacks: {', '.join(missing)}")
        except CrossingError as error:
            failures.append(str(error))

    for line in lines:
        if line.startswith("row "):
            try:
                result["rows"].append(parse_row(line))
            except CrossingError as error:
                failures.append(str(error))

    # every row that the bench's figures carry must have one verdict
    expected = expected_rows(limits, bench, corner)
    verdicts = {}
    for row in result["rows"]:
        verdicts.setdefault(row["name"], []).append(row)
        if row["name"] in expected:
            row["stretch"] = expected[row["name"]]["stretch"]
            row["figure"] = expected[row["name"]]["figure"]
        else:
            failures.append(f"verdict for row {row['name']}, which is not a row of {bench} at {corner}")
    for name in expected:
        if len(verdicts.get(name, [])) != 1:
            failures.append(f"{len(verdicts.get(name, []))} verdicts for row {name}")

    for name, value in result["figures"].items():
        if deck_check(name, value) is False:
            failures.append(f"deck check {name} = {show(value)}")
    return result


# table

def show(value):
    if isinstance(value, tuple):
        return f"{value[0]:.5g} to {value[1]:.5g}"
    return f"{value:.5g}"


def failed(result):
    return bool(result["failures"]) or any(not row["passed"] and not row.get("stretch") for row in result["rows"])


def table(results):
    lines = ["| Bench | Case | Where | CPU s | Wall s | Result |", "|---|---|---|---|---|---|"]
    for result in results:
        verdict = "fail" if failed(result) else "pass"
        lines.append(f"| {result['bench']} | {result['case']} | {result['where'] or '-'} | "
                     f"{result['cpu_s'] if result['cpu_s'] is not None else '-'} | "
                     f"{result['wall_s'] if result['wall_s'] is not None else '-'} | {verdict} |")
    cpu = sum(result["cpu_s"] or 0 for result in results)
    lines += ["", f"{len(results)} runs, {cpu:.0f} s of CPU, {sum(map(failed, results))} failed", ""]

    lines += ["| Bench | Case | Figure | Value | Row | Limit | Status |", "|---|---|---|---|---|---|---|"]
    for result in results:
        start = f"| {result['bench']} | {result['case']} |"
        rows = {row.get("figure", row["name"]): row for row in result["rows"]}
        for failure in result["failures"]:
            lines.append(f"{start} - | - | - | - | FAIL: {failure} |")
        for name in [*result["figures"], *(name for name in rows if name not in result["figures"])]:
            row = rows.get(name)
            if row is None:
                value = result["figures"][name]
                status = {True: "pass (deck check)", False: "FAIL (deck check)", None: ""}[deck_check(name, value)]
                lines.append(f"{start} {name} | {show(value)} | - | - | {status} |")
                continue
            status = ("pass" if row["passed"] else "FAIL") + (" (stretch)" if row.get("stretch") else "")
            lines.append(f"{start} {name} | {row['value']:.5g} {row['unit']} | {row['name']} | {row['limit']} | "
                         f"{status}: {row['status']} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="crossings")
    commands = parser.add_subparsers(dest="command", required=True)

    one = commands.add_parser("run")
    one.add_argument("folder")
    one.add_argument("--bench", required=True)
    one.add_argument("--case", required=True)
    one.add_argument("--corner", required=True)
    one.add_argument("--at", action="append", default=[], metavar="NAME=VALUE")
    one.add_argument("--config", default="signoff/eggwin.toml")
    one.add_argument("--signoff", default="signoff")

    summary = commands.add_parser("table")
    summary.add_argument("folders", nargs="+")
    summary.add_argument("--limits", action="append", metavar="FILE",
                         help="files whose rows the runs must judge (default signoff/eggwin.limits.toml)")
    summary.add_argument("--out")

    arguments = parser.parse_args(argv)
    if arguments.command == "run":
        run(arguments.folder, arguments.bench, arguments.case, arguments.corner, arguments.at,
            arguments.config, arguments.signoff)
        return 0

    limits = {"spec": []}
    for path in arguments.limits or ["signoff/eggwin.limits.toml"]:
        limits["spec"] += tomllib.loads(Path(path).read_text()).get("spec", [])
    results = [read_run(folder, limits) for folder in arguments.folders]
    text = table(results)
    if arguments.out:
        Path(arguments.out).write_text(text)
    print(text, end="")
    return 1 if any(map(failed, results)) else 0


if __name__ == "__main__":
    sys.exit(main())
