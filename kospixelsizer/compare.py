# ==========================================================================
# compare.py   predicted figures against the schematic testbenches
# ==========================================================================

import math
import os
import re
import shutil
import subprocess
import sys
import textwrap
from dataclasses import dataclass, field
from datetime import datetime, timezone
from pathlib import Path

from . import sizes as sizes_file
from .cells import NETLISTS, bias
from .sizes import SizesError

CONFIG   = "signoff/column.toml"
CORNER   = "tt"
BENCHES  = ("csa", "current", "hit")
LIMIT    = 1.5
OUT      = Path("doc/predictions.rst")
SPICE    = Path("build/spice")
TIMEOUT  = 3600   # s per bench, above the 30 min that signoff allows one run

ELECTRODE = {"cdet": 1e-13}

# Predicted figure: unit, bench, run conditions
FIGURES = {
    "gain_mv_fc":  ("mV/fC", "csa",     ELECTRODE),
    "rise_ns":     ("ns",    "csa",     ELECTRODE),
    "enc_e":       ("e-",    "csa",     ELECTRODE),
    "pixel_ua":    ("uA",    "current", {}),
    "pedestal_fc": ("fC",    "hit",     {}),
    "baseline_mv": ("mV",    "csa",     ELECTRODE),
}

# Predicted figure: unit, reason
NOT_COMPARED = {
    "tau_ns": ("ns",  "Closed-loop time constant of the CSA hand model. No bench prints it."),
    "a0":     ("V/V", "Open-loop gain of the CSA hand model. No bench prints it."),
}

WITHIN        = f"within {LIMIT:g}"
OFF           = "off"
NOT_MEASURED  = "not measured"
NO_PREDICTION = "no prediction"

NUMBER = r"[-+]?(?:\d+(?:\.\d*)?|\.\d+)(?:[eE][-+]?\d+)?|[-+]?(?:nan|inf)"
PAIR   = re.compile(rf"(\w+)=({NUMBER})", re.IGNORECASE)
RUN    = re.compile(r"(?P<bench>\w+) (?P<corner>\w+)(?P<conditions>(?: [\w.]+=[^\s:,]+)*)"
                    r"(?P<mismatch> mismatch)?: (?P<body>.*)")
END    = "Not a sign-off."


class CompareError(Exception):
    pass


@dataclass
class BenchRun:
    bench: str
    corner: str
    conditions: dict
    figures: dict = field(default_factory=dict)
    error: str = ""


@dataclass
class Comparison:
    figure: str
    unit: str
    predicted: float | None
    simulated: float | None
    ratio: float | None
    verdict: str
    problem: str = ""


@dataclass
class Provenance:
    commands: list
    date: str
    commit: str
    sizes: str


# --------------------------------------------------------------------------
# Reading signoff sim output
# --------------------------------------------------------------------------

def parse(text):
    """Runs printed by `signoff sim`, by their label (csa tt cdet=1e-13)."""
    runs = {}
    ended = False
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("row "):
            continue
        if line.startswith(END):
            ended = True
            continue
        match = RUN.fullmatch(line)
        if not match:
            raise CompareError(f"unparsed line: {line}")

        # mismatch lines hold spreads, not the nominal run
        if match["mismatch"]:
            continue

        name = line[:match.start("body") - 2]
        if name in runs:
            raise CompareError(f"run {name} printed twice")
        conditions = dict(item.split("=", 1) for item in match["conditions"].split())
        run = BenchRun(match["bench"], match["corner"], conditions)

        unparsed = []
        for item in match["body"].split(", "):
            pair = PAIR.fullmatch(item.strip())
            if pair:
                run.figures[pair[1]] = float(pair[2])
            else:
                unparsed.append(item)
        if not run.figures:
            run.error = match["body"]
        elif unparsed:
            run.figures = {}
            run.error = "unparsed " + ", ".join(repr(item) for item in unparsed)
        runs[name] = run

    if not ended:
        raise CompareError(f"output ends without the closing '{END}' line")
    return runs


def label(bench, conditions):
    return " ".join([bench, CORNER] + [f"{key}={value:g}" for key, value in conditions.items()])


