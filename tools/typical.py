#!/usr/bin/env python3
import argparse
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNER = "tt"
ABOUT_WIDTH = 46

# LINES OF SIGNOFF SIM
ROW_LINE = re.compile(r"row (?P<name>\w[\w.+-]*), (?P<status>met|missed|measured|not measured)"
                      r"(?P<schematic> on the schematic)?: (?P<text>.*)")
FIGURE = re.compile(r"(?P<value>\S+)(?: (?P<unit>[^(]*?))? \((?P<limit>[^()]*)\) at (?P<where>[^;]+)(?:; .*)?")
BENCH_LINE = re.compile(r"(?P<bench>\w[\w.+-]*) (?P<where>[^:]+): (?P<text>.*)")
CLOSING = re.compile(r"Not a sign-off\. (?P<netlists>[^;]+); runs in (?P<folder>\S+)")


class TypicalError(Exception):
    pass


@dataclass
class Row:
    name: str
    figure: str
    about: str = ""
    unit: str = ""
    min: float = None
    max: float = None
    stretch: bool = False
    samples: int = 0
    corners: tuple = ()

    @property
    def bench(self):
        return self.figure.rpartition(".")[0]

    @property
    def limit(self):
        words = [f"at {word} {bar:.7g}" for word, bar in (("least", self.min), ("most", self.max)) if bar is not None]
        return ", ".join(words) or "no limit"


@dataclass
class Config:
    path: Path
    name: str
    rows: list
    benches: list

    def row(self, name):
        return next(row for row in self.rows if row.name == name)


@dataclass
class Result:
    name: str
    status: str
    schematic: bool
    value: str = ""
    unit: str = ""
    limit: str = ""
    fault: str = ""

    @property
    def within(self):
        return self.status in ("met", "measured")


@dataclass
class Plan:
    config: Config
    benches: list      # benches that rows read at tt
    rows: list         # rows that signoff sim must print
    waiting: dict      # row name: pending reason, for rows whose bench is not there yet
    left_out: dict     # row name: why this job does not run it
    pending: dict      # row pattern: reason, from signoff/pending


# CONFIGURATION
def read_toml(path, seen=()):
    path = Path(path)
    if path.resolve() in seen:
        raise TypicalError(f"{path} includes itself")
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise TypicalError(f"{path}: {error}") from None
    included = data.pop("include", [])
    merged = {"spec": [], "bench": []}
    for other in [included] if isinstance(included, str) else included:
        part = read_toml(ROOT / other, (*seen, path.resolve()))
        merged["spec"] += part["spec"]
        merged["bench"] += part["bench"]
        merged.setdefault("name", part.get("name"))
    merged["spec"] += data.get("spec", [])
    merged["bench"] += data.get("bench", [])
    if "name" in data:
        merged["name"] = data["name"]
    return merged


def load_config(path):
    data = read_toml(ROOT / path)
    fields = Row.__dataclass_fields__
    rows = []
    for entry in data["spec"]:
        if "name" not in entry or "figure" not in entry or "$" in entry["figure"]:
            raise TypicalError(f"{path}: cannot read the row {entry.get('name', '(no name)')}")
        rows.append(Row(**{key: value for key, value in entry.items() if key in fields}))
    benches = [entry["name"] for entry in data["bench"]]
    return Config(Path(path), data.get("name") or Path(path).stem, rows, benches)


# OPEN ITEMS
def pending_reasons(text, config):
    """{row pattern: reason} of the spec rows that signoff/pending lists for this configuration"""
    found = {}
    for line in text.splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        name, check, item = (key.split(":", 2) + ["", ""])[:3]
        if check != "spec":
            continue
        if matches(name, config.name) or name == config.path.stem:
            found[item or "*"] = reason.strip()
    return found


def matches(pattern, name):
    # Only * is special, as in signoff's own reading of the list.
    return re.fullmatch(".*".join(map(re.escape, pattern.split("*"))), name) is not None


def pending_reason(pending, row_name):
    return next((reason for pattern, reason in pending.items() if matches(pattern, row_name)), None)


