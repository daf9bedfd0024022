"""Post script of main_pz, run by signoff sim in the run's folder: the pole-zero run of scamp_main held at the
servo's operating point, each root confirmed against a rational fit of an ac sweep, and the crossover fit."""

from __future__ import annotations

import math
import os
import re
import sys
from dataclasses import dataclass
from functools import partial
from pathlib import Path

import numpy as np

from .. import spice
from . import predict, records

# the decks' conditions
LOAD_OHM = 1e3
SENSE_OHM = 10e3
POSTED = ("main_pz",)

# the held pole-zero run
PZ_OP = "main_pz_op.txt"
PZ_NODES = "main_pz_nodes.txt"
HELD_TOP_NODES = ("out", "isp", "isn")
NODESET_PER_LINE = 4
HELD_NETS = ("vbn", "vbp", "vcp", "vbno", "vbpo")
SERVO_VALUES = ("out_servo", "inn_servo", *(f"{net}_servo" for net in HELD_NETS))
HOLD_TOLERANCE_V = 0.1
HELD_AC_START_HZ = 1e-3
HELD_AC_STOP_HZ = 1e9
HELD_AC_POINTS_PER_DECADE = 40
HELD_AC_COLUMNS = ("frequency", "v(out)", "v(out)")
# ngspice's pz gets lost in a circuit of this size and prints spurious roots among the true ones, so a root
# counts only where a rational fit of the ac sweep about it finds the same root
FIT_WINDOW = 3.0
ROOT_AGREEMENT = 0.01
DOUBLET_SPREAD = 0.1
ROOT_TABLE_HEAD = "main_pz roots (Hz): kind real imag status fit_real fit_imag"
# The poles past the GBW come from a fit of the ac sweep within FIT_WINDOW of the GBW, because pz can miss them.
CROSSOVER_ORDERS = ((1, 2), (2, 2), (2, 3), (3, 3), (3, 4), (4, 4), (4, 5))
CROSSOVER_RESIDUAL = 1e-6
CROSSOVER_TABLE_HEAD = "main_pz crossover fit (Hz): kind real imag"

class MainError(RuntimeError):
    """A run, record, sizes file or figure that the report cannot use; the message names it."""


read_wrdata = partial(records.read_wrdata, error=MainError)
check_log_sweep = partial(records.check_log_sweep, error=MainError)


# main_pz: the held run and its roots

_ROOT_LINE = re.compile(r"^(pole|zero)\((\d+)\)\s*=\s*(\S+),(\S+)$")


def pz_roots(text: str, kind: str, where: str) -> np.ndarray:
    """The poles or zeros that `print all` writes after a pz analysis, in rad/s, complex ones in pairs."""
    found: list[complex] = []
    for line in text.splitlines():
        if not line.strip():
            continue
        m = _ROOT_LINE.match(line.strip())
        if not m or m.group(1) != kind:
            raise MainError(f"{where}: not a {kind}: {line.strip()!r}")
        try:
            value = complex(float(m.group(3)), float(m.group(4)))
        except ValueError:
            raise MainError(f"{where}: not a number: {line.strip()!r}") from None
        if not (math.isfinite(value.real) and math.isfinite(value.imag)):
            raise MainError(f"{where}: not finite: {line.strip()!r}")
        if int(m.group(2)) != len(found) + 1:
            raise MainError(f"{where}: {kind}({m.group(2)}) follows {kind}({len(found)})")
        found.append(value)
    if not found:
        raise MainError(f"{where}: no {kind}s")
    roots = np.array(found, dtype=complex)
    for value in roots[roots.imag != 0]:
        if not np.any(np.isclose(roots, value.conjugate(), rtol=1e-9, atol=0)):
            raise MainError(f"{where}: {kind} {value} has no conjugate")
    return roots


STATUSES = ("confirmed", "doublet", "unconfirmed", "outside")


@dataclass(frozen=True)
class Root:
    kind: str
    value: complex          # rad/s, the upper member of a pair
    status: str             # one of STATUSES
    fitted: complex | None  # the root of the fit that confirms it