def same_conditions(printed, wanted):
    if set(printed) != set(wanted):
        return False
    for key, value in wanted.items():
        try:
            if not math.isclose(float(printed[key]), value, rel_tol=1e-9):
                return False
        except ValueError:
            return False
    return True


def find(runs, bench, conditions):
    for run in runs.values():
        if run.bench == bench and run.corner == CORNER and same_conditions(run.conditions,
                                                                           conditions):
            return run
    return None


# --------------------------------------------------------------------------
# Judging one figure
# --------------------------------------------------------------------------

def judge(predicted, simulated):
    """Ratio predicted/simulated, and whether the two agree within LIMIT."""
    if not (math.isfinite(predicted) and math.isfinite(simulated)):
        return None, False
    if predicted == 0 or simulated == 0:
        return None, predicted == simulated
    ratio = predicted / simulated
    if ratio < 0:
        return ratio, False

    # products rather than the ratio, so that exactly 1.5 is not lost to rounding
    within = abs(predicted) <= LIMIT * abs(simulated) and abs(simulated) <= LIMIT * abs(predicted)
    return ratio, within


def compare(predicted, outputs):
    """One Comparison per compared figure, from [predicted.tt] and the text of each bench."""
    parsed = {}
    for bench, text in outputs.items():
        try:
            parsed[bench] = parse(text)
        except CompareError as error:
            parsed[bench] = f"{bench} bench output: {error}"

    comparisons = []
    for figure, (unit, bench, conditions) in FIGURES.items():
        value = predicted.get(figure)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            comparisons.append(Comparison(figure, unit, None, None, None, NO_PREDICTION,
                                          f"{figure}: [predicted.{CORNER}] holds no number "
                                          f"({value!r})"))
            continue
        value = float(value)

        simulated, problem = simulated_figure(parsed.get(bench), bench, conditions, figure)
        if simulated is None:
            comparisons.append(Comparison(figure, unit, value, None, None, NOT_MEASURED,
                                          f"{figure}: {problem}"))
            continue

        ratio, within = judge(value, simulated)
        if within:
            comparisons.append(Comparison(figure, unit, value, simulated, ratio, WITHIN))
        else:
            shown = "none" if ratio is None else f"{ratio:.3g}"
            comparisons.append(Comparison(
                figure, unit, value, simulated, ratio, OFF,
                f"{figure}: predicted {value:g} {unit}, simulated {simulated:g} {unit}, "
                f"ratio {shown}"))
    return comparisons


def simulated_figure(runs, bench, conditions, figure):
    if runs is None:
        return None, f"the {bench} bench was not run"
    if isinstance(runs, str):
        return None, runs
    name = label(bench, conditions)
    run = find(runs, bench, conditions)
    if run is None:
        return None, f"no run {name} in the {bench} bench output"
    if run.error:
        return None, f"{name}: {run.error}"
    if figure not in run.figures:
        return None, f"{name} prints no {figure}"
    return run.figures[figure], ""


# --------------------------------------------------------------------------
# Datasheet
# --------------------------------------------------------------------------

def number(value):
    return "none" if value is None else f"{value:.5g}"


def escape(text):
    """Bench messages as plain text, so that ngspice output cannot start RST markup."""
    return re.sub(r"([\\*`|])", r"\\\1", text)


def simulated_cell(item):
    if item.verdict == NOT_MEASURED:
        return NOT_MEASURED
    return "" if item.simulated is None else number(item.simulated)


def list_table(widths, header, rows):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}",
             ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" if cell else "     -" for cell in row[1:]]
    return lines


def sources():
    groups = {}
    for figure, (_, bench, conditions) in FIGURES.items():
        groups.setdefault(label(bench, conditions), (bench, conditions, []))[2].append(figure)
    parts = []
    for bench, conditions, figures in groups.values():
        names = figures[0] if len(figures) == 1 else ", ".join(figures[:-1]) + " and " + figures[-1]
        where = "".join(f" at {key} = {value:g}" for key, value in conditions.items())
        parts.append(f"{names} by the {bench} bench{where}")
    return ", ".join(parts[:-1]) + " and " + parts[-1]


