#!/usr/bin/env python3
import argparse
import csv
import fnmatch
import glob
import json
import math
import os
import re
import sys
import tomllib
from dataclasses import dataclass, field

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import area_estimate  # noqa: E402

CONFIGS = ("signoff/puf16.toml", "signoff/puf_core.toml", "signoff/crossings.toml")
BITS = 16
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", re.M)

# ROW KINDS
# A row takes its kind from the capitals comment above it in a locked limits file.
SECTION_KIND = {"BINDING ROWS": "binding", "MAIN FUNCTION": "main function", "SEQUENCER": "sequencer",
                "STRETCH ROWS": "stretch"}

# SOURCES
# benches that simulate no transistors, and the model bench's comparison. The model bench's
# parameters come from its own runs of the transistors
FIGURE_SOURCE = {"model.agreement_mv": "model against the extracted core"}
BENCH_SOURCE = {"model_stats": "model", "seq_bench": "logic simulation", "seq_reset": "logic simulation",
                "seq_flow": "flow"}
RANGES = {"fast_range": {1: "fast", 0: "LP"}}


class ResultsError(Exception):
    pass


@dataclass
class Row:
    name: str
    config: str
    figure: str
    kind: str
    low: float = None
    high: float = None
    unit: str = ""
    statistic: str = "worst"
    stretch: bool = False

    @property
    def bench(self):
        return self.figure.split(".")[0]


@dataclass
class Config:
    name: str
    corners: dict
    rows: list = field(default_factory=list)


@dataclass
class Value:
    number: float
    where: str
    unit: str
    netlist: str


# CONFIGURATION
def section_kinds(text):
    """Row name to the capitals comment that stands above its [[spec]] entry."""
    kinds, section, in_spec = {}, None, False
    for line in text.splitlines():
        stripped = line.strip()
        heading = re.fullmatch(r"#\s*([A-Z][A-Z0-9 ,'-]*)", stripped)
        if heading:
            section = heading.group(1).strip()
        elif stripped.startswith("["):
            in_spec = stripped == "[[spec]]"
        elif in_spec:
            match = re.fullmatch(r'name\s*=\s*"([^"]+)"', stripped)
            if match:
                kinds[match.group(1)] = section
    return kinds


def load_config(path, root=ROOT):
    """Corners and rows of one configuration with its included files."""
    name = os.path.splitext(os.path.basename(path))[0]
    config = Config(name, {})

    def load(file_path, included):
        full = os.path.join(root, file_path)
        if not os.path.isfile(full):
            raise ResultsError(f"no configuration file {full}")
        with open(full, "rb") as handle:
            text = handle.read().decode()
        try:
            data = tomllib.loads(text)
        except tomllib.TOMLDecodeError as error:
            raise ResultsError(f"{full}: {error}") from None
        includes = data.get("include", [])
        for other in [includes] if isinstance(includes, str) else includes:
            load(other, True)
        for corner in data.get("corner", []):
            config.corners[corner["name"]] = corner
        sections = section_kinds(text)
        for entry in data.get("spec", []):
            stretch = bool(entry.get("stretch", False))
            if stretch:
                kind = "stretch"
            elif included:
                kind = SECTION_KIND.get(sections.get(entry["name"]), "specification")
            else:
                kind = "own"
            config.rows.append(Row(entry["name"], name, entry["figure"], kind, entry.get("min"), entry.get("max"),
                                   entry.get("unit", ""), entry.get("statistic", "worst"), stretch))

    load(os.path.relpath(os.path.join(root, path), root), False)
    if not config.rows:
        raise ResultsError(f"{path} has no [[spec]] row")
    return config