def in_doublet(root: complex, same: np.ndarray, other: np.ndarray) -> bool:
    """Whether a root of the other kind lies within DOUBLET_SPREAD of the root and has it as its nearest root of
    the root's kind."""
    for partner in other:
        if abs(partner - root) <= DOUBLET_SPREAD * abs(root) and \
                complex(same[np.argmin(np.abs(same - partner))]) == complex(root):
            return True
    return False


def window_fit(w: np.ndarray, response: np.ndarray, centre: float) -> tuple[np.ndarray, np.ndarray] | None:
    """Zeros and poles of the lowest-order rational fit within predict.FIT_RESIDUAL about a frequency, or None."""
    inside = (w >= centre / FIT_WINDOW) & (w <= centre * FIT_WINDOW)
    if np.count_nonzero(inside) < predict.FIT_MIN_POINTS:
        return None
    for orders in predict.FIT_ORDERS:
        zeros, poles, error = predict.rational_fit(w[inside], response[inside], *orders)
        if error <= predict.FIT_RESIDUAL:
            return zeros, poles
    return None


def confirm(roots: dict[str, np.ndarray], w: np.ndarray, response: np.ndarray) -> list[Root]:
    """Each root of the upper half-plane with its status, by magnitude within its kind.

    A root is confirmed when a fit about its own frequency has a root of the same kind within ROOT_AGREEMENT of it,
    and it is the nearest root of its kind to that fitted root. A confirmed root is part of a doublet when its
    fitted root is one (in_doublet) in the same fit. Roots closer than the fit window to either end of the sweep lie
    outside.
    """
    low, high = w[0] * FIT_WINDOW, w[-1] / FIT_WINDOW
    result = []
    for kind in ("pole", "zero"):
        values = predict.upper(roots[kind])
        values = values[np.argsort(np.abs(values), kind="stable")]
        for value in values:
            size = abs(value)
            if not low <= size <= high:
                result.append(Root(kind, complex(value), "outside", None))
                continue
            fit = window_fit(w, response, size)
            if fit is None:
                result.append(Root(kind, complex(value), "unconfirmed", None))
                continue
            same, other = (predict.upper(fit[1]), predict.upper(fit[0])) if kind == "pole" else \
                (predict.upper(fit[0]), predict.upper(fit[1]))
            status, match = "unconfirmed", None
            if same.size:
                nearest = complex(same[np.argmin(np.abs(same - value))])
                rival = values[np.argmin(np.abs(values - nearest))]
                if abs(nearest - value) <= ROOT_AGREEMENT * size and rival == value:
                    match = nearest
                    status = "doublet" if in_doublet(nearest, same, other) else "confirmed"
            result.append(Root(kind, complex(value), status, match))
    return result


def dominant_pole(table: list[Root], where: str) -> complex:
    """The confirmed pole of least magnitude outside doublets."""
    poles = [r.value for r in table if r.kind == "pole" and r.status == "confirmed"]
    if not poles:
        raise MainError(f"{where}: the ac fit confirms no pz pole outside a doublet")
    return min(poles, key=abs)


def unity_crossing(w: np.ndarray, response: np.ndarray, where: str) -> float:
    """The first frequency where |response| falls through 1, linear in log w and log |response|."""
    try:
        return predict.crossing(w, np.abs(response), 1.0, where)
    except predict.PredictError as exc:
        raise MainError(str(exc)) from None


def crossover_fit(w: np.ndarray, response: np.ndarray, where: str) -> tuple[np.ndarray, np.ndarray, float]:
    """Zeros and poles (upper half-plane) of the lowest-order fit within CROSSOVER_RESIDUAL over FIT_WINDOW about
    the unity-gain frequency, and that frequency."""
    unity = unity_crossing(w, response, where)
    inside = (w >= unity / FIT_WINDOW) & (w <= unity * FIT_WINDOW)
    if np.count_nonzero(inside) < predict.FIT_MIN_POINTS:
        raise MainError(f"{where}: {np.count_nonzero(inside)} ac points within a factor {FIT_WINDOW:g} of the"
                        f" unity-gain frequency, want {predict.FIT_MIN_POINTS}")
    errors = []
    for orders in CROSSOVER_ORDERS:
        zeros, poles, error = predict.rational_fit(w[inside], response[inside], *orders)
        errors.append(f"{orders[0]}/{orders[1]}: {error:.2g}")
        if error <= CROSSOVER_RESIDUAL:
            return predict.upper(zeros), predict.upper(poles), unity
    raise MainError(f"{where}: no rational fit within {CROSSOVER_RESIDUAL:g} about the unity-gain frequency"
                    f" {unity / (2 * math.pi):.4g} Hz ({', '.join(errors)})")


