# Alpnull datasheet
import argparse
import csv
import glob
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import tomllib

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import results_table  # noqa: E402

CORNERS = results_table.CORNERS
TYPICAL = "tt_1v80_27c"
CONFIGURATIONS = [("alpnull", "signoff/alpnull.toml"), ("npath", "signoff/npath.toml"),
                  ("chopper", "signoff/chopper.toml")]
COLOURS = {"tt_1v80_27c": "#1f5fa8", "ss_1v62_0c": "#c0392b", "ff_1v98_70c": "#2e8b3d"}
SPARE_COLOURS = ["#8e44ad", "#d35400", "#16a085"]
WIDTH, HEIGHT = 640, 400
UNITS = [("_nv", "nV/rtHz"), ("_mvpp", "mVpp"), ("_mv", "mV"), ("_uv", "uV"), ("_v", "V"),
         ("_db", "dB"), ("_ns", "ns"), ("_us", "us"), ("_ms", "ms"), ("_ua", "uA"), ("_ohm", "ohm"),
         ("_hz", "Hz"), ("_pct", "%"), ("_deg", "deg"), ("_code", ""), ("_ok", "")]
CURVES = {
    "model_frequency": ["corner", "frequency_hz", "gain_db"],
    "model_amplitude": ["corner", "amplitude_mvpp", "gain_db", "thd_pct"],
    "model_spectrum": ["corner", "frequency_hz", "output_dbv"],
    "model_residual": ["corner", "offset_mv", "code", "residual_mv"],
    "noise_density": ["corner", "frequency_hz", "density_nv_rthz"],
}
PLOTS = [
    ("model_frequency", "gain", "Closed-loop gain against frequency", "frequency_hz",
     [("gain_db", "gain (dB)", False)], "frequency (Hz)", True),
    ("model_spectrum", "spectrum", "Output spectrum with the 1 mV input", "frequency_hz",
     [("output_dbv", "output (dBV)", False)], "frequency (Hz)", True),
    ("model_amplitude", "amplitude", "Gain and distortion against input amplitude", "amplitude_mvpp",
     [("gain_db", "gain (dB)", False), ("thd_pct", "THD (%)", False)], "input amplitude (mVpp)", True),
    ("model_residual", "residual", "Calibration against OTA offset", "offset_mv",
     [("residual_mv", "residual (mV)", False), ("code", "trim code", False)], "OTA offset before trim (mV)",
     False),
    ("noise_density", "noise", "Input noise density of the parked amplifier, .noise estimate", "frequency_hz",
     [("density_nv_rthz", "density (nV/rtHz)", True)], "frequency (Hz)", True),
]
NOISE_SOURCE = ("schematic with chopper and npath extracted. The density is an estimate from .noise on the "
                "parked amplifier (run low, choppers straight, no clock), so its rise at low frequency is "
                "flicker noise that chopping moves up to 40 kHz in operation")

# Conditions that a row's bench sets but its limit's wording leaves out, and a sentence that goes with them
ROW_CONDITIONS = {
    "ripple": ("zero differential input",
               "A signal adds output content at the chopping frequency that this figure leaves out."),
}
VALUE = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE_LINE = re.compile(r"^(\w+) ([^:]+?)( mismatch)?: (.*)$")
FIELD = re.compile(rf"^(\w+)=({VALUE})(?:\.\.({VALUE}))?(?:\(sigma ({VALUE})\))?$")
ROW_LINE = re.compile(r"^row (\w+), ([^:]+): (\S+) ?(.*?) \((.*)\) at (.+?)"
                      r"(?:; (\d+) values from (\S+) to (\S+))?$")
NOT_SIGNOFF = re.compile(r"^Not a sign-off\. Schematic of (.*?); runs in (\S+)$")


class DatasheetError(Exception):
    pass


def progress(text):
    print(f"datasheet: {text}", file=sys.stderr, flush=True)


def number(value):
    return results_table.number(value)


def unit_of(name):
    if re.search(r"gm\d*_us$", name):
        return "uS"
    for suffix, unit in UNITS:
        if name.endswith(suffix):
            return unit
    return None


def corner_of(where):
    return where.split()[0]


def corner_order(corner):
    return CORNERS.index(corner) if corner in CORNERS else len(CORNERS)


def cell(text):
    return str(text).replace("|", "\\|")


def failed_text(status):
    return "" if status == 0 else f" (failed, exit status {status})"


# Configurations and their decks

def library_cells(config):
    with open(config, "rb") as handle:
        data = tomllib.load(handle)
    cells = set(data.get("library", {}).get("cells", []))
    include = data.get("include")
    for path in [include] if isinstance(include, str) else include or []:
        cells |= library_cells(path)
    return cells


def deck_title(deck):
    with open(deck) as handle:
        return handle.readline().lstrip("* ").strip()


def config_of_folder(folder):
    """Find the configuration of a signoff sim folder such as build/signoff/records.sim.cmstep/spec."""
    name = os.path.basename(os.path.dirname(folder.rstrip("/"))).split(".")[0]
    for directory in ("signoff", "benches"):
        path = os.path.join(directory, f"{name}.toml")
        if os.path.isfile(path):
            return path
    raise DatasheetError(f"no configuration {name}.toml in signoff/ or benches/ for {folder}")


def source_text(extracted):
    if extracted:
        return f"schematic, {' and '.join(sorted(extracted))} extracted"
    return "schematic"


