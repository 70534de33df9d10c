"""Each block's shortest bench at crossings of supply, temperature, process and passives.

`run` writes a scratch configuration under build/crossings, with one corner for each
crossing, and runs every bench there through signoff sim. `table` reads each run's
values.csv and logs and writes doc/crossings.rst.
"""

import argparse
import csv
import json
import math
import os
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

from listra.macro import LOCK_FIGURES
from listra.wave import parse_figures

CONFIG = "signoff/listra.toml"
SCRATCH = "build/crossings/listra_crossings.toml"
RUNS = "build/crossings"
TABLE = "doc/crossings.rst"


class CrossingError(Exception):
    pass


@dataclass(frozen=True)
class Crossing:
    name: str
    about: str
    process: str
    vdda: float
    vccd: float
    temp: float
    passives: str


CROSSINGS = [
    Crossing("ss_1v89_cold", "ss devices at 1.89 V, -40 C", "ss", 1.89, 1.89, -40, "high"),
    Crossing("ss_1v89_hot", "ss devices at 1.89 V, 100 C", "ss", 1.89, 1.89, 100, "high"),
    Crossing("ff_1v71_cold", "ff devices at 1.71 V, -40 C", "ff", 1.71, 1.71, -40, "low"),
    Crossing("ff_1v71_hot", "ff devices at 1.71 V, 100 C", "ff", 1.71, 1.71, 100, "low"),
    Crossing("tt_cold", "tt at 1.8 V, -40 C", "tt", 1.8, 1.8, -40, "nominal"),
    Crossing("tt_hot", "tt at 1.8 V, 100 C", "tt", 1.8, 1.8, 100, "nominal"),
    Crossing("tt_1v71", "tt at 1.71 V, 27 C", "tt", 1.71, 1.71, 27, "nominal"),
    Crossing("tt_1v89", "tt at 1.89 V, 27 C", "tt", 1.89, 1.89, 27, "nominal"),
    Crossing("ff_rc_high_cold", "ff devices, res and cap high, 1.89 V, -40 C", "ff", 1.89, 1.89, -40, "high"),
    Crossing("ff_rc_high_hot", "ff devices, res and cap high, 1.89 V, 100 C", "ff", 1.89, 1.89, 100, "high"),
    Crossing("ss_rc_low_cold", "ss devices, res and cap low, 1.71 V, -40 C", "ss", 1.71, 1.71, -40, "low"),
    Crossing("ss_rc_low_hot", "ss devices, res and cap low, 1.71 V, 100 C", "ss", 1.71, 1.71, 100, "low"),
    Crossing("vdda_low", "tt, vdda at 1.71 V and vccd at 1.89 V, 27 C", "tt", 1.71, 1.89, 27, "nominal"),
    Crossing("vdda_high", "tt, vdda at 1.89 V and vccd at 1.71 V, 27 C", "tt", 1.89, 1.71, 27, "nominal"),
]


@dataclass(frozen=True)
class Bench:
    name: str
    block: str
    deck: str | None
    domain: str
    figures: tuple
    arguments: tuple = ()


# Supply domains as the decks see them. Every deck takes its own supply from {vdd}
# and its input levels from {vdda}, so:
#   vdda   the block and all its inputs on vdda
#   inputs the block on vdda, its inputs from pins or the logic at the vccd level
#   vccd   the logic's bench, all on vccd
BENCHES = [
    Bench("line_delay", "Delay element and line", "benches/line_delay.sp", "vdda",
          ("element_ps_vdda", "line_ns_vdda", "element_ps_0v85", "element_ps_0v90", "element_ps_1v00")),
    Bench("pfd_release", "PFD", None, "vdda", ("overlap_ps",)),
    Bench("cp_ratio", "Pump", "benches/cp_ratio.sp", "vdda",
          ("vctrl_point_v", "ratio_code0", "ratio_code8", "ratio_code15", "saturation_margin_min_v")),
    Bench("cp_buffer", "Pump buffer", None, "vdda", ()),
    Bench("lock_detect", "Bias start-up and lock detector", None, "vdda",
          ("short_line_periods", "fundamental_vctrl", "two_period_vctrl", "three_period_vctrl")),
    Bench("latch", "Latch", None, "vdda", ("latch_clk_q_ps", "latch_clk_q_5mv_ps")),
    Bench("edge", "Edge catch", None, "inputs", ("catch_delay_ps",)),
    Bench("stagger", "Stagger chain", "benches/stagger.sp", "vdda",
          ("lock_step1_ps", "lock_step2_ps", "lock_step3_ps", "lock_step_error_ps")),
    Bench("cosim", "Logic output stage", None, "vccd", ()),
    Bench("convert", "DLL loop", None, "inputs", (), ("-D", "macro_bench=convert lock")),
]

