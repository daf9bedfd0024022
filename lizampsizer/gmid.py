"""Every voltage and current is a magnitude, so the pfet reads like the nfet: VGS, VDS and VSB are |V|, id is the
drain current's magnitude, vth and vdsat are magnitudes. Widths are in um, currents in A, capacitances in F.

Each corner has two tables from the same ngspice run: CORNER.npz at the width WIDTH_UM, and CORNER_units.npz at
the unit devices' own widths (UNIT_WIDTHS_UM), whose values are those of one whole unit device.
"""

from __future__ import annotations

import argparse
import json
import sys
import zipfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.interpolate import RegularGridInterpolator

from . import runs, spice
from .files import atomic_path

KIT = "sky130A"
DEVICES = {"nfet": "sky130_fd_pr__nfet_g5v0d10v5", "pfet": "sky130_fd_pr__pfet_g5v0d10v5"}
WIDTH_UM = 10.0
LENGTHS_UM = (0.5, 0.6, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0)
VGS_STEP = 0.025
VGS_MAX = 3.6
VDS_STEP = 0.1
VDS_MAX = 3.6
VSB = (0.0, 0.25, 0.5, 1.0, 1.5, 2.0)
# the unit devices of scamp_bias (design/scamp_bias.sizes.json), which the amplifier repeats
UNIT_WIDTHS_UM = {"nfet": 1.55, "pfet": 4.07}
UNIT_LENGTHS_UM = (2.0, 4.0)
QUANTITIES = ("id", "gm", "gds", "gmbs", "cgg", "cgd", "vth", "vdsat")
DERIVED = ("gm_id", "id_w", "gm_gds", "ft")
CONFIG = Path("signoff/scamp.toml")
CORNERS = ("tt", "ss", "ff", "sf", "fs")
BENCH = "gmid"
FORMAT = 1
TINY = 1e-30


class TableError(LookupError):
    """A table that is missing or damaged, or a point outside it; the message names which."""


def vgs_grid() -> np.ndarray:
    return np.round(np.arange(0.0, VGS_MAX + VGS_STEP / 2, VGS_STEP), 6)


def vds_grid() -> np.ndarray:
    return np.round(np.arange(VDS_STEP, VDS_MAX + VDS_STEP / 2, VDS_STEP), 6)


def tables_dir() -> Path:
    return spice.build_dir() / "gmid"


def table_path(corner: str, directory: Path | None = None) -> Path:
    return Path(directory or tables_dir()) / f"{corner}.npz"


def units_path(corner: str, directory: Path | None = None) -> Path:
    return Path(directory or tables_dir()) / f"{corner}_units.npz"


# sweep deck, run by `signoff sim` as a command bench
CELL = "gmid_devices"
INNER = {"nfet": "xn", "pfet": "xp"}


def _instance(k: int) -> str:
    return f"xl{k}"


def _unit_instance(k: int) -> str:
    return f"xu{k}"


def _param(kind: str, instance: str, quantity: str) -> str:
    return f"@m.{instance}.{INNER[kind]}.m{DEVICES[kind]}[{quantity}]"


