#!/usr/bin/env python3
"""Results table and curves of doc/datasheet.md from the outputs of one sign-off run."""

import argparse
import csv
import datetime
import importlib.util
import json
import math
import re
import shutil
import subprocess
import sys
import tempfile
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "slow_cold", "fast_hot")  # corners of the gain and noise curves
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
THD_HEADER = ["corner", "range", "output_mvrms", "thd_pct"]
RANGES = ("high", "low")
NAME = re.compile(r"[a-z][a-z0-9_]*\Z")
WHERE = re.compile(r"([A-Za-z]\w*)((?: [A-Za-z]\w*=[^\s=]+)*)(?: sample ([1-9][0-9]*))?\Z")
STAGE = "inamp"  # the drawn block, extracted wherever a bench holds it
THD_LEVEL_MVRMS = 250
PLOT_FILES = {
    "gain": "datasheet_gain.png",
    "noise": "datasheet_noise.png",
    "thd": "datasheet_thd.png",
    "mismatch": "datasheet_mismatch.png",
}
LAYOUT_PICTURE = "inamp.png"
COLOURS = {"tt": 0x222222, "slow_cold": 0x1f5fb4, "fast_hot": 0xc8322d, "slow_hot": 0xd98b00,
           "fast_cold": 0x16a0a0}
OTHER_COLOURS = (0x2b9348, 0x8e44ad, 0x7f7f7f, 0xb5651d)
MARKERS = {"tt": "circle", "slow_cold": "square", "fast_hot": "diamond", "slow_hot": "square",
           "fast_cold": "diamond"}
LIMIT_COLOUR = 0xe07b00
GRID_COLOUR = 0xe4e4e4
FRAME_COLOUR = 0x444444
TEXT_COLOUR = "#222222"


class DatasheetError(Exception):
    pass


# INPUT FILES

@dataclass(frozen=True)
class Where:
    corner: str
    conditions: tuple = ()  # (key, value) pairs, temp and vdd as numbers
    sample: int | None = None

    def condition(self, key):
        return dict(self.conditions).get(key)

    def at(self, nominal):
        for key, value in nominal.items():
            have = self.condition(key)
            if have is not None and not math.isclose(have, value, rel_tol=1e-9, abs_tol=1e-12):
                return False
        return True


@dataclass(frozen=True)
class Entry:
    row: str
    where: Where
    value: float
    unit: str


def parse_where(text):
    """Corner, conditions and mismatch sample of a place as signoff writes it ('tt temp=27 sample 3')."""
    match = WHERE.fullmatch(text)
    if not match:
        raise DatasheetError(f"cannot read the place '{text}'")
    corner, settings, sample = match.groups()
    conditions = []
    for item in settings.split():
        key, value = item.split("=", 1)
        if key in dict(conditions):
            raise DatasheetError(f"'{key}' given twice in '{text}'")
        if key in ("temp", "vdd"):
            try:
                value = float(value)
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise DatasheetError(f"{key} is not a number in '{text}'")
        conditions.append((key, value))
    return Where(corner, tuple(conditions), int(sample) if sample else None)