# Sweep order, by CPU time a run at tt
ORDER = ["cp_buffer", "cp_ratio", "edge", "cosim", "stagger", "latch", "lock_detect", "pfd_release", "convert",
         "line_delay"]

# Figures without a row that have a budget in the architecture
BUDGETS = {"line_ns_vdda": (None, 3.2, "line delay at vctrl = vdda at most 0.8 T"),
           "short_line_periods": (None, 0.8, "line delay at vctrl = vdda at most 0.8 T"),
           "lock_step_error_ps": (None, 6.25, "stagger step within 10% of a quarter slot")}

QUARTER_SLOT_PS = 62.5
EXTRAPOLATION_V = 0.03

# Benches whose deck holds vctrl at a parameter, set to the lock detector's
# estimate of the locked vctrl at the same corner
VCTRL_PARAMETER = {"pfd_release": "vctrl_bias"}

def settings(crossing, domain):
    """(process, passives, temp, vdd, vdda) of a deck run in the given domain."""
    if domain == "vdda":
        rail, level = crossing.vdda, crossing.vdda
    elif domain == "inputs":
        rail, level = crossing.vdda, crossing.vccd
    elif domain == "vccd":
        rail, level = crossing.vccd, crossing.vccd
    else:
        raise CrossingError(f"unknown domain {domain}")
    return (crossing.process, crossing.passives, crossing.temp, rail, level)


def corner_of(crossing, domain):
    """Name of the scratch corner that runs a bench of this domain at this crossing.

    A crossing with both supplies alike shares its run with the first crossing of the
    same settings, so a bench on one supply runs once at a split-supply crossing.
    """
    wanted = settings(crossing, domain)
    for other in CROSSINGS:
        if other.vdda == other.vccd and settings(other, "vdda") == wanted:
            return other.name
    return crossing.name


def corners():
    """Scratch corners by name, each with its settings."""
    found = {}
    for crossing in CROSSINGS:
        for bench in BENCHES:
            name = corner_of(crossing, bench.domain)
            found.setdefault(name, settings(crossing, bench.domain))
    return found


def plan(benches=None, names=None):
    """(bench, corner) runs of the sweep, shortest benches first."""
    runs = []
    for bench in sorted(BENCHES, key=lambda b: ORDER.index(b.name)):
        if benches and bench.name not in benches:
            continue
        for crossing in CROSSINGS:
            if names and crossing.name not in names:
                continue
            run = (bench.name, corner_of(crossing, bench.domain))
            if run not in runs:
                runs.append(run)
    return runs


def scratch_config():
    lines = [
        "# Written by listra/crossings.py for make crossings; not a sign-off configuration",
        f'include = "{CONFIG}"',
        'name = "listra-crossings"',
        "",
    ]
    for bench in BENCHES:
        if bench.deck:
            lines += ["[[bench]]", f'name = "{bench.name}"', f'deck = "{bench.deck}"', ""]
    for name, (process, passives, temp, vdd, vdda) in corners().items():
        lines += ["[[corner]]", f'name = "{name}"', f'process = "{process}"', f"vdd = {vdd}", f"temp = {temp}"]
        if passives != "nominal":
            lines += [f'res = "{passives}"', f'cap = "{passives}"']
        lines += [f"params = {{ vdda = {vdda} }}", ""]
    return "\n".join(lines)


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True)
    changed = subprocess.run(["git", "status", "--porcelain", "circuits", "benches"],
                             capture_output=True, text=True, check=True)
    return head.stdout.strip() + ("+changes" if changed.stdout.strip() else "")


def lock_vctrl(corner, runs=RUNS):
    """The lock detector bench's estimate of the locked vctrl at a corner."""
    value = read_run("lock_detect", corner, runs)[2].get("fundamental_vctrl")
    if value is None:
        raise CrossingError(f"lock_detect at {corner}: no fundamental_vctrl")
    return value


