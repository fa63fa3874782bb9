import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "adaslope.toml"
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")

CASES = {
    "base": "baseline",
    "named": "ring, V-I and first divider loads doubled",
    "all": "every wire load doubled",
}
CROSSINGS = {
    "slow_cold": "slow, cold",
    "fast_hot": "fast, hot, low supply",
    "passives_high": "passives high, fast transistors",
    "passives_low": "passives low, slow transistors",
}
SOURCE = {"model": "model"}


class StudyError(ValueError):
    pass


# limits

def load(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise StudyError(f"{path}: {error}") from error


def read_limits(path):
    """Spec rows of a configuration and the files it includes, each with its figure, bounds and corners."""
    data = load(path)
    included = data.get("include", [])
    parts = [data] + [load(ROOT / name) for name in ([included] if isinstance(included, str) else included)]
    corners = [corner["name"] for part in parts for corner in part.get("corner", [])]
    rows = []
    for spec in [spec for part in parts for spec in part.get("spec", [])]:
        if "figure" not in spec or "name" not in spec or ("min" not in spec and "max" not in spec):
            raise StudyError(f"{path}: row {spec.get('name', '?')} lacks a figure or a bound")
        bench, _, figure = spec["figure"].partition(".")
        rows.append({
            "name": spec["name"],
            "bench": bench,
            "figure": figure,
            "min": spec.get("min"),
            "max": spec.get("max"),
            "unit": spec.get("unit", ""),
            "stretch": bool(spec.get("stretch", False)),
            "corners": spec.get("corners", corners),
        })
    if not rows:
        raise StudyError(f"{path}: no spec rows")
    return rows


def figures_of(rows, bench):
    """Figures of a bench that some row gates, in the order of the limits file."""
    names = []
    for row in rows:
        if row["bench"] == bench and not row["stretch"] and row["figure"] not in names:
            names.append(row["figure"])
    return names


def gating_rows(rows, bench, figure, corner):
    return [row for row in rows if row["bench"] == bench and row["figure"] == figure
            and not row["stretch"] and corner in row["corners"]]


def margin(row, value):
    """Distance from a value to a row's bound, positive when the row is met."""
    margins = []
    if row["min"] is not None:
        margins.append(value - row["min"])
    if row["max"] is not None:
        margins.append(row["max"] - value)
    return min(margins)


def limit_text(row):
    parts = []
    if row["min"] is not None:
        parts.append(f"at least {row['min']:g}")
    if row["max"] is not None:
        parts.append(f"at most {row['max']:g}")
    return " and ".join(parts) + f" {row['unit']}".rstrip()


# run folders

def table_rows(path, header, what, comments=False):
    """Fields and value of each line of a comma-separated table with the given header, whose value
    field must be a finite number; with comments, lines starting with # are skipped."""
    path = Path(path)
    try:
        lines = [line for line in path.read_text().splitlines() if not (comments and line.startswith("#"))]
    except OSError as error:
        raise StudyError(f"{path}: {what} missing ({error.strerror})") from error
    if not lines or lines[0].split(",") != header:
        raise StudyError(f"{path}: header {lines[0] if lines else 'missing'!r}, expected {','.join(header)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split(",")
        if len(fields) != len(header):
            raise StudyError(f"{path}: line {number} has {len(fields)} fields: {line!r}")
        place = header.index("value")
        try:
            value = float(fields[place])
        except ValueError as error:
            raise StudyError(f"{path}: line {number} value {fields[place]!r} is not a number") from error
        if not math.isfinite(value):
            raise StudyError(f"{path}: line {number} value {fields[place]!r} is not finite")
        rows.append((fields, value))
    return rows


def read_values(path):
    """Rows of a signoff values.csv as (row, where, value)."""
    return [(fields[0], fields[1], value) for fields, value in table_rows(path, VALUES_HEADER, "values file")]


def read_figures(path):
    """Figures a bench printed as "name = number", the last value of each name."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise StudyError(f"{path}: bench log missing ({error.strerror})") from error
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                figures[match.group(1)] = match.group(2)
    return figures


def read_header(path):
    """Corner name, temperature and parameters of a signoff corner header."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise StudyError(f"{path}: header missing ({error.strerror})") from error
    if not lines or not lines[0].startswith("*") or len(lines[0].split()) < 2:
        raise StudyError(f"{path}: no corner line")
    header = {"corner": lines[0].split()[1], "params": {}}
    for number, line in enumerate(lines[1:], 2):
        keyword, _, rest = line.strip().partition(" ")
        try:
            if keyword.lower() == ".temp":
                header["temp"] = float(rest)
            elif keyword.lower() == ".param":
                for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", rest):
                    header["params"][name.lower()] = float(value)
        except ValueError as error:
            raise StudyError(f"{path}: line {number} not understood: {line!r}") from error
    if "temp" not in header or "vdd" not in header["params"]:
        raise StudyError(f"{path}: no .temp or vdd")
    return header


def single(folder, pattern):
    found = sorted(folder.glob(pattern))
    if len(found) != 1:
        raise StudyError(f"{folder}: {len(found)} matches of {pattern}, expected one")
    return found[0]


def read_run(folder, bench, rows):
    """Figures of one signoff sim run of one bench at one corner, or the reason it failed."""
    folder = Path(folder)
    run = {"folder": folder, "bench": bench, "command": None, "figures": {}, "missing": {}}
    log = folder.with_name(folder.name + ".log")
    lines = log.read_text().splitlines() if log.exists() else []
    if lines and lines[0].startswith("$ "):
        run["command"] = lines[0][2:]
    try:
        values = read_values(folder / "spec" / "values.csv")
        where = single(folder / "spec" / bench, "*/header.spice").parent
        run["header"] = read_header(where / "header.spice")
        printed = read_figures(where / "command.log")
    except StudyError as error:
        said = [line.strip() for line in lines[1:] if line.strip()]
        run["failed"] = f"{error}" + (f"; signoff said: {said[-1]}" if said else "")
        return run

    run["printed"] = {name: value for name, value in printed.items()
                      if isinstance(value, float) and math.isfinite(value)}
    corner = run["header"]["corner"]
    judged = {}
    for name, place, value in values:
        matches = [row for row in rows if row["name"] == name]
        if not matches:
            run["failed"] = f"{folder}: values file names an unknown row {name}"
            return run
        if place.split()[:1] != [corner]:
            run["failed"] = f"{folder}: row {name} at {place}, but the run's corner is {corner}"
            return run
        if matches[0]["bench"] == bench:
            judged[matches[0]["figure"]] = value

    # signoff keeps no figure of a command that exits non-zero, and every bench prints cpu_s last
    report = [line.strip() for line in (where / "command.log").read_text().splitlines() if " bench failed: " in line]
    expected = [figure for figure in figures_of(rows, bench) if gating_rows(rows, bench, figure, corner)]
    run["cpu_s"] = printed.get("cpu_s")
    if report or "cpu_s" not in printed or (expected and not any(figure in judged for figure in expected)):
        run["failed"] = report[0] if report else f"no figure of {bench} kept by signoff, see {where / 'command.log'}"
        return run

    names = figures_of(rows, bench) or [name for name in printed if name != "cpu_s"]
    for figure in names:
        if figure in judged:
            run["figures"][figure] = judged[figure]
        elif gating_rows(rows, bench, figure, corner):
            run["missing"][figure] = "not measured"
        elif isinstance(printed.get(figure), float) and math.isfinite(printed[figure]):
            run["figures"][figure] = printed[figure]
        else:
            run["missing"][figure] = "not printed" if figure not in printed else f"printed as {printed[figure]!r}"
    return run


def bench_figures(rows, bench, runs):
    """Figures that rows gate, or for a bench that no row gates, every figure its runs printed."""
    names = figures_of(rows, bench)
    if names:
        return names
    for run in runs:
        names += [name for name in list(run["figures"]) + list(run["missing"]) if name not in names]
    return names


# tables

def decimals(value):
    text = f"{value:.6g}"
    return len(text.split(".")[1]) if "." in text and "e" not in text else 0


def cell(run, figure, corner, rows):
    """Value and margin cells of one figure of one run."""
    if "failed" in run:
        return "failed", "failed"
    if figure in run["missing"] or figure not in run["figures"]:
        return f"failed ({run['missing'].get(figure, 'not printed')})", "failed"
    value = run["figures"][figure]
    places = min(decimals(value), 4)
    gating = gating_rows(rows, run["bench"], figure, corner)
    if not gating:
        return f"{value:.{places}f}", "no limit"
    worst = min(margin(row, value) for row in gating)
    text = f"{worst:+.{places}f}"
    return f"{value:.{places}f}", text if worst >= 0 else f"{text}, missed"


def run_margin(run, figure, corner, rows):
    """Least margin of a figure of a run over the rows that gate it, or None when there is none."""
    if "failed" in run or figure not in run["figures"]:
        return None
    gating = gating_rows(rows, run["bench"], figure, corner)
    if not gating:
        return None
    return min(margin(row, run["figures"][figure]) for row in gating)


def share_lost(base, other):
    """Share of the baseline's margin that a case loses; a baseline already missed loses all of
    any further move away from its limit."""
    if not (math.isfinite(base) and math.isfinite(other)):
        raise StudyError(f"margins {base!r} and {other!r} must be finite")
    lost = base - other
    if base > 0:
        return lost / base
    return math.inf if lost > 0 else 0.0


def losses(runs, rows, benches, cases, corners, bound=0.1):
    """Every figure, corner and case whose margin falls by more than bound of the baseline's."""
    found = []
    for bench in benches:
        bench_runs = [run for key, run in runs.items() if key[0] == bench]
        for figure in bench_figures(rows, bench, bench_runs):
            for corner in corners:
                base = run_margin(runs[bench, "base", corner], figure, corner, rows)
                for case in cases:
                    if case == "base" or base is None:
                        continue
                    other = run_margin(runs[bench, case, corner], figure, corner, rows)
                    share = None if other is None else share_lost(base, other)
                    if share is not None and share > bound:
                        found.append({"bench": bench, "figure": figure, "corner": corner, "case": case,
                                      "base": base, "margin": other, "share": share})
    return found


def read_causes(path):
    """Written causes of the figures that lose margin, keyed BENCH.FIGURE."""
    data = load(path)
    causes = data.get("cause", {})
    if not isinstance(causes, dict) or not all(isinstance(text, str) for text in causes.values()):
        raise StudyError(f"{path}: [cause] must map BENCH.FIGURE to a text")
    return causes


def loss_section(found, causes, failed):
    lines = ["## Margins that fall by more than a tenth", ""]
    if not found:
        lines += ["No figure with a baseline and a doubled-load run loses more than a tenth of its margin.", ""]
    else:
        lines += [
            "Each row is a figure, corner and load case whose margin falls by more than a tenth of its "
            "baseline margin. A figure already missed at baseline is listed when it moves further away.",
            "",
            "| Figure | Bench | Corner | Loads doubled | Baseline margin | Margin | Share lost |",
            "|---|---|---|---|---|---|---|",
        ]
        for item in found:
            share = "all, missed at baseline" if math.isinf(item["share"]) else f"{100 * item['share']:.0f}%"
            lines.append(f"| {item['figure']} | {item['bench']} | {item['corner']} | {CASES[item['case']]} | "
                         f"{item['base']:+.4g} | {item['margin']:+.4g} | {share} |")
        lines += ["", "### Causes", ""]
        for key in dict.fromkeys(f"{item['bench']}.{item['figure']}" for item in found):
            lines += [f"{key}: {causes.get(key, 'no cause written yet.')}", ""]
    if failed:
        lines += ["These runs failed, so their figures are in no comparison: "
                  + ", ".join(sorted(run["folder"].name for run in failed)) + ".", ""]
    return lines


def limit_cell(rows, bench, figure, corner):
    gating = gating_rows(rows, bench, figure, corner)
    if not gating:
        return f"none at {corner}"
    return "; ".join(dict.fromkeys(limit_text(row) for row in gating))


def conditions(run):
    if "header" not in run:
        return "unknown"
    header = run["header"]
    params = header["params"]
    text = f"{header['corner']}, {params['vdd']:g} V, {header['temp']:g} C"
    extra = [f"{name} {value:g}" for name, value in params.items() if name != "vdd"]
    return ", ".join([text] + extra)


def status(run):
    if "failed" in run:
        return f"failed: {run['failed']}"
    if run["missing"]:
        return "ran, with figures missing: " + ", ".join(sorted(run["missing"]))
    return "ran"


def runs_table(runs):
    lines = ["| Run | Command | Conditions | Status | CPU (s) |", "|---|---|---|---|---|"]
    for run in runs:
        cpu = f"{run['cpu_s']:.0f}" if isinstance(run.get("cpu_s"), float) else "not printed"
        command = f"`{run['command']}`" if run["command"] else "unknown"
        lines.append(f"| {run['folder'].name} | {command} | {conditions(run)} | {status(run)} | {cpu} |")
    return lines


def source(bench):
    return SOURCE.get(bench, "schematic")


def wires_document(root, benches, cases, corners, rows, causes=None):
    runs = {}
    for bench in benches:
        for case in cases:
            for corner in corners:
                runs[bench, case, corner] = read_run(Path(root) / f"{bench}-{case}-{corner}", bench, rows)

    lines = [
        "# Wire-load study",
        "",
        "Nothing analog is drawn on ASAP7, so the effect of layout is estimated by doubling wire loads. "
        "Each bench is run at each corner three times: with the nominal wire loads, with the loads of the ring "
        "nodes, the V-I converter output and the first divider stage doubled (wire_ring, wire_vi and "
        "wire_tspc set to 2), and with every wire load doubled (wire set to 2). "
        "The margin is the distance from the figure to its limit in the figure's unit, positive when the row is met. "
        "Figures of the model bench come from the model fitted to the block benches of the same run, "
        "and the others from the schematic. The duty bench's bandwidth and phase margin over the seeds "
        "take each seed's oscillator gain and pump current from the run, and the loop filter and phase "
        "detector from the corner's parameter file, which was fitted with the nominal wire loads.",
        "",
        f"This file is generated by `make wires` from the runs listed under Runs, one run folder "
        f"`{root}/BENCH-CASE-CORNER` for each figure's bench, case and corner.",
        "",
    ]
    for corner in corners:
        lines += [f"## Corner {corner}", ""]
        head = "| Figure | Bench, source | Limit |"
        rule = "|---|---|---|"
        for case in cases:
            head += f" {CASES[case]} | margin |"
            rule += "---|---|"
        lines += [head, rule]
        for bench in benches:
            bench_runs = [run for key, run in runs.items() if key[0] == bench]
            for figure in bench_figures(rows, bench, bench_runs) or ["no figure printed"]:
                line = f"| {figure} | {bench}, {source(bench)} | {limit_cell(rows, bench, figure, corner)} |"
                for case in cases:
                    value, room = cell(runs[bench, case, corner], figure, corner, rows)
                    line += f" {value} | {room} |"
                lines.append(line)
        lines.append("")
    found = losses(runs, rows, benches, cases, corners)
    failed = [run for run in runs.values() if "failed" in run]
    lines += loss_section(found, causes or {}, failed)
    lines += ["## Runs", ""] + runs_table(list(runs.values())) + [""]
    return "\n".join(lines), list(runs.values()), [item for item in found
                                                    if f"{item['bench']}.{item['figure']}" not in (causes or {})]


def crossings_document(root, benches, crossings, rows):
    runs = {}
    for bench in benches:
        for crossing in crossings:
            runs[bench, crossing] = read_run(Path(root) / f"{bench}-{crossing}", bench, rows)

    lines = [
        "# Corner crossings",
        "",
        "Each block's shortest bench is run once at the crossings of process, supply, temperature and "
        "passive spread that the specification's ranges allow, outside the sign-off corners. "
        "The vco bench covers the bias, the V-I converter, the ring, the divide-by-2 and the output buffer, "
        "the duty bench the ring's open duty, band service and loop gain under mismatch, the buffer bench "
        "the output buffer's corrected duty and settling from its corrector's reset state, the buffer bench "
        "under mismatch its corrected duty and passed edges over 30 seeds, the preset bench the pump and the loop filter, "
        "and the model bench the phase detector and the divider, whose block benches run inside it. "
        "The loop bench closes the loop on transistors at 7 GHz in the band that the search picks on the "
        "crossing's own parameter file, for the spur, the static phase error, the drift, the supply and the "
        "model's agreement. "
        "The margin is the distance from the figure to its limit in the figure's unit, positive when the row is met, "
        "and a row's limit is that of the sign-off corner whose transistors the crossing uses.",
        "",
        f"This file is generated by `make crossings` from the runs listed under Runs, one run folder "
        f"`{root}/BENCH-CROSSING` for each figure's bench and crossing, and doc/crossings.csv records the "
        f"summary figures of every complete run for the datasheet.",
        "",
        "| Crossing | Conditions |",
        "|---|---|",
    ]
    for crossing in crossings:
        found = [runs[bench, crossing] for bench in benches if "header" in runs[bench, crossing]]
        lines.append(f"| {CROSSINGS[crossing]} | {conditions(found[0]) if found else 'no run'} |")
    lines.append("")

    head = "| Figure | Bench, source |"
    rule = "|---|---|"
    for crossing in crossings:
        head += f" {CROSSINGS[crossing]} | limit | margin |"
        rule += "---|---|---|"
    lines += ["## Figures", "", head, rule]
    for bench in benches:
        bench_runs = [run for key, run in runs.items() if key[0] == bench]
        for figure in bench_figures(rows, bench, bench_runs) or ["no figure printed"]:
            line = f"| {figure} | {bench}, {source(bench)} |"
            for crossing in crossings:
                run = runs[bench, crossing]
                corner = run["header"]["corner"] if "header" in run else None
                value, room = cell(run, figure, corner, rows)
                limit = limit_cell(rows, bench, figure, corner) if corner else "unknown"
                line += f" {value} | {limit} | {room} |"
            lines.append(line)
    lines += ["", "## Runs", ""] + runs_table(list(runs.values())) + [""]
    return "\n".join(lines), list(runs.values())


RECORD_HEADER = ["run", "bench", "place", "conditions", "figure", "value"]


# a summary figure has no index but the targets and the end bands, so seeds, codes and devices stay
# in the run folders
SUMMARY = re.compile(r"4ghz|7ghz|band0|band7")


def summary(name):
    return not re.search(r"\d", SUMMARY.sub("", name))


def record(runs, generator, tree):
    """The summary figures that each complete run printed, one line a figure, for later documents."""
    lines = [f"# generated by {generator} from runs on the tree of {tree}, do not edit", ",".join(RECORD_HEADER)]
    for run in runs:
        if "failed" in run:
            continue
        place = run["folder"].name.split("-", 1)[1]
        for name, value in run["printed"].items():
            if not summary(name):
                continue
            lines.append(",".join([run["folder"].name, run["bench"], place, conditions(run).replace(",", ";"),
                                   name, f"{value:.6g}"]))
    return "\n".join(lines) + "\n"


def read_record(path):
    """Figures of a record as {(bench, place): {figure: value}} and each run's conditions."""
    figures, conditions_of = {}, {}
    for fields, value in table_rows(path, RECORD_HEADER, "record", comments=True):
        figures.setdefault((fields[1], fields[2]), {})[fields[4]] = value
        conditions_of[fields[2]] = fields[3].replace(";", ",")
    return figures, conditions_of


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("study", choices=["wires", "crossings"])
    parser.add_argument("target", type=Path)
    parser.add_argument("--runs", type=Path, required=True)
    parser.add_argument("--benches", nargs="+", required=True)
    parser.add_argument("--cases", nargs="+", choices=list(CASES), default=list(CASES))
    parser.add_argument("--corners", nargs="+", default=["tt", "ss", "ff"])
    parser.add_argument("--crossings", nargs="+", choices=list(CROSSINGS), default=list(CROSSINGS))
    parser.add_argument("--limits", type=Path, default=LIMITS)
    parser.add_argument("--causes", type=Path)
    parser.add_argument("--record", type=Path, help="also write every printed figure of the complete runs here")
    parser.add_argument("--tree", default="the working tree", help="the commit that the runs were made on")
    args = parser.parse_args(argv)

    rows = read_limits(args.limits)
    uncaused = []
    if args.study == "wires":
        causes = read_causes(args.causes) if args.causes else {}
        text, runs, uncaused = wires_document(args.runs, args.benches, args.cases, args.corners, rows, causes)
    else:
        text, runs = crossings_document(args.runs, args.benches, args.crossings, rows)
    args.target.parent.mkdir(parents=True, exist_ok=True)
    args.target.write_text(text)
    if args.record:
        args.record.write_text(record(runs, f"make {args.study} (benches/study.py)", args.tree))

    failed = [run for run in runs if "failed" in run or run["missing"]]
    for run in failed:
        print(f"{run['folder'].name}: {status(run)}", file=sys.stderr)
    for key in dict.fromkeys(f"{item['bench']}.{item['figure']}" for item in uncaused):
        print(f"{key}: loses more than a tenth of its margin and has no cause written", file=sys.stderr)
    print(f"wrote {args.target}: {len(runs) - len(failed)} of {len(runs)} runs complete")
    return 1 if failed or uncaused else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except StudyError as error:
        print(f"study failed: {error}", file=sys.stderr)
        sys.exit(1)