def row_source(figure, netlists, held, drawn):
    """Name the netlist of a row as results_table.py does, with the model and logic named too."""
    bench = figure.split(".")[0]
    if bench == "model":
        return "model"
    if bench in ("rtl", "flow"):
        return "logic"
    if "layout" in netlists:
        return "extracted layout"
    extracted = set(drawn.get(bench, []))

    # signoff marks a bench of drawn cells in a models configuration as configured
    if "configured" in netlists and extracted and extracted >= held.get(bench, set()):
        return "extracted layout"
    return source_text(extracted)


# Values left by make check

def read_values(path):
    if not os.path.isfile(path):
        raise DatasheetError(f"no {path}; make check leaves it")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise DatasheetError(f"{path} has the columns {reader.fieldnames}")
        for line_number, line in enumerate(reader, start=2):
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise DatasheetError(f"{path} line {line_number} has no number: {line['value']}")
            if not math.isfinite(value):
                raise DatasheetError(f"{path} line {line_number} is not finite: {line['value']}")
            values.setdefault(line["row"], []).append((line["where"], value, line["netlist"]))
    return values


def is_sample(where):
    return re.search(r"\bsample \d+$", where) is not None


def summarise(points, sampled=False, mismatch=None):
    """Fill min, typical, max and mismatch from (corner, value, is_sample) points."""
    if not points:
        return {"min": "not run", "typical": "not run", "max": "not run",
                "mismatch": "not run" if sampled else "not sampled"}
    numbers = [value for _, value, _ in points]
    typical = [value for corner, value, _ in points if corner == TYPICAL]
    samples = [value for _, value, sample in points if sample]
    entry = {"min": number(min(numbers)), "max": number(max(numbers))}
    if mismatch:
        entry["typical"], entry["mismatch"] = "not recorded", mismatch
        return entry
    if not typical:
        entry["typical"] = "n/a" if all(corner not in CORNERS for corner, _, _ in points) else "not run"
    elif len(typical) == 1:
        entry["typical"] = number(typical[0])
    elif samples:
        entry["typical"] = f"{number(sum(typical) / len(typical))} (mean)"
    else:
        entry["typical"] = f"{number(min(typical))} to {number(max(typical))}"
    if samples:
        corners = sorted({corner for corner, _, sample in points if sample}, key=corner_order)
        entry["mismatch"] = (f"{number(min(samples))} to {number(max(samples))}, {len(samples)} samples "
                             + (f"over {len(corners)} corners" if len(corners) > 1 else f"at {corners[0]}"))
    else:
        entry["mismatch"] = "not sampled"
    return entry


def limit_with_verdict(row, numbers):
    text = results_table.limit_text(row)
    low, high = row.get("min"), row.get("max")
    if numbers and ((low is not None and min(numbers) < low) or (high is not None and max(numbers) > high)):
        text += ", missed"
    return text


def conditions_text(parameter, conditions):
    """Join a row's conditions, with the bench conditions and sentence of ROW_CONDITIONS last."""
    extra, sentence = ROW_CONDITIONS.get(parameter, (None, None))
    text = "; ".join(part for part in conditions + [extra] if part)
    return f"{text}. {sentence}" if sentence else text


def missing_corners(found, judged):
    missing = [corner for corner in judged if corner not in found]
    return f"no value at {', '.join(missing)}" if found and missing else ""


def ci_rows(name, config, values):
    rows, benches, cells = results_table.load_config(config)
    drawn = results_table.drawn_cells(benches, cells)
    library = library_cells(config)
    held = {bench: results_table.deck_cells(table["deck"]) & library
            for bench, table in benches.items() if "deck" in table}
    entries = []
    for row in rows:
        judged = row.get("corners") or CORNERS
        found = [item for item in values.get(row["name"], []) if corner_of(item[0]) in judged]
        conditions = [row.get("about", "")]
        if row.get("at"):
            conditions.append("at " + ", ".join(
                f"{key} = {', '.join(map(str, value if isinstance(value, list) else [value]))}"
                for key, value in row["at"].items()))
        if judged != CORNERS:
            conditions.append(f"{', '.join(judged)} only")
        conditions.append(missing_corners({corner_of(where) for where, _, _ in found}, judged))
        entry = summarise([(corner_of(where), value, is_sample(where)) for where, value, _ in found],
                          sampled=bool(row.get("samples")))
        entry.update(parameter=row["name"], conditions=conditions_text(row["name"], conditions),
                     unit=row.get("unit", ""), limit=limit_with_verdict(row, [item[1] for item in found]),
                     source=row_source(row.get("figure", ""), {item[2] for item in found}, held, drawn),
                     run=f"CI, {name}")
        entries.append(entry)
    return entries


# Records in runs/

def read_lines(path):
    with open(path) as handle:
        lines = [line.rstrip("\n") for line in handle]
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise DatasheetError(f"{path} is empty")
    match = re.fullmatch(r"exit status (\d+)", lines[-1].strip())
    if not match:
        raise DatasheetError(f"{path} does not end with its exit status")
    return lines[:-1], int(match.group(1))