def second_pole(zeros: np.ndarray, poles: np.ndarray, unity: float, where: str) -> complex:
    """The fitted pole of least magnitude from the fit window's lower end up, outside doublets."""
    above = sorted((complex(p) for p in poles if abs(p) >= unity / FIT_WINDOW), key=abs)
    for pole in above:
        if not in_doublet(pole, poles, zeros):
            return pole
    raise MainError(f"{where}: the crossover fit has no pole above {unity / FIT_WINDOW / (2 * math.pi):.4g} Hz"
                    " outside a doublet")


def crossover_lines(zeros: np.ndarray, poles: np.ndarray) -> list[str]:
    return [CROSSOVER_TABLE_HEAD] + [f"{kind} {v.real / (2 * math.pi):.6e} {v.imag / (2 * math.pi):.6e}"
                                     for kind, values in (("pole", poles), ("zero", zeros))
                                     for v in sorted(values, key=abs)]


def read_crossover_lines(text: str, where: str) -> list[tuple[str, complex]]:
    """The crossover fit that the post printed, in rad/s."""
    lines = text.splitlines()
    if lines.count(CROSSOVER_TABLE_HEAD) != 1:
        raise MainError(f"{where}: {lines.count(CROSSOVER_TABLE_HEAD)} crossover tables, want 1")
    table = []
    for line in lines[lines.index(CROSSOVER_TABLE_HEAD) + 1:]:
        words = line.split()
        if not words or words[0] not in ("pole", "zero"):
            break
        if len(words) != 3:
            raise MainError(f"{where}: not a root: {line!r}")
        try:
            table.append((words[0], 2 * math.pi * complex(float(words[1]), float(words[2]))))
        except ValueError:
            raise MainError(f"{where}: not a number: {line!r}") from None
    if not any(kind == "pole" for kind, _ in table):
        raise MainError(f"{where}: a crossover fit without poles")
    return table


def root_lines(table: list[Root]) -> list[str]:
    lines = [ROOT_TABLE_HEAD]
    for r in table:
        fit = (f"{r.fitted.real / (2 * math.pi):.6e} {r.fitted.imag / (2 * math.pi):.6e}" if r.fitted is not None
               else "- -")
        lines.append(f"{r.kind} {r.value.real / (2 * math.pi):.6e} {r.value.imag / (2 * math.pi):.6e} {r.status}"
                     f" {fit}")
    return lines


def read_root_lines(text: str, where: str) -> list[Root]:
    """The root table that the post printed, in rad/s."""
    lines = text.splitlines()
    if lines.count(ROOT_TABLE_HEAD) != 1:
        raise MainError(f"{where}: {lines.count(ROOT_TABLE_HEAD)} root tables, want 1")
    table = []
    for line in lines[lines.index(ROOT_TABLE_HEAD) + 1:]:
        words = line.split()
        if not words or words[0] not in ("pole", "zero"):
            break
        if len(words) != 6 or words[3] not in STATUSES:
            raise MainError(f"{where}: not a root: {line!r}")
        try:
            value = 2 * math.pi * complex(float(words[1]), float(words[2]))
            fitted = (2 * math.pi * complex(float(words[4]), float(words[5])) if words[3] in STATUSES[:2]
                      else None)
        except ValueError:
            raise MainError(f"{where}: not a number: {line!r}") from None
        table.append(Root(words[0], value, words[3], fitted))
    if not table:
        raise MainError(f"{where}: an empty root table")
    return table


def held_header(run_deck: str, folder: Path, where: str) -> str:
    """The corner's header of the run's deck as signoff wrote it (the lines before `.include cells.spice`,
    without the title), with the cells included from the run's folder."""
    lines = run_deck.splitlines()
    at = [i for i, ln in enumerate(lines) if ln.strip().lower() == ".include cells.spice"]
    if len(at) != 1:
        raise MainError(f"{where}: {len(at)} lines `.include cells.spice`, want 1")
    return "\n".join(lines[1:at[0]] + [f".include {folder / 'cells.spice'}"]) + "\n"


