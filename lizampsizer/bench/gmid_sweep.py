"""The gmid command bench: one ngspice run at the corner that signoff sets, its tables in build/gmid/."""

from __future__ import annotations

import os
import resource
import sys
from pathlib import Path

from .. import spice
from ..gmid import (BENCH, DEVICES, FORMAT, KIT, UNIT_LENGTHS_UM, UNIT_WIDTHS_UM, VSB, WIDTH_UM, Table, TableError,
                    _float_or_none, _unit_instance, load_units_file, read_raw, save_table, sweep_deck, table_from_raws,
                    table_path, units_path)


def sweep_command() -> int:
    env = {key: os.environ.get(f"SIGNOFF_{key.upper()}") for key in
           ("header", "netlist", "dir", "corner", "process", "temp", "vdd", "res", "cap")}
    missing = [key for key in ("header", "netlist", "dir", "corner") if not env[key]]
    if missing:
        print(f"gmid: SIGNOFF_{', SIGNOFF_'.join(k.upper() for k in missing)} not set: run through signoff sim",
              file=sys.stderr)
        return 2
    header, netlist = Path(env["header"]), Path(env["netlist"])
    for path in (header, netlist):
        if not path.is_file():
            print(f"gmid: {path} is missing", file=sys.stderr)
            return 2
    try:
        deck = sweep_deck(header.resolve(), netlist.resolve())
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        log, run_dir = spice.run_files(BENCH, deck, runs_dir=Path(env["dir"]))
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        spice.check_log(log, str(run_dir))
        raws = [read_raw(run_dir / f"sweep_{j}.raw") for j in range(len(VSB))]
        tables = table_from_raws(raws)
        unit_tables = table_from_raws(raws, UNIT_LENGTHS_UM, instance=_unit_instance)
    except (spice.SpiceError, TableError) as exc:
        print(f"gmid: {exc}", file=sys.stderr)
        return 1
    meta = {"format": FORMAT, "kit": KIT, "devices": DEVICES, "width_um": WIDTH_UM,
            "corner": env["corner"], "process": env["process"], "temp": _float_or_none(env["temp"]),
            "vdd": _float_or_none(env["vdd"]), "res": env["res"], "cap": env["cap"],
            "header": [ln for ln in header.read_text().splitlines() if ln.strip()],
            "ngspice": spice.ngspice_version()}
    unit_meta = {key: value for key, value in meta.items() if key != "width_um"}
    unit_meta.update(widths_um=UNIT_WIDTHS_UM, units=True)
    path, unit_path = table_path(env["corner"]), units_path(env["corner"])
    save_table(path, tables, meta)
    save_table(unit_path, unit_tables, unit_meta, lengths=UNIT_LENGTHS_UM)
    # the raw files are ten times the table; nothing reads them again
    for raw in run_dir.glob("sweep_*.raw"):
        raw.unlink()
    table, units = Table.load(path), load_units_file(unit_path, env["corner"])
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    print(f"points = {tables['nfet'][0].size}")
    print(f"unit_points = {unit_tables['nfet'][0].size}")
    print(f"ngspice_cpu_s = {cpu:.2f}")
    for kind in DEVICES:
        vth = table.lookup(kind, "vth", L=1.0, VDS=1.0, VSB=0.0, VGS=1.2)
        print(f"{kind}_vth_l1 = {vth:.6g}")
        unit_vth = units.lookup(kind, "vth", L=2.0, VDS=1.0, VSB=0.0, VGS=1.2)
        print(f"{kind}_unit_vth_l2 = {unit_vth:.6g}")
    return 0




if __name__ == "__main__":
    raise SystemExit(sweep_command())
