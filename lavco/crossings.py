import argparse
import csv
import dataclasses
import math
import re
import shlex
import statistics
import subprocess
import sys
import threading
from pathlib import Path

from lavco import config
from lavco.config import CONFIG, entries

CROSSINGS_CONFIG = "benches/crossings.toml"
FOLDER = "build/crossings"
DOCUMENT = "doc/crossings.rst"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|nan|inf"
SPREAD_FIGURES = ("t90_ns", "amplitude_mv")
HIDDEN_FIGURES = re.compile(r"_band\d+_")

ROW_LINE = re.compile(r"row (?P<name>\w[\w.+-]*), (?P<status>met|missed|measured|not measured)(?: on the schematic)?: (?P<text>.*)")
ROW_VALUE = re.compile(rf"(?P<value>{NUMBER})(?: (?P<unit>[^\s(]+))? \((?P<limits>[^)]*)\) at (?P<where>[^;]+)"
                       rf"(?:; (?P<count>\d+) values from (?:{NUMBER}) to (?:{NUMBER})(?:, (?P<outside>\d+) outside)?)?")
TOKEN = rf"(?P<name>\w+)=(?:(?P<none>none)|(?P<least>{NUMBER})\.\.(?P<greatest>{NUMBER})(?:\(sigma (?:{NUMBER})\))?|(?P<value>{NUMBER}))"
ITEM = rf"\w+=(?:none|(?:{NUMBER})\.\.(?:{NUMBER})(?:\(sigma (?:{NUMBER})\))?|(?:{NUMBER}))"
SUMMARY = re.compile(rf"{ITEM}(?:, {ITEM})*(?P<more> and \d+ more)?")
LOG_FIGURE = re.compile(rf"(?P<name>\w+) = (?P<value>{NUMBER})")
CLOSING_LINE = re.compile(r"Not a sign-off\. .*")


class CrossingsError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Case:
    name: str
    bench: str
    corner: str
    conditions: tuple = ()
    samples: int = 0
    config: str = CONFIG
    about: str = ""

    def command(self, jobs=1):
        words = ["signoff", "sim", self.config, self.bench, "--corner", self.corner]
        for name, value in self.conditions:
            words += ["--at", f"{name}={value}"]
        return words + ["--samples", str(self.samples), "-j", str(jobs), "--out", f"{FOLDER}/{self.name}"]

    @property
    def width(self):
        """Simulations that the case can run side by side."""
        return max(1, self.samples)


CASES = (
    Case("startup_ln_slow_cold_high", "startup_ln", "slow_cold", (("vdd", 1.32),), about="ss, -40 C, 1.32 V"),
    Case("startup_lp_slow_cold_high", "startup_lp", "slow_cold", (("vdd", 1.32),), about="ss, -40 C, 1.32 V"),
    Case("startup_ln_fast_hot_low", "startup_ln", "fast_hot", (("vdd", 1.08),), about="ff, 105 C, 1.08 V"),
    Case("startup_lp_fast_hot_low", "startup_lp", "fast_hot", (("vdd", 1.08),), about="ff, 105 C, 1.08 V"),
    Case("startup_ln_fast_cold", "startup_ln", "fast_hot", (("temp", -40),), about="ff, -40 C, 1.32 V"),
    Case("startup_lp_fast_cold", "startup_lp", "fast_hot", (("temp", -40),), about="ff, -40 C, 1.32 V"),
    Case("stress_fast_cold", "stress", "fast_hot", (("temp", -40),), about="ff, -40 C, 1.32 V"),
    Case("tune_slow_bcs_cold", "tune", "slow_bcs_cold", config=CROSSINGS_CONFIG,
         about="ss transistors, bcs resistors and capacitors, -40 C, 1.08 V"),
    Case("tune_fast_wcs_hot", "tune", "fast_wcs_hot", config=CROSSINGS_CONFIG,
         about="ff transistors, wcs resistors and capacitors, 105 C, 1.32 V"),
    Case("startup_lp_mismatch_slow_hot", "startup_lp", "slow_hot", samples=20,
         about="ss, 105 C, 1.08 V, 20 fixed-seed mismatch samples"),
)


@dataclasses.dataclass
class Verdict:
    row: str
    limit: str
    value: float = None
    met: bool = False
    reason: str = ""