def run_one(bench, corner, revision):
    folder = os.path.join(RUNS, corner)
    os.makedirs(folder, exist_ok=True)
    out = os.path.join(folder, bench)
    timing = os.path.join(folder, f"{bench}.time")
    command = ["signoff", "sim", SCRATCH, bench, "--corner", corner, "--out", out]
    command += list(next(entry.arguments for entry in BENCHES if entry.name == bench))
    if bench in VCTRL_PARAMETER:
        command += ["--at", f"{VCTRL_PARAMETER[bench]}={lock_vctrl(corner):.3f}"]
    with open(os.path.join(folder, f"{bench}.log"), "w") as log:
        done = subprocess.run(["/usr/bin/time", "-o", timing, "-f", "%U %S %e"] + command,
                              stdout=log, stderr=subprocess.STDOUT)
    with open(timing) as handle:
        user, system, wall = (float(x) for x in handle.read().split()[-3:])
    record = {"command": " ".join(command), "returncode": done.returncode, "commit": revision,
              "cpu_s": user + system, "wall_s": wall}
    with open(os.path.join(folder, f"{bench}.json"), "w") as handle:
        json.dump(record, handle)
    print(f"{bench} {corner}: exit {done.returncode}, {record['cpu_s'] / 60:.1f} CPU min", flush=True)
    return done.returncode


def run(jobs, benches=None, names=None):
    os.makedirs(RUNS, exist_ok=True)
    with open(SCRATCH, "w") as handle:
        handle.write(scratch_config())
    revision = commit()
    runs = plan(benches, names)
    codes = []
    # benches that take the lock point run once every lock detector run has ended
    for stage in ([r for r in runs if r[0] not in VCTRL_PARAMETER], [r for r in runs if r[0] in VCTRL_PARAMETER]):
        with ThreadPoolExecutor(max_workers=jobs) as pool:
            codes += list(pool.map(lambda r: run_one(r[0], r[1], revision), stage))
    return codes


# Reading the runs

def load_limits(config=CONFIG):
    """Rows by name: figure, min, max, stretch, unit, from the configuration and its includes."""
    with open(config, "rb") as handle:
        data = tomllib.load(handle)
    include = data.get("include", [])
    rows = {}
    for path in [include] if isinstance(include, str) else include:
        rows.update(load_limits(path))
    for spec in data.get("spec", []):
        rows[spec["name"]] = spec
    return rows


def read_values(path):
    """{row: value or None} from a values.csv; a missing or garbled file is an error."""
    if not os.path.isfile(path):
        raise CrossingError(f"{path}: missing")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise CrossingError(f"{path}: not a values.csv")
        values = {}
        for line in reader:
            if not line["row"]:
                raise CrossingError(f"{path}: row without a name")
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                value = None
            if value is not None and math.isnan(value):
                value = None
            values[line["row"]] = value
    return values


def cp_ratio_figures(text, vctrl):
    """up/dn by trim code and the least saturation margin of the four sources.

    Both are taken at the swept vctrl point nearest the given one, the lock point
    that the lock detector's bench finds at the same corner.
    """
    points = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) in (6, 7) and words[0] in ("ratio_point", "saturation_margin"):
            points.setdefault(round(float(words[2]), 4), []).append(words)
    if not points:
        return {}
    point = min(points, key=lambda v: abs(v - vctrl))
    figures = {"vctrl_point_v": point}
    margins = []
    for words in points[point]:
        if words[0] == "ratio_point":
            figures[f"ratio_code{int(words[1])}"] = float(words[5])
        else:
            margins += [float(word) for word in words[3:]]
    if margins:
        figures["saturation_margin_min_v"] = min(margins)
    return figures


def stagger_figures(text, vctrl):
    """Stagger steps at the given vctrl and their largest error from a quarter slot.

    The deck prints one line a vctrl point: vctrl, four tap delays, three steps and
    two pair delays. Each step's reciprocal is interpolated linearly in vctrl between
    the two points around the given one, because a starved pair's speed is close to
    linear in vctrl.
    """
    points = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) != 10:
            continue
        try:
            numbers = [float(word) for word in words]
        except ValueError:
            continue
        points[numbers[0]] = numbers[5:8]
    below = [v for v in points if v <= vctrl]
    above = [v for v in points if v >= vctrl]
    if below and above:
        low, high = max(below), min(above)
    elif above and len(above) > 1 and min(above) - vctrl <= EXTRAPOLATION_V:
        # a lock point a little below the sweep: on from its two lowest points
        low, high = sorted(above)[:2]
    else:
        return {}
    weight = 0 if high == low else (vctrl - low) / (high - low)
    figures = {}
    for k in range(3):
        speed = (1 - weight) / points[low][k] + weight / points[high][k]
        figures[f"lock_step{k + 1}_ps"] = 1 / speed
    figures["lock_step_error_ps"] = max(abs(figures[f"lock_step{k + 1}_ps"] - QUARTER_SLOT_PS) for k in range(3))
    return figures