# SIGN-OFF OUTPUT
def read_values(path, config):
    """Row name to its values, in file order, from spec/values.csv."""
    if not os.path.isfile(path):
        raise ResultsError(f"no values file {path}")
    known = {row.name for row in config.rows}
    values = {}
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != VALUES_HEADER:
        raise ResultsError(f"{path}: header must be {','.join(VALUES_HEADER)}")
    for number, fields in enumerate(lines[1:], start=2):
        if not fields:
            continue
        if len(fields) != len(VALUES_HEADER):
            raise ResultsError(f"{path}:{number}: {len(fields)} fields, expected {len(VALUES_HEADER)}")
        name, where, text, unit, netlist = fields
        if name not in known:
            raise ResultsError(f"{path}:{number}: row {name!r} is not in configuration {config.name}")
        try:
            number_value = float(text)
        except ValueError:
            raise ResultsError(f"{path}:{number}: value {text!r} is not a number") from None
        if not math.isfinite(number_value):
            raise ResultsError(f"{path}:{number}: value {text!r} is not finite")
        parse_where(where, config.corners, f"{path}:{number}")
        values.setdefault(name, []).append(Value(number_value, where, unit, netlist))
    return values


def read_report(path):
    """Verdict, spec items by row name, and stretch rows' status words from report.json."""
    if not os.path.isfile(path):
        raise ResultsError(f"no report {path}")
    try:
        with open(path) as handle:
            report = json.load(handle)
        spec = report["checks"]["spec"]
        items = {item["name"]: item for item in spec["items"]}
        verdict = report["verdict"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise ResultsError(f"{path}: unreadable report ({error})") from None
    stretch = {}
    for note in spec.get("notes", []):
        match = re.match(r"stretch row (\S+), ([^:]+):", note)
        if match:
            stretch[match.group(1)] = match.group(2)
    return verdict, items, stretch, report.get("figures", {})


def read_pending(path):
    """Keys and reasons of the pending list, one row a line."""
    if not os.path.isfile(path):
        raise ResultsError(f"no pending list {path}")
    rows = []
    with open(path) as handle:
        for line in handle:
            if not line.strip() or line.lstrip().startswith("#"):
                continue
            parts = line.strip().split(None, 1)
            rows.append((parts[0], parts[1].strip() if len(parts) > 1 else ""))
    return rows


def pending_reason(pending, config, row):
    for key, reason in pending:
        parts = key.split(":")
        if len(parts) == 1 and parts[0] == row:
            return reason
        if len(parts) == 3 and parts[1] == "spec" and fnmatch.fnmatchcase(config, parts[0]) \
                and fnmatch.fnmatchcase(row, parts[2]):
            return reason
    return None


def read_figures(path):
    """Name to number from the "name = number" lines of a bench log."""
    if not os.path.isfile(path):
        raise ResultsError(f"no bench log {path}")
    with open(path) as handle:
        return {name: float(number) for name, number in FIGURE.findall(handle.read())}


# WHERE
def parse_where(text, corners, context="where"):
    """Corner, parameters, sample and the count of a mean, from one "where" field."""
    rest = text.strip()
    mean_of = None
    match = re.fullmatch(r"(.*), mean of (\d+) samples", rest)
    if match:
        rest, mean_of = match.group(1), int(match.group(2))
    sample = None
    match = re.fullmatch(r"(.*) sample (\d+)", rest)
    if match:
        rest, sample = match.group(1), int(match.group(2))
    fields = rest.split()
    if not fields or fields[0] not in corners:
        raise ResultsError(f"{context}: {text!r} does not begin with a corner of the configuration")
    parameters = {}
    for item in fields[1:]:
        name, equals, value = item.partition("=")
        if not equals or not name or not value:
            raise ResultsError(f"{context}: {item!r} in {text!r} is not NAME=VALUE")
        parameters[name] = value
    return fields[0], parameters, sample, mean_of


def describe_where(text, corners):
    corner, parameters, sample, _ = parse_where(text, corners)
    words = [corner]
    for name, value in parameters.items():
        try:
            words.append(RANGES[name][int(float(value))])
        except (KeyError, ValueError):
            words.append(f"{name} = {value}")
    if sample is not None:
        words.append(f"sample {sample}")
    return ", ".join(words)


def run_folder(text):
    """Run folder name that signoff gives to the run of one "where" field."""
    return re.sub(r"[ =]", "_", text.strip())


# WORST
def margin(number, low, high):
    """Distance inside the nearer limit, negative outside."""
    sides = [number - low] if low is not None else []
    sides += [high - number] if high is not None else []
    if not sides:
        raise ResultsError("a row without limits has no worst value")
    return min(sides)


def worst_index(numbers, low, high):
    """Index of the value nearest a limit or furthest outside it, the first of equal ones."""
    if not numbers:
        raise ResultsError("no values to pick the worst from")
    margins = [margin(number, low, high) for number in numbers]
    return margins.index(min(margins))


# FORMAT
def number_text(value, signed=False):
    text = f"{value:.4g}"
    if "e" in text:
        text = f"{value:.3e}"
    return ("+" + text) if signed and value > 0 else text


def with_unit(text, unit):
    return f"{text} {unit}".strip()


def limit_text(row):
    prefix = "" if row.statistic == "worst" else f"{row.statistic} "
    if row.low is not None and row.high is not None:
        if row.low == -row.high:
            body = f"within ±{number_text(row.high)}"
        else:
            body = f"{number_text(row.low)} to {number_text(row.high)}"
    elif row.high is not None:
        body = f"at most {number_text(row.high)}"
    else:
        body = f"at least {number_text(row.low)}"
    return with_unit(prefix + body, row.unit)


def escape(text):
    text = text.replace("\\", "\\\\")
    for mark in "*`|":
        text = text.replace(mark, "\\" + mark)
    return re.sub(r"(\w)_(?=\W|$)", r"\1\\_", text)


def list_table(title, header, rows, widths=None):
    lines = [f".. list-table:: {title}", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for cells in [header] + rows:
        for index, cell in enumerate(cells):
            lines.append(("   * - " if index == 0 else "     - ") + (cell if cell else ""))
    return "\n".join(line.rstrip() for line in lines) + "\n"


# ROWS
def source_text(row, folder):
    if row.figure in FIGURE_SOURCE:
        return FIGURE_SOURCE[row.figure]
    if row.bench in BENCH_SOURCE:
        return BENCH_SOURCE[row.bench]
    netlists = glob.glob(os.path.join(folder, "netlists", "*.spice"))
    extracted = sorted(os.path.basename(path)[:-len(".spice")] for path in netlists
                       if not path.endswith(".schematic.spice"))
    if extracted:
        return "extracted " + ", ".join(extracted)
    return "schematic"


def status_text(row, values, items, stretch_words, pending):
    reason = pending_reason(pending, row.config, row.name)
    if reason is None and row.name in items:
        reason = items[row.name].get("pending")
    suffix = " (stretch)" if row.stretch else ""
    known = row.name in (stretch_words if row.stretch else items)
    if not known:
        # a row added to the configuration after the run
        if values:
            raise ResultsError(f"{row.config}: row {row.name} has values but no status in the report")
        return f"pending{suffix}: {reason}" if reason else "not run" + suffix
    if row.stretch:
        word = stretch_words[row.name]
        measured = not word.startswith("not measured")
        met = word.startswith("met")
    else:
        item = items[row.name]
        if item.get("status") not in ("pass", "fail"):
            raise ResultsError(f"{row.config}: row {row.name} has status {item.get('status')!r}")
        measured = bool(values)
        met = item["status"] == "pass"
    if met and not values:
        raise ResultsError(f"{row.config}: row {row.name} is met without a value in values.csv")
    if met:
        return "met" + suffix
    if measured:
        text = "unmet" + suffix
        return text + (f", pending: {reason}" if reason else "")
    if reason:
        return f"pending{suffix}: {reason}"
    return "not run" + suffix


def figure_cells(row, values, corners):
    if not values:
        return "", "", ""
    numbers = [value.number for value in values]
    best = values[worst_index(numbers, row.low, row.high)]
    signed = row.low is not None and row.high is not None and row.low < 0
    unit = row.unit or best.unit
    figure = with_unit(number_text(best.number, signed), unit)
    parsed = [parse_where(value.where, corners) for value in values]
    samples = max((sample for _, _, sample, _ in parsed if sample is not None), default=None)
    means = {mean_of for _, _, _, mean_of in parsed if mean_of is not None}
    if len(values) == 1:
        spread = "1 run"
    else:
        spread = (f"{number_text(min(numbers), signed)} to {number_text(max(numbers), signed)} "
                  f"over {len(values)} runs")
    if samples:
        spread += f", {samples} samples at each corner and range"
    if means:
        spread += f", each the mean of {max(means)} samples"
    return figure, spread, describe_where(best.where, corners)


def result_rows(configs, signoff, pending):
    """Cells of the results table, and each configuration's verdict and values."""
    table, verdicts, runs = [], {}, {}
    main = configs[0].name
    for config in configs:
        folder = os.path.join(signoff, config.name)
        if not os.path.isdir(folder):
            raise ResultsError(f"no sign-off output {folder}")
        verdict, items, stretch_words, figures = read_report(os.path.join(folder, "report.json"))
        values = read_values(os.path.join(folder, "spec", "values.csv"), config)
        verdicts[config.name] = verdict
        runs[config.name] = (folder, values, figures)
        for row in config.rows:
            found = values.get(row.name, [])
            figure, spread, where = figure_cells(row, found, config.corners)
            label = f"``{row.name}``" if config.name == main else f"``{row.name}`` ({config.name})"
            table.append([label, row.kind, escape(limit_text(row)), escape(figure), escape(spread), escape(where),
                          escape(source_text(row, folder)), escape(status_text(row, found, items, stretch_words,
                                                                               pending))])
    return table, verdicts, runs


# RESIDUAL BY CORNER
SPREAD_FIGURE = "residual.offset_mv"


def spread_rows(config, values):
    """Row, corner and range, sample count, mean, standard deviation and worst of each sampled residual row."""
    rows = []
    for row in config.rows:
        if row.figure != SPREAD_FIGURE:
            continue
        groups = {}
        for value in values.get(row.name, []):
            corner, parameters, sample, mean_of = parse_where(value.where, config.corners)
            if sample is None or mean_of is not None:
                raise ResultsError(f"{row.name}: {value.where!r} is not one sample")
            key = (corner,) + tuple(sorted(parameters.items()))
            groups.setdefault(key, []).append(value)
        for key, group in groups.items():
            numbers = [value.number for value in group]
            mean = sum(numbers) / len(numbers)
            std = math.sqrt(sum((number - mean) ** 2 for number in numbers) / (len(numbers) - 1)) \
                if len(numbers) > 1 else 0.0
            worst = numbers[worst_index(numbers, row.low, row.high)]
            where = describe_where(" ".join([key[0]] + [f"{name}={value}" for name, value in key[1:]]),
                                   config.corners)
            rows.append([row.name, where, str(len(numbers)), number_text(mean, True), number_text(std),
                         number_text(worst, True), row.unit])
    return rows


def print_spread(configs, signoff):
    for config in configs:
        values = read_values(os.path.join(signoff, config.name, "spec", "values.csv"), config)
        for name, where, count, mean, std, worst, unit in spread_rows(config, values):
            print(f"{name} ({config.name}), {where}: mean {mean} {unit}, standard deviation {std} {unit}, "
                  f"worst {worst} {unit} over {count} samples")


# SUPPLY CURRENT AND ENERGY
SUPPLY_ROWS = (("fast", "supply_current_fast", "seq_current_fast_ua", "1 MHz"),
               ("LP", "supply_current_lp", "seq_current_lp_ua", "32.768 kHz"))


def flow_figures(folder):
    """Figures of the sequencer's flow, or None when the run has no flow log."""
    logs = sorted(glob.glob(os.path.join(folder, "spec", "seq_flow", "*", "command.log")))
    if not logs:
        return None
    return read_figures(logs[0])


def supply_rows(config, folder, values):
    """Cells of the supply table, and whether the sequencer's current is in them."""
    flow = flow_figures(folder)
    if flow is not None:
        missing = [name for _, _, name, _ in SUPPLY_ROWS if name not in flow]
        if missing:
            raise ResultsError(f"the flow log has no {', '.join(missing)}")
    rows = []
    for range_name, row_name, flow_name, clock in SUPPLY_ROWS:
        found = values.get(row_name)
        if not found:
            rows.append([range_name, "", clock, "not in this run", "", "", "", "", ""])
            continue
        if len(found) != 1:
            raise ResultsError(f"{row_name}: expected one value, found {len(found)}")
        value = found[0]
        corner, _, _, _ = parse_where(value.where, config.corners)
        vdd = float(config.corners[corner]["vdd"])
        post = os.path.join(folder, "spec", "read", run_folder(value.where), "post.log")
        read = read_figures(post)
        if "t_read_us" not in read:
            raise ResultsError(f"{post}: no t_read_us")
        t_read = read["t_read_us"]
        sequencer = flow[flow_name] if flow is not None else 0.0
        total = value.number + sequencer
        energy = total * vdd * t_read / BITS
        rows.append([range_name, corner, clock, number_text(value.number),
                     number_text(sequencer) if flow is not None else "not in this run", number_text(total),
                     number_text(t_read), number_text(vdd), number_text(energy)])
    return rows, flow is not None


# KEY STATISTICS
STATISTICS = {"keys": ("keys drawn", ""), "ones_fraction": ("ones fraction", ""),
              "uniqueness_pct": ("uniqueness, mean distance between keys", "%"),
              "instability_pct": ("native instability, estimate", "%"),
              "noise_rms_uv": ("input-referred noise, estimate from .noise", "uV rms"),
              "noise_density_1khz_nv": ("noise density at 1 kHz, estimate from .noise", "nV/rtHz"),
              "sigma_pair_mv": ("pair offset sigma", "mV"),
              "model_residual_mv": ("model's residual offset", "mV")}


def statistics_rows(folder, corners):
    logs = sorted(glob.glob(os.path.join(folder, "spec", "model_stats", "*", "command.log")))
    rows = []
    for log in logs:
        run = os.path.basename(os.path.dirname(log))
        for name, number in read_figures(log).items():
            label, unit = STATISTICS.get(name, (name, ""))
            rows.append([escape(label), with_unit(number_text(number), unit), escape(run_words(run, corners))])
    return rows


def run_words(folder_name, corners):
    """Corner and range of a run folder name."""
    for corner in sorted(corners, key=len, reverse=True):
        if folder_name == corner or folder_name.startswith(corner + "_"):
            rest = folder_name[len(corner):].lstrip("_")
            match = re.fullmatch(r"fast_range_([01])(?:\.0)?(?:_sample_(\d+))?", rest)
            if match:
                words = [corner, RANGES["fast_range"][int(match.group(1))]]
                return ", ".join(words + ([f"sample {match.group(2)}"] if match.group(2) else []))
            return corner if not rest else f"{corner} {rest}"
    return folder_name


# AREA
def core_outline(folder):
    """Width and height of the checked core layout, or None without it."""
    path = os.path.join(folder, "drc", "checked.gds")
    if not os.path.isfile(path):
        return None
    import gdstk
    tops = gdstk.read_gds(path).top_level()
    if len(tops) != 1:
        raise ResultsError(f"{path}: {len(tops)} top cells")
    (left, bottom), (right, top) = tops[0].bounding_box()
    return right - left, top - bottom


def area_rows(runs):
    if "puf_core" not in runs:
        raise ResultsError("the drawn core's area needs the puf_core configuration")
    core_folder, _, core_figures = runs["puf_core"]
    if "puf_core.area_um2" not in core_figures:
        raise ResultsError("the puf_core report has no puf_core.area_um2")
    core = float(core_figures["puf_core.area_um2"])
    outline = core_outline(core_folder)
    size = f"{outline[0]:.1f} x {outline[1]:.1f} um" if outline else ""
    rows = [["puf_core", "drawn and extracted", size, f"{core:.0f}"]]
    total = core
    flow = flow_figures(runs[next(iter(runs))][0])
    if flow is not None:
        for name in ("die_area_um2", "area_um2"):
            if name not in flow:
                raise ResultsError(f"the flow log has no {name}")
        rows.append(["puf_seq", f"flow die, {flow['area_um2']:.0f} um2 of cells", "", f"{flow['die_area_um2']:.0f}"])
        total += flow["die_area_um2"]
    else:
        rows.append(["puf_seq", "flow not in this run", "", ""])
    try:
        factor, blocks = area_estimate.estimate(core)
    except area_estimate.AreaError as error:
        raise ResultsError(str(error)) from None
    for name, copies, transistors, plates, area in blocks:
        what = f"estimate, {copies} copies" if copies > 1 else "estimate"
        rows.append([name, what, "", f"{area:.0f}"])
        total += area
    rows.append(["macro", "sum" if flow is not None else "sum without puf_seq", "", f"{total:.0f}"])
    return rows, factor


# DOCUMENT
def write_results(configs, signoff, pending, run, source_name):
    table, verdicts, runs = result_rows(configs, signoff, pending)
    main = configs[0]
    main_folder, main_values, _ = runs[main.name]
    supply, with_flow = supply_rows(main, main_folder, main_values)
    verdict_text = ", ".join(f"{name} {verdict}" for name, verdict in verdicts.items())
    parts = [f".. Generated by design/results_table.py from {source_name} ({run}). Do not edit.\n",
             ".. part results\n",
             f"Every figure below comes from the {run}. The sign-off verdicts are {verdict_text}.\n",
             list_table("Results", ["Row", "Kind", "Limit", "Worst", "Values", "Where", "Source", "Status"], table,
                        [14, 8, 10, 9, 18, 12, 10, 19]),
             ".. part supply\n",
             list_table(f"Supply current and energy, {run}",
                        ["Range", "Corner", "Clock", "Macro (uA)", "Sequencer (uA)", "Total (uA)", "Read time (us)",
                         "VDD (V)", "Energy per bit (pJ)"], supply),
             ("" if with_flow else "The flow's power report is not in this run, so the total and the energy "
                                   "leave out the sequencer.\n"),
             ".. part statistics\n"]
    statistics = statistics_rows(main_folder, main.corners)
    if statistics:
        parts.append(list_table(f"Model statistics over many keys, {run}", ["Figure", "Value", "Run"], statistics))
    else:
        parts.append(f"The model's key statistics (model_stats) are not in the {run}.\n")
    spread = []
    for config in configs:
        spread += [[f"``{name}``", where, count, mean, std, worst] for name, where, count, mean, std, worst, _
                   in spread_rows(config, runs[config.name][1])]
    parts += [".. part residual\n",
              list_table(f"Residual offset by corner and range, {run}",
                         ["Row", "Where", "Samples", "Mean (mV)", "Standard deviation (mV)", "Worst (mV)"], spread)
              if spread else f"No residual row is in the {run}.\n"]
    areas, factor = area_rows(runs)
    parts += [".. part area\n",
              list_table(f"Area, {run}", ["Block", "Basis", "Outline", "Area (um2)"], areas),
              f"The estimate scales each block's sum of W x L by {factor:.1f}, the drawn core's own ratio of "
              f"layout area to W x L once its MIM plates are taken out, and each MIM plate by "
              f"{area_estimate.MIM_FACTOR:g}.\n",
              ".. part end\n"]
    return "\n".join(parts)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Results table of the datasheet from one sign-off output")
    parser.add_argument("signoff", nargs="?", default="build/signoff", help="sign-off output folder")
    parser.add_argument("--run", help='the run that made the output, e.g. "CI run of commit 1234567"')
    parser.add_argument("--config", action="append", help="configurations, main one first (default: "
                                                          + ", ".join(CONFIGS) + ")")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--out", default="doc/results.rst")
    parser.add_argument("--spread", action="store_true", help="print the residual's mean, standard deviation and "
                                                               "worst at each corner and range, and write nothing")
    args = parser.parse_args(argv)
    try:
        if not os.path.isdir(args.signoff):
            raise ResultsError(f"no sign-off output {args.signoff}")
        configs = [load_config(path) for path in args.config or CONFIGS]
        if args.spread:
            print_spread(configs, args.signoff)
            return 0
        if not args.run:
            raise ResultsError("give --run, the run that made the output")
        pending = read_pending(os.path.join(ROOT, args.pending) if not os.path.isabs(args.pending) else args.pending)
        text = write_results(configs, args.signoff, pending, args.run, args.signoff)
    except ResultsError as error:
        print(f"results_table: {error}", file=sys.stderr)
        return 1
    with open(args.out, "w") as handle:
        handle.write(text)
    print(f"results_table: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
