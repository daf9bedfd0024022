from __future__ import annotations

import argparse
import json
import math
import shlex
import sys
import tempfile
from pathlib import Path

import matplotlib
import matplotlib.style
import numpy as np
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure
from matplotlib.lines import Line2D
from PIL import Image

from .. import gmid, spice

REPO = Path(__file__).resolve().parents[2]
TABLES = REPO / "build" / "gmid"
MISMATCH = TABLES / "mismatch.json"
REPORT = REPO / "doc" / "devices.md"
PROG = "python3 -m lizampsizer.report.devices"
MISMATCH_BENCH = "gmid_mismatch"
MISMATCH_COMMAND = "python3 -m lizampsizer.bench.mismatch_fit fit"

REQUIRED_CORNERS = ("tt", "ss", "ff")
PLOT_CORNERS = ("tt", "ss", "ff")
PLOT_LENGTHS_UM = (0.5, 1.0, 4.0)
CORNER_STYLES = {"tt": "-", "ss": "--", "ff": ":"}
LENGTH_COLOURS = {0.5: "tab:blue", 1.0: "tab:orange", 4.0: "tab:green"}
GM_ID_LOW = 3.0
REFERENCE = {"L": 1.0, "VDS": 1.5, "VSB": 0.0, "gm_id": 10.0}
CHECK_GM_ID = 12.0
CHECK_POINTS = ({"L": 1.0, "VDS": 1.25, "VSB": 0.3}, {"L": 1.25, "VDS": 1.25, "VSB": 0.3},
                {"L": 0.55, "VDS": 2.05, "VSB": 0.0}, {"L": 2.5, "VDS": 0.35, "VSB": 1.2})
FIGURE_IN = (6.0, 4.0)
DPI = 100
PALETTE_COLOURS = 128

# name: quantity, axis label, floor of the log axis and its unit
PLOTS = {
    "id_w": ("id_w", "ID/W (A/um)", 1e-10, "A/um"),
    "gm_gds": ("gm_gds", "gm/gds", None, ""),
    "ft": ("ft", "fT (Hz)", 1e5, "Hz"),
}
FLOOR_NAMES = {"id_w": "ID/W", "ft": "fT"}
CAPTIONS = {
    "id_w": "ID/W against gm/ID",
    "gm_gds": "gm/gds against gm/ID",
    "ft": "fT against gm/ID",
    "gm_id_vgs": "gm/ID against VGS",
}
VGS_PLOT = "gm_id_vgs"

META_KEYS = ("corner", "process", "temp", "vdd", "res", "cap", "ngspice", "width_um")
SIZE_KEYS = ("w_um", "l_um", "sigma_vt_mV", "sigma_beta_pct")
BIAS_KEYS = ("vgs_v", "vds_v")


class ReportError(RuntimeError):
    """A table or mismatch file that the report cannot use; the message names the file."""


def shown(path: Path) -> str:
    path = Path(path).resolve()
    try:
        return str(path.relative_to(REPO))
    except ValueError:
        return str(path)


# inputs
def load_tables(directory: Path) -> dict[str, gmid.Table]:
    """Every corner's table that exists; tt, ss and ff must, and every one found must be readable."""
    tables = {}
    for corner in gmid.CORNERS:
        path = Path(directory) / f"{corner}.npz"
        if not path.exists():
            if corner in REQUIRED_CORNERS:
                raise ReportError(f"{path}: no table of corner {corner}, and the page needs those of "
                                  f"{_listed(REQUIRED_CORNERS)}")
            continue
        try:
            table = gmid.Table.load(path)
        except gmid.TableError as exc:
            raise ReportError(f"table of corner {corner}: {exc}") from exc
        missing = [key for key in META_KEYS if table.meta.get(key) is None]
        if missing:
            raise ReportError(f"{path}: no {', '.join(missing)} in the table's meta")
        if table.meta["corner"] != corner:
            raise ReportError(f"{path}: holds corner {table.meta['corner']!r}, want {corner!r}")
        tables[corner] = table
    first = tables[REQUIRED_CORNERS[0]]
    for corner, table in tables.items():
        if any(not np.array_equal(a, b) for a, b in zip(table.axes, first.axes)):
            raise ReportError(f"{table.where}: its grid differs from that of {first.where}")
    return tables


def _positive(value, where: str) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise ReportError(f"{where} is {value!r}, want a positive number")
    return float(value)