# BENCHES AND ROWS AT TT
def make_plan(config, pending):
    runs, rows, waiting, left_out = [], [], {}, {}
    for row in config.rows:
        if row.samples:
            left_out[row.name] = f"mismatch over {row.samples} samples"
        elif row.corners and CORNER not in row.corners:
            left_out[row.name] = f"not judged at {CORNER}"
        elif row.bench in config.benches:
            rows.append(row)
            if row.bench not in runs:
                runs.append(row.bench)
        elif (reason := pending_reason(pending, row.name)) is not None:
            waiting[row.name] = reason
        else:
            raise TypicalError(f"{config.name}: the row {row.name} reads {row.figure}, and there is no bench "
                               f"{row.bench} in {config.path}, nor a pending row for it")
    benches = [name for name in config.benches if name in runs]
    return Plan(config, benches, rows, waiting, left_out, pending)


# PARSING
def parse(output, benches):
    """(results by row name, closing line) from what one signoff sim call printed"""
    results, closing = {}, None
    for number, line in enumerate(output.splitlines(), 1):
        line = line.rstrip()
        if not line:
            continue
        if closing is not None:
            raise TypicalError(f"line {number} follows the closing line: {line!r}")
        if match := ROW_LINE.fullmatch(line):
            name = match["name"]
            if name in results:
                raise TypicalError(f"line {number}: a second line for the row {name}")
            result = Result(name, match["status"], bool(match["schematic"]))
            if result.status == "not measured":
                result.fault = match["text"]
            else:
                figure = FIGURE.fullmatch(match["text"])
                if not figure or not is_number(figure["value"]):
                    raise TypicalError(f"line {number}: cannot read the figure of the row {name}: {line!r}")
                result.value, result.unit, result.limit = figure["value"], figure["unit"] or "", figure["limit"]
            results[name] = result
        elif match := CLOSING.fullmatch(line):
            closing = match["netlists"]
        elif (match := BENCH_LINE.fullmatch(line)) and match["bench"] in benches:
            continue
        else:
            raise TypicalError(f"line {number}: cannot read {line!r}")
    if closing is None:
        raise TypicalError("signoff sim printed no closing line 'Not a sign-off. ...'")
    return results, closing


def is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


# TABLE
def shorten(text, width):
    if len(text) <= width:
        return text
    cut = text[:width - 3].rsplit(" ", 1)[0].rstrip(",:;")
    return cut + "..."


def judge_lines(plan, results, status):
    """table lines, notes and problems of one configuration; every verdict is signoff's"""
    lines, notes, problems = [], [], []
    for row in plan.config.rows:
        about = shorten(row.about or row.figure, ABOUT_WIDTH)
        bar = f"{row.limit} {row.unit}".strip()
        if row.name in plan.left_out:
            continue
        if row.name in plan.waiting:
            lines.append([row.name, about, "", bar, "", "open"])
            notes.append(f"{row.name} is open, with no bench yet: {plan.waiting[row.name]}")
            continue
        result = results.get(row.name)
        if result is None:
            lines.append([row.name, about, "", bar, "", "no line"])
            problems.append(f"signoff sim printed no line for the row {row.name}")
            continue
        reason = pending_reason(plan.pending, row.name)
        value = f"{result.value} {result.unit}".strip()
        limit = f"{result.limit} {result.unit}".strip() if result.limit not in ("", "no limit") else result.limit
        tag = ("schematic" if result.schematic else "configured") if result.value else ""
        verdict = result.status + " (stretch)" * row.stretch + ", open" * (reason is not None)
        lines.append([row.name, about, value, limit or bar, tag, verdict])
        if result.fault:
            notes.append(f"{row.name}: {result.fault}")
        if reason is not None:
            notes.append(f"{row.name} is on signoff/pending: {reason}")
        elif not result.within and not row.stretch:
            problems.append(f"the row {row.name} is {result.status}")

    asked = {row.name for row in plan.rows}
    problems += [f"signoff sim printed the row {name}, which was not asked for" for name in results if name not in asked]
    # A failed run leaves its rows not measured, so a non-zero exit with every row met is unexplained.
    if status != 0 and not any(not result.within and not plan.config.row(result.name).stretch
                               for result in results.values() if result.name in asked):
        problems.append(f"signoff sim exited {status}, and no row line says why")

    groups = {}
    for name, why in plan.left_out.items():
        groups.setdefault(why, []).append(name)
    notes += [f"left out ({why}, judged by signoff run): {', '.join(names)}" for why, names in groups.items()]
    return lines, notes, problems