@dataclasses.dataclass
class Outcome:
    case: Case
    command: str = ""
    figures: dict = dataclasses.field(default_factory=dict)
    verdicts: list = dataclasses.field(default_factory=list)
    measured: list = dataclasses.field(default_factory=list)
    spread: dict = dataclasses.field(default_factory=dict)
    notes: list = dataclasses.field(default_factory=list)
    error: str = ""
    ran: bool = True

    @property
    def met(self):
        return self.ran and not self.error and bool(self.verdicts) and all(verdict.met for verdict in self.verdicts)


# rows

def limit_text(row):
    return config.limit_text(row, "at least", "at most")


def rows_of(case, rows):
    """(binding, measured only) rows of the case's bench.

    A row that names its corners binds at crossings of those corners alone, as power does at typical.
    A passive swap crosses no corner of the configuration's own.
    """
    binding, measured = [], []
    crossed = case.corner if case.config == CONFIG else None
    for row in rows:
        if row["figure"].partition(".")[0] != case.bench or row.get("stretch") or row.get("samples") and not case.samples:
            continue
        if row.get("corners") and crossed not in row["corners"]:
            measured.append(row)
        else:
            binding.append(row)
    return binding, measured


# signoff's output

def parse_stdout(text):
    """({run label: figures or fault}, {row: row line}) from what signoff sim printed."""
    runs, rows = {}, {}
    for line in text.splitlines():
        line = line.rstrip()
        if not line or CLOSING_LINE.fullmatch(line):
            continue
        if match := ROW_LINE.fullmatch(line):
            if match["name"] in rows:
                raise CrossingsError(f"row {match['name']} is printed twice")
            rows[match["name"]] = match
            continue
        label, separator, summary = line.partition(": ")
        if not separator or not re.fullmatch(r"\w[\w.+-]* \w[\w.+-]*(?: \S+)*", label):
            raise CrossingsError(f"signoff printed a line that is not read: {line!r}")
        if label in runs:
            raise CrossingsError(f"the runs {label} are printed twice")
        runs[label] = parse_summary(summary)
    return runs, rows


def parse_summary(summary):
    """{figure: (least, greatest) or None} of a run line, or the fault as a str when the runs failed."""
    if not re.match(r"\w+=", summary):
        return summary
    whole = SUMMARY.fullmatch(summary)
    if whole is None:
        raise CrossingsError(f"a run line is garbled: {summary!r}")
    body = summary[:whole.start("more")] if whole["more"] else summary
    found = {}
    for word in re.finditer(TOKEN, body):
        if word["none"]:
            found[word["name"]] = None
        elif word["value"] is not None:
            found[word["name"]] = (float(word["value"]),) * 2
        else:
            found[word["name"]] = (float(word["least"]), float(word["greatest"]))
    return found


def read_values(path):
    """{row: [value]} from spec/values.csv."""
    if not path.is_file():
        raise CrossingsError(f"{path} is missing")
    found = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise CrossingsError(f"{path} has no row, where and value columns")
        for record in reader:
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise CrossingsError(f"{path} holds a value that is not a number: {record['value']!r}") from None
            found.setdefault(record["row"], []).append(value)
    return found


def read_log(path):
    """({name: value}, notes) of a post or command log."""
    if not path.is_file():
        raise CrossingsError(f"{path} is missing")
    figures, notes = {}, []
    for line in path.read_text(errors="replace").splitlines():
        line = line.strip()
        if match := LOG_FIGURE.fullmatch(line):
            figures[match["name"]] = float(match["value"])
        elif line.startswith(("note: ", "worst ", "deepest ")):
            notes.append(line.removeprefix("note: "))
    return figures, notes


def same(printed, value):
    """Whether signoff's five significant digits are this value."""
    return math.isclose(printed, value, rel_tol=1e-4, abs_tol=1e-12)


def run_folder(folder, bench, label):
    return folder / "spec" / bench / re.sub(r"[^\w.+-]", "_", label.removeprefix(bench + " "))