HELD_CONTROL = {
    "pol": ("op\nlet out_held = v(out)\nprint out_held > held_op.txt\n"
            "pz inp 0 out 0 vol pol\nprint all > pz.txt\n"
            f"ac dec {HELD_AC_POINTS_PER_DECADE} {HELD_AC_START_HZ:g} {HELD_AC_STOP_HZ:g}\n"
            "set wr_singlescale\nset wr_vecnames\nwrdata ac.txt v(out)\n"),
    "zer": "pz inp 0 out 0 vol zer\nprint all > pz.txt\n",
}


def held_nodes(text: str, where: str) -> dict[str, float]:
    """The voltages of scamp_main's nodes and of OUT, ISP and ISN in the servo's `print all`."""
    found = spice.parse_figures(text)
    names = [n for n in found if n.lower().startswith("xmain.") or n.lower() in HELD_TOP_NODES]
    missing = [n for n in HELD_TOP_NODES if n not in [m.lower() for m in names]]
    if missing or not any(n.lower().startswith("xmain.") for n in names):
        raise MainError(f"{where}: no voltage of {', '.join(missing) or 'the nodes of xmain'}")
    return spice.numbers_of(found, names, where)


def nodeset_lines(nodes: dict[str, float]) -> str:
    items = [f"v({name})={value:.12e}" for name, value in nodes.items()]
    rows = [" ".join(items[k:k + NODESET_PER_LINE]) for k in range(0, len(items), NODESET_PER_LINE)]
    return ".nodeset " + "\n+ ".join(rows) + "\n"


def held_deck(header: str, servo: dict[str, float], nodes: dict[str, float], mode: str) -> str:
    """The held deck of the poles with the op and the ac sweep (pol), or of the zeros (zer)."""
    # ngspice's pz does not converge with the 1e9 H servo in the circuit, so the servo sets the operating point in
    # the bench's own deck and INN is held here at the voltage it found. The bias lines are held as well and
    # scamp_bias is left out, so that the roots are those of scamp_main alone. The lines drive gates only.
    # Through the open-loop gain a microvolt at INN moves OUT by a tenth of a volt, which is within the op's own
    # tolerance, so every node starts from the servo's solution (.nodeset) to land on it again.
    # Poles and zeros run apart, because the zero search can give up where the pole search does not.
    holds = "".join(f"V{net} {net} 0 dc {servo[f'{net}_servo']:.12e}\n" for net in HELD_NETS)
    return (
        f"* main_pz held ({mode}): scamp_main with INN and the bias lines held at the servo's operating point\n"
        f"{header}"
        "Vdd vdd 0 {vdd}\n"
        "Vref ref 0 {vdd/2}\n"
        "xmain vdd 0 inp inn out ref vbn vbp vcp vbno vbpo 0 isp isn scamp_main\n"
        f"Rload out ref {LOAD_OHM:g}\n"
        "Cload out ref 300p\n"
        f"Rsp isp out {SENSE_OHM:g}\n"
        f"Rsn isn out {SENSE_OHM:g}\n"
        "Vin inp 0 dc {vdd/2} ac 1\n"
        f"Vinn inn 0 dc {servo['inn_servo']:.12e}\n"
        f"{holds}"
        f"{nodeset_lines(nodes)}"
        f".control\nset numdgt=12\n{HELD_CONTROL[mode]}.endc\n.end\n"
    )


_GAVE_UP = re.compile(r"pole-zero iteration limit", re.IGNORECASE)


def check_search(log: str, where: str) -> bool:
    """Whether a pz search ran to its end; False when it reached ngspice's iteration limit. Any other error,
    abort or aberration of the log fails."""
    spice.check_log(log, where)
    if _GAVE_UP.search(log):
        return False
    predict.check_pz_log(log, where)
    return True


def _result(folder: Path, name: str, where: str) -> str:
    path = folder / name
    if not path.is_file():
        raise MainError(f"{where}: no {name}")
    return path.read_text(errors="replace")