def read_simulation_record(path):
    """Parse a record of signoff sim output into its figures, judged rows and closing note."""
    lines, status = read_lines(path)
    record = {"path": path, "status": status, "figures": [], "rows": {}, "wheres": [],
              "schematic": None, "folder": None, "crossings": [], "unread": []}
    for line in lines:
        if not line.strip():
            continue
        if line.startswith("crossing "):
            record["crossings"].append(line[len("crossing "):].strip())
            continue

        # Keep the first verdict that is not met, since a row repeats at every crossing
        match = ROW_LINE.match(line)
        if match:
            name, verdict, _, unit, limit, where, count, _, _ = match.groups()
            earlier = record["rows"].get(name)
            if earlier and not earlier["verdict"].startswith("met"):
                verdict = earlier["verdict"]
            record["rows"][name] = {"verdict": verdict, "unit": unit, "limit": limit, "where": where,
                                    "count": int(count) if count else None}
            continue

        match = NOT_SIGNOFF.match(line)
        if match:
            record["schematic"], record["folder"] = match.groups()
            continue

        match = FIGURE_LINE.match(line)
        if match and "=" in match.group(4):
            bench, where, mismatch, text = match.groups()
            fields = [FIELD.match(field.strip()) for field in text.split(", ")]
            if all(fields):
                if where not in record["wheres"]:
                    record["wheres"].append(where)
                for field in fields:
                    name, low, high, sigma = field.groups()
                    record["figures"].append({
                        "bench": bench, "where": where, "name": name, "mismatch": bool(mismatch),
                        "values": [float(low)] + ([float(high)] if high else []),
                        "sigma": float(sigma) if sigma else None})
                continue
        record["unread"].append(line)

    # A failed run leaves its error text, which is shown; a passed one must read in full
    if record["unread"] and status == 0:
        raise DatasheetError(f"{path}: unread line: {record['unread'][0]}")
    return record


def record_extracted(record, config):
    """Return the drawn cells that a record's run simulated from their layout, or None where it cannot tell."""
    if record["schematic"] is None:
        return None
    match = re.fullmatch(r"(.*?)(?: and (\d+) more)?", record["schematic"])
    named = {name.strip() for name in match.group(1).split(",")}
    count = len(named) + int(match.group(2) or 0)

    # Compare the count of schematic cells with the cells that the record's benches hold
    _, benches, cells = results_table.load_config(config)
    library = library_cells(config)
    used = set()
    for bench in {figure["bench"] for figure in record["figures"]}:
        deck = benches.get(bench, {}).get("deck")
        if deck:
            used |= results_table.deck_cells(deck) & library
    candidates = {cell["name"] for cell in cells if cell.get("layout")} & used - named
    return candidates if len(used) - count == len(candidates) else None


def readme_records(readme):
    """Map each record file to the make target and circuit of the README's table of records."""
    circuits = {}
    for line in readme.splitlines():
        match = re.match(r"^\| `(make [^`]+)` \((runs/[^)]+)\) \| ([^|]+) \|", line)
        if match:
            circuits[match.group(2)] = (match.group(1), match.group(3).strip())
    return circuits


def mismatch_text(figure, count):
    values = figure["values"]
    spread = (f"{number(min(values))} to {number(max(values))}" if len(values) > 1
              else f"{number(values[0])} in every sample")
    text = f"{spread}, {f'{count} samples' if count else 'sample count not recorded'} at {figure['where']}"
    if figure["sigma"] is not None:
        text += f", sigma {number(figure['sigma'])}"
    return text


def record_rows(label, record, config):
    rows, benches, _ = results_table.load_config(config)
    library = library_cells(config)
    by_name = {row["name"]: row for row in rows}
    by_figure = {row["figure"]: row for row in rows if "figure" in row}
    extracted = record_extracted(record, config)
    corners_only = all(where in CORNERS for where in record["wheres"])

    # Count the samples of each mismatch line from the rows judged on it
    counts = {}
    for name, judged in record["rows"].items():
        if name in by_name and judged["count"]:
            counts[(by_name[name]["figure"].split(".")[0], corner_of(judged["where"]))] = judged["count"]

    groups = {}
    for figure in record["figures"]:
        groups.setdefault((figure["bench"], figure["name"]), []).append(figure)
    entries = []
    for (bench, name), figures in groups.items():
        row = by_figure.get(f"{bench}.{name}")
        judged = record["rows"].get(row["name"]) if row else None
        unit = judged["unit"] if judged else unit_of(name)
        if unit is None:
            continue

        # Gather the values, with the crossings kept apart from the corners
        points, mismatch = [], None
        for figure in figures:
            corner = figure["where"] if corners_only else f"crossing {figure['where']}"
            points += [(corner, value, figure["mismatch"]) for value in figure["values"]]
            if figure["mismatch"]:
                mismatch = mismatch_text(figure, counts.get((bench, corner_of(figure["where"]))))
        entry = summarise(points, mismatch=mismatch)

        wheres = sorted({figure["where"] for figure in figures}, key=corner_order)
        if not corners_only:
            where_text = f"{len(wheres)} range crossings"
        else:
            where_text = "three corners" if len(wheres) == 3 else ", ".join(wheres)
        deck = benches.get(bench, {}).get("deck")
        conditions = [deck_title(deck) if deck and os.path.isfile(deck) else f"bench {bench}", where_text]
        if extracted is None:
            source = "schematic, extraction not stated"
        else:
            source = source_text(extracted & (results_table.deck_cells(deck) & library if deck else set()))
        limit = "none"
        if judged:
            limit = results_table.limit_text(row)
            if not judged["verdict"].startswith("met"):
                limit += f", {judged['verdict']}"
        elif row:
            limit = results_table.limit_text(row) + ", not judged in this record"
        parameter = row["name"] if judged else f"{bench}.{name}"
        entry.update(parameter=parameter, conditions=conditions_text(parameter, conditions),
                     unit=unit, limit=limit, source=source, run=label + failed_text(record["status"]))
        entries.append(entry)
    return entries