def run_figures(folder, bench, label, printed):
    """Figures of one run from its log, checked against what signoff printed for it."""
    place = run_folder(folder, bench, label)
    logs = [place / name for name in ("post.log", "command.log") if (place / name).is_file()]
    if not logs:
        raise CrossingsError(f"{place} holds no post.log or command.log")
    figures, notes = read_log(logs[0])
    for name, value in printed.items():
        if value is None:
            if name in figures and math.isfinite(figures[name]):
                raise CrossingsError(f"signoff printed {name}=none for {label}, its log gives {figures[name]:g}")
        elif name not in figures or not same(value[0], figures[name]):
            raise CrossingsError(f"signoff printed {name}={value[0]:g} for {label}, its log gives {figures.get(name)}")
    return figures, notes


def sample_spread(folder, bench, samples, printed):
    """{figure: (least, mean, greatest, count)} over the samples' post logs."""
    places = sorted((folder / "spec" / bench).glob("*_sample_*"))
    if len(places) != samples:
        raise CrossingsError(f"{folder / 'spec' / bench} holds {len(places)} sample runs, expected {samples}")
    # a sample that failed leaves no post.log, and gives no figure
    logs = [read_log(place / "post.log")[0] for place in places if (place / "post.log").is_file()]
    spread = {}
    for name in SPREAD_FIGURES:
        numbers = [log[name] for log in logs if name in log and math.isfinite(log[name])]
        if not numbers:
            spread[name] = (None, None, None, 0)
            continue
        spread[name] = (min(numbers), statistics.fmean(numbers), max(numbers), len(numbers))
        bounds = printed.get(name) if isinstance(printed, dict) else None
        if bounds and len(numbers) == samples and not (same(bounds[0], spread[name][0]) and same(bounds[1], spread[name][2])):
            raise CrossingsError(f"the sample logs give {name} from {spread[name][0]:g} to {spread[name][2]:g}, "
                                 f"signoff printed {bounds[0]:g} to {bounds[1]:g}")
    return spread


def judge(row, line, values):
    """Verdict of one binding row from its row line, checked against spec/values.csv. A row without a figure is missed."""
    verdict = Verdict(row["name"], limit_text(row))
    if line is None:
        verdict.reason = "signoff printed no row line for it"
        return verdict
    if line["status"] == "not measured":
        verdict.reason = re.sub(r" \(only: [^)]*\)", "", line["text"]) or "no figure"
        return verdict
    value = ROW_VALUE.fullmatch(line["text"])
    if value is None:
        raise CrossingsError(f"the row line of {row['name']} is not read: {line['text']!r}")
    verdict.value = float(value["value"])
    if not any(same(verdict.value, number) for number in values.get(row["name"], [])):
        raise CrossingsError(f"row {row['name']} reads {verdict.value:g}, which spec/values.csv does not hold")
    if line["status"] == "met":
        verdict.met = math.isfinite(verdict.value)
    elif line["status"] == "measured":
        verdict.reason = "signoff judged it against no limit"
    else:
        verdict.reason = f"{value['outside']} of {value['count']} values outside" if value["outside"] else "outside the limit"
    return verdict


def read_case(case, stdout, folder, rows, returncode=0, stderr=""):
    """Outcome of one case from what signoff printed and left in its --out folder."""
    outcome = Outcome(case, shlex.join(case.command()))
    binding, measured = rows_of(case, rows)
    if not binding:
        raise CrossingsError(f"no row of {case.config} binds bench {case.bench} in case {case.name}")
    runs, lines = parse_stdout(stdout)
    if returncode not in (0, 1) or not runs:
        said = stderr.strip().splitlines() or stdout.strip().splitlines() or ["nothing"]
        reason = f"signoff exited with {returncode} and printed no run: {said[-1]}"
        outcome.verdicts = [Verdict(row["name"], limit_text(row), reason=reason) for row in binding]
        return outcome

    for label, printed in runs.items():
        outcome.figures[label] = printed
        if label.endswith(" mismatch"):
            outcome.spread = sample_spread(folder, case.bench, case.samples, printed)
        elif isinstance(printed, dict):
            outcome.figures[label], notes = run_figures(folder, case.bench, label, printed)
            outcome.notes += notes

    values = read_values(folder / "spec" / "values.csv") if lines else {}
    outcome.verdicts = [judge(row, lines.get(row["name"]), values) for row in binding]
    if case.samples and not outcome.spread:
        for verdict in outcome.verdicts:
            verdict.met, verdict.reason = False, verdict.reason or "signoff printed no mismatch runs"
    if returncode == 0 and not all(verdict.met for verdict in outcome.verdicts):
        raise CrossingsError(f"signoff exited with 0 although {', '.join(v.row for v in outcome.verdicts if not v.met)} "
                             "is read as not met")
    for row in measured:
        line = lines.get(row["name"])
        value = ROW_VALUE.fullmatch(line["text"]) if line and line["status"] != "not measured" else None
        outcome.measured.append((row["name"], float(value["value"]) if value else None, row.get("unit", ""), row["corners"]))
    return outcome