def pz_post(folder: Path, temp_c: float) -> list[str]:
    """The held runs of main_pz in their own folders under the run's folder: the lines the post prints."""
    op_text = _result(folder, PZ_OP, str(folder))
    servo = spice.numbers_of(spice.parse_figures(op_text), SERVO_VALUES, str(folder / PZ_OP))
    nodes = held_nodes(_result(folder, PZ_NODES, str(folder)), str(folder / PZ_NODES))
    header = held_header(_result(folder, "run.sp", str(folder)), folder, str(folder / "run.sp"))

    # A search that gives up leaves the roots it found, which the fit below confirms or not like any other.
    log, held = spice.run_files("main_pz_poles", held_deck(header, servo, nodes, "pol"), runs_dir=folder)
    where = f"{held / 'main_pz_poles.spice'} (log {held / 'ngspice.log'})"
    pole_search = check_search(log, where)
    predict.check_temps(log, temp_c, where)
    out_held = spice.numbers_of(spice.parse_figures(_result(held, "held_op.txt", where)), ("out_held",),
                                where)["out_held"]
    if abs(out_held - servo["out_servo"]) > HOLD_TOLERANCE_V:
        raise MainError(f"{where}: OUT {out_held:.6g} V with INN held, {servo['out_servo']:.6g} V under the servo,"
                        f" more than {HOLD_TOLERANCE_V:g} V apart")
    poles = pz_roots(_result(held, "pz.txt", where), "pole", f"{where}, pz.txt")
    sweep = read_wrdata(_result(held, "ac.txt", where), HELD_AC_COLUMNS, f"{where}, ac.txt")
    check_log_sweep(sweep[:, 0], HELD_AC_START_HZ, HELD_AC_STOP_HZ, HELD_AC_POINTS_PER_DECADE, f"{where}, ac.txt")

    log, held = spice.run_files("main_pz_zeros", held_deck(header, servo, nodes, "zer"), runs_dir=folder)
    where = f"{held / 'main_pz_zeros.spice'} (log {held / 'ngspice.log'})"
    zero_search = check_search(log, where)
    predict.check_temps(log, temp_c, where)
    zeros = pz_roots(_result(held, "pz.txt", where), "zero", f"{where}, pz.txt")

    w, response = 2 * math.pi * sweep[:, 0], sweep[:, 1] + 1j * sweep[:, 2]
    table = confirm({"pole": poles, "zero": zeros}, w, response)
    p1 = dominant_pole(table, where)
    fit_zeros, fit_poles, unity = crossover_fit(w, response, f"{where}, ac.txt")
    p2 = second_pole(fit_zeros, fit_poles, unity, f"{where}, ac.txt")
    in_pz = bool(np.any(np.abs(predict.upper(poles) - p2) <= ROOT_AGREEMENT * abs(p2)))
    counts = {f"{kind}s_{label}": sum(1 for r in table if r.kind == kind and r.status in statuses)
              for kind in ("pole", "zero") for label, statuses in (("found", STATUSES), ("confirmed", STATUSES[:2]))}
    return [f"out_held = {out_held:.10g}", *(f"{name} = {value}" for name, value in counts.items()),
            f"pole_search_complete = {int(pole_search)}", f"zero_search_complete = {int(zero_search)}",
            f"p1_hz = {abs(p1) / (2 * math.pi):.10g}",
            f"unity_hz = {unity / (2 * math.pi):.10g}", f"p2_hz = {abs(p2) / (2 * math.pi):.10g}",
            f"p2_q = {abs(p2) / (2 * abs(p2.real)):.10g}", f"p2_in_pz = {int(in_pz)}",
            *root_lines(table), *crossover_lines(fit_zeros, fit_poles)]


def run_post(bench: str) -> int:
    try:
        if bench not in POSTED:
            raise MainError(f"no post for {bench}, want one of {', '.join(POSTED)}")
        folder, temp_c = Path(os.environ["SIGNOFF_DIR"]).resolve(), float(os.environ["SIGNOFF_TEMP"])
        lines = pz_post(folder, temp_c)
    except KeyError as exc:
        print(f"main_pz: {exc} is not set; signoff sim sets it", file=sys.stderr)
        return 1
    except (MainError, spice.SpiceError, OSError, ValueError) as exc:
        print(f"main_pz: {exc}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    raise SystemExit(run_post("main_pz"))
