"""The mismatch command benches of gmid_devices: the Pelgrom fit (gmid_mismatch) and its check on pairs
(gmid_pairs)."""

from __future__ import annotations

import argparse
import json
import os
import sys

from .. import spice
from ..files import write_atomic
from ..mismatch import (FIT_BENCH, FORMAT, INSTANCES, KIT, PAIRS_BENCH, MismatchError, _bench_inputs, _run,
                        fit_deck, fit_from_raw, header_seed, pairs_deck, pairs_from_raw)


def fit_command() -> int:
    """The gmid_mismatch bench: one run of every size, its coefficients in the run folder (build keeps sample 1)."""
    try:
        header, netlist, run_dir, text = _bench_inputs(FIT_BENCH)
        devices = fit_from_raw(_run("fit", fit_deck(header, netlist), run_dir))
    except (MismatchError, spice.SpiceError) as exc:
        print(f"mismatch: {exc}", file=sys.stderr)
        return 1
    seed_text = os.environ.get("SIGNOFF_SEED")
    seed = int(seed_text) if seed_text and seed_text.isdigit() else header_seed(text)
    result = {"format": FORMAT, "kit": KIT, "corner": os.environ.get("SIGNOFF_CORNER") or "tt", "seed": seed,
              "instances_per_size": INSTANCES, "devices": devices, "ngspice": spice.ngspice_version(),
              "header": [ln for ln in text.splitlines() if ln.strip()]}
    record = json.dumps(result, indent=1) + "\n"
    write_atomic(run_dir / "mismatch.json", record)

    for kind, fit in devices.items():
        print(f"{kind}_a_vt_mv_um = {fit['A_vt_mV_um']:.4g}")
        print(f"{kind}_a_beta_pct_um = {fit['A_beta_pct_um']:.4g}")
        for row in fit["sizes"]:
            size = f"w{row['w_um']:g}_l{row['l_um']:g}".replace(".", "p")
            print(f"{kind}_sigma_vt_mv_{size} = {row['sigma_vt_mV']:.4g}")
    return 0



def pairs_command() -> int:
    """The gmid_pairs bench: sigma of VGS1 - VGS2 over diode-connected pairs, printed only."""
    try:
        header, netlist, run_dir, _ = _bench_inputs(PAIRS_BENCH)
        figures = pairs_from_raw(_run("pairs", pairs_deck(header, netlist), run_dir))
    except (MismatchError, spice.SpiceError) as exc:
        print(f"mismatch: {exc}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0



def main(argv: list[str] | None = None) -> int:
    p = argparse.ArgumentParser(prog="python3 -m lizampsizer.bench.mismatch_fit")
    p.add_argument("mode", choices=["fit", "pairs"],
                   help=f"fit: the {FIT_BENCH} bench; pairs: the {PAIRS_BENCH} bench (both run by signoff sim)")
    args = p.parse_args(argv)
    return fit_command() if args.mode == "fit" else pairs_command()




if __name__ == "__main__":
    raise SystemExit(main())
