"""The bias_tc bench: bias_op on a copy of scamp_bias whose res_xhigh_po lengths carry the kit's body tc."""

from __future__ import annotations

import argparse
import json
import os
import re
import sys
from pathlib import Path

from .. import runs, spice
from .. import kit as kit_facts
from ..report import rnet as rnet_report

REPO = Path(__file__).resolve().parents[2]
BENCH = "bias_tc"
OP_DECK = REPO / "benches" / "bias_op.sp"
RNET_SIZES = REPO / "design" / "scamp_rnet.sizes.json"
CONFIG = Path("signoff/scamp.toml")
KIT = "sky130A"
RESISTOR_FAMILY = "sky130_fd_pr__res_xhigh_po"
SCALED_NETLIST = "cells_tc.spice"

OP_FIGURES = (
    "i_ref_ua", "bias_ua", "add_n_ua", "add_p_ua", "main_n_ua", "main_p_ua", "out_n_ua", "out_p_ua", "total_ua",
    "add_n_swing_pct", "add_vcn_ua", "add_vcp_ua", "add_vbf_ua", "add_vcn_swing_pct", "add_vcp_swing_pct",
    "add_vbf_swing_pct", "main_vcn_margin_v", "main_vcp_margin_v",
    "vbn_add_v", "vbp_add_v", "vbn_main_v", "vbp_main_v", "vcn_main_v", "vcp_main_v", "vbn_out_v", "vbp_out_v",
)
TC_FIGURES = ("tc_factor", "unit_l_um")


class BenchError(RuntimeError):
    """A netlist, fit or run that the bench cannot use; the message names it."""


def body_factor(temp_c: float, kit: str = KIT) -> float:
    """1 + tc1 dT + tc2 dT^2 of the res_xhigh_po body, with the kit's tc1 at nominal rs."""
    tc = kit_facts.kit_tc(kit)
    return kit_facts.tc_factor(tc["body_tc1"], tc["body_tc2"], tc["body_tnom"], temp_c)


def scaled_length(l_um: float, factor: float, rs_ohm_per_um: float, r_ends_ohm: float) -> float:
    """l' with rs l' + r_ends = factor (rs l + r_ends): the whole unit moves by factor, the ends kept."""
    return (factor * (rs_ohm_per_um * l_um + r_ends_ohm) - r_ends_ohm) / rs_ohm_per_um


def _joined(text: str) -> list[str]:
    lines: list[str] = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def scale_netlist(text: str, factor: float, fit: dict, device: str) -> tuple[str, list[float]]:
    """The netlist with every res_xhigh_po instance's l scaled, and the lengths written.

    Continuation lines are joined. An instance of another res_xhigh_po width, or an l that is no plain number,
    fails, because the unit fit holds for the fit's device and a length in um only.
    """
    out, lengths = [], []
    for line in _joined(text):
        tokens = re.sub(r"\s*=\s*", "=", line).split()
        if not tokens or tokens[0][0] not in "xX":
            out.append(line)
            continue
        model = next((t for t in reversed(tokens) if "=" not in t), "")
        if not model.lower().startswith(RESISTOR_FAMILY):
            out.append(line)
            continue
        if model.lower() != device.lower():
            raise BenchError(f"{tokens[0]} is a {model}; the unit fit is of {device}")
        at = [k for k, t in enumerate(tokens) if t.lower().startswith("l=")]
        if len(at) != 1:
            raise BenchError(f"{tokens[0]}: {len(at)} l= parameters, want 1")
        try:
            l_um = float(tokens[at[0]][2:])
        except ValueError:
            raise BenchError(f"{tokens[0]}: l = {tokens[at[0]][2:]!r} is not a plain number of um") from None
        scaled = scaled_length(l_um, factor, fit["rs_ohm_per_um"], fit["r_ends_ohm"])
        tokens[at[0]] = f"l={scaled:.6f}"
        lengths.append(scaled)
        out.append(" ".join(tokens))
    if not lengths:
        raise BenchError(f"no {RESISTOR_FAMILY} instance in the netlist")
    return "\n".join(out) + "\n", lengths


def op_body(deck: str) -> str:
    """bias_op's deck without its title line and its .end."""
    lines = deck.splitlines()
    if not lines or not lines[0].startswith("*"):
        raise BenchError(f"{OP_DECK} has no title line")
    body = lines[1:]
    while body and not body[-1].strip():
        body.pop()
    if not body or body[-1].strip().lower() != ".end":
        raise BenchError(f"{OP_DECK} does not end with .end")
    return "\n".join(body[:-1]) + "\n"


def tc_deck(header: Path, netlist: Path, op_deck: str) -> str:
    return (f"* {BENCH}: bias_op with the kit's res_xhigh_po body tc applied through each unit's l\n"
            f".include {header}\n.include {netlist}\n{op_body(op_deck)}.end\n")


def tc_command() -> int:
    env = {key: os.environ.get(f"SIGNOFF_{key}") for key in ("HEADER", "NETLIST", "DIR", "TEMP")}
    missing = [f"SIGNOFF_{key}" for key, value in env.items() if not value]
    if missing:
        print(f"{BENCH}: {', '.join(missing)} not set: run it through `signoff sim {CONFIG} {BENCH}`", file=sys.stderr)
        return 2
    header, netlist, run_dir = (Path(env[key]).resolve() for key in ("HEADER", "NETLIST", "DIR"))
    try:
        temp_c = float(env["TEMP"])
        for path in (header, netlist, OP_DECK, RNET_SIZES):
            if not path.is_file():
                raise BenchError(f"{path} is missing")
        rnet = json.loads(RNET_SIZES.read_text())
        factor = body_factor(temp_c, rnet["kit"])
        text, lengths = scale_netlist(netlist.read_text(errors="replace"), factor, rnet["fit"], rnet["device"])
        scaled = run_dir / SCALED_NETLIST
        scaled.write_text(text)
        log, folder = spice.run_files(BENCH, tc_deck(header, scaled, OP_DECK.read_text()), runs_dir=run_dir)
        figures = runs.read_log(log, OP_FIGURES, [temp_c],
                                f"{folder / (BENCH + '.spice')} (log {folder / 'ngspice.log'})")
    except (BenchError, spice.SpiceError, spice.KitError, rnet_report.RnetError, OSError, KeyError,
            ValueError) as exc:
        print(f"{BENCH}: {exc}", file=sys.stderr)
        return 1
    print(f"tc_factor = {factor:.10g}")
    print(f"unit_l_um = {lengths[0]:.10g}")
    for name, value in figures.items():
        print(f"{name} = {value:.10g}")
    return 0


def main(argv: list[str] | None = None) -> int:
    p = argparse.ArgumentParser(prog="python3 -m lizampsizer.bench.bias_tc",
                                description=f"the {BENCH} bench, run by `signoff sim {CONFIG} {BENCH}`")
    p.parse_args(argv)
    return tc_command()


if __name__ == "__main__":
    raise SystemExit(main())
