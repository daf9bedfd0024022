"""Command line of lizampsizer."""

from __future__ import annotations

import argparse
import sys
from pathlib import Path

from . import gmid, spice
from .size import add, bias, matched, rnet
from .size import main as main_sizer


def parser() -> argparse.ArgumentParser:
    p = argparse.ArgumentParser(prog="lizampsizer", description="Sizing tool of the scamp audio driver on sky130A.")
    commands = p.add_subparsers(dest="command", required=True, metavar="COMMAND")
    size = commands.add_parser("size", help="size a cell and write design/CELL.sizes.json")
    cells = size.add_subparsers(dest="cell", required=True, metavar="CELL")
    rnet_p = cells.add_parser("rnet", help="scamp_rnet: R1..R4 from one unit res_xhigh_po resistor",
                              description="Size scamp_rnet and write its sizes file.")
    rnet.add_arguments(rnet_p)
    rnet_p.set_defaults(run=rnet.run)
    bias_p = cells.add_parser("bias", help="scamp_bias: VGS/R reference, start-up and bias outputs by gm/ID",
                              description="Size scamp_bias from the gm/ID tables and write its sizes file.")
    bias.add_arguments(bias_p)
    bias_p.set_defaults(run=bias.run)
    add_p = cells.add_parser("add", help="scamp_add: the AddAmp by gm/ID, with its model and handover step",
                             description="Size scamp_add from the gm/ID tables, the Pelgrom fit and the bias of "
                                         "scamp_bias, and write its sizes file with the model of each corner.")
    add.add_arguments(add_p)
    add_p.set_defaults(run=add.run)
    main_p = cells.add_parser("main", help="scamp_main: the MainAmp by gm/ID, with its gains and drive per corner",
                              description="Size scamp_main from the gm/ID tables (the five corners and the crossing "
                                          "ss_hot_3v0) and the bias of scamp_bias, and write its sizes file with the "
                                          "predictions of each corner.")
    main_sizer.add_arguments(main_p)
    main_p.set_defaults(run=main_sizer.run)
    for name, run, what in (("inquad", matched.run_inquad, "scamp_inquad: the MainAmp's input quad, common-centroid"),
                            ("cmiller", matched.run_cmiller, "scamp_cmiller: the Miller capacitors, MIM units")):
        cell_p = cells.add_parser(name, help=what, description=f"Write the sizes of {what}, taken from "
                                                             "design/scamp_main.sizes.json.")
        matched.add_arguments(cell_p)
        cell_p.set_defaults(run=run)

    relations = commands.add_parser("relations", help="print the relations of the paper as derived in sympy",
                                    description="Print each relation of the system-corrected structure as "
                                                "derived from its node equations, with the paper's form beside it.")
    relations.add_argument("--latex", action="store_true", help="LaTeX instead of plain text")
    relations.set_defaults(run=run_relations)

    predict_p = commands.add_parser("predict", help="the predict bench: the AddAmp model against ngspice",
                                    description="Compare the AddAmp model of the sizes file with ngspice: the zero "
                                                "of H at three R2/R1 and the DC gains. Run by `signoff sim "
                                                "signoff/scamp.toml predict`.")
    predict_p.add_argument("--sizes", type=Path, default=Path("design/scamp_add.sizes.json"),
                           help="sizes file of scamp_add (default %(default)s)")
    predict_p.add_argument("--rnet", type=Path, default=Path("design/scamp_rnet.sizes.json"),
                           help="sizes file of scamp_rnet (default %(default)s)")
    predict_p.set_defaults(run=run_predict)

    lookup = commands.add_parser("lookup", help="build or read the gm/ID tables of build/gmid/",
                                 description="Build the gm/ID tables through signoff sim, or look a value up.")
    modes = lookup.add_subparsers(dest="mode", required=True, metavar="MODE")
    build = modes.add_parser("build", help="sweep every corner's devices (one signoff sim run a corner)")
    build.add_argument("--corners", default=",".join(gmid.CORNERS), help="comma-separated corners (default: %(default)s)")
    build.add_argument("--config", default="signoff/scamp.toml", help="sign-off configuration of the corners")
    build.add_argument("--jobs", type=int, default=2, help="runs at once, one core each (default 2)")
    build.set_defaults(run=run_lookup_build)
    get = modes.add_parser("get", help="one quantity at one bias, building the corner's table if it is missing")
    get.add_argument("device", help="nfet or pfet")
    get.add_argument("quantity", help="id, gm, gds, gmbs, cgg, cgd, vth, vdsat, gm_id, id_w, gm_gds or ft")
    get.add_argument("--corner", default="tt")
    get.add_argument("--L", type=float, required=True, help="length in um")
    get.add_argument("--VDS", type=float, required=True, help="|VDS| in V")
    get.add_argument("--VSB", type=float, default=0.0, help="|VSB| in V (default 0)")
    point = get.add_mutually_exclusive_group(required=True)
    point.add_argument("--VGS", type=float, help="|VGS| in V")
    point.add_argument("--gm-id", type=float, help="gm/ID in 1/V")
    get.add_argument("--tables", default=None, help="folder of the tables (default build/gmid)")
    get.set_defaults(run=run_lookup_get)
    mismatch = modes.add_parser("mismatch", help="fit the Pelgrom coefficients at tt (build/gmid/mismatch.json)")
    mismatch.set_defaults(run=run_lookup_mismatch)
    noise_mode = modes.add_parser("noise", help="fit the flicker and thermal noise coefficients at tt (build/gmid/noise.json)")
    noise_mode.set_defaults(run=run_lookup_noise)
    fixture = modes.add_parser("fixture", help="cut a small table from a built one, for the tests")
    fixture.add_argument("--source", default="build/gmid/tt.npz")
    fixture.add_argument("--out", default="tests/cases/gmid/tt.npz")
    fixture.set_defaults(run=run_lookup_fixture)
    return p