def sweep_deck(header: Path, netlist: Path, lengths=LENGTHS_UM, vsb=VSB, unit_lengths=UNIT_LENGTHS_UM) -> str:
    """One gmid_devices a length side by side, one dc sweep of VGS inside VDS for each VSB, a raw file each.

    The unit devices are further gmid_devices at their own widths, on the same nodes, so the one sweep covers both.
    """
    vgs, vds = vgs_grid(), vds_grid()
    lines = [f"* gm/ID sweeps of {', '.join(DEVICES.values())}", f".include {header}", f".include {netlist}",
             "vg g 0 0", "vd d 0 0", "vb b 0 0",
             "* the pfet sees the same magnitudes, mirrored",
             "egp gp 0 g 0 -1", "edp dp 0 d 0 -1", "ebp bp 0 b 0 -1"]
    for k, length in enumerate(lengths):
        lines.append(f"{_instance(k)} d g 0 b dp gp 0 bp {CELL} w={WIDTH_UM} l={length}")
    for k, length in enumerate(unit_lengths):
        lines.append(f"{_unit_instance(k)} d g 0 b dp gp 0 bp {CELL} wn={UNIT_WIDTHS_UM['nfet']} "
                     f"wp={UNIT_WIDTHS_UM['pfet']} l={length}")
    instances = [_instance(k) for k in range(len(lengths))] + [_unit_instance(k) for k in range(len(unit_lengths))]
    saves = ["v(g)", "v(d)"] + [_param(kind, name, q) for kind in DEVICES for name in instances for q in QUANTITIES]
    lines += [".control", "set filetype=binary"]
    lines += ["save " + " ".join(saves[i:i + 8]) for i in range(0, len(saves), 8)]
    for j, v in enumerate(vsb):
        lines.append(f"alter vb dc = {-v}")
        lines.append(f"dc vg 0 {vgs[-1]} {VGS_STEP} vd {vds[0]} {vds[-1]} {VDS_STEP}")
        lines.append(f"write sweep_{j}.raw")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_raw(path: Path) -> dict[str, np.ndarray]:
    """The vectors of an ngspice binary raw file with one real plot."""
    try:
        blob = Path(path).read_bytes()
    except OSError as exc:
        raise TableError(f"{path}: {exc}") from exc
    marker = b"Binary:\n"
    at = blob.find(marker)
    if at < 0:
        raise TableError(f"{path}: no binary section")
    header = blob[:at].decode(errors="replace").splitlines()
    fields = {}
    names = []
    in_vars = False
    for line in header:
        if in_vars and line.startswith(("\t", " ")):
            parts = line.split()
            if len(parts) >= 2:
                names.append(parts[1])
            continue
        in_vars = False
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
        if key.strip() == "Variables":
            in_vars = True
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError) as exc:
        raise TableError(f"{path}: header without variable or point count") from exc
    if "complex" in fields.get("Flags", ""):
        raise TableError(f"{path}: complex plot, want real")
    if len(names) != count:
        raise TableError(f"{path}: {len(names)} variable names for {count} variables")
    body = blob[at + len(marker):]
    if len(body) != 8 * count * points:
        raise TableError(f"{path}: {len(body)} bytes of data, want {8 * count * points}")
    data = np.frombuffer(body, dtype="<f8").reshape(points, count)
    return {_vector_name(name): data[:, i].copy() for i, name in enumerate(names)}


def _vector_name(name: str) -> str:
    """ngspice writes a device quantity as i(@m...[id]) or v(@m...[vth]); keep the @ name alone."""
    name = name.lower()
    if name[:2] in ("i(", "v(") and name[2:3] == "@" and name.endswith(")"):
        return name[2:-1]
    return name


def table_from_raws(raws: list[dict[str, np.ndarray]], lengths=LENGTHS_UM, vsb=VSB,
                    instance=_instance) -> dict[str, np.ndarray]:
    """Arrays device -> (quantity, L, VSB, VDS, VGS), checked against the grid the deck asked for.

    instance names the deck's instance of each length (_unit_instance for the unit table).
    """
    vgs, vds = vgs_grid(), vds_grid()
    if len(raws) != len(vsb):
        raise TableError(f"{len(raws)} sweeps, want one per VSB ({len(vsb)})")
    shape = (len(QUANTITIES), len(lengths), len(vsb), len(vds), len(vgs))
    out = {kind: np.empty(shape) for kind in DEVICES}
    for j, raw in enumerate(raws):
        for node, want, axis in (("v(g)", vgs, 1), ("v(d)", vds, 0)):
            if node not in raw:
                raise TableError(f"sweep {j}: no vector {node}")
            got = raw[node].reshape(len(vds), len(vgs))
            expected = np.broadcast_to(want[:, None] if axis == 0 else want[None, :], got.shape)
            if not np.allclose(got, expected, atol=1e-9):
                raise TableError(f"sweep {j}: {node} is not the grid asked for")
        for kind in DEVICES:
            for k in range(len(lengths)):
                for q, quantity in enumerate(QUANTITIES):
                    name = _param(kind, instance(k), quantity).lower()
                    if name not in raw:
                        raise TableError(f"sweep {j}: no vector {name}")
                    out[kind][q, k, j] = np.abs(raw[name]).reshape(len(vds), len(vgs))
    for kind, array in out.items():
        if not np.all(np.isfinite(array)):
            raise TableError(f"{kind}: the sweep holds values that are not finite")
    return out