def read_curve_record(path, columns):
    """Read a record of comment lines, one header line and rows of numbers after the corner."""
    lines, status = read_lines(path)
    comments = [line[1:].strip() for line in lines if line.startswith("#")]
    body = [line for line in lines if line.strip() and not line.startswith("#")]
    if not body or body[0].split() != columns:
        raise DatasheetError(f"{path} has the header {body[0] if body else 'none'}, expected {' '.join(columns)}")
    rows = []
    for line in body[1:]:
        fields = line.split()
        if len(fields) != len(columns):
            raise DatasheetError(f"{path}: {line!r} has {len(fields)} fields, expected {len(columns)}")
        try:
            values = [float(field) for field in fields[1:]]
        except ValueError:
            raise DatasheetError(f"{path}: {line!r} holds a field that is not a number")
        if not all(math.isfinite(value) for value in values):
            raise DatasheetError(f"{path}: {line!r} holds a value that is not finite")
        rows.append([fields[0]] + values)
    return {"comments": comments, "rows": rows, "status": status, "path": path,
            "label": generated_by(comments) or f"record {os.path.basename(path)}"}


def read_model_record(path):
    lines, status = read_lines(path)
    comments = [line[1:].strip() for line in lines if line.startswith("#")]
    figures, corner = {}, None
    for line in lines:
        if not line.strip() or line.startswith("#"):
            continue
        match = re.fullmatch(r"corner (\S+)", line.strip())
        if match:
            corner = match.group(1)
            continue
        match = re.fullmatch(rf"\s*([A-Za-z_][\w.]*)\s*=\s*({VALUE})\s*", line)
        if match and corner:
            figures.setdefault(match.group(1), []).append((corner, float(match.group(2))))
            continue
        if status == 0:
            raise DatasheetError(f"{path}: unread line: {line}")
    return {"comments": comments, "figures": figures, "status": status, "path": path,
            "label": generated_by(comments) or "record model.txt"}


def generated_by(comments):
    for comment in comments:
        match = re.fullmatch(r"generated by (make \S+) at commit (.+)", comment)
        if match:
            return f"{match.group(1)}, commit {match.group(2)}"
    return None


def model_rows(record, spec_rows, transistors):
    by_figure = {row["figure"]: row for row in spec_rows if "figure" in row}
    entries = []
    for name, points in record["figures"].items():
        figure = name if name.startswith("model.") else f"model.{name}"
        short = figure.split(".", 1)[1]
        row = by_figure.get(figure)
        corners = {corner for corner, _ in points}
        conditions = [row.get("about", "") if row else "", "three corners" if corners == set(CORNERS)
                      else ", ".join(sorted(corners, key=corner_order)), missing_corners(corners, CORNERS)]
        entry = summarise([(corner, value, False) for corner, value in points])
        entry.update(parameter=row["name"] if row else figure,
                     conditions="; ".join(text for text in conditions if text),
                     unit=row.get("unit", "") if row else (unit_of(short) or ""),
                     limit=limit_with_verdict(row, [value for _, value in points]) if row else "none",
                     source=transistors if short.startswith("transistor") else "model",
                     run=record["label"] + failed_text(record["status"]))
        entries.append(entry)
    return entries


def mc_samples(record, runs):
    """Return the amplifier offset of every sample of make mc once it agrees with the record, or a reason."""
    judged = record["rows"].get("amp_offset")
    summary = next((figure for figure in record["figures"] if figure["name"] == "amp_offset_uv"), None)
    if not judged or not judged["count"] or not summary:
        return None, "the record holds no amp_offset row"
    candidates = [os.path.join(runs, os.path.splitext(os.path.basename(record["path"]))[0] + ".csv")]
    if record["folder"]:
        candidates.append(os.path.join(record["folder"], "values.csv"))
    for path in candidates:
        if not os.path.isfile(path):
            continue
        values = [value for _, value, _ in read_values(path).get("amp_offset", [])]
        if (len(values) == judged["count"]
                and math.isclose(min(values), summary["values"][0], rel_tol=2e-4)
                and math.isclose(max(values), summary["values"][-1], rel_tol=2e-4)):
            return values, path
        progress(f"{path} does not agree with {record['path']}, so it is not used")
    return None, (f"the record keeps only the range and sigma of its {judged['count']} samples, "
                  "and no values.csv of that run was found")


# Plots

def nice_ticks(low, high, count=6):
    if high <= low:
        low, high = low - 0.5, high + 0.5
    raw = (high - low) / count
    magnitude = 10 ** math.floor(math.log10(raw))
    step = next(m * magnitude for m in (1, 2, 2.5, 5, 10) if m * magnitude >= raw)
    ticks = [round(k * step, 12) for k in range(math.floor(low / step), math.ceil(high / step - 1e-9) + 1)]
    return ticks


def log_axis(low, high):
    """Return the bounds of a logarithmic axis on 1, 2 and 5 steps, and its ticks."""
    if low <= 0:
        raise DatasheetError("a logarithmic axis got a value that is not positive")
    steps = [m * 10.0 ** k for k in range(math.floor(math.log10(low)) - 1, math.ceil(math.log10(high)) + 1)
             for m in (1, 2, 5)]
    axis_low = max(step for step in steps if step <= low * (1 + 1e-9))
    axis_high = min(step for step in steps if step >= high * (1 - 1e-9))
    if axis_high <= axis_low:
        axis_high = next(step for step in steps if step > axis_low)
    decades = math.log10(axis_high / axis_low)
    ticks = [step for step in steps if axis_low <= step <= axis_high
             and (decades <= 2.5 or math.isclose(math.log10(step), round(math.log10(step))))]
    return axis_low, axis_high, ticks