def load_mismatch(path: Path) -> dict:
    """The Pelgrom coefficients, checked field by field."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise ReportError(f"{path}: no mismatch coefficients (the file is missing)") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as exc:
        raise ReportError(f"{path}: not readable as JSON ({exc})") from exc
    if not isinstance(data, dict):
        raise ReportError(f"{path}: holds a {type(data).__name__}, want an object")
    if data.get("format") != 1:
        raise ReportError(f"{path}: format {data.get('format')!r}, want 1")
    for key in ("kit", "corner", "ngspice"):
        if not isinstance(data.get(key), str) or not data[key]:
            raise ReportError(f"{path}: no {key}")
    for key in ("seed", "instances_per_size"):
        if isinstance(data.get(key), bool) or not isinstance(data.get(key), int):
            raise ReportError(f"{path}: {key} is {data.get(key)!r}, want an integer")
    if data["instances_per_size"] < 2:
        raise ReportError(f"{path}: instances_per_size is {data['instances_per_size']}, want at least 2")
    devices = data.get("devices")
    if not isinstance(devices, dict):
        raise ReportError(f"{path}: no devices")
    out = {key: data[key] for key in ("kit", "corner", "ngspice", "seed", "instances_per_size")}
    out["devices"] = {}
    for device in gmid.DEVICES:
        entry = devices.get(device)
        if not isinstance(entry, dict):
            raise ReportError(f"{path}: no coefficients of {device}")
        where = f"{path}: {device}"
        sizes = entry.get("sizes")
        if not isinstance(sizes, list) or not sizes:
            raise ReportError(f"{where}: no sizes")
        rows = []
        for k, size in enumerate(sizes):
            if not isinstance(size, dict):
                raise ReportError(f"{where}: size {k} is not an object")
            rows.append({key: _positive(size.get(key), f"{where}, size {k}, {key}") for key in SIZE_KEYS})
        out["devices"][device] = {
            "A_vt_mV_um": _positive(entry.get("A_vt_mV_um"), f"{where}, A_vt_mV_um"),
            "A_beta_pct_um": _positive(entry.get("A_beta_pct_um"), f"{where}, A_beta_pct_um"),
            "sizes": rows,
        }
        for key in BIAS_KEYS:
            if key in entry:
                out["devices"][device][key] = _positive(entry[key], f"{where}, {key}")
    return out


# curves
def plot_vds(table: gmid.Table) -> float:
    return table.meta["vdd"] / 2


def falling_branch(table: gmid.Table, device: str, quantity: str, L: float) -> tuple[np.ndarray, np.ndarray]:
    """gm/ID and a quantity on the falling branch of gm/ID, at VDS = VDD/2 and VSB = 0."""
    vds = plot_vds(table)
    gm_id = table.curve(device, "gm_id", L=L, VDS=vds, VSB=0.0)
    start = gmid.falling_from(gm_id)
    values = table.curve(device, quantity, L=L, VDS=vds, VSB=0.0)
    return gm_id[start:], values[start:]


def gm_id_high(branches) -> float:
    """The highest gm/ID over the branches plotted, the right end of the gm/ID axis."""
    high = max(float(np.max(b)) for b in branches)
    if high <= GM_ID_LOW:
        raise ReportError(f"the highest gm/ID plotted is {high:g} 1/V, below the axis start {GM_ID_LOW:g} 1/V")
    return high


def in_window(gm_id: np.ndarray, values: np.ndarray, low: float) -> tuple[np.ndarray, np.ndarray]:
    """The points of gm/ID at or above low, and the one just below so the curve meets the axis."""
    keep = gm_id >= low
    below = np.flatnonzero(~keep)
    if below.size:
        keep[below[0]] = True
    return gm_id[keep], values[keep]


def _legend(axis) -> None:
    handles = [Line2D([], [], color=LENGTH_COLOURS[L], label=f"L = {L:g} um") for L in PLOT_LENGTHS_UM]
    handles += [Line2D([], [], color="black", linestyle=CORNER_STYLES[c], label=c) for c in PLOT_CORNERS]
    axis.legend(handles=handles, fontsize=7, ncol=2, frameon=False)


def _figure():
    figure = Figure(figsize=FIGURE_IN, dpi=DPI)
    figure.subplots_adjust(left=0.11, right=0.98, bottom=0.11, top=0.94, wspace=0.06)
    axes = figure.subplots(1, 2, sharey=True)
    return figure, axes


def _save(figure: Figure, path: Path) -> None:
    """The figure as a PNG of a 128-colour palette and no text chunks.

    The palette keeps a plot near 20 kB, against 60 to 70 kB in full colour. Pillow writes no time or
    software name, so the same tables give the same bytes.
    """
    canvas = FigureCanvasAgg(figure)
    canvas.draw()
    image = Image.frombuffer("RGBA", canvas.get_width_height(), canvas.buffer_rgba(), "raw", "RGBA", 0, 1)
    palette = image.convert("RGB").quantize(PALETTE_COLOURS, method=Image.Quantize.MEDIANCUT,
                                            dither=Image.Dither.NONE)
    path.parent.mkdir(parents=True, exist_ok=True)
    palette.save(path, format="PNG", optimize=True)


def draw_plots(tables: dict[str, gmid.Table], directory: Path) -> tuple[dict[str, Path], float]:
    """The four figures as PNG files in directory, and the right end of their gm/ID axis."""
    branches = {(name, c, d, L): falling_branch(tables[c], d, quantity, L)
                for name, (quantity, _, _, _) in PLOTS.items() for c in PLOT_CORNERS for d in gmid.DEVICES
                for L in PLOT_LENGTHS_UM}
    high = gm_id_high(gm_id for gm_id, _ in branches.values())
    written = {}
    with matplotlib.style.context("default"), matplotlib.rc_context({"font.size": 8}):
        for name, (quantity, label, floor, _) in PLOTS.items():
            figure, axes = _figure()
            for axis, device in zip(axes, gmid.DEVICES):
                for c in PLOT_CORNERS:
                    for L in PLOT_LENGTHS_UM:
                        x, y = in_window(*branches[(name, c, device, L)], GM_ID_LOW)
                        axis.plot(x, y, color=LENGTH_COLOURS[L], linestyle=CORNER_STYLES[c], linewidth=1)
                axis.set_xlim(GM_ID_LOW, high)
                axis.set_yscale("log")
                axis.set_title(device, fontsize=8)
                axis.set_xlabel("gm/ID (1/V)")
                axis.grid(True, which="major", linewidth=0.3)
            if floor is not None:
                axes[0].set_ylim(bottom=floor)
            axes[0].set_ylabel(label)
            _legend(axes[1])
            written[name] = directory / f"{name}.png"
            _save(figure, written[name])

        figure, axes = _figure()
        for axis, device in zip(axes, gmid.DEVICES):
            for c in PLOT_CORNERS:
                table = tables[c]
                for L in PLOT_LENGTHS_UM:
                    curve = table.curve(device, "gm_id", L=L, VDS=plot_vds(table), VSB=0.0)
                    axis.plot(table.axes[3], curve, color=LENGTH_COLOURS[L], linestyle=CORNER_STYLES[c],
                              linewidth=1)
            axis.set_title(device, fontsize=8)
            axis.set_xlabel("VGS (V)")
            axis.grid(True, linewidth=0.3)
        axes[0].set_ylabel("gm/ID (1/V)")
        _legend(axes[1])
        written[VGS_PLOT] = directory / f"{VGS_PLOT}.png"
        _save(figure, written[VGS_PLOT])
    return written, high


# key figures
def key_figures(table: gmid.Table, device: str) -> dict[str, float]:
    point = dict(L=REFERENCE["L"], VDS=REFERENCE["VDS"], VSB=REFERENCE["VSB"])
    gm_id = REFERENCE["gm_id"]
    return {"vgs": table.vgs_of(device, gm_id=gm_id, **point),
            "id_w": table.lookup(device, "id_w", gm_id=gm_id, **point),
            "gm_gds": table.lookup(device, "gm_gds", gm_id=gm_id, **point),
            "ft": table.lookup(device, "ft", gm_id=gm_id, **point)}


# columns: heading, figure, scale
KEY_COLUMNS = (("VGS (V)", "vgs", 1.0), ("ID/W (uA/um)", "id_w", 1e6), ("gm/gds", "gm_gds", 1.0),
               ("fT (MHz)", "ft", 1e-6))


def number(value: float) -> str:
    return f"{value:.4g}"


def power(value: float) -> str:
    """1e-10, 1e5: a power of ten as the axis labels show it."""
    exponent = round(math.log10(value))
    if not math.isclose(value, 10.0 ** exponent, rel_tol=1e-12):
        return number(value)
    return f"1e{exponent}"


def _listed(words) -> str:
    words = list(words)
    return words[0] if len(words) == 1 else f"{', '.join(words[:-1])} and {words[-1]}"


def _values(values) -> str:
    return ", ".join(number(float(v)) for v in values)


def _grid_line(name: str, axis: np.ndarray, unit: str) -> str:
    steps = np.diff(axis)
    if np.allclose(steps, steps[0], rtol=0, atol=1e-9) and len(axis) > 8:
        step = steps[0] * 1e3 if steps[0] < 0.1 else steps[0]
        step_unit = "mV" if steps[0] < 0.1 else unit
        return f"| {name} | {number(axis[0])} to {number(axis[-1])} {unit} in steps of {number(step)} {step_unit} " \
               f"| {len(axis)} |"
    return f"| {name} | {_values(axis)} {unit} | {len(axis)} |"


def _recorded(tables: dict[str, gmid.Table], key: str) -> str:
    """A meta field over the corners: the value alone when every table agrees, else each corner's."""
    values = {c: str(t.meta[key]) for c, t in tables.items()}
    if len(set(values.values())) == 1:
        return next(iter(values.values()))
    return ", ".join(f"{v} ({c})" for c, v in values.items())