def save_table(path: Path, tables: dict[str, np.ndarray], meta: dict, lengths=LENGTHS_UM, vsb=VSB) -> None:
    with atomic_path(path) as partial:
        np.savez_compressed(partial, L=np.array(lengths, float), VSB=np.array(vsb, float), VDS=vds_grid(),
                            VGS=vgs_grid(), quantities=np.array(QUANTITIES), meta=np.array(json.dumps(meta)),
                            **tables)


def _float_or_none(text: str | None) -> float | None:
    try:
        return float(text) if text not in (None, "") else None
    except ValueError:
        return None


# lookup
class Table:
    """One corner's sweeps, with interpolation over L, VSB, VDS and VGS."""

    def __init__(self, arrays: dict[str, np.ndarray], meta: dict, where: str):
        self.where = where
        self.meta = meta
        self.axes = tuple(np.asarray(arrays[name], float) for name in ("L", "VSB", "VDS", "VGS"))
        self.quantities = tuple(str(q) for q in arrays["quantities"])
        if self.quantities != QUANTITIES:
            raise TableError(f"{where}: quantities {self.quantities}, want {QUANTITIES}")
        self.devices = {}
        shape = (len(QUANTITIES),) + tuple(len(a) for a in self.axes)
        for kind in DEVICES:
            if kind not in arrays:
                raise TableError(f"{where}: no table of {kind}")
            array = np.asarray(arrays[kind], float)
            if array.shape != shape:
                raise TableError(f"{where}: {kind} has shape {array.shape}, want {shape}")
            self.devices[kind] = array
        for axis, name in zip(self.axes, ("L", "VSB", "VDS", "VGS")):
            if len(axis) < 2 or np.any(np.diff(axis) <= 0):
                raise TableError(f"{where}: the {name} axis is not rising")
        self.widths = {}
        for kind in DEVICES:
            try:
                width = float(meta["widths_um"][kind] if "widths_um" in meta else meta["width_um"])
            except (KeyError, TypeError, ValueError):
                raise TableError(f"{where}: the meta gives no width of {kind}") from None
            if not width > 0:
                raise TableError(f"{where}: width {width:g} um of {kind}")
            self.widths[kind] = width
        self._grids: dict[tuple[str, str], RegularGridInterpolator] = {}
        self._grid_values: dict[tuple[str, str], np.ndarray] = {}

    @classmethod
    def load(cls, path: Path) -> "Table":
        path = Path(path)
        if not path.is_file():
            raise TableError(f"{path}: no table; build it with `lizampsizer lookup build`")
        try:
            with np.load(path, allow_pickle=False) as data:
                arrays = {name: data[name] for name in data.files}
            meta = json.loads(str(arrays.pop("meta")))
        except (OSError, ValueError, KeyError, EOFError, zipfile.BadZipFile, json.JSONDecodeError) as exc:
            raise TableError(f"{path}: not a readable table ({type(exc).__name__}: {exc})") from exc
        for name in ("L", "VSB", "VDS", "VGS", "quantities"):
            if name not in arrays:
                raise TableError(f"{path}: no {name} in the table")
        if meta.get("format") != FORMAT:
            raise TableError(f"{path}: table format {meta.get('format')!r}, want {FORMAT}")
        return cls(arrays, meta, str(path))

    def width(self, device: str) -> float:
        """Width in um of the device whose curves the table holds; quantities other than id_w are of that device."""
        self._device(device)
        return self.widths[device]

    def _device(self, device: str) -> np.ndarray:
        if device not in self.devices:
            raise TableError(f"device {device!r} is not in {self.where} (devices: {', '.join(self.devices)})")
        return self.devices[device]

    def _values(self, device: str, quantity: str) -> np.ndarray:
        """The logarithm of a quantity on the grid.

        Every quantity is positive, and interpolating logarithms over log L makes the power laws in L (ID/W as
        1/L, fT as 1/L^2) exact and follows the exponential current of weak inversion.
        """
        key = (device, quantity)
        if key not in self._grid_values:
            self._grid_values[key] = np.log(np.maximum(self._compute(device, quantity), TINY))
        return self._grid_values[key]

    def _compute(self, device: str, quantity: str) -> np.ndarray:
        array = self._device(device)
        get = {q: array[i] for i, q in enumerate(QUANTITIES)}
        if quantity in QUANTITIES:
            return get[quantity]
        if quantity == "gm_id":
            return get["gm"] / np.maximum(get["id"], TINY)
        if quantity == "id_w":
            return get["id"] / self.widths[device]
        if quantity == "gm_gds":
            return get["gm"] / np.maximum(get["gds"], TINY)
        if quantity == "ft":
            return get["gm"] / (2 * np.pi * np.maximum(get["cgg"], TINY))
        raise TableError(f"quantity {quantity!r} is not known (quantities: {', '.join(QUANTITIES + DERIVED)})")

    def _interpolator(self, device: str, quantity: str) -> RegularGridInterpolator:
        key = (device, quantity)
        if key not in self._grids:
            axes = (np.log(self.axes[0]),) + self.axes[1:]
            self._grids[key] = RegularGridInterpolator(axes, self._values(device, quantity))
        return self._grids[key]

    def _check_point(self, L, VSB, VDS, VGS=None) -> None:
        for name, value, axis in (("L", L, self.axes[0]), ("VSB", VSB, self.axes[1]), ("VDS", VDS, self.axes[2]),
                                  ("VGS", VGS, self.axes[3])):
            if value is None:
                continue
            try:
                value = float(value)
            except (TypeError, ValueError):
                raise TableError(f"{name} = {value!r} is not a number") from None
            if not (axis[0] <= value <= axis[-1]):
                raise TableError(f"{name} = {value:g} is outside the table ({axis[0]:g} to {axis[-1]:g}) "
                                 f"of {self.where}")

    def at_vgs(self, device: str, quantity: str, *, L, VDS, VSB=0.0, VGS) -> float:
        self._check_point(L, VSB, VDS, VGS)
        return float(np.exp(self._interpolator(device, quantity)([[np.log(L), VSB, VDS, VGS]])[0]))

    def curve(self, device: str, quantity: str, *, L, VDS, VSB=0.0) -> np.ndarray:
        """A quantity along the whole VGS axis at one L, VDS and VSB."""
        self._check_point(L, VSB, VDS)
        vgs = self.axes[3]
        points = np.column_stack([np.full_like(vgs, np.log(L)), np.full_like(vgs, VSB), np.full_like(vgs, VDS), vgs])
        return np.exp(self._interpolator(device, quantity)(points))

    def _cell(self, L, VSB, VDS) -> list[tuple[tuple[int, int, int], float]]:
        """The grid points around (L, VSB, VDS), each with its weight of multilinear interpolation."""
        self._check_point(L, VSB, VDS)
        sides = (linear_weights(np.log(float(L)), np.log(self.axes[0])), linear_weights(float(VSB), self.axes[1]),
                 self._vds_weights(float(VDS)))
        cell = []
        for (i, wi) in sides[0]:
            for (j, wj) in sides[1]:
                for (m, wm) in sides[2]:
                    if wi * wj * wm != 0:
                        cell.append(((i, j, m), wi * wj * wm))
        return cell

    def _vds_weights(self, VDS: float) -> list[tuple[int, float]]:
        return linear_weights(VDS, self.axes[2])

    def _at_gm_id(self, device: str, quantity: str | None, index: tuple[int, int, int], target: float) -> float:
        """VGS (quantity None) or a quantity at gm/ID = target on one grid curve."""
        i, j, m = index
        gm_id = np.exp(self._values(device, "gm_id")[i, j, m])
        start = falling_from(gm_id)
        branch, vgs = gm_id[start:], self.axes[3][start:]
        if not (branch[-1] <= target <= branch[0]):
            L, VSB, VDS = self.axes[0][i], self.axes[1][j], self.axes[2][m]
            raise TableError(f"gm/ID = {target:g} is outside {branch[-1]:.3g} to {branch[0]:.3g} 1/V for {device} "
                             f"at the grid point L = {L:g}, VSB = {VSB:g}, VDS = {VDS:g} of {self.where}")
        # in log gm/ID, as at_vgs interpolates it, so that the two agree on a grid curve
        at = float(np.interp(np.log(target), np.log(branch[::-1]), vgs[::-1]))
        if quantity is None:
            return at
        return float(np.interp(at, self.axes[3], self._values(device, quantity)[i, j, m]))

    def _by_gm_id(self, device: str, quantity: str | None, L, VDS, VSB, gm_id) -> float:
        """Each neighbouring grid curve is inverted at gm/ID, and the results are interpolated over L, VSB and VDS.

        At a fixed gm/ID the quantities move far less with VSB and VDS than at a fixed VGS, so this is the
        accurate order of the two interpolations.
        """
        try:
            target = float(gm_id)
        except (TypeError, ValueError):
            raise TableError(f"gm_id = {gm_id!r} is not a number") from None
        self._device(device)
        value = sum(w * self._at_gm_id(device, quantity, index, target) for index, w in self._cell(L, VSB, VDS))
        return float(value) if quantity is None else float(np.exp(value))

    def vgs_at_current(self, device: str, *, L, VDS, VSB=0.0, id_w) -> float:
        """VGS at which the drain current per um of width takes a value."""
        return self._by_current(device, None, L, VDS, VSB, id_w)

    def at_current(self, device: str, quantity: str, *, L, VDS, VSB=0.0, id_w) -> float:
        """A quantity at a drain current per um of width, each neighbouring grid curve read at that current.

        Off the grid in VSB this is the accurate way to a device's gm, gds or capacitance at its current: at_vgs at
        the VGS of vgs_at_current interpolates at a fixed VGS, where the current itself is a few % off.
        """
        return self._by_current(device, quantity, L, VDS, VSB, id_w)

    def _by_current(self, device: str, quantity: str | None, L, VDS, VSB, id_w) -> float:
        """VGS (quantity None) or a quantity at ID/W = id_w, interpolated over the grid curves around the point."""
        try:
            target = float(id_w)
        except (TypeError, ValueError):
            raise TableError(f"id_w = {id_w!r} is not a number") from None
        if not target > 0:
            raise TableError(f"id_w = {id_w!r} must be greater than zero")
        self._device(device)
        vgs = self.axes[3]
        total = 0.0
        for (i, j, m), w in self._cell(L, VSB, VDS):
            curve = self._values(device, "id_w")[i, j, m]
            if np.any(np.diff(curve) <= 0) or not (curve[0] <= np.log(target) <= curve[-1]):
                raise TableError(f"ID/W = {target:g} A/um of {device} is outside the rising curve at the grid point "
                                 f"L = {self.axes[0][i]:g}, VSB = {self.axes[1][j]:g}, VDS = {self.axes[2][m]:g} "
                                 f"of {self.where}")
            at = float(np.interp(np.log(target), curve, vgs))
            if quantity is not None:
                at = float(np.interp(at, vgs, self._values(device, quantity)[i, j, m]))
            total += w * at
        return total if quantity is None else float(np.exp(total))

    def vgs_of(self, device: str, *, L, VDS, VSB=0.0, gm_id) -> float:
        """VGS at which gm/ID takes a value, on the falling side of its curve (moderate and strong inversion)."""
        return self._by_gm_id(device, None, L, VDS, VSB, gm_id)

    def lookup(self, device: str, quantity: str, *, L, VDS, VSB=0.0, VGS=None, gm_id=None) -> float:
        if (VGS is None) == (gm_id is None):
            raise TableError("give exactly one of VGS and gm_id")
        if VGS is None:
            return self._by_gm_id(device, quantity, L, VDS, VSB, gm_id)
        return self.at_vgs(device, quantity, L=L, VDS=VDS, VSB=VSB, VGS=VGS)