def heading(text):
    return [text, "=" * len(text), ""]


def paragraph(text):
    text = textwrap.fill(text, 79, break_long_words=False, break_on_hyphens=False)
    return text.splitlines() + [""]


def document(comparisons, predicted, provenance):
    lines = [
        ".. Generated by kospixelsizer compare --schematic. Do not edit.",
        "",
        ".. " + "=" * 74,
        "   predictions.rst   predicted figures against the schematic benches",
        "   " + "=" * 74,
        "",
        "=" * 31,
        "Predicted and simulated figures",
        "=" * 31,
        "",
    ]
    lines += paragraph(
        "The sizing tool ``kospixelsizer size`` predicts the figures of the CSA and the pixel "
        "from hand equations and the device tables, and writes the predictions into the sizes "
        f"file. This datasheet places the predictions at the {CORNER} corner next to the "
        "schematic testbenches of the sign-off, run on netlists of the same sizes. A prediction "
        f"is off when it differs from the simulated figure by more than a factor of {LIMIT:g} "
        "either way, when the two have different signs, or when only one of them is zero.")
    lines.append("")

    # comparison
    lines += heading(f"1 Comparison at {CORNER}")
    lines += paragraph(
        f"Each simulated figure is the figure of the same name printed by a testbench: "
        f"{sources()}. The ratio is the predicted figure over the simulated one. The figures "
        "are listed below.")
    rows = [[item.figure, item.unit, number(item.predicted), simulated_cell(item),
             "" if item.ratio is None else f"{item.ratio:.3f}", item.verdict]
            for item in comparisons]
    lines += list_table((14, 8, 12, 12, 8, 14),
                        ["Figure", "Unit", "Predicted", "Simulated", "Ratio", "Verdict"], rows)
    lines.append("")
    problems = [item.problem for item in comparisons if item.problem]
    if problems:
        lines += paragraph("The checks below failed, and ``kospixelsizer compare`` exits "
                           "non-zero until each of them passes.")
        lines += [f"- {escape(problem)}" for problem in problems] + [""]
    else:
        lines += paragraph(f"Every compared prediction is within a factor of {LIMIT:g} of the "
                           "simulation.")
    lines.append("")

    # run
    lines += heading("2 Run")
    lines += paragraph(
        f"The figures were produced on {provenance.date} from the sizes file "
        f"``{provenance.sizes}``, at {provenance.commit}, by the commands below.")
    lines += [".. code-block:: text", ""]
    lines += [f"   {command}" for command in provenance.commands]
    lines += ["", ""]

    # figures without a bench
    lines += heading("3 Figures not compared")
    lines += paragraph("The predicted figures below have no testbench figure to be compared "
                       "with.")
    rows = [[figure, unit, number(predicted.get(figure)) if is_number(predicted.get(figure))
             else "none", reason]
            for figure, (unit, reason) in NOT_COMPARED.items()]
    lines += list_table((14, 8, 12, 40), ["Figure", "Unit", "Predicted", "Reason"], rows)
    return "\n".join(lines) + "\n"


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


# --------------------------------------------------------------------------
# Runs of signoff and git
# --------------------------------------------------------------------------

def signoff_command(bench):
    return ["signoff", "sim", CONFIG, bench, "--schematic", "--corner", CORNER, "--samples", "0"]


def signoff_sim(bench):
    """Stdout of one schematic bench run. Exit 1 only means a row was missed."""
    command = signoff_command(bench)
    if shutil.which(command[0]) is None:
        raise CompareError("signoff is not on the PATH, so no bench can be run")
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise CompareError(f"{' '.join(command)} took longer than {TIMEOUT} s") from None
    if done.returncode not in (0, 1):
        detail = (done.stderr.strip() or done.stdout.strip()).splitlines()[-1:] or ["no output"]
        raise CompareError(f"{' '.join(command)} exited with {done.returncode}: {detail[0]}")
    return done.stdout