def tick_label(value, log):
    if log:
        for scale, suffix in ((1e6, "M"), (1e3, "k")):
            if abs(value) >= scale:
                return f"{value / scale:g}{suffix}"
    return f"{value:g}"


def escape(text):
    return text.replace("&", "&amp;").replace("<", "&lt;").replace(">", "&gt;")


class Plot:
    """A 640 by 400 SVG of one or two stacked panels on one x axis."""

    def __init__(self, title, x_label, x_log=False):
        self.title, self.x_label, self.x_log = title, x_label, x_log
        self.panels = []
        self.bars = None
        self.legend = []
        self.area = (0, HEIGHT)
        self.ink = 0.0

    def panel(self, y_label, series, y_log=False):
        self.panels.append({"label": y_label, "series": series, "log": y_log})

    def histogram(self, y_label, groups, edges):
        self.bars = (groups, edges)
        self.panels.append({"label": y_label, "series": [], "log": False})

    def svg(self, with_text=True):
        parts = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{WIDTH}" height="{HEIGHT}" '
                 f'viewBox="0 0 {WIDTH} {HEIGHT}">',
                 f'<rect x="0" y="0" width="{WIDTH}" height="{HEIGHT}" fill="white"/>']
        texts = []

        def text(x, y, content, size=12, anchor="start", weight="normal"):
            texts.append(f'<text x="{x:.1f}" y="{y:.1f}" font-family="DejaVu Sans" font-size="{size}" '
                         f'font-weight="{weight}" text-anchor="{anchor}" fill="black">{escape(content)}</text>')

        # ImageMagick's own SVG renderer drops a stroke that does not set its opacity
        def line(x1, y1, x2, y2, colour="black", width=1.0):
            parts.append(f'<line x1="{x1:.1f}" y1="{y1:.1f}" x2="{x2:.1f}" y2="{y2:.1f}" stroke="{colour}" '
                         f'stroke-width="{width}" stroke-opacity="1"/>')

        text(WIDTH / 2, 22, self.title, size=14, anchor="middle", weight="bold")
        left, right, top, bottom = 78, WIDTH - 20, 54, HEIGHT - 52
        self.area, self.ink = (top, bottom), 0.0
        gap = 30
        height = (bottom - top - gap * (len(self.panels) - 1)) / len(self.panels)

        # Scale the x axis
        x_values = [x for panel in self.panels for _, points in panel["series"] for x, _ in points]
        if self.bars:
            x_values += [self.bars[1][0], self.bars[1][-1]]
        if self.x_log:
            x_low, x_high, x_ticks = log_axis(min(x_values), max(x_values))
        else:
            x_ticks = nice_ticks(min(x_values), max(x_values))
            x_low, x_high = x_ticks[0], x_ticks[-1]

        def to_x(value):
            if self.x_log:
                return left + math.log10(value / x_low) / math.log10(x_high / x_low) * (right - left)
            return left + (value - x_low) / (x_high - x_low) * (right - left)

        for index, panel in enumerate(self.panels):
            panel_top = top + index * (height + gap)
            panel_bottom = panel_top + height

            # Scale the y axis of this panel
            if self.bars:
                groups, edges = self.bars
                y_values = [0.0] + [sum(counts[i] for _, counts in groups) for i in range(len(edges) - 1)]
            else:
                y_values = [y for _, points in panel["series"] for _, y in points]
            if panel["log"]:
                y_low, y_high, y_ticks = log_axis(min(y_values), max(y_values))
            else:
                y_ticks = nice_ticks(min(y_values), max(y_values), 5)
                y_low, y_high = y_ticks[0], y_ticks[-1]

            def to_y(value, panel_top=panel_top, panel_bottom=panel_bottom, y_low=y_low, y_high=y_high,
                     log=panel["log"]):
                if log:
                    share = math.log10(value / y_low) / math.log10(y_high / y_low)
                else:
                    share = (value - y_low) / (y_high - y_low)
                return panel_bottom - share * (panel_bottom - panel_top)

            # Draw the grid and axes
            for tick in y_ticks:
                line(left, to_y(tick), right, to_y(tick), "#d0d0d0")
                text(left - 6, to_y(tick) + 4, tick_label(tick, panel["log"]), size=11, anchor="end")
            for tick in x_ticks:
                line(to_x(tick), panel_top, to_x(tick), panel_bottom, "#d0d0d0")
                if index == len(self.panels) - 1:
                    text(to_x(tick), bottom + 16, tick_label(tick, self.x_log), size=11, anchor="middle")
            line(left, panel_bottom, right, panel_bottom)
            line(left, panel_top, left, panel_bottom)
            text(left - 70, panel_top - 8, panel["label"], size=11)

            # Draw the bars, stacked by corner
            if self.bars:
                groups, edges = self.bars
                stacked = [0] * (len(edges) - 1)
                for colour, counts in groups:
                    for i, count in enumerate(counts):
                        if count:
                            x1, x2 = to_x(edges[i]) + 1, to_x(edges[i + 1]) - 1
                            y1, y2 = to_y(stacked[i] + count), to_y(stacked[i])
                            parts.append(f'<rect x="{x1:.1f}" y="{y1:.1f}" width="{x2 - x1:.1f}" '
                                         f'height="{y2 - y1:.1f}" fill="{colour}"/>')
                            stacked[i] += count
                            self.ink += (x2 - x1) * (y2 - y1)

            # Draw the curves, a long spectrum as its lowest and highest point in each pixel column
            for colour, points in panel["series"]:
                coordinates = thin([(to_x(x), to_y(y)) for x, y in points])
                self.ink = max(self.ink, len(centre_pixels(coordinates)))
                for (x1, y1), (x2, y2) in zip(coordinates, coordinates[1:]):
                    line(x1, y1, x2, y2, colour, 2)
                if len(coordinates) == 1:
                    x, y = coordinates[0]
                    line(x - 3, y, x + 3, y, colour, 2)

        text((left + right) / 2, HEIGHT - 14, self.x_label, size=12, anchor="middle")

        # Put the legend in one row above the first panel
        x = right
        for colour, name in reversed(self.legend):
            x -= 22 + 7 * len(name)
            parts.append(f'<rect x="{x:.1f}" y="{top - 16:.1f}" width="14" height="8" fill="{colour}"/>')
            text(x + 18, top - 8, name, size=11)

        return "\n".join(parts + (texts if with_text else []) + ["</svg>"]) + "\n"