class UnitTable(Table):
    """A unit table, interpolated in VDS over four grid points (quadratic_weights) and in the rest as Table.

    Just above saturation (VDS 0.2 to 0.5 V at a few uA) log gds bends too much for the 0.1 V grid, and linear
    interpolation misses gds there by 5 %, the error that the unit devices' sinks would see.
    """

    def _vds_weights(self, VDS: float) -> list[tuple[int, float]]:
        return quadratic_weights(VDS, self.axes[2])

    def _on_cell(self, device: str, quantity: str, L, VDS, VSB, vgs) -> np.ndarray:
        values = self._values(device, quantity)
        return sum(w * np.interp(vgs, self.axes[3], values[i, j, m]) for (i, j, m), w in self._cell(L, VSB, VDS))

    def at_vgs(self, device: str, quantity: str, *, L, VDS, VSB=0.0, VGS) -> float:
        self._check_point(L, VSB, VDS, VGS)
        return float(np.exp(self._on_cell(device, quantity, L, VDS, VSB, float(VGS))))

    def curve(self, device: str, quantity: str, *, L, VDS, VSB=0.0) -> np.ndarray:
        self._check_point(L, VSB, VDS)
        return np.exp(self._on_cell(device, quantity, L, VDS, VSB, self.axes[3]))