FIXTURE_GRID = {"lengths": (1.0, 2.0), "vsb": (0.0, 0.5), "vds": (0.5, 1.5, 2.5)}


def run_lookup_build(args: argparse.Namespace, argv: list[str]) -> int:
    corners = [c for c in args.corners.split(",") if c]
    try:
        built = gmid.build(corners, config=Path(args.config), jobs=args.jobs)
    except (gmid.TableError, spice.SpiceError) as exc:
        print(f"lizampsizer lookup: {exc}", file=sys.stderr)
        return 1
    for corner, path in built.items():
        print(f"{corner}: {path}")
    return 0


def run_lookup_get(args: argparse.Namespace, argv: list[str]) -> int:
    directory = Path(args.tables) if args.tables else None
    try:
        if directory is None and not gmid.table_path(args.corner).is_file():
            gmid.build([args.corner], jobs=1)
        value = gmid.lookup(args.device, args.quantity, L=args.L, VDS=args.VDS, VSB=args.VSB, VGS=args.VGS,
                            gm_id=args.gm_id, corner=args.corner, directory=directory)
    except (gmid.TableError, spice.SpiceError, spice.KitError) as exc:
        print(f"lizampsizer lookup: {exc}", file=sys.stderr)
        return 1
    print(f"{args.quantity} = {value:.6g}")
    return 0


def run_lookup_mismatch(args: argparse.Namespace, argv: list[str]) -> int:
    from . import mismatch

    try:
        path = mismatch.build()
    except (mismatch.MismatchError, spice.SpiceError) as exc:
        print(f"lizampsizer lookup: {exc}", file=sys.stderr)
        return 1
    print(path)
    return 0


def run_lookup_noise(args: argparse.Namespace, argv: list[str]) -> int:
    from . import noise

    try:
        path = noise.build()
    except (noise.NoiseError, spice.SpiceError) as exc:
        print(f"lizampsizer lookup: {exc}", file=sys.stderr)
        return 1
    print(path)
    return 0


def run_lookup_fixture(args: argparse.Namespace, argv: list[str]) -> int:
    made_by = "python3 -m lizampsizer " + " ".join(argv)
    try:
        gmid.write_subset(Path(args.source), Path(args.out), made_by=made_by, **FIXTURE_GRID)
    except gmid.TableError as exc:
        print(f"lizampsizer lookup: {exc}", file=sys.stderr)
        return 1
    print(args.out)
    return 0


def run_relations(args: argparse.Namespace, argv: list[str]) -> int:
    from . import paper

    sys.stdout.write(paper.format_relations(latex=args.latex))
    return 0


def run_predict(args: argparse.Namespace, argv: list[str]) -> int:
    from .bench import predict

    return predict.run(args.sizes, args.rnet)


def _join_negative_numbers(argv: list[str]) -> list[str]:
    """`--r2 -5e3` as `--r2=-5e3`: argparse takes -5e3 for a flag and would never show the value."""
    out: list[str] = []
    for tok in argv:
        if out and out[-1].startswith("--") and "=" not in out[-1] and tok.startswith("-"):
            try:
                float(tok)
            except ValueError:
                pass
            else:
                out[-1] = f"{out[-1]}={tok}"
                continue
        out.append(tok)
    return out


def main(argv: list[str] | None = None) -> int:
    argv = _join_negative_numbers(list(sys.argv[1:] if argv is None else argv))
    args = parser().parse_args(argv)
    return args.run(args, argv)


if __name__ == "__main__":
    raise SystemExit(main())