HEADINGS = ["Row", "About", "Value", "Limit", "Tag", "Verdict"]


def render(groups):
    """one text table from [(title, lines, notes)]"""
    rows = [HEADINGS] + [line for _, lines, _ in groups for line in lines]
    widths = [max(len(row[column]) for row in rows) for column in range(len(HEADINGS))]

    def text(row):
        return "  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip()

    out = [text(HEADINGS), text(["-" * width for width in widths])]
    for title, lines, notes in groups:
        out.append(title)
        out += [text(line) for line in lines]
        out += [f"  {note}" for note in notes]
    return "\n".join(out)


# RUNS
def run_signoff(plan, jobs, out):
    folder = ROOT / out / plan.config.name
    if folder.is_relative_to(ROOT):
        folder = folder.relative_to(ROOT)
    command = ["signoff", "sim", str(plan.config.path), *plan.benches, "--corner", CORNER, "--samples", "0",
               "-j", str(jobs), "--out", str(folder)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log = ROOT / out / f"{plan.config.name}.log"
    log.write_text(f"$ {' '.join(command)}\n{done.stdout}{done.stderr}")
    return done.returncode, done.stdout, done.stderr


def report(plan, status, stdout, stderr):
    """(title, lines, notes) and problems of one configuration"""
    title = f"{plan.config.name} ({plan.config.path}, corner {CORNER})"
    try:
        results, closing = parse(stdout, plan.benches)
    except TypicalError as error:
        shown = (stdout + stderr).strip().splitlines()[-20:]
        return (title, [], [*shown]), [f"{plan.config.name}: {error}"]
    lines, notes, problems = judge_lines(plan, results, status)
    notes.insert(0, f"signoff: Not a sign-off. {closing}")
    if stderr.strip() and problems:
        notes += stderr.strip().splitlines()[-10:]
    return (title, lines, notes), [f"{plan.config.name}: {problem}" for problem in problems]


def main(argv=None):
    parser = argparse.ArgumentParser(description="every row at tt of each configuration, as signoff sim judges it")
    parser.add_argument("configs", nargs="+")
    parser.add_argument("--jobs", type=int, default=2, help="simulations at once, shared by the configurations")
    parser.add_argument("--out", default="build/typical")
    parser.add_argument("--pending", default="signoff/pending")
    args = parser.parse_args(argv)

    try:
        pending_text = (ROOT / args.pending).read_text()
        plans = []
        for path in args.configs:
            config = load_config(path)
            plans.append(make_plan(config, pending_reasons(pending_text, config)))
    except (OSError, TypicalError) as error:
        print(f"typical: {error}", file=sys.stderr)
        return 1

    # one signoff sim call per configuration, all at once
    (ROOT / args.out).mkdir(parents=True, exist_ok=True)
    share = max(1, args.jobs // len(plans))
    for plan in plans:
        print(f"signoff sim {plan.config.path} {' '.join(plan.benches)} at {CORNER}, -j {share}", flush=True)
    with ThreadPoolExecutor(len(plans)) as pool:
        done = list(pool.map(lambda plan: run_signoff(plan, share, args.out), plans))

    groups, problems = [], []
    for plan, (status, stdout, stderr) in zip(plans, done):
        group, found = report(plan, status, stdout, stderr)
        groups.append(group)
        problems += found
    print()
    print(render(groups))
    print()
    if problems:
        print("typical: FAILED", *problems, sep="\n  ")
        return 1
    print(f"typical: every row at {CORNER} has signoff's line; raw output in {args.out}/NAME.log")
    return 0


if __name__ == "__main__":
    sys.exit(main())