def linear_weights(value: float, axis: np.ndarray) -> list[tuple[int, float]]:
    """The two grid points around value, with the weights of linear interpolation."""
    k = int(np.clip(np.searchsorted(axis, value, side="right") - 1, 0, len(axis) - 2))
    f = (value - axis[k]) / (axis[k + 1] - axis[k])
    return [(k, 1.0 - f), (k + 1, f)]


def quadratic_weights(value: float, axis: np.ndarray) -> list[tuple[int, float]]:
    """Weights of the parabolas through the points k-1, k, k+1 and k, k+1, k+2 around value, blended linearly.

    The blend keeps the interpolation continuous, which one parabola through the three nearest points is not, and
    it is exact for a quadratic. At the ends of the axis the one parabola that fits is used.
    """
    (k, _), (_, f) = linear_weights(value, axis)
    parabolas = [(start, share) for start, share in ((k - 1, 1.0 - f), (k, f)) if share != 0]
    if any(start < 0 or start + 2 >= len(axis) for start, _ in parabolas):
        parabolas = [(start, 1.0) for start, _ in parabolas if 0 <= start and start + 2 < len(axis)]
    if not parabolas:
        return linear_weights(value, axis)
    weights: dict[int, float] = {}
    for start, share in parabolas:
        points = axis[start:start + 3]
        for n in range(3):
            others = [points[o] for o in range(3) if o != n]
            lagrange = (value - others[0]) * (value - others[1]) / ((points[n] - others[0]) * (points[n] - others[1]))
            weights[start + n] = weights.get(start + n, 0.0) + share * lagrange
    return sorted(weights.items())