def read_run(bench, corner, runs=RUNS):
    """Record, rows and figures of one run; a missing run or record is an error."""
    folder = os.path.join(runs, corner)
    record_path = os.path.join(folder, f"{bench}.json")
    if not os.path.isfile(record_path):
        raise CrossingError(f"{record_path}: missing, so {bench} did not run at {corner}")
    try:
        with open(record_path) as handle:
            record = json.load(handle)
        record["cpu_s"] = float(record["cpu_s"])
        record["returncode"] = int(record["returncode"])
        record["command"] = str(record["command"])
        record["commit"] = str(record["commit"])
    except (ValueError, KeyError, TypeError) as err:
        raise CrossingError(f"{record_path}: unreadable ({err})") from err
    spec = os.path.join(folder, bench, "spec")
    if record["returncode"] and not os.path.isfile(os.path.join(spec, "values.csv")):
        with open(os.path.join(folder, f"{bench}.log"), errors="replace") as handle:
            return record, None, {}, handle.read()
    values = read_values(os.path.join(spec, "values.csv"))
    text = ""
    # a run with --at has its parameter in the folder's name
    found = [name for name in os.listdir(os.path.join(spec, bench))
             if name == corner or name.startswith(f"{corner}_")] if os.path.isdir(os.path.join(spec, bench)) else []
    if len(found) != 1:
        raise CrossingError(f"{spec}/{bench}: no single folder of corner {corner}")
    logs = os.path.join(spec, bench, found[0])
    for name in ("run.log", "post.log"):
        path = os.path.join(logs, name)
        if os.path.isfile(path):
            with open(path, errors="replace") as handle:
                text += handle.read() + "\n"
    if not text:
        raise CrossingError(f"{logs}: no run.log")
    figures = parse_figures(text)
    if bench == "cp_ratio":
        figures.update(cp_ratio_figures(text, lock_vctrl(corner, runs)))
    if bench == "stagger":
        figures.update(stagger_figures(text, lock_vctrl(corner, runs)))
    with open(os.path.join(folder, f"{bench}.log"), errors="replace") as handle:
        summary = handle.read()
    return record, values, figures, summary


def judge(value, low, high):
    if value is None:
        return False
    return (low is None or value >= low) and (high is None or value <= high)


def limit_text(low, high, unit=""):
    unit = f" {unit}" if unit else ""
    if low is not None and high is not None:
        return f"{low:g} to {high:g}{unit}"
    if low is not None:
        return f"at least {low:g}{unit}"
    return f"at most {high:g}{unit}"


def number(value):
    if value is None:
        return "no figure"
    if value == int(value) and abs(value) < 1e6:
        return f"{int(value)}"
    return f"{value:.4g}"


def bench_rows(bench, limits):
    """Rows of a bench; the convert bench runs its lock run alone here, so only that run's rows."""
    rows = [name for name, spec in limits.items() if spec["figure"].split(".")[0] == bench]
    if bench == "convert":
        rows = [name for name in rows if limits[name]["figure"].split(".")[1] in LOCK_FIGURES]
    return rows


def collect(runs=RUNS, config=CONFIG, not_run=None):
    """Every (bench, crossing) result: its cells, misses and record.

    A run that is missing fails, unless its bench is named in not_run with a reason.
    """
    not_run = not_run or {}
    limits = load_limits(config)
    results = {}
    for bench in BENCHES:
        rows = bench_rows(bench.name, limits)
        for crossing in CROSSINGS:
            corner = corner_of(crossing, bench.domain)
            try:
                record, values, figures, summary = read_run(bench.name, corner, runs)
            except CrossingError:
                if bench.name not in not_run or os.path.exists(os.path.join(runs, corner, f"{bench.name}.json")):
                    raise
                width = len(rows) + len(bench.figures)
                results[(bench.name, crossing.name)] = (corner, ["not run"] * width, [], None)
                continue
            cells, misses = [], []
            if values is None:
                reason = summary.strip().splitlines()[0] if summary.strip() else "no output"
                results[(bench.name, crossing.name)] = (
                    corner, ["failed"] * (len(rows) + len(bench.figures)), [f"bench failed ({reason})"], record)
                continue
            for row in rows:
                spec = limits[row]
                if row not in values:
                    raise CrossingError(f"{bench.name} at {corner}: row {row} missing from values.csv")
                ok = judge(values[row], spec.get("min"), spec.get("max"))
                if not ok and not spec.get("stretch"):
                    limit = limit_text(spec.get("min"), spec.get("max"), spec.get("unit", ""))
                    misses.append(f"{row} {number(values[row])} ({limit})")
                cells.append(number(values[row]) + ("" if ok or spec.get("stretch") else " (missed)"))
            for name in bench.figures:
                value = figures.get(name)
                if value is None:
                    misses.append(f"{name} no figure")
                    cells.append("no figure")
                    continue
                low, high, _ = BUDGETS.get(name, (None, None, ""))
                over = (low, high) != (None, None) and not judge(value, low, high)
                cells.append(number(value) + (" (over budget)" if over else ""))
                if over:
                    misses.append(f"{name} {number(value)} (budget {limit_text(low, high)})")
            results[(bench.name, crossing.name)] = (corner, cells, misses, record)
    return limits, results