def thin(coordinates):
    if len(coordinates) <= 2 * WIDTH:
        return coordinates
    columns = {}
    for x, y in coordinates:
        columns.setdefault(int(x), []).append((x, y))
    thinned = []
    for column in sorted(columns):
        group = columns[column]
        low, high = min(group, key=lambda point: point[1]), max(group, key=lambda point: point[1])
        thinned += sorted({low, high})
    return thinned


def centre_pixels(coordinates):
    """Return the pixels that the centre line of a curve passes through."""
    pixels = set()
    for (x1, y1), (x2, y2) in zip(coordinates, coordinates[1:]):
        steps = max(1, int(2 * math.hypot(x2 - x1, y2 - y1)))
        for step in range(steps + 1):
            share = step / steps
            pixels.add((int(x1 + share * (x2 - x1)), int(y1 + share * (y2 - y1))))
    return pixels


def render(svg_text, png):
    """Convert SVG text to PNG with ImageMagick and return its size and its pixels as RGB bytes."""
    svg = os.path.splitext(png)[0] + ".svg"
    with open(svg, "w") as handle:
        handle.write(svg_text)
    result = subprocess.run(["magick", svg, png], capture_output=True, text=True)
    if result.returncode != 0 or not os.path.isfile(png):
        raise DatasheetError(f"magick failed on {svg}: {result.stderr.strip()}")
    if result.stderr.strip():
        raise DatasheetError(f"magick warned on {svg}: {result.stderr.strip()}")
    data = subprocess.run(["magick", png, "-depth", "8", "ppm:-"], capture_output=True, check=True).stdout
    match = re.match(rb"P6\s+(\d+)\s+(\d+)\s+255\s", data)
    if not match:
        raise DatasheetError(f"cannot read the pixels of {png}")
    return int(match.group(1)), int(match.group(2)), data[match.end():]


def count_near(pixels, colours, rows, tolerance=60):
    targets = [tuple(int(colour[i:i + 2], 16) for i in (1, 3, 5)) for colour in colours]
    count = 0
    for i in range(int(rows[0]) * WIDTH * 3, min(int(rows[1]) * WIDTH * 3, len(pixels)), 3):
        pixel = pixels[i:i + 3]
        if any(sum(abs(a - b) for a, b in zip(pixel, target)) <= tolerance for target in targets):
            count += 1
    return count


def write_plot(plot, png, colours):
    """Write a plot once its text and its curves or bars are seen drawn."""
    with tempfile.TemporaryDirectory(prefix="datasheet_") as scratch:
        trial = os.path.join(scratch, os.path.basename(png))
        width, height, pixels = render(plot.svg(), trial)
        if (width, height) != (WIDTH, HEIGHT):
            raise DatasheetError(f"{png} is {width} by {height}, expected {WIDTH} by {HEIGHT}")

        # Check the text against the same picture without it
        _, _, bare = render(plot.svg(with_text=False), os.path.join(scratch, "bare.png"))
        changed = sum(1 for i in range(0, len(pixels), 3) if pixels[i:i + 3] != bare[i:i + 3])
        characters = len(re.sub(r"\s", "", "".join(re.findall(r">([^<]*)</text>", plot.svg()))))
        if changed < 5 * characters:
            raise DatasheetError(f"{png}: the text drew {changed} pixels for {characters} characters")

        # Check the curves or bars inside the axes, where the legend cannot count
        found = count_near(bare, colours, plot.area)
        if found < 0.5 * plot.ink:
            raise DatasheetError(f"{png}: the curves drew {found} pixels where at least {0.5 * plot.ink:.0f} "
                                 "were due")
        shutil.move(trial, png)
    progress(f"wrote {png} ({changed} pixels of text for {characters} characters, {found} of curves)")


def corner_colours(corners):
    colours, spare = {}, iter(SPARE_COLOURS)
    for corner in corners:
        colours[corner] = COLOURS.get(corner) or next(spare)
    return colours


def curve_plot(stem, record, title, x_column, panels, x_label, x_log):
    columns = CURVES[stem]
    corners = sorted({row[0] for row in record["rows"]}, key=corner_order)
    colours = corner_colours(corners)
    plot = Plot(title, x_label, x_log)
    x_index = columns.index(x_column)
    for column, label, log in panels:
        y_index = columns.index(column)
        plot.panel(label, [(colours[corner], sorted((row[x_index], row[y_index]) for row in record["rows"]
                                                    if row[0] == corner)) for corner in corners], log)
    plot.legend = [(colours[corner], corner) for corner in corners]
    return plot, list(colours.values()), corners