def falling_from(values) -> int:
    """First index of the curve's last run that never rises: gm/ID from moderate into strong inversion.

    Deep in weak inversion the kit's leakage makes gm/ID wander, so the greatest value can sit below the
    branch that a lookup inverts.
    """
    values = np.asarray(values, float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise TableError("a gm/ID curve that is shorter than two points or not finite has no falling branch")
    k = values.size - 1
    while k > 0 and values[k - 1] >= values[k]:
        k -= 1
    if k == values.size - 1:
        raise TableError("the gm/ID curve rises at its last point: no falling branch")
    return k


_loaded: dict[Path, Table] = {}


def load(corner: str = "tt", *, kit: str = KIT, directory: Path | None = None) -> Table:
    """The table of a corner, read once."""
    if kit != KIT:
        spice.kit_lib(kit)
        raise TableError(f"kit {kit!r}: tables are built for {KIT} only")
    path = table_path(corner, directory).resolve()
    if path not in _loaded:
        _loaded[path] = Table.load(path)
    return _loaded[path]


def load_units_file(path: Path, corner: str | None = None) -> UnitTable:
    """A unit table, checked to be of the unit widths of this module and, given one, of the corner."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no unit table; build it with `lizampsizer lookup build`")
    table = UnitTable.load(path)
    if not table.meta.get("units"):
        raise TableError(f"{path}: not a unit table")
    if table.widths != UNIT_WIDTHS_UM:
        raise TableError(f"{path}: unit widths {table.widths} um, want {UNIT_WIDTHS_UM}; rebuild the tables")
    if corner is not None and table.meta.get("corner") != corner:
        raise TableError(f"{path}: table of corner {table.meta.get('corner')!r}, want {corner!r}")
    return table


def load_units(corner: str = "tt", *, kit: str = KIT, directory: Path | None = None) -> UnitTable:
    """The unit table of a corner, read once: nfet and pfet at UNIT_WIDTHS_UM and UNIT_LENGTHS_UM.

    Its quantities are those of one unit device, so gm, gds and the capacitances need no scaling, and id_w
    divides by the unit's own width (Table.width).
    """
    if kit != KIT:
        spice.kit_lib(kit)
        raise TableError(f"kit {kit!r}: tables are built for {KIT} only")
    path = units_path(corner, directory).resolve()
    if path not in _loaded:
        _loaded[path] = load_units_file(path, corner)
    return _loaded[path]


def lookup(device: str, quantity: str, *, L, VDS, VSB=0.0, VGS=None, gm_id=None, corner: str = "tt",
           kit: str = KIT, directory: Path | None = None) -> float:
    """A quantity of a device at L, VDS, VSB and either VGS or gm/ID."""
    return load(corner, kit=kit, directory=directory).lookup(device, quantity, L=L, VDS=VDS, VSB=VSB, VGS=VGS,
                                                              gm_id=gm_id)


def look_up_vgs(device: str, *, L, VDS, VSB=0.0, gm_id, corner: str = "tt", kit: str = KIT,
                directory: Path | None = None) -> float:
    return load(corner, kit=kit, directory=directory).vgs_of(device, L=L, VDS=VDS, VSB=VSB, gm_id=gm_id)


# building the tables
def build(corners=CORNERS, *, config: Path = CONFIG, jobs: int = 2, root: Path | None = None) -> dict[str, Path]:
    """Each corner's table through `signoff sim`, one core a run, jobs runs at once."""
    root = Path(root) if root else spice.build_dir().parent
    folder = Path("build") / "gmid" / "runs" / config.stem

    def one(corner: str) -> Path:
        runs.signoff_sim(config, BENCH, corner, folder / corner, root=root)
        path = root / "build" / "gmid" / f"{corner}.npz"
        Table.load(path)
        load_units_file(units_path(corner, path.parent), corner)
        return path

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = {corner: pool.submit(one, corner) for corner in corners}
        return {corner: future.result() for corner, future in futures.items()}


# second simulation of a lookup
def direct_op(meta: dict, *, L, VDS, VSB, VGS: dict[str, float], runs_dir: Path) -> dict[str, dict[str, float]]:
    """id, gm and gds of the devices of gmid_devices named in VGS at one bias, in an ngspice op on the models the
    table was built on, at the widths its meta gives; a device left out of VGS has its gate at 0 V."""
    netlist = spice.build_dir().parent / "benches" / f"{CELL}.spice"
    widths = {kind: meta["widths_um"][kind] if "widths_um" in meta else meta["width_um"] for kind in DEVICES}
    kinds = [kind for kind in DEVICES if kind in VGS]
    deck = ["* direct op of gmid_devices", *meta["header"], f".include {netlist}",
            f"vgn gn 0 {VGS.get('nfet', 0.0)}", f"vdn dn 0 {VDS}", f"vbn bn 0 {-VSB}",
            f"vgp gp 0 {-VGS.get('pfet', 0.0)}", f"vdp dp 0 {-VDS}", f"vbp bp 0 {VSB}",
            f"xdut dn gn 0 bn dp gp 0 bp {CELL} wn={widths['nfet']} wp={widths['pfet']} l={L}",
            ".control", "op"]
    names = []
    for kind in kinds:
        device = f"@m.xdut.{INNER[kind]}.m{DEVICES[kind]}"
        deck += [f"let {kind}_id = abs({device}[id])", f"let {kind}_gm = {device}[gm]",
                 f"let {kind}_gds = {device}[gds]"]
        names += [f"{kind}_id", f"{kind}_gm", f"{kind}_gds"]
    deck += ["print " + " ".join(names), ".endc", ".end"]
    log, run_dir = spice.run_files("gmid_op", "\n".join(deck) + "\n", runs_dir=runs_dir)
    found = spice.figures_of(log, names, f"direct op in {run_dir}")
    return {kind: {q: found[f"{kind}_{q}"] for q in ("id", "gm", "gds")} for kind in kinds}


def against_direct_op(table: Table, *, L, VDS, VSB, gm_id, runs_dir: Path) -> dict[str, dict[str, float]]:
    """gm/ID and ID/W of a direct op at the VGS the table gives for gm_id, beside the table's ID/W."""
    vgs = {kind: table.vgs_of(kind, L=L, VDS=VDS, VSB=VSB, gm_id=gm_id) for kind in DEVICES}
    found = direct_op(table.meta, L=L, VDS=VDS, VSB=VSB, VGS=vgs, runs_dir=runs_dir)
    rows = {}
    for kind in DEVICES:
        direct_id = found[kind]["id"]
        if not direct_id > 0:
            raise TableError(f"direct op of {kind}: drain current {direct_id!r}")
        rows[kind] = {"vgs": vgs[kind], "gm_id": found[kind]["gm"] / direct_id,
                      "id_w": direct_id / table.width(kind),
                      "table_id_w": table.lookup(kind, "id_w", L=L, VDS=VDS, VSB=VSB, gm_id=gm_id)}
    return rows


def at_current_against_direct_op(table: Table, kind: str, *, L, VDS, VSB, current, runs_dir: Path) -> dict:
    """VGS and gds of one device at a drain current, from the table (vgs_at_current, at_current) and from direct ops.

    The direct ops start at the table's VGS and take one Newton step in VGS on the simulated gm/ID, so the
    second op sits at the current within a small fraction of a percent; the direct VGS is corrected to the
    exact current in the same way.
    """
    current = float(current)
    width = table.width(kind)
    vgs = table.vgs_at_current(kind, L=L, VDS=VDS, VSB=VSB, id_w=current / width)
    gate = vgs
    for _ in range(2):
        found = direct_op(table.meta, L=L, VDS=VDS, VSB=VSB, VGS={kind: gate}, runs_dir=runs_dir)[kind]
        if not (found["id"] > 0 and found["gm"] > 0):
            raise TableError(f"direct op of {kind} at VGS = {gate:g} V: id {found['id']!r}, gm {found['gm']!r}")
        gate += np.log(current / found["id"]) * found["id"] / found["gm"]
    return {"current": current, "width_um": width, "vgs": vgs, "direct_vgs": float(gate),
            "gds": table.at_current(kind, "gds", L=L, VDS=VDS, VSB=VSB, id_w=current / width),
            "direct_gds": found["gds"], "direct_id": found["id"]}


def write_subset(source: Path, out: Path, *, lengths, vsb, vds, made_by: str) -> None:
    """A smaller table cut from a built one on its own grid points, for fixtures."""
    table = Table.load(source)
    picks = []
    for name, axis, wanted in (("L", table.axes[0], lengths), ("VSB", table.axes[1], vsb),
                               ("VDS", table.axes[2], vds)):
        index = []
        for value in wanted:
            hits = np.flatnonzero(np.isclose(axis, value, atol=1e-9))
            if hits.size != 1:
                raise TableError(f"{name} = {value:g} is not a grid point of {source}")
            index.append(int(hits[0]))
        picks.append(index)
    arrays = {kind: table.devices[kind][:, picks[0]][:, :, picks[1]][:, :, :, picks[2]] for kind in DEVICES}
    meta = dict(table.meta, made_by=made_by, cut_from=str(source))
    with atomic_path(out) as partial:
        np.savez_compressed(partial, L=table.axes[0][picks[0]], VSB=table.axes[1][picks[1]],
                            VDS=table.axes[2][picks[2]], VGS=table.axes[3], quantities=np.array(QUANTITIES),
                            meta=np.array(json.dumps(meta)),
                            **{kind: array.astype(np.float32) for kind, array in arrays.items()})


UNIT_FIXTURE_GRID = {"lengths": UNIT_LENGTHS_UM, "vsb": (0.0, 0.5), "vds": (0.2, 0.3, 0.4, 0.5, 1.6, 1.7)}


def main(argv: list[str] | None = None) -> int:
    p = argparse.ArgumentParser(prog="python3 -m lizampsizer.gmid")
    p.add_argument("mode", choices=["unit-fixture"], help="unit-fixture: cut the tests' unit table")
    p.add_argument("--source", default="build/gmid/tt_units.npz", help="unit table to cut (unit-fixture)")
    p.add_argument("--out", default="tests/cases/gmid/tt_units.npz", help="fixture to write (unit-fixture)")
    args = p.parse_args(argv)
    made_by = "python3 -m lizampsizer.gmid " + " ".join(sys.argv[1:] if argv is None else argv)
    try:
        load_units_file(Path(args.source))
        write_subset(Path(args.source), Path(args.out), made_by=made_by, **UNIT_FIXTURE_GRID)
    except TableError as exc:
        print(f"gmid: {exc}", file=sys.stderr)
        return 1
    print(args.out)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