INTRODUCTION = """\
The five corners of the lock are what CI signs off. The specification's range of 1.71
to 1.89 V and -40 to 100 C also holds the combinations below, so each block's shortest
bench was run once at each of them, outside CI, through ``signoff sim`` on a scratch
configuration that ``make crossings`` writes (``build/crossings/listra_crossings.toml``).
It includes ``signoff/listra.toml``, adds the benches that have no row (line_delay,
cp_ratio, stagger) and gives every crossing a corner of its own, because ``--at`` sets
vdd, temp and parameters but not res and cap. Passives stay at the process corner's own
(high with ss, low with ff, nominal with tt) except at the four crossings that swap them.
Every figure is from the schematic.

Every analog deck takes its own supply from ``{vdd}`` and its input levels from the
parameter ``vdda``. At the two split-supply crossings the edge catch and the DLL loop
therefore run with ``vdd`` at the vdda value and ``vdda`` at the vccd level, because
their inputs (ref_clk, start, stop, rst_n and trim from the pins, arm from the logic) are
driven from outside the vdda domain. The other analog benches see vdda alone and share
the run of the tt crossing at the same vdda, and the logic's bench shares that of its
vccd. The logic's bench drives its inputs from vccd, so a split supply reaches it only
through its output stage.

Three benches hold vctrl at a fixed value, and we take their figures at each crossing's
own lock point instead. That point is the lock detector bench's estimate of the vctrl
at which the line spans one period (``fundamental_vctrl``). The PFD bench is run with
``--at vctrl_bias`` at that point. The pump's up/dn ratio and its least saturation margin
(of the up and dn sources and cascodes) are read at the swept vctrl nearest to it, 0.05 V
apart. The stagger steps are interpolated in speed between the swept vctrl values, and
carried on from the two lowest ones where the lock point lies up to 30 mV below them.
The stagger chain's 10% budget is the pending row stagger_row, and the line's 0.8 T at
vctrl = vdda is a budget of the architecture. Neither is a row of the configuration. The
stagger figures are estimates, because the deck sweeps vctrl in 50 mV steps and times its
edges on a 1 ps grid."""