def read_text(path):
    try:
        return Path(path).read_text(encoding="utf-8")
    except FileNotFoundError:
        raise DatasheetError(f"no such file: {path}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise DatasheetError(f"cannot read {path}: {error}") from None


def read_csv(path, header):
    lines = list(csv.reader(read_text(path).splitlines()))
    if not lines or lines[0] != header:
        raise DatasheetError(f"{path}: the header is not {','.join(header)}")
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise DatasheetError(f"{path}: line {number} has {len(fields)} fields, expected {len(header)}")
        yield number, fields


def number_field(path, line, text):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{path}: line {line}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{path}: line {line}: '{text}' is not finite")
    return value


def read_values(path):
    """Every value of signoff's spec/values.csv, in file order."""
    entries = []
    for line, (row, where, value, unit, _) in read_csv(path, VALUES_HEADER):
        if not NAME.match(row):
            raise DatasheetError(f"{path}: line {line}: bad row name '{row}'")
        try:
            place = parse_where(where)
        except DatasheetError as error:
            raise DatasheetError(f"{path}: line {line}: {error}") from None
        entries.append(Entry(row, place, number_field(path, line, value), unit))
    if not entries:
        raise DatasheetError(f"{path}: no values")
    return entries


def read_thd_sweep(path):
    """THD against output level of the real-number model, by (corner, range), or None when the
    sweep has not been run."""
    if not Path(path).exists():
        return None
    curves = {}
    for line, (corner, level, output, thd) in read_csv(path, THD_HEADER):
        if not NAME.match(corner):
            raise DatasheetError(f"{path}: line {line}: bad corner '{corner}'")
        if level not in RANGES:
            raise DatasheetError(f"{path}: line {line}: range '{level}' is neither high nor low")
        output = number_field(path, line, output)
        thd = number_field(path, line, thd)
        if output <= 0 or thd < 0:
            raise DatasheetError(f"{path}: line {line}: output level or THD out of range")
        curves.setdefault((corner, level), []).append((output, thd))
    if not curves:
        raise DatasheetError(f"{path}: no points")
    result = {}
    for key, points in curves.items():
        points.sort()
        levels = [output for output, _ in points]
        if len(set(levels)) != len(levels):
            raise DatasheetError(f"{path}: {key[0]} {key[1]} range holds one output level twice")
        result[key] = np.array(points)
    return result


def load_measure():
    """bench/measure.py as a module, for its wrdata reader and A-weighting."""
    spec = importlib.util.spec_from_file_location("bench_measure", ROOT / "bench" / "measure.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


MEASURE = load_measure()


def read_wrdata(path, positive=False):
    """Frequency and one vector from an ngspice wrdata file (wr_singlescale, wr_vecnames)."""
    try:
        data = MEASURE.read_table(str(Path(path).resolve()), "frequency", 2)
    except MEASURE.MeasureError as error:
        raise DatasheetError(str(error)) from None
    if positive and not np.all(data[:, 1] > 0):
        raise DatasheetError(f"{path}: a value is not positive")
    return data


def weighted_density(freq, density):
    """Noise density with the A-weighting of bench/measure.py, which is a power ratio."""
    return np.asarray(density) * np.sqrt(MEASURE.a_weighting(freq))


def png_size(path):
    data = Path(path).read_bytes()[:24] if Path(path).is_file() else b""
    if len(data) < 24 or data[:8] != b"\x89PNG\r\n\x1a\n" or data[12:16] != b"IHDR":
        raise DatasheetError(f"{path} is missing or is not a PNG")
    return int.from_bytes(data[16:20], "big"), int.from_bytes(data[20:24], "big")


# CONFIGURATION

@dataclass(frozen=True)
class Spec:
    name: str
    figure: str
    minimum: float | None
    maximum: float | None
    unit: str
    stretch: bool
    about: str

    def limit(self):
        if self.minimum is not None and self.maximum is not None:
            text = f"{self.minimum:g} to {self.maximum:g}"
        elif self.maximum is not None:
            text = f"at most {self.maximum:g}"
        else:
            text = f"at least {self.minimum:g}"
        return text + (" (stretch)" if self.stretch else "")


@dataclass
class Config:
    corners: dict
    specs: list
    benches: dict
    drawn: set


def read_toml(path):
    try:
        return tomllib.loads(read_text(path))
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None


def load_config(path, root=ROOT):
    """Corners, rows (locked ones first), benches and drawn cells of a configuration and its include."""
    own = read_toml(path)
    include = own.get("include", [])
    parts = [read_toml(root / name) for name in ([include] if isinstance(include, str) else include)]
    parts.append(own)

    config = Config({}, [], {}, set())
    for part in parts:
        for corner in part.get("corner", []):
            config.corners[corner["name"]] = corner
        for bench in part.get("bench", []):
            config.benches[bench["name"]] = bench
        for cell in part.get("cell", []):
            if "layout" in cell:
                config.drawn.add(cell["name"])
        library = part.get("library", {})
        if "layout" in library:
            config.drawn.update(library.get("cells", []))
        for row in part.get("spec", []):
            name, figure = row.get("name", ""), row.get("figure", "")
            if not NAME.match(name) or "." not in figure:
                raise DatasheetError(f"{path}: a [[spec]] row has no usable name or figure")
            if name in (spec.name for spec in config.specs):
                raise DatasheetError(f"{path}: row {name} is given twice")
            if "min" not in row and "max" not in row:
                raise DatasheetError(f"{path}: row {name} has no limit")
            config.specs.append(Spec(name, figure, row.get("min"), row.get("max"), row.get("unit", ""),
                                     bool(row.get("stretch", False)), row.get("about", "")))
    if "tt" not in config.corners:
        raise DatasheetError(f"{path}: no tt corner")
    return config


def nominal(config):
    corner = config.corners["tt"]
    return {"temp": float(corner["temp"]), "vdd": float(corner["vdd"])}


# NETLIST OF EACH ROW

def deck_cells(deck, root=ROOT):
    """Every subcircuit that a deck reaches, through its own definitions and its includes in
    bench/ and spice/. Files elsewhere (build/, the kit) are left out."""
    definitions, top = {}, set()
    read_netlist(Path(deck), Path(root), definitions, top, set(), title=True)
    reached, pending = set(), list(top)
    while pending:
        name = pending.pop()
        if name not in reached:
            reached.add(name)
            pending.extend(definitions.get(name, ()))
    return reached


def read_netlist(path, root, definitions, top, seen, title=False):
    path = path.resolve()
    if path in seen:
        return
    seen.add(path)
    lines = []
    for line in read_text(path).splitlines()[1 if title else 0:]:
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    current, control = None, False
    for line in lines:
        tokens = line.split()
        if not tokens or tokens[0].startswith("*"):
            continue
        word = tokens[0].lower()
        if word == ".control":
            control = True
        elif word == ".endc":
            control = False
        elif control:
            continue
        elif word in (".include", ".inc") and len(tokens) > 1:
            target = (path.parent / tokens[1].strip("'\"")).resolve()
            if any(target.is_relative_to(root.resolve() / folder) for folder in ("bench", "spice")):
                read_netlist(target, root, definitions, top, seen)
        elif word == ".subckt" and len(tokens) > 1:
            current = tokens[1].lower()
            definitions.setdefault(current, set())
        elif word == ".ends":
            current = None
        elif word.startswith("x"):
            names = [token for token in tokens[1:] if "=" not in token]
            if names:
                (definitions[current] if current else top).add(names[-1].lower())


def row_source(spec, config, root=ROOT):
    """Which netlist a row's figure comes from: the model, the schematic or an extracted layout."""
    bench, figure = spec.figure.split(".", 1)
    if bench == "model":
        return "model and extracted core" if figure == "gain_delta_db" else "model"
    if bench == "logic":
        return "RTL in Icarus"
    if bench == "flow":
        return "routed layout (OpenROAD)"
    settings = config.benches.get(bench)
    if settings is None:
        raise DatasheetError(f"row {spec.name}: no [[bench]] named {bench}")
    if "deck" in settings:
        holds_stage = STAGE in deck_cells(root / settings["deck"], root)
    elif "cell" in settings:
        # A command simulates the cells that it lists, as signoff hands them over.
        cells = settings["cell"]
        holds_stage = STAGE in ([cells] if isinstance(cells, str) else cells)
    else:
        raise DatasheetError(f"row {spec.name}: bench {bench} runs a command with no cells, so its"
                             " netlist is not known")
    return "extracted core" if holds_stage and STAGE in config.drawn else "schematic"


# FIGURES OF EACH ROW

@dataclass(frozen=True)
class Summary:
    least: float
    typical: tuple | None  # lowest and highest of the typical values
    greatest: float
    count: int


def summarize(entries, nominal_conditions):
    """Least and greatest value of a row over every corner, condition and sample, and its typical
    values: the tt entries at the nominal temperature and supply, or every tt entry where the row
    runs at neither."""
    if not entries:
        raise DatasheetError("no values to summarize")
    values = [entry.value for entry in entries]
    typical = [entry for entry in entries if entry.where.corner == "tt"]
    typical = [entry for entry in typical if entry.where.at(nominal_conditions)] or typical
    spread = (min(e.value for e in typical), max(e.value for e in typical)) if typical else None
    return Summary(min(values), spread, max(values), len(values))


def group_rows(entries, config, path="values.csv"):
    """Values of each configured row, after checking the corners, rows and units of the file."""
    specs = {spec.name: spec for spec in config.specs}
    grouped = {name: [] for name in specs}
    for entry in entries:
        spec = specs.get(entry.row)
        if spec is None:
            raise DatasheetError(f"{path} holds row {entry.row}, which the configuration does not have")
        if entry.where.corner not in config.corners:
            raise DatasheetError(f"{path} puts row {entry.row} at unknown corner {entry.where.corner}")
        if spec.unit and entry.unit != spec.unit:
            raise DatasheetError(f"{path} gives row {entry.row} in '{entry.unit}', not '{spec.unit}'")
        grouped[entry.row].append(entry)
    return grouped


def mismatch_pairs(entries):
    """PSRR and output offset of each mismatch sample, by (corner, sample)."""
    tables = {"psrr": {}, "output_offset": {}}
    for entry in entries:
        if entry.row in tables and entry.where.sample is not None:
            key = (entry.where.corner, entry.where.sample)
            if key in tables[entry.row]:
                raise DatasheetError(f"values.csv gives {entry.row} twice at {key[0]} sample {key[1]}")
            tables[entry.row][key] = entry.value
    psrr, offset = tables["psrr"], tables["output_offset"]
    if not psrr:
        raise DatasheetError("values.csv holds no psrr mismatch samples")
    if set(psrr) != set(offset):
        raise DatasheetError("values.csv does not give psrr and output_offset at the same samples")
    return {key: (psrr[key], offset[key]) for key in sorted(psrr)}


def number(value):
    text = f"{value:.4g}"
    return "0" if text == "-0" else text


def typical_text(spread):
    if spread is None:
        return ""
    low, high = number(spread[0]), number(spread[1])
    return low if low == high else f"{low} to {high}"


def describe(about):
    """First sentence of a row's description."""
    return re.split(r"(?<![0-9])\. (?=[A-Z])", about.strip(), maxsplit=1)[0].rstrip(".")


# PLOTS

DBU = 0.01
GRID, LIMIT, CURVE, FRAME, LEGEND_BOX, LEGEND, TEXT = range(7)
FONT = 3  # KLayout's stroke font with lower case
TEXT_SIZE = 11


def si_label(value):
    exponent = 3 * math.floor(math.log10(value) / 3 + 1e-9)
    prefix = {-12: "p", -9: "n", -6: "u", -3: "m", 0: "", 3: "k", 6: "M"}.get(exponent)
    if prefix is None:
        return f"{value:g}"
    return f"{round(value / 10**exponent, 6):g}{prefix}"


def ticks(low, high, log, prefixes=True):
    """Major ticks with labels and minor ticks of an axis."""
    if log:
        major, minor = [], []
        for decade in range(math.floor(math.log10(low)), math.ceil(math.log10(high)) + 1):
            for step in range(1, 10):
                value = step * 10.0**decade
                if low * (1 - 1e-9) <= value <= high * (1 + 1e-9):
                    (major if step == 1 else minor).append(value)
        return [(value, si_label(value) if prefixes else f"{value:g}") for value in major], minor
    raw = (high - low) / 6
    scale = 10.0**math.floor(math.log10(raw))
    step = next(factor * scale for factor in (1, 2, 5, 10) if factor * scale >= raw * (1 - 1e-9))
    digits = max(0, -math.floor(math.log10(step) + 1e-9))
    values = np.arange(math.ceil(low / step - 1e-9), math.floor(high / step + 1e-9) + 1) * step
    return [(value, number_label(value, digits)) for value in values], []


def number_label(value, digits):
    text = f"{value:.{digits}f}"
    return "0" if float(text) == 0 else text


class Canvas:
    """A plot built from layout shapes and rendered by KLayout's viewer, because matplotlib is not
    installed for the project's Python."""

    WIDTH, HEIGHT = 600, 380
    LEFT, RIGHT, BOTTOM, TOP = 68, 16, 52, 12

    def __init__(self, x_range, y_range, x_log, y_log, x_label, y_label, prefixes=True):
        import klayout.db as db
        self.db = db
        self.items = []
        self.x_range, self.y_range, self.x_log, self.y_log = x_range, y_range, x_log, y_log
        self.prefixes = prefixes
        self.box = (self.LEFT, self.BOTTOM, self.WIDTH - self.RIGHT, self.HEIGHT - self.TOP)
        self.clip = db.Region(db.DBox(*self.box).to_itype(DBU))
        self.axes(x_label, y_label)

    def scale(self, value, limits, log, start, stop):
        value = np.asarray(value, dtype=float)
        low, high = limits
        if log:
            value, low, high = np.log10(value), math.log10(low), math.log10(high)
        return start + (value - low) / (high - low) * (stop - start)

    def pixel(self, x, y):
        left, bottom, right, top = self.box
        return (self.scale(x, self.x_range, self.x_log, left, right),
                self.scale(y, self.y_range, self.y_log, bottom, top))

    def add(self, depth, colour, region, clip=True):
        self.items.append((depth, colour, region & self.clip if clip else region))

    def segment_region(self, points, width):
        db = self.db
        path = db.DPath([db.DPoint(float(x), float(y)) for x, y in points], width, 0, 0, False)
        return db.Region(path.to_itype(DBU))

    def text(self, string, x, y, halign="left", valign="bottom", size=TEXT_SIZE, rotate=False):
        db = self.db
        rotation = db.DTrans.R90 if rotate else db.DTrans.R0
        label = db.DText(string, db.DTrans(rotation, db.DVector(x, y)), size, FONT)
        label.halign = {"left": db.HAlign.HAlignLeft, "center": db.HAlign.HAlignCenter,
                        "right": db.HAlign.HAlignRight}[halign]
        label.valign = {"bottom": db.VAlign.VAlignBottom, "center": db.VAlign.VAlignCenter,
                        "top": db.VAlign.VAlignTop}[valign]
        self.items.append((TEXT, 0, label))

    def axes(self, x_label, y_label):
        left, bottom, right, top = self.box
        x_major, x_minor = ticks(*self.x_range, self.x_log, self.prefixes)
        y_major, y_minor = ticks(*self.y_range, self.y_log, self.prefixes)
        for value, label in x_major:
            x = float(self.pixel(value, self.y_range[0])[0])
            self.add(GRID, GRID_COLOUR, self.segment_region([(x, bottom), (x, top)], 0.8))
            self.add(FRAME, FRAME_COLOUR, self.segment_region([(x, bottom), (x, bottom + 5)], 1), False)
            self.text(label, x, bottom - 7, "center", "top")
        for value in x_minor:
            x = float(self.pixel(value, self.y_range[0])[0])
            self.add(FRAME, FRAME_COLOUR, self.segment_region([(x, bottom), (x, bottom + 3)], 0.8), False)
        for value, label in y_major:
            y = float(self.pixel(self.x_range[0], value)[1])
            self.add(GRID, GRID_COLOUR, self.segment_region([(left, y), (right, y)], 0.8))
            self.add(FRAME, FRAME_COLOUR, self.segment_region([(left, y), (left + 5, y)], 1), False)
            self.text(label, left - 6, y, "right", "center")
        for value in y_minor:
            y = float(self.pixel(self.x_range[0], value)[1])
            self.add(FRAME, FRAME_COLOUR, self.segment_region([(left, y), (left + 3, y)], 0.8), False)
        outline = [(left, bottom), (right, bottom), (right, top), (left, top), (left, bottom)]
        self.add(FRAME, FRAME_COLOUR, self.segment_region(outline, 1.2), False)
        self.text(x_label, (left + right) / 2, 5, "center", "bottom", TEXT_SIZE + 1)
        self.text(y_label, 14, (bottom + top) / 2, "center", "center", TEXT_SIZE + 1, rotate=True)

    def curve(self, x, y, colour, width=2.0, dashed=False, depth=CURVE):
        px, py = self.pixel(x, y)
        points = list(zip(np.atleast_1d(px), np.atleast_1d(py)))
        pieces = dashes(points, 7.0, 4.0) if dashed else [points]
        region = self.db.Region()
        for piece in pieces:
            region += self.segment_region(piece, width)
        self.add(depth, colour, region)

    def markers(self, x, y, colour, shape, radius=3.6):
        db = self.db
        region = db.Region()
        for cx, cy in zip(*self.pixel(x, y)):
            region.insert(marker_shape(db, shape, float(cx), float(cy), radius).to_itype(DBU))
        self.add(CURVE, colour, region)

    def hline(self, y, label, side="right"):
        self.curve(self.x_range, [y, y], LIMIT_COLOUR, 1.2, dashed=True, depth=LIMIT)
        left, _, right, _ = self.box
        x = right - 4 if side == "right" else left + 4
        self.text(label, x, float(self.pixel(self.x_range[0], y)[1]) + 3, side, "bottom")

    def vline(self, x, label, side="right"):
        self.curve([x, x], self.y_range, LIMIT_COLOUR, 1.2, dashed=True, depth=LIMIT)
        _, _, _, top = self.box
        position = float(self.pixel(x, self.y_range[0])[0])
        if side == "right":
            self.text(label, position + 4, top - 4, "left", "top")
        else:
            self.text(label, position - 4, top - 4, "right", "top")

    def legend(self, entries, place="upper right"):
        """entries: (label, colour, style), style 'line', 'dashed' or a marker shape."""
        db = self.db
        left, bottom, right, top = self.box
        row = TEXT_SIZE + 6
        width = 44 + 0.72 * TEXT_SIZE * max(len(label) for label, _, _ in entries)
        height = row * len(entries) + 6
        x0 = {"left": left + 8, "center": (left + right - width) / 2,
              "right": right - width - 8}[place.split()[1]]
        y1 = top - 8 if place.startswith("upper") else bottom + 8 + height
        box = db.DBox(x0, y1 - height, x0 + width, y1)
        self.add(LEGEND_BOX, 0xffffff, db.Region(box.to_itype(DBU)), False)
        outline = [(box.left, box.bottom), (box.right, box.bottom), (box.right, box.top),
                   (box.left, box.top), (box.left, box.bottom)]
        self.add(LEGEND, 0xbbbbbb, self.segment_region(outline, 0.8), False)
        for index, (label, colour, style) in enumerate(entries):
            y = y1 - 3 - row * (index + 0.5)
            sample = [(x0 + 8, y), (x0 + 30, y)]
            if style == "line":
                region = self.segment_region(sample, 2.0)
            elif style == "dashed":
                region = db.Region()
                for piece in dashes(sample, 7.0, 4.0):
                    region += self.segment_region(piece, 2.0)
            else:
                region = db.Region(marker_shape(db, style, x0 + 19, y, 3.6).to_itype(DBU))
            self.add(LEGEND, colour, region, False)
            self.text(label, x0 + 36, y, "left", "center")

    def save(self, path):
        import klayout.lay as lay
        db = self.db
        layout = db.Layout()
        layout.dbu = DBU
        cell = layout.create_cell("plot")
        layers = {}
        for depth, colour, shape in sorted(self.items, key=lambda item: item[0]):
            key = (depth, colour)
            if key not in layers:
                layers[key] = layout.layer(len(layers) + 1, 0)
            cell.shapes(layers[key]).insert(shape)

        view = lay.LayoutView()
        index = view.create_layout(True)
        view.cellview(index).layout().assign(layout)
        view.select_cell(view.cellview(index).layout().cell("plot").cell_index(), index)
        view.max_hier()
        for key, value in (("background-color", "#ffffff"), ("grid-visible", "false"),
                           ("text-visible", "true"), ("text-font", str(FONT)), ("apply-text-trans", "true"),
                           ("text-color", TEXT_COLOUR), ("text-lazy-rendering", "false")):
            view.set_config(key, value)
        view.clear_layers()
        for (depth, colour), layer in layers.items():
            node = lay.LayerPropertiesNode()
            node.source = f"{layout.get_info(layer).layer}/0@1"
            node.fill_color = node.frame_color = colour
            node.dither_pattern = 0
            node.width = 1 if depth == TEXT else 0
            view.insert_layer(view.end_layers(), node)
        frame = db.DBox(0, 0, self.WIDTH, self.HEIGHT)
        view.zoom_box(frame)
        view.save_image_with_options(str(path), self.WIDTH, self.HEIGHT, 3, 3, 0, frame, False)
        png_size(path)


def marker_shape(db, shape, x, y, radius):
    if shape == "circle":
        return db.DPolygon.ellipse(db.DBox(x - radius, y - radius, x + radius, y + radius), 20)
    if shape == "square":
        side = radius * 0.85
        return db.DPolygon(db.DBox(x - side, y - side, x + side, y + side))
    if shape == "diamond":
        return db.DPolygon([db.DPoint(x, y - radius * 1.2), db.DPoint(x + radius, y),
                            db.DPoint(x, y + radius * 1.2), db.DPoint(x - radius, y)])
    raise DatasheetError(f"no marker shape '{shape}'")


def dashes(points, on, off):
    """Pieces of a polyline in pixels, dashed by arc length."""
    pieces, current = [], [points[0]]
    drawn, phase = True, 0.0
    for (x0, y0), (x1, y1) in zip(points[:-1], points[1:]):
        length = math.hypot(x1 - x0, y1 - y0)
        position = 0.0
        while length - position > 1e-9:
            left = (on if drawn else off) - phase
            step = min(left, length - position)
            position += step
            phase += step
            point = (x0 + (x1 - x0) * position / length, y0 + (y1 - y0) * position / length)
            if drawn:
                current.append(point)
            if phase >= (on if drawn else off) - 1e-9:
                if drawn and len(current) > 1:
                    pieces.append(current)
                drawn, phase, current = not drawn, 0.0, [point]
    if drawn and len(current) > 1:
        pieces.append(current)
    return pieces


def corner_order(names):
    """Sign-off corners first, in their own order, then any other by name."""
    def rank(name):
        return (CORNERS.index(name) if name in CORNERS else len(CORNERS), name)
    return sorted(set(names), key=rank)


def corner_colour(corner, order):
    return COLOURS.get(corner, OTHER_COLOURS[order % len(OTHER_COLOURS)])


def decade_range(values):
    low, high = float(np.min(values)), float(np.max(values))
    return 10.0**math.floor(math.log10(low)), 10.0**math.ceil(math.log10(high))


def plot_gain(curves, path):
    peak = max(float(np.max(data[:, 1])) for data in curves.values())
    top = 5 * math.ceil(peak / 5) + 5
    canvas = Canvas((1e-6, 1e4), (top - 45, top), True, False, "Frequency (Hz)", "Gain (dB)")
    for (corner, _), data in curves.items():
        canvas.curve(data[:, 0], data[:, 1], COLOURS[corner])
    canvas.vline(10, "10 Hz", side="left")
    for level, pick, offset, valign in (("high", max, 1.5, "bottom"), ("low", min, -1.5, "top")):
        level_db = pick(np.interp(2.0, np.log10(data[:, 0]), data[:, 1])
                        for (_, name), data in curves.items() if name == level)
        x, y = canvas.pixel(1e3, level_db + offset)
        canvas.text(f"{level} range", float(x), float(y), "center", valign)
    canvas.legend([(corner, COLOURS[corner], "line") for corner in CORNERS], "lower right")
    canvas.save(path)


def plot_noise(densities, rms, path):
    everything = np.concatenate([np.concatenate((data[:, 1], weighted_density(data[:, 0], data[:, 1])))
                                 for data in densities.values()])
    canvas = Canvas((20, 20e3), decade_range(everything), True, True, "Frequency (Hz)",
                    "Input-referred density (V/sqrt(Hz))")
    for corner, data in densities.items():
        canvas.curve(data[:, 0], data[:, 1], COLOURS[corner])
        canvas.curve(data[:, 0], weighted_density(data[:, 0], data[:, 1]), COLOURS[corner], dashed=True)
    entries = []
    for corner in densities:
        label = f"{corner}, {number(rms[corner])} uVrms" if corner in rms else corner
        entries.append((label, COLOURS[corner], "line"))
    entries.append(("A-weighted", 0x777777, "dashed"))
    canvas.legend(entries, "lower center")
    canvas.save(path)


def plot_thd(sweep, limit, path):
    outputs = np.concatenate([data[:, 0] for data in sweep.values()])
    distortion = np.concatenate([data[:, 1] for data in sweep.values()])
    log_thd = bool(np.all(distortion > 0))
    if log_thd:
        y_range = decade_range(np.append(distortion, limit))
    else:
        y_range = (0.0, max(float(np.max(distortion)), limit) * 1.1)
    canvas = Canvas(decade_range(np.append(outputs, THD_LEVEL_MVRMS)), y_range, True, log_thd,
                    "Differential output (mVrms)", "THD (%)", prefixes=False)
    corners = corner_order(corner for corner, _ in sweep)
    for (corner, level), data in sorted(sweep.items()):
        colour = corner_colour(corner, corners.index(corner))
        canvas.curve(data[:, 0], data[:, 1], colour, dashed=level == "low")
    canvas.hline(limit, f"{limit:g} %", side="left")
    canvas.vline(THD_LEVEL_MVRMS, f"{THD_LEVEL_MVRMS} mVrms")
    entries = [(corner, corner_colour(corner, index), "line") for index, corner in enumerate(corners)]
    entries.append(("low range", 0x777777, "dashed"))
    canvas.legend(entries, "lower right")
    canvas.save(path)


def plot_mismatch(pairs, psrr_limit, path):
    psrr = np.array([value for value, _ in pairs.values()])
    offset = np.array([value for _, value in pairs.values()])
    low = min(float(np.min(psrr)), psrr_limit)
    high = float(np.max(psrr))
    span = max(high - low, 1.0)
    canvas = Canvas((0.0, float(np.max(offset)) * 1.1 or 1.0), (low - 0.1 * span, high + 0.25 * span),
                    False, False, "Output offset (mV)", "Supply rejection at 1 kHz (dB)")
    corners = corner_order(corner for corner, _ in pairs)
    for index, corner in enumerate(corners):
        keys = [key for key in pairs if key[0] == corner]
        canvas.markers([pairs[key][1] for key in keys], [pairs[key][0] for key in keys],
                       corner_colour(corner, index), MARKERS.get(corner, "circle"))
    canvas.hline(psrr_limit, f"{psrr_limit:g} dB")
    canvas.legend([(corner, corner_colour(corner, index), MARKERS.get(corner, "circle"))
                   for index, corner in enumerate(corners)], "upper right")
    canvas.save(path)


# DOCUMENT

def replace_block(text, name, body):
    begin = f"<!-- BEGIN {name}: written by `make datasheet` (doc/datasheet.py), do not edit -->"
    end = f"<!-- END {name} -->"
    if text.count(begin) != 1 or text.count(end) != 1:
        raise DatasheetError(f"the datasheet must hold exactly one '{begin}' and one '{end}'")
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    return f"{head}{begin}\n{body.strip()}\n{end}{tail}"


def results_block(run_text, verdict, not_passed, config, grouped, stage):
    lines = [
        f"The figures below come from {run_text}, read from its `spec/values.csv` by `make datasheet`.",
        f"signoff's verdict on that run was SIGNOFF {verdict}.",
    ]
    if not_passed:
        names = ", ".join(f"`{name}`" for name in not_passed)
        lines[-1] += f" It reported these rows as not passed: {names}."
    lines += ["", *row_table(config, grouped)]

    stage_verdict, stage_not_passed, stage_config, stage_grouped = stage
    lines += ["", "The input stage has a sign-off configuration of its own (`signoff run signoff/inamp.toml`),"
              " run beside the one above in the same CI run, which simulates its extracted layout inside"
              f" the whole circuit. Its verdict was SIGNOFF {stage_verdict}."]
    if stage_not_passed:
        names = ", ".join(f"`{name}`" for name in stage_not_passed)
        lines[-1] += f" It reported these rows as not passed: {names}."
    lines += ["", *row_table(stage_config, stage_grouped)]
    return "\n".join(lines)


def row_table(config, grouped):
    lines = ["| Row | Limit | Min | Typ | Max | Unit | Values | Netlist |",
             "|---|---|---|---|---|---|---|---|"]
    typical = nominal(config)
    for spec in config.specs:
        label = f"`{spec.name}`: {describe(spec.about)}" if spec.about else f"`{spec.name}`"
        source = row_source(spec, config)
        entries = grouped[spec.name]
        if entries:
            summary = summarize(entries, typical)
            figures = [number(summary.least), typical_text(summary.typical), number(summary.greatest)]
            count = summary.count
        else:
            figures, count = ["", "not in this run", ""], 0
        cells = [label, spec.limit(), *figures, spec.unit, str(count), source]
        lines.append(f"| {' | '.join(cells)} |")
    return lines


def readme_block(run_text, verdict, config, grouped, locked):
    """The locked rows alone, for the README, from the same run and in the same form."""
    lines = [f"The figures below come from {run_text}, whose verdict was SIGNOFF {verdict}, and are"
             " written by `make datasheet` with the datasheet's own table, which also holds the project's"
             " own rows and the drawn input stage's configuration.", ""]
    shown = Config(config.corners, [spec for spec in config.specs if spec.name in locked],
                   config.benches, config.drawn)
    return "\n".join(lines + row_table(shown, grouped))


def curves_block(run_text, grouped, pairs, thd_text, config):
    specs = {spec.name: spec for spec in config.specs}
    worst = max(grouped["highpass_high"] + grouped["highpass_low"], key=lambda entry: entry.value)
    temperature = worst.where.condition("temp")
    place = worst.where.corner + (f" and {temperature:g} C" if temperature is not None else "")
    sample_count = len({sample for _, sample in pairs})
    offset = specs["output_offset"]
    lines = [
        f"Every curve comes from {run_text}, except the THD sweep of the real-number model.",
        "",
        "### Gain against frequency",
        "",
        f"![Gain of both ranges against frequency at 27 C]({PLOT_FILES['gain']})",
        "",
        f"Gain of both ranges at {', '.join(CORNERS[:-1])} and {CORNERS[-1]}, 27 C, trim code 4 with no trim"
        " search and path L"
        " held on (`highpass` bench, extracted core). The dashed line marks the 10 Hz limit of the high-pass"
        " corner."
        f" The highest corner of the run, {number(worst.value)} Hz in the {worst.row.split('_')[1]} range,"
        f" lies at {place}.",
        "",
        "### Input-referred noise",
        "",
        f"![Input-referred noise density, plain and A-weighted]({PLOT_FILES['noise']})",
        "",
        "Noise density of the high range referred to the microphone source, from `.noise` with path L held"
        " on (`noise` bench, extracted core), plain and with the A-weighting of the noise measurement."
        " The legend gives the A-weighted noise from 20 Hz to 20 kHz, the `noise` row.",
        "",
        "### Distortion against output level",
        "",
    ]
    lines += thd_text
    lines += [
        "",
        "### Supply rejection and output offset over mismatch",
        "",
        f"![Supply rejection against output offset of each mismatch sample]({PLOT_FILES['mismatch']})",
        "",
        f"Supply rejection at 1 kHz against the output offset at the operating point, for each of the"
        f" {sample_count} fixed-seed mismatch samples at every corner (`psrr` bench, extracted core)."
        f" The dashed line is the supply rejection limit. The output offset limit is {offset.limit()} mV.",
    ]
    return "\n".join(lines)


def run_description(run, kind, commit, date):
    report = run / "report.json"
    if commit is None:
        result = subprocess.run(["git", "-C", str(run), "rev-parse", "--short", "HEAD"],
                                capture_output=True, text=True, check=False)
        if result.returncode != 0:
            raise DatasheetError(f"{run} lies in no git clone, so its commit is unknown (give --commit)")
        commit = result.stdout.strip()
        changes = subprocess.run(["git", "-C", str(run), "status", "--porcelain", "--untracked-files=no"],
                                 capture_output=True, text=True, check=True).stdout.strip()
        if changes:
            commit += " with local changes"
    if date is None:
        stamp = datetime.datetime.fromtimestamp(report.stat().st_mtime, datetime.timezone.utc)
        date = stamp.date().isoformat()
    return f"the {kind} of commit {commit} on {date} (`signoff run signoff/preamp.toml`)"


def read_report(path, name="preamp"):
    try:
        report = json.loads(read_text(path))
        verdict = report["verdict"]
        items = report["checks"]["spec"]["items"]
        not_passed = [item["name"] for item in items if item["status"] != "pass"]
    except (ValueError, KeyError, TypeError) as error:
        raise DatasheetError(f"{path}: cannot read the verdict and rows ({error})") from None
    if report.get("name") != name:
        raise DatasheetError(f"{path}: a report of '{report.get('name')}', not of {name}")
    return verdict, not_passed


def thd_description(sweep, path, root=ROOT):
    if sweep is None:
        return [f"The real-number model's THD sweep (`make model-thd`, `{path}`) had not been run when this"
                " datasheet was written, so no curve is shown."]
    stamp = datetime.datetime.fromtimestamp(Path(path).stat().st_mtime, datetime.timezone.utc).date()
    result = subprocess.run(["git", "-C", str(root), "rev-parse", "--short", "HEAD"],
                            capture_output=True, text=True, check=False)
    commit = result.stdout.strip() if result.returncode == 0 else "unknown"
    corners = corner_order(corner for corner, _ in sweep)
    corners = ", ".join(corners[:-1]) + " and " + corners[-1] if len(corners) > 1 else corners[0]
    levels = {level for _, level in sweep}
    ranges = "in both ranges (the low range dashed)" if len(levels) == 2 else f"in the {levels.pop()} range"
    return [f"![THD of the real-number model against output level]({PLOT_FILES['thd']})",
            "",
            f"THD against differential output level from the real-number model at {corners}, {ranges}."
            f" `make model-thd` wrote `{path}` on {stamp.isoformat()} in the checkout of commit {commit}."
            f" The dashed lines mark the THD limit, which applies at {THD_LEVEL_MVRMS} mVrms and 1 kHz in the"
            " high range."]


# COMMAND LINE

def build(args):
    run, doc = Path(args.run), Path(args.doc)
    config = load_config(Path(args.config))
    values = run / "spec" / "values.csv"
    entries = read_values(values)
    grouped = group_rows(entries, config, values)
    verdict, not_passed = read_report(run / "report.json")
    run_text = run_description(run, args.kind, args.commit, args.date)

    stage_run = Path(args.stage_run)
    stage_config = load_config(Path(args.stage_config))
    stage_values = stage_run / "spec" / "values.csv"
    stage_grouped = group_rows(read_values(stage_values), stage_config, stage_values)
    stage = (*read_report(stage_run / "report.json", name="inamp"), stage_config, stage_grouped)

    gain = {}
    for corner in CORNERS:
        for level in RANGES:
            folder = run / "spec" / "highpass" / f"{corner}_temp_27"
            gain[(corner, level)] = read_wrdata(folder / f"highpass_{level}.txt")
    noise = {corner: read_wrdata(run / "spec" / "noise" / corner / "noise_density.txt", positive=True)
             for corner in CORNERS}
    rms = {entry.where.corner: entry.value for entry in grouped["noise"]}
    pairs = mismatch_pairs(entries)
    sweep = read_thd_sweep(args.thd)
    png_size(doc.parent / LAYOUT_PICTURE)
    specs = {spec.name: spec for spec in config.specs}

    text = read_text(doc)
    text = replace_block(text, "results", results_block(run_text, verdict, not_passed, config, grouped, stage))
    text = replace_block(text, "curves", curves_block(run_text, grouped, pairs,
                                                       thd_description(sweep, args.thd), config))

    written = []
    with tempfile.TemporaryDirectory() as folder:
        staged = Path(folder)
        plot_gain(gain, staged / PLOT_FILES["gain"])
        plot_noise(noise, rms, staged / PLOT_FILES["noise"])
        plot_mismatch(pairs, specs["psrr"].minimum, staged / PLOT_FILES["mismatch"])
        if sweep is not None:
            plot_thd(sweep, specs["thd"].maximum, staged / PLOT_FILES["thd"])
        for name in PLOT_FILES.values():
            target = doc.parent / name
            if (staged / name).exists():
                shutil.copyfile(staged / name, target)
                written.append(target)
            elif target.exists():
                target.unlink()
                print(f"removed {target}, whose input is missing")
    readme_text = None
    if args.readme:
        locked = {spec.name for spec in load_config(Path(args.locked)).specs}
        readme_text = replace_block(read_text(Path(args.readme)), "results",
                                    readme_block(run_text, verdict, config, grouped, locked))
    doc.write_text(text, encoding="utf-8")
    written.append(doc)
    if readme_text is not None:
        Path(args.readme).write_text(readme_text, encoding="utf-8")
        written.append(Path(args.readme))
    return written, sweep is None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff/preamp", help="folder of a signoff run of preamp")
    parser.add_argument("--config", default="signoff/preamp.toml")
    parser.add_argument("--stage-run", default="build/signoff/inamp",
                        help="folder of the same CI run's signoff run of the drawn input stage")
    parser.add_argument("--stage-config", default="signoff/inamp.toml")
    parser.add_argument("--thd", default="build/model/thd_sweep.csv", help="THD sweep of the model")
    parser.add_argument("--doc", default="doc/datasheet.md")
    parser.add_argument("--readme", help="README whose results block gets the locked rows")
    parser.add_argument("--locked", default="signoff/preamp.limits.toml",
                        help="the locked limits, whose rows the README shows")
    parser.add_argument("--kind", default="sign-off run", help="how the run is named in the datasheet")
    parser.add_argument("--commit", help="commit of the run, where its folder lies in no clone")
    parser.add_argument("--date", help="date of the run, by default that of its report.json")
    args = parser.parse_args(argv)
    try:
        written, no_sweep = build(args)
    except DatasheetError as error:
        print(f"datasheet.py: {error}", file=sys.stderr)
        return 1
    for path in written:
        if path.suffix == ".png":
            width, height = png_size(path)
            print(f"wrote {path} ({width} x {height} px, {path.stat().st_size / 1024:.1f} kB)")
        else:
            print(f"wrote {path}")
    if no_sweep:
        print(f"datasheet.py: no THD sweep at {args.thd}, reported in the datasheet as not run")
    return 0


if __name__ == "__main__":
    sys.exit(main())