def stale_netlists(sizes, folder=SPICE):
    """Netlists in folder that the sizes would not give, so the benches would run other sizes."""
    try:
        expected = {f"{name}.spice": make(sizes) for name, make in NETLISTS.items()}
        expected["references.inc"] = bias.references(sizes)
    except SizesError as error:
        return [f"no netlists can be made from these sizes ({error})"]

    stale = []
    for name, text in expected.items():
        path = Path(folder) / name
        try:
            written = path.read_text()
        except OSError:
            stale.append(f"{path} is missing")
            continue
        # the first line names the sizes file as typed, so only the body is compared
        if written.split("\n", 1)[-1] != text:
            stale.append(f"{path} was not made from these sizes")
    return stale


def git(*arguments):
    done = subprocess.run(["git", *arguments], capture_output=True, text=True, check=True)
    return done.stdout


def commit(out):
    try:
        head = git("rev-parse", "--short", "HEAD").strip()
        status = git("status", "--porcelain").splitlines()
    except (OSError, subprocess.CalledProcessError):
        return "an unknown commit (git failed)"

    # the datasheet being rewritten is not a change to the design
    changes = [line for line in status if line[3:].strip('"') != Path(out).as_posix()]
    return f"commit {head}" + (" with local changes" if changes else "")


# --------------------------------------------------------------------------
# Command
# --------------------------------------------------------------------------

def complain(message):
    print(f"kospixelsizer compare: {message}", file=sys.stderr)


def predictions(sizes, sizes_path):
    table = sizes.get("predicted", {})
    table = table.get(CORNER) if isinstance(table, dict) else None
    if not isinstance(table, dict):
        raise CompareError(f"{sizes_path} has no [predicted.{CORNER}] table, so there is "
                           "nothing to compare (kospixelsizer size writes it)")
    return table


def run(sizes_path=sizes_file.DEFAULT, out=OUT, schematic=True, printer=print):
    """Exit status of the comparison, 0 only when every compared figure is within LIMIT."""
    if not schematic:
        complain("the comparison with extracted figures needs the pixel layout, which does "
                 "not exist yet, so it is not implemented. Use --schematic.")
        return 1

    try:
        sizes = sizes_file.load(sizes_path)
        predicted = predictions(sizes, sizes_path)
    except (SizesError, CompareError) as error:
        complain(str(error))
        return 1
    stale = stale_netlists(sizes)
    if stale:
        complain(f"the bench netlists do not match {sizes_path}, so the benches would run "
                 f"other sizes. Run kospixelsizer netlist --sizes {sizes_path} first.\n"
                 + "\n".join(f"  {line}" for line in stale))
        return 1

    provenance = Provenance(
        commands=[f"kospixelsizer compare --schematic --sizes {Path(sizes_path).as_posix()} "
                  f"--out {Path(out).as_posix()}"]
                 + [" ".join(signoff_command(bench)) for bench in BENCHES],
        date=datetime.now(timezone.utc).strftime("%Y-%m-%d at %H:%M UTC"),
        commit=commit(out),
        sizes=Path(sizes_path).as_posix())

    outputs = {}
    for bench in BENCHES:
        printer(f"bench {bench} at {CORNER}")
        try:
            outputs[bench] = signoff_sim(bench)
        except CompareError as error:
            complain(str(error))
            return 1

    comparisons = compare(predicted, outputs)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    temporary = out.with_name(out.name + ".part")
    temporary.write_text(document(comparisons, predicted, provenance))
    os.replace(temporary, out)

    printer(f"{'figure':<12} {'unit':<6} {'predicted':>10} {'simulated':>10} {'ratio':>7}  verdict")
    for item in comparisons:
        ratio = "" if item.ratio is None else f"{item.ratio:.3f}"
        printer(f"{item.figure:<12} {item.unit:<6} {number(item.predicted):>10} "
                f"{number(item.simulated):>10} {ratio:>7}  {item.verdict}")
    printer(f"predictions {out}")

    problems = [item.problem for item in comparisons if item.problem]
    if problems:
        complain(f"{len(problems)} of {len(comparisons)} figures failed:\n"
                 + "\n".join(f"  {problem}" for problem in problems))
        return 1
    return 0


def command(arguments):
    status = run(arguments.sizes, arguments.out, schematic=arguments.schematic)
    if status:
        raise SystemExit(status)