def rst_table(header, body, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append(f"   :widths: {' '.join(str(w) for w in widths)}")
    lines.append("")
    for row in [header] + body:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def title(text, mark):
    return [text, mark * len(text), ""]


def render(limits, results, not_run=None):
    not_run = not_run or {}
    records = [r[3] for r in results.values() if r[3]]
    revisions = sorted({r["commit"] for r in records})
    cpu = {}
    missing = {}
    for bench, crossing in results:
        corner, _, _, record = results[(bench, crossing)]
        if record:
            cpu[(bench, corner)] = record["cpu_s"]
        else:
            missing.setdefault(bench, []).append(crossing)
    lines = [
        ".. Generated by listra/crossings.py (make crossings) from the runs under build/crossings.",
        "   Edit the generator, not this file.",
        "",
    ]
    lines += title("Crossings of supply, temperature, process and passives", "=")
    lines += INTRODUCTION.splitlines() + [""]
    named = [r.replace("+changes", " with uncommitted changes under circuits/ or benches/") for r in revisions]
    lines += [
        f"The circuits and benches are those of commit {' and '.join(named)}.",
        f"The sweep made {len(cpu)} runs and took {sum(cpu.values()) / 60:.0f} CPU minutes, one thread a run.",
        "",
    ]

    for bench in BENCHES:
        if bench.name in missing:
            lines += [f"{bench.block} ({bench.name}) was not run at {', '.join(missing[bench.name])}, "
                      f"because {not_run[bench.name]}.", ""]

    lines += title("Crossings", "-")
    body = []
    for crossing in CROSSINGS:
        body.append([crossing.name, crossing.process, f"{crossing.vdda:g} V", f"{crossing.vccd:g} V",
                     f"{crossing.temp:g} C", crossing.passives])
    lines += rst_table(["Crossing", "Devices", "vdda", "vccd", "Temperature", "Res and cap"], body)

    lines += title("Summary", "-")
    failed = [(b, c, results[(b.name, c.name)]) for b in BENCHES for c in CROSSINGS
              if results[(b.name, c.name)][2]]
    if failed:
        lines += ["These blocks failed or missed a row or budget:", ""]
        body = [[bench.block, crossing.name, "; ".join(result[2])] for bench, crossing, result in failed]
        lines += rst_table(["Block", "Crossing", "Missed"], body, [25, 20, 55])
    else:
        lines += ["Every block met its rows at every crossing.", ""]
    clean = [b.block for b in BENCHES if b.name not in missing
             and not any(results[(b.name, c.name)][2] for c in CROSSINGS)]
    if clean:
        lines += [f"Nothing was missed at any crossing by: {', '.join(clean)}.", ""]

    for bench in BENCHES:
        lines += title(f"{bench.block} ({bench.name})", "-")
        rows = bench_rows(bench.name, limits)
        header = ["Crossing", "Run"]
        for row in rows:
            spec = limits[row]
            kind = ", stretch" if spec.get("stretch") else ""
            header.append(f"{row} ({limit_text(spec.get('min'), spec.get('max'), spec.get('unit', ''))}{kind})")
        for name in bench.figures:
            budget = BUDGETS.get(name)
            header.append(f"{name} ({limit_text(budget[0], budget[1])}, budget)" if budget else name)
        body = []
        for crossing in CROSSINGS:
            corner, cells, misses, record = results[(bench.name, crossing.name)]
            if record is None:
                run_cell = "not run"
            elif " --at " in record["command"]:
                run_cell = f"{corner}, {record['command'].split(' --at ')[1]}"
            else:
                run_cell = corner
            body.append([crossing.name, run_cell] + cells)
        lines += rst_table(header, body)
        commands = [r[3]["command"] for c in CROSSINGS for r in [results[(bench.name, c.name)]] if r[3]]
        if commands:
            lines += ["Command, with each run's corner in place of the first:", "", "::", "",
                      f"   {commands[0]}", ""]
    return "\n".join(lines).rstrip() + "\n"


def table(runs=RUNS, config=CONFIG, output=TABLE, not_run=None):
    limits, results = collect(runs, config, not_run)
    text = render(limits, results, not_run)
    with open(output, "w") as handle:
        handle.write(text)
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m listra.crossings")
    sub = parser.add_subparsers(dest="step", required=True)
    run_parser = sub.add_parser("run", help="run the sweep")
    run_parser.add_argument("-j", "--jobs", type=int, default=3)
    run_parser.add_argument("--bench", action="append")
    run_parser.add_argument("--crossing", action="append")
    sub.add_parser("plan", help="print the runs")
    sub.add_parser("config", help="write the scratch configuration")
    table_parser = sub.add_parser("table", help=f"write {TABLE}")
    table_parser.add_argument("--not-run", action="append", default=[], metavar="BENCH=REASON",
                              help="a bench whose missing runs are listed as not run, with the reason")
    args = parser.parse_args(argv)

    if args.step == "plan":
        for bench, corner in plan():
            print(bench, corner)
    elif args.step == "config":
        os.makedirs(RUNS, exist_ok=True)
        with open(SCRATCH, "w") as handle:
            handle.write(scratch_config())
    elif args.step == "run":
        codes = run(args.jobs, args.bench, args.crossing)
        print(f"{len(codes)} runs, {sum(1 for c in codes if c)} with a non-zero exit")
    else:
        not_run = {}
        for item in args.not_run:
            bench, _, reason = item.partition("=")
            if bench not in {b.name for b in BENCHES} or not reason:
                raise CrossingError(f"--not-run {item}: give BENCH=REASON")
            not_run[bench] = reason
        table(not_run=not_run)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except CrossingError as err:
        print(f"crossings: {err}", file=sys.stderr)
        sys.exit(1)