def _vds_note(tables: dict[str, gmid.Table]) -> tuple[str, list[str]]:
    parts, between = [], []
    for c in PLOT_CORNERS:
        vds, grid = plot_vds(tables[c]), tables[c].axes[2]
        parts.append(f"{number(vds)} V at {c}")
        if not np.any(np.isclose(grid, vds, rtol=0, atol=1e-9)):
            k = int(np.searchsorted(grid, vds))
            between.append(f"At {c}, {number(vds)} V lies between the sweeps at {number(grid[k - 1])} and "
                           f"{number(grid[k])} V and is interpolated")
    note = f"VDS = VDD/2 of each corner ({', '.join(parts)})"
    return note, between


def _fit_bias(devices: dict) -> str:
    """The bias of the fit as a sentence, when the file records it for every device."""
    if not all(all(key in e for key in BIAS_KEYS) for e in devices.values()):
        return ""
    vds = {e["vds_v"] for e in devices.values()}
    if len(vds) == 1:
        gates = " or ".join(f"{number(e['vgs_v'])} V ({d})" for d, e in devices.items())
        return f"The instances were biased at VDS = {number(vds.pop())} V and VGS = {gates}. "
    each = _listed([f"VGS = {number(e['vgs_v'])} V and VDS = {number(e['vds_v'])} V ({d})"
                    for d, e in devices.items()])
    return f"The instances were biased at {each}. "


