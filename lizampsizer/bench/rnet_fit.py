"""The bench rnet_fit: each fixed-width res_xhigh_po at the fit's two lengths, in one op at the corner signoff sets."""

from __future__ import annotations

import os
import sys
from pathlib import Path

from .. import runs, spice

CELL = "rnet_fit_units"
WIDTHS = ("0p35", "0p69", "1p41", "2p85", "5p73")
FIT_L_UM = (10.0, 40.0)
# 0.1 V keeps the model's voltage coefficient under 1e-4; B and SUB on ground, so there is no substrate term
FIT_V = 0.1


def figure(width: str, l_um: float) -> str:
    return f"r_{width}_l{l_um:g}"


def deck(header: Path, netlist: Path) -> str:
    lines = [f"* rnet_fit: res_xhigh_po of every fixed width at l = {' and '.join(f'{l:g}' for l in FIT_L_UM)} um",
             f".include {header}", f".include {netlist}"]
    for k, l_um in enumerate(FIT_L_UM):
        ends = " ".join(f"a{k}_{w}" for w in WIDTHS)
        lines.append(f"xfit{k} {ends} 0 0 {CELL} l={l_um:g}")
        lines += [f"v{k}_{w} a{k}_{w} 0 {FIT_V:g}" for w in WIDTHS]
    lines += [".control", "set numdgt=10", "op"]
    for k, l_um in enumerate(FIT_L_UM):
        for w in WIDTHS:
            lines += [f"let {figure(w, l_um)} = -v(a{k}_{w})/i(v{k}_{w})", f"print {figure(w, l_um)}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def main() -> int:
    env = {k: os.environ.get(f"SIGNOFF_{k.upper()}") for k in ("header", "netlist", "dir")}
    missing = [k for k, v in env.items() if not v]
    if missing:
        print(f"rnet_fit: SIGNOFF_{', SIGNOFF_'.join(k.upper() for k in missing)} not set: run through signoff sim",
              file=sys.stderr)
        return 2
    try:
        log, run_dir = spice.run_files("rnet_fit", deck(Path(env["header"]).resolve(), Path(env["netlist"]).resolve()),
                                       runs_dir=Path(env["dir"]))
        names = [figure(w, l) for l in FIT_L_UM for w in WIDTHS]
        figures = spice.figures_of(log, names, f"rnet_fit in {run_dir}")
    except spice.SpiceError as exc:
        print(f"rnet_fit: {exc}", file=sys.stderr)
        return 1
    # the fit takes the temperature from signoff rather than asking for one
    temps = set(runs.temps_of(log))
    if len(temps) != 1:
        print(f"rnet_fit: analyses at TEMP {sorted(temps)} in {run_dir}, want one temperature", file=sys.stderr)
        return 1
    print(f"temp_c = {temps.pop():g}")
    for name, value in figures.items():
        print(f"{name} = {value:.10g}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