def histogram_plot(title, groups):
    values = [value for _, values_at in groups for value in values_at]
    edges = nice_ticks(min(values), max(values), 10)
    colours = corner_colours([corner for corner, _ in groups])
    counted = []
    for corner, values_at in groups:
        counts = [0] * (len(edges) - 1)
        for value in values_at:
            index = int((value - edges[0]) / (edges[1] - edges[0]))
            counts[min(max(index, 0), len(counts) - 1)] += 1
        counted.append((colours[corner], counts))
    plot = Plot(title, "amplifier offset after calibration, input-referred (uV)")
    plot.histogram("samples", counted, edges)
    plot.legend = [(colours[corner], corner) for corner, _ in groups]
    return plot, list(colours.values())


# Document

def readme_section(readme, heading):
    match = re.search(rf"^## {re.escape(heading)}\n(.*?)(?=^## |\Z)", readme, re.S | re.M)
    if not match:
        raise DatasheetError(f"the README has no section {heading}")
    return match.group(1).strip()


def readme_opening(readme):
    match = re.search(r"^# Alpnull\n\n(.*?)\n\n", readme, re.S | re.M)
    if not match:
        raise DatasheetError("the README has no opening paragraph under its title")
    return " ".join(match.group(1).split())


def figure_table(entries):
    keys = ("parameter", "conditions", "min", "typical", "max", "mismatch", "unit", "limit", "source", "run")
    lines = ["| Parameter | Conditions | Min | Typical | Max | Mismatch | Unit | Limit | Source | Run |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for entry in entries:
        lines.append("| " + " | ".join(cell(entry[key]) for key in keys) + " |")
    return lines


def status_text(status):
    return f"exit status {status}" + ("" if status == 0 else ", failed")


def read_records(arguments, readme, spec_rows):
    """Read every record, returning figure rows, rows of the runs table, simulation records and curves."""
    entries, runs_table, simulations, curves = [], [], {}, {}

    # Read the simulation records that the README lists, then any other
    circuits = readme_records(readme)
    present = {f"runs/{os.path.basename(path)}" for path in glob.glob(os.path.join(arguments.runs, "*.txt"))}
    for listed in list(circuits) + sorted(present - set(circuits)):
        stem = os.path.splitext(os.path.basename(listed))[0]
        if stem in CURVES or stem == "model":
            continue
        target, circuit = circuits.get(listed, (f"record {stem}", "circuit not given in the README"))
        path = os.path.join(arguments.runs, os.path.basename(listed))
        if not os.path.isfile(path):
            runs_table.append(f"| {target} | not recorded | {listed} | |")
            continue
        progress(f"reading {path}")
        record = read_simulation_record(path)
        record["label"], record["circuit"] = target, circuit
        simulations[stem] = record
        if record["folder"]:
            entries += record_rows(target, record, config_of_folder(record["folder"]))
        notes = circuit
        if record["crossings"]:
            notes += "; crossings " + ", ".join(record["crossings"])
        if record["unread"]:
            notes += "; error text: " + " ".join(record["unread"])[:300]
        runs_table.append(f"| {target} | {cell(notes)} | {listed} | {status_text(record['status'])} |")

    # Read the curve records and the model's figures
    for stem, columns in CURVES.items():
        path = os.path.join(arguments.runs, f"{stem}.txt")
        if not os.path.isfile(path):
            runs_table.append(f"| {stem} | not recorded | runs/{stem}.txt | |")
            continue
        progress(f"reading {path}")
        record = curves[stem] = read_curve_record(path, columns)
        runs_table.append(f"| {record['label']} | {cell(record['comments'][0] if record['comments'] else '')} "
                          f"| runs/{stem}.txt | {status_text(record['status'])} |")
    path = os.path.join(arguments.runs, "model.txt")
    if os.path.isfile(path):
        progress(f"reading {path}")
        model = read_model_record(path)
        # The model bench simulates the transistors with every drawn cell of the amplifier extracted
        _, _, cells = results_table.load_config(CONFIGURATIONS[0][1])
        entries += model_rows(model, spec_rows, source_text({cell["name"] for cell in cells if cell.get("layout")}))
        runs_table.append(f"| {model['label']} | {cell(model['comments'][0] if model['comments'] else '')} "
                          f"| runs/model.txt | {status_text(model['status'])} |")
    else:
        runs_table.append("| make model | not recorded | runs/model.txt | |")
    return entries, runs_table, simulations, curves


def draw_curves(arguments, curves, simulations):
    """Draw every plot that its record allows and return the title, picture and caption of each."""
    figures = []
    for stem, short, title, x_column, panels, x_label, x_log in PLOTS:
        record = curves.get(stem)
        if not record:
            figures.append((title, None, f"Not drawn, because runs/{stem}.txt is not recorded."))
            continue
        if not record["rows"]:
            figures.append((title, None, f"Not drawn, because runs/{stem}.txt holds no rows "
                                         f"({status_text(record['status'])})."))
            continue
        plot, colours, corners = curve_plot(stem, record, title, x_column, panels, x_label, x_log)
        png = os.path.join(arguments.out, f"datasheet_{short}.png")
        write_plot(plot, png, colours)
        what = record["comments"][0] + ". " if record["comments"] else ""
        failed = "" if record["status"] == 0 else f" The record failed with exit status {record['status']}."
        source = "model" if stem.startswith("model") else NOISE_SOURCE
        figures.append((title, os.path.basename(png),
                        f"{what}Curves at {', '.join(corners)} from runs/{stem}.txt ({record['label']}). "
                        f"Source: {source}.{failed}"))

    # Draw the offset of make mc, or of the CI samples when the record kept only their range
    title = "Amplifier offset over mismatch"
    png = os.path.join(arguments.out, "datasheet_offset.png")
    mc = simulations.get("mc_tt_1v80_27c")
    samples, reason = mc_samples(mc, arguments.runs) if mc else (None, "runs/mc_tt_1v80_27c.txt is not recorded")
    if samples:
        plot, colours = histogram_plot(title, [(TYPICAL, samples)])
        write_plot(plot, png, colours)
        extracted = record_extracted(mc, "signoff/alpnull.toml")
        source = source_text(extracted) if extracted is not None else "schematic, extraction not stated"
        figures.append((title, os.path.basename(png),
                        f"Amplifier offset of the {len(samples)} mismatch samples of make mc at {TYPICAL} "
                        f"({mc['circuit']}), read from {reason}. Source: {source}."))
        return figures
    values = read_values(os.path.join(arguments.values, "alpnull", "spec", "values.csv")).get("amp_offset", [])
    groups = [(corner, [value for where, value, _ in values if corner_of(where) == corner and is_sample(where)])
              for corner in CORNERS]
    groups = [(corner, values_at) for corner, values_at in groups if values_at]
    if not groups:
        figures.append((title, None, f"Not drawn, because {reason}, and the values.csv holds no offset samples."))
        return figures
    plot, colours = histogram_plot(title, groups)
    write_plot(plot, png, colours)
    figures.append((title, os.path.basename(png),
                    f"Amplifier offset of the mismatch samples of the {arguments.run} "
                    f"({', '.join(f'{len(values_at)} at {corner}' for corner, values_at in groups)}), stacked by "
                    f"corner. Source: schematic, chopper and npath extracted. The samples of make mc are not "
                    f"drawn, because {reason}."))
    return figures


def write_datasheet(arguments):
    with open("README.md") as handle:
        readme = handle.read()
    os.makedirs(arguments.out, exist_ok=True)
    for old in glob.glob(os.path.join(arguments.out, "datasheet_*.png")):
        os.remove(old)

    # Read the values of the three configurations, then the records
    entries, spec_rows = [], []
    for name, config in CONFIGURATIONS:
        path = os.path.join(arguments.values, name, "spec", "values.csv")
        progress(f"reading {path}")
        entries += ci_rows(name, config, read_values(path))
        spec_rows += results_table.load_config(config)[0]
    more, runs_table, simulations, curves = read_records(arguments, readme, spec_rows)
    entries += more
    runs_table.insert(0, f"| CI | {cell(arguments.run)} | values.csv of alpnull, npath and chopper | |")
    figures = draw_curves(arguments, curves, simulations)

    # Reference the layout picture
    title = "Layout of the four-path core"
    if os.path.isfile("doc/npath_layout.png"):
        figures.append((title, os.path.relpath("doc/npath_layout.png", arguments.out),
                        "The drawn core npath, written by make png from the GDS of make layout. Source: layout, "
                        "which every testbench holding npath simulates as its extracted netlist."))
    else:
        figures.append((title, None, "Not drawn, because doc/npath_layout.png is missing."))

    # Write the document
    records = sorted([f"runs/{os.path.basename(record['path'])}"
                      for record in list(simulations.values()) + list(curves.values())]
                     + (["runs/model.txt"] if os.path.isfile(os.path.join(arguments.runs, "model.txt")) else []))
    lines = [
        "# Alpnull datasheet",
        "",
        f"Generated by `make datasheet` (scripts/datasheet.py) from the values.csv of the {arguments.run} and "
        f"from the records {', '.join(records)}. Edit the generator or rerun the runs, not this file.",
        "",
        readme_opening(readme),
        "",
        "## Figures",
        "",
        "The table holds every figure of the three sign-off configurations (alpnull, npath and chopper), "
        "the figures that the records kept outside CI print, and the model's figures. "
        "Min and max span every corner, mismatch sample and case of a row, and typical is its value at "
        f"{TYPICAL}, or the mean of the samples there. Figures of the range crossings have no typical value "
        "(n/a). The source tells you whether a figure comes from the model, the schematic (with any drawn "
        "cell of its testbench extracted) or the extracted layout. A limit marked stretch gates nothing, "
        "one marked missed was not met, and a figure without a value reads not run.",
        "",
        *figure_table(entries),
        "",
        "## Pins",
        "",
        readme_section(readme, "Ports of alpnull"),
        "",
        "## Curves",
        "",
    ]
    for title, image, caption in figures:
        lines += [f"### {title}", ""] + ([f"![{title}]({image})", ""] if image else []) + [caption, ""]
    lines += ["## Runs", "", "| Run | Circuit or content | Record | Status |", "|---|---|---|---|", *runs_table, ""]
    path = os.path.join(arguments.out, "datasheet.md")
    with open(path, "w") as handle:
        handle.write("\n".join(lines))
    progress(f"wrote {path} with {len(entries)} figures")


def main(argv):
    parser = argparse.ArgumentParser(description="Write the Alpnull datasheet and its plots.")
    parser.add_argument("values", help="folder holding alpnull/, npath/ and chopper/, each with spec/values.csv")
    parser.add_argument("run", help='the run that left the values, for example "CI run of commit 612ed98"')
    parser.add_argument("--runs", default="runs", help="folder of the records (default runs)")
    parser.add_argument("--out", default="doc", help="folder for datasheet.md and its plots (default doc)")
    arguments = parser.parse_args(argv[1:])
    try:
        write_datasheet(arguments)
    except (DatasheetError, OSError, tomllib.TOMLDecodeError, subprocess.CalledProcessError) as error:
        sys.exit(f"datasheet: {error}")


if __name__ == "__main__":
    main(sys.argv)