def render(tables: dict[str, gmid.Table], mismatch: dict, figures: dict, plots: dict[str, str], high: float,
           checks: list, *,
           command: str, tables_dir: str, mismatch_path: str) -> str:
    tt = tables["tt"]
    L_axis, vsb_axis, vds_axis, vgs_axis = tt.axes
    corners = list(tables)
    left_out = [c for c in gmid.CORNERS if c not in tables]
    points = int(np.prod([len(a) for a in tt.axes]))
    width = tt.meta["width_um"]
    build = "make lookups"
    sim = f"signoff sim {gmid.CONFIG} {gmid.BENCH} --corner NAME -j 1 --out build/gmid/runs/{gmid.CONFIG.stem}/NAME " \
          "--schematic"

    lines = [f"<!-- generated by {command}; do not edit -->",
             "# nfet_g5v0d10v5 and pfet_g5v0d10v5: gm/ID tables and mismatch",
             "",
             f"The amplifier's transistors are the {tt.meta['kit']} 5 V devices below. Their gm/ID tables, one for "
             "each corner and swept in ngspice with the kit's models, are read by lizampsizer.gmid, and their "
             "Pelgrom coefficients by lizampsizer.mismatch.",
             "",
             "| device | model | W (um) | L (um) |",
             "|---|---|---|---|"]
    for device, model in tt.meta["devices"].items():
        lines.append(f"| {device} | {model} | {number(width)} | {_values(L_axis)} |")
    lines += ["",
              "## Sweep",
              "",
              f"Each table holds {_listed(tt.quantities)} of both devices at every point of the grid below, "
              f"{points} points for each device. Voltages and currents are magnitudes, so the pfet reads like the nfet "
              "(VGS stands for the pfet's |VGS|, and so on). The source is at 0 V and VSB is applied at the body. "
              "gm/ID, ID/W, gm/gds and fT = gm/(2 pi cgg) are derived from them.",
              "",
              "| axis | values | points |",
              "|---|---|---|",
              _grid_line("L", L_axis, "um"),
              _grid_line("VSB", vsb_axis, "V"),
              _grid_line("VDS", vds_axis, "V"),
              _grid_line("VGS", vgs_axis, "V"),
              "",
              "## Corners",
              "",
              "| corner | fets | temp (C) | supply (V) | res | cap |",
              "|---|---|---|---|---|---|"]
    for c, t in tables.items():
        m = t.meta
        lines.append(f"| {c} | {m['process']} | {number(m['temp'])} | {number(m['vdd'])} | {m['res']} | {m['cap']} |")
    if left_out:
        lines += ["", f"No table of {', '.join(left_out)} was found in {tables_dir}, so the page leaves "
                      f"{'it' if len(left_out) == 1 else 'them'} out."]
    lines += ["",
              f"Each table is written by `python3 -m lizampsizer.bench.gmid_sweep`, the command of the bench {gmid.BENCH} "
              f"in {gmid.CONFIG}, in one ngspice process ({_recorded(tables, 'ngspice')}, as the tables record). "
              "`signoff sim` runs that command with the models, temperature and supply of the corner, and the deck "
              "includes the model files that `signoff sim` lists for it. Each table keeps that list in its meta. "
              "The supply sets no source of the sweep, only the VDS of the plots below. The command",
              "",
              "```",
              build,
              "```",
              "",
              "builds every corner's table in its own call of",
              "",
              "```",
              sim,
              "```",
              "",
              f"and writes it to build/gmid/NAME.npz. The tables are not committed. The tables of this page were "
              f"read from {tables_dir}.",
              "",
              "## Key figures",
              "",
              f"Looked up in each table at L = {number(REFERENCE['L'])} um, VDS = {number(REFERENCE['VDS'])} V, "
              f"VSB = {number(REFERENCE['VSB'])} V and gm/ID = {number(REFERENCE['gm_id'])} 1/V. VGS is taken on "
              "the falling branch of gm/ID, the side of the curve above its peak.",
              "",
              "| device | corner | " + " | ".join(h for h, _, _ in KEY_COLUMNS) + " |",
              "|---|---|" + "---|" * len(KEY_COLUMNS)]
    for device in gmid.DEVICES:
        for c in corners:
            f = figures[(c, device)]
            lines.append(f"| {device} | {c} | " + " | ".join(number(f[key] * scale) for _, key, scale in KEY_COLUMNS)
                         + " |")
    lines += ["",
              "## Interpolation",
              "",
              "A lookup between grid points interpolates the logarithm of each quantity, over log L, VSB and VDS, "
              "after each neighbouring grid curve has been inverted at the gm/ID asked for. The table below checks "
              f"it at gm/ID = {number(CHECK_GM_ID)} 1/V against an ngspice op of the same devices at tt, at the VGS "
              "that the table gives, on the model files recorded in the tt table. The first point is on the "
              "L grid and held to 2 % by the tests, the others lie between grid lengths. Sizes should be taken "
              "on the L grid, because between the short lengths the error in ID/W grows to several per cent.",
              "",
              "| L (um) | VDS (V) | VSB (V) | device | direct gm/ID (1/V) | ID/W error of the table (%) |",
              "|---|---|---|---|---|---|"]
    for point, rows in checks:
        for device, row in rows.items():
            lines.append(f"| {number(point['L'])} | {number(point['VDS'])} | {number(point['VSB'])} | {device} | "
                         f"{row['gm_id']:.3f} | {100 * (row['table_id_w'] / row['id_w'] - 1):+.2f} |")
    vds_note, between = _vds_note(tables)
    floors = [f"{FLOOR_NAMES[name]} at {power(floor)} {unit}" for name, (_, _, floor, unit) in PLOTS.items()
              if floor is not None]
    lines += ["",
              "## Plots",
              "",
              f"Drawn by the same command from the {', '.join(PLOT_CORNERS[:-1])} and {PLOT_CORNERS[-1]} tables "
              f"at {vds_note} and VSB = 0 V, for L = {', '.join(number(L) for L in PLOT_LENGTHS_UM[:-1])} and "
              f"{number(PLOT_LENGTHS_UM[-1])} um. " + "".join(f"{b}. " for b in between) +
              f"Against gm/ID, each curve covers the falling branch only, and the axis runs from "
              f"{number(GM_ID_LOW)} 1/V to the highest gm/ID of the branches plotted ({number(high)} 1/V). "
              f"The axes of {' and '.join(floors)} cut off the weak-inversion end of the curves, "
              "where gm/ID stays near its peak while the current falls by decades. Every y axis is "
              "logarithmic except that of gm/ID against VGS.",
              ""]
    for name, path in plots.items():
        lines += [f"![{CAPTIONS[name]}]({path})", ""]
    lines += ["## Mismatch",
              "",
              f"The Pelgrom coefficients are read from {mismatch_path} (kit {mismatch['kit']}, corner "
              f"{mismatch['corner']}, seed {mismatch['seed']}, {mismatch['instances_per_size']} instances per size, "
              f"{mismatch['ngspice']}), which the bench {MISMATCH_BENCH} of {gmid.CONFIG} writes "
              f"(`{MISMATCH_COMMAND}`). They follow the pair convention, sigma(dVT) = A_VT/sqrt(W L) and "
              "sigma(dbeta/beta) = A_beta/sqrt(W L) for two devices of one size.",
              "",
              "| device | A_VT (mV um) | A_beta (% um) |",
              "|---|---|---|"]
    for device, entry in mismatch["devices"].items():
        lines.append(f"| {device} | {number(entry['A_vt_mV_um'])} | {number(entry['A_beta_pct_um'])} |")
    lines += ["",
              f"{_fit_bias(mismatch['devices'])}The sigmas of each size are those of a single device over the "
              "instances of that size, and the coefficients are fitted to sqrt(2) times them. The last two columns "
              "give A/sqrt(W L) of the fit at the size.",
              "",
              "| device | W (um) | L (um) | sigma VT (mV) | sigma beta (%) | fit sigma dVT (mV) "
              "| fit sigma dbeta (%) |",
              "|---|---|---|---|---|---|---|"]
    for device, entry in mismatch["devices"].items():
        for size in entry["sizes"]:
            root_area = math.sqrt(size["w_um"] * size["l_um"])
            lines.append(f"| {device} | {number(size['w_um'])} | {number(size['l_um'])} | "
                         f"{number(size['sigma_vt_mV'])} | {number(size['sigma_beta_pct'])} | "
                         f"{number(entry['A_vt_mV_um'] / root_area)} | "
                         f"{number(entry['A_beta_pct_um'] / root_area)} |")
    lines.append("")
    return "\n".join(lines)


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else list(argv)
    p = argparse.ArgumentParser(prog=PROG, description="the device page: gm/ID tables, plots and mismatch")
    p.add_argument("--out", type=Path, default=REPORT, help="page to write; its plots go in a folder of its stem")
    p.add_argument("--tables", type=Path, default=TABLES, help="folder of the gm/ID tables CORNER.npz")
    p.add_argument("--mismatch", type=Path, default=MISMATCH, help="mismatch coefficients (JSON)")
    args = p.parse_args(argv)
    try:
        mismatch = load_mismatch(args.mismatch)
        tables = load_tables(args.tables)
        if mismatch["kit"] != tables["tt"].meta["kit"]:
            raise ReportError(f"{args.mismatch}: kit {mismatch['kit']}, the tables are of {tables['tt'].meta['kit']}")
        figures = {(c, d): key_figures(t, d) for c, t in tables.items() for d in gmid.DEVICES}
        written, high = draw_plots(tables, args.out.parent / args.out.stem)
        runs_root = spice.build_dir() / "gmid" / "runs"
        runs_root.mkdir(parents=True, exist_ok=True)
        runs = Path(tempfile.mkdtemp(prefix="direct-op-", dir=runs_root))
        checks = [(point, gmid.against_direct_op(tables["tt"], **point, gm_id=CHECK_GM_ID, runs_dir=runs))
                  for point in CHECK_POINTS]
    except (ReportError, gmid.TableError, spice.SpiceError) as exc:
        print(f"devices_report: error: {exc}", file=sys.stderr)
        return 1
    plots = {name: f"{args.out.stem}/{path.name}" for name, path in written.items()}
    text = render(tables, mismatch, figures, plots, high, checks, command=" ".join([PROG, shlex.join(argv)]).strip(),
                  tables_dir=shown(args.tables), mismatch_path=shown(args.mismatch))
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    for path in [*written.values(), args.out]:
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