# running

class Slots:
    """Simulation slots shared by the cases."""

    def __init__(self, count):
        self.free = count
        self.condition = threading.Condition()

    def take(self, count):
        with self.condition:
            self.condition.wait_for(lambda: self.free >= count)
            self.free -= count

    def give(self, count):
        with self.condition:
            self.free += count
            self.condition.notify_all()


def run_case(case, rows, slots, jobs):
    width = min(case.width, jobs)
    words = case.command(width)
    folder = Path(FOLDER) / case.name
    folder.parent.mkdir(parents=True, exist_ok=True)
    slots.take(width)
    print(f"crossings: {shlex.join(words)}", file=sys.stderr, flush=True)
    try:
        done = subprocess.run(words, capture_output=True, text=True)
    finally:
        slots.give(width)
    (folder.parent / f"{case.name}.stdout").write_text(done.stdout)
    (folder.parent / f"{case.name}.stderr").write_text(done.stderr)
    try:
        outcome = read_case(case, done.stdout, folder, rows, done.returncode, done.stderr)
    except CrossingsError as error:
        outcome = Outcome(case, shlex.join(case.command()), error=str(error))
    print(f"crossings: {case.name} {status(outcome)}", file=sys.stderr, flush=True)
    return outcome


def run_cases(chosen, rows, jobs):
    slots = Slots(jobs)
    outcomes = {}

    def work(case):
        outcomes[case.name] = run_case(case, rows[case.config], slots, jobs)

    # the widest case asks first, so that the single runs do not keep it waiting
    threads = [threading.Thread(target=work, args=(case,)) for case in sorted(chosen, key=lambda case: -case.width)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    return [outcomes[case.name] for case in chosen]


# document

def number(value):
    return "none" if value is None else f"{value:.4g}"


def list_table(header, body):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [header, *body]:
        lines.append(f"   * - {cells[0] or chr(92) + ' '}")
        lines += [f"     - {cell or chr(92) + ' '}" for cell in cells[1:]]
    return lines + [""]


def status(outcome):
    if not outcome.ran:
        return "not run"
    if outcome.error:
        return "not read"
    return "met" if outcome.met else "not met"


def figure_text(figures):
    if isinstance(figures, str):
        return f"no figures ({figures})"
    shown = {name: value for name, value in figures.items() if not HIDDEN_FIGURES.search(name)}
    words = []
    for name, value in shown.items():
        if isinstance(value, tuple):
            value = value[0] if value[0] == value[1] else None
            words.append(f"{name} {number(value)}" if value is not None else f"{name} {number(figures[name][0])} to {number(figures[name][1])}")
        else:
            words.append(f"{name} {number(value)}")
    hidden = len(figures) - len(shown)
    return ", ".join(words) + (f", and {hidden} carriers of single bands in the run's post.log" if hidden else "")


def case_section(outcome):
    case = outcome.case
    lines = [case.name, "-" * len(case.name), "", f"Bench {case.bench} at {case.about}.", "", "::", "", "   " + outcome.command, ""]
    if not outcome.ran:
        return lines + ["This case was not run for this page.", ""]
    if outcome.error:
        return lines + [f"The output of this case could not be read, so it counts as not met: {outcome.error}", ""]
    for label, figures in outcome.figures.items():
        lines += [f"Figures of {label}: {figure_text(figures)}.", ""]
    lines += list_table(["Row", "Limit", "Figure", "Result"],
                        [[verdict.row, verdict.limit, number(verdict.value),
                          "met" if verdict.met else "not met" + (f": {verdict.reason}" if verdict.reason else "")]
                         for verdict in outcome.verdicts])
    if outcome.measured:
        text = ", ".join(f"{name} {number(value)} {unit}".rstrip() + f" (binds at {' and '.join(corners)})"
                         for name, value, unit, corners in outcome.measured)
        lines += [f"Measured, but not binding at this crossing: {text}.", ""]
    if outcome.spread:
        lines += list_table(["Figure", "Least", "Mean", "Greatest", "Samples with a figure"],
                            [[name, number(least), number(mean), number(greatest), f"{count} of {case.samples}"]
                             for name, (least, mean, greatest, count) in outcome.spread.items()])
    if outcome.notes:
        lines += ["The runs reported:", ""] + [f"- {note}" for note in outcome.notes] + [""]
    return lines


def netlists():
    """Which netlists the cases simulate, from the [[cell]] entries of signoff/lavco.toml."""
    drawn = config.extracted_cells()
    if not drawn:
        return "every figure is from the schematic"
    return f"every figure is from the extraction of {', '.join(drawn)}, with the other cells as schematics"


def document(outcomes, argv, revision):
    lines = ["Corner crossings", "================", "",
             "LAVCO is signed off at four corners: typical, slow_cold, slow_hot and fast_hot. The supply range of 1.08 to "
             "1.32 V and the temperature range of -40 to 105 C also allow the crossings below, where slow transistors meet "
             "the high supply, fast transistors meet the low supply or the cold end, and the resistors and capacitors sit "
             "at the corner opposite to the transistors. Each case runs the shortest bench of its block once, and the "
             "low-power start-up also runs with 20 fixed-seed mismatch samples at slow_hot. The cases are too long for CI "
             "and are run by ``make crossings``.",
             "",
             "A row that names its corners binds only at crossings of those corners. Power and the typical carrier are "
             "therefore listed as measured, and the stress rows bind at ff, -40 C and 1.32 V as a crossing of fast_hot. "
             "A row without a figure counts as not met, and so does a case whose output could not be read.",
             "",
             f"This page was generated by ``{shlex.join(argv)}`` on {revision}. Each case ran in {FOLDER}/CASE, and "
             f"{netlists()}.",
             ""]
    lines += list_table(["Case", "Crossing", "Bench", "Result"],
                        [[outcome.case.name, outcome.case.about, outcome.case.bench, status(outcome)] for outcome in outcomes])
    for outcome in outcomes:
        lines += case_section(outcome)
    return "\n".join(lines).rstrip() + "\n"


def revision():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True,
                                 check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "a tree outside git"
    return f"commit {head}" + " with uncommitted changes" * bool(changed)


# command line

def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m lavco.crossings")
    parser.add_argument("--cases", help="case names with commas between them (default every case)")
    parser.add_argument("-j", dest="jobs", type=int, default=2, help="simulations at a time")
    parser.add_argument("--list", action="store_true", help="print the cases and their commands and run nothing")
    parser.add_argument("--document", default=DOCUMENT)
    options = parser.parse_args(arguments)

    known = {case.name: case for case in CASES}
    wanted = options.cases.split(",") if options.cases else list(known)
    if unknown := [name for name in wanted if name not in known]:
        print(f"crossings: no case {', '.join(unknown)}; there are {', '.join(known)}", file=sys.stderr)
        return 2
    if options.jobs < 1:
        print("crossings: -j takes 1 or more", file=sys.stderr)
        return 2
    if options.list:
        for case in CASES:
            print(f"{case.name}: {shlex.join(case.command(min(case.width, options.jobs)))}")
        return 0

    rows = {config: entries("spec", config) for config in {case.config for case in CASES}}
    outcomes = {outcome.case.name: outcome for outcome in run_cases([known[name] for name in wanted], rows, options.jobs)}
    every = [outcomes.get(case.name, Outcome(case, shlex.join(case.command()), ran=False)) for case in CASES]
    argv = ["python3", "-m", "lavco.crossings", *(sys.argv[1:] if arguments is None else arguments)]
    Path(options.document).write_text(document(every, argv, revision()))

    for outcome in outcomes.values():
        if outcome.error:
            print(f"crossings: {outcome.case.name} not read: {outcome.error}", file=sys.stderr)
        for verdict in outcome.verdicts:
            if not verdict.met:
                print(f"crossings: {outcome.case.name}: {verdict.row} not met: {verdict.reason}", file=sys.stderr)
    print(f"crossings: wrote {options.document}", file=sys.stderr)
    if any(outcome.error for outcome in outcomes.values()):
        return 2
    return 0 if all(outcome.met for outcome in outcomes.values()) else 1


if __name__ == "__main__":
    sys.exit(main())
