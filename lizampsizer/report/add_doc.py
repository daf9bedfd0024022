"""doc/scamp_add.md from the sizes file of scamp_add and the predict bench at tt, ss and ff."""

from __future__ import annotations

import argparse
import json
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import runs, spice
from . import add_offset

REPO = Path(__file__).resolve().parents[2]
SIZES = Path("design/scamp_add.sizes.json")
CONFIG = Path("signoff/scamp.toml")
OUT = Path("build/add_doc")
CORNERS = ("tt", "ss", "ff")
RATIOS = (("r2_r1", "1"), ("r2_2r1", "2"), ("r2_half_r1", "1/2"))
COMMAND = "make add-doc"
OFFSET_CSV = Path("doc/scamp_add.offset.csv")

ROLES = {
    "MT": "p tail (gate VBP)", "MP1": "p input, INP", "MP2": "p input, INN", "MSW": "current switch (gate REF)",
    "MMD": "switch mirror, diode", "MMO": "switch mirror, n tail", "MN1": "n input, INP", "MN2": "n input, INN",
    "MB1": "fold sink, left (VBF)", "MB2": "fold sink, right (VBF)", "MBR": "fold sink replica, diode on VBF",
    "MCD": "diode of VCN", "MCP": "diode of VCP", "MNC1": "nfet cascode, left (VCN)",
    "MNC2": "nfet cascode, right (VCN)", "MPC1": "pfet cascode, left (VCP)", "MPC2": "pfet cascode, right (VCP)",
    "MT1": "top mirror, left (diode side)", "MT2": "top mirror, right", "M2": "second stage", "ML": "second-stage load (VBN)",
    "MRZ": "Miller nulling resistor, pfet in triode",
    "MQB1": "clamp of SBL", "MQB2": "clamp of SBR", "MQBR": "clamp of SBF", "MQCN": "clamp of SCN",
    "MQT1": "clamp of STL", "MQT2": "clamp of STR", "MQCP": "clamp of SCP",
}
RESISTOR_ROLES = {"RB1": "sink degeneration, left", "RB2": "sink degeneration, right", "RBR": "replica degeneration",
                  "RT1": "top mirror degeneration, left", "RT2": "top mirror degeneration, right",
                  "RCN": "VCN level", "RCP": "VCP level"}


class DocError(RuntimeError):
    """An input that the report cannot read; the message names it."""


def figures_of(text: str, where: str) -> dict[str, float]:
    """Every `name = number` line of a command log; an unparsed value fails."""
    out = {}
    for line in text.splitlines():
        name, eq, value = line.partition(" = ")
        if not eq or not name.strip() or " " in name.strip():
            continue
        try:
            out[name.strip()] = float(value)
        except ValueError:
            raise DocError(f"{where}: {line.strip()!r} is not a number") from None
    return out


def run_predict(corner: str, root: Path) -> dict:
    """The predict bench at one corner: its figures, or the reason it failed."""
    out = OUT / corner
    sim = runs.call(runs.sim_command(CONFIG, "predict", corner, out), runs.spec_folder(root, out, "predict", corner),
                    root=root)
    log = sim.run_dir / "command.log"
    if not log.is_file():
        raise DocError(f"{sim.where}: exit code {sim.returncode}, no command.log ({sim.said})")
    text = log.read_text(errors="replace")
    figures = figures_of(text, str(log))
    failed = None
    # signoff sim exits non-zero while pred_poles has no bench, so the bench's own figures decide
    if "zero_err_pct" not in figures or "gain_err_pct" not in figures:
        lines = [ln for ln in text.splitlines() if ln.startswith("predict:")]
        failed = lines[-1].split(": ")[-1] if lines else sim.said
    return {"command": sim.command, "figures": figures, "failed": failed}


def _need(figures: dict, name: str, where: str) -> float:
    if name not in figures:
        raise DocError(f"{where}: no {name}")
    return figures[name]


def devices_table(sizes: dict) -> str:
    rows = ["| device | role | type | W (um) | L (um) | nf | units | d g s b |", "|---|---|---|---|---|---|---|---|"]
    for name, e in sizes["devices"].items():
        t = e["terminals"]
        kind = "nfet" if "nfet" in e["device"] else "pfet"
        rows.append(f"| {name} | {ROLES.get(name, '')} | {kind} | {e['w_um'] * e['nf']:.2f} | {e['l_um']:g} | "
                    f"{e['nf']} | {e['count']} | {t['d']} {t['g']} {t['s']} {t['b']} |")
    for name, e in sizes["resistors"].items():
        rows.append(f"| {name} | {RESISTOR_ROLES.get(name, '')} | res_xhigh_po | {e['w_um']:g} | {e['l_um']:g} | | "
                    f"{e['count']} | {' '.join(e['ends'])} (body {e['body']}) |")
    cap = sizes["capacitors"]["CC"]
    rows.append(f"| CC | Miller capacitor | cap_mim_m3_1 | {cap['w_um']:g} | {cap['l_um']:g} | | {cap['count']} | "
                f"{cap['top']} (top) {cap['bottom']} |")
    return "\n".join(rows)


def fold_table(sizes: dict) -> str:
    rows = ["| corner | sink VDS - Vdsat (V) | top VSD - Vdsat (V) | VCN (V) | VCP (V) | VBF (V) | sink gm/ID | "
            "sink gm_eff/ID | top gm/ID | top gm_eff/ID | mirror pole/GBW_A |", "|---" * 11 + "|"]
    for corner, p in sizes["predicted"].items():
        rows.append(f"| {corner} | {p['sink_margin_v']:.3f} | {p['top_margin_v']:.3f} | {p['vcn_v']:.3f} | "
                    f"{p['vcp_v']:.3f} | {p['vbf_v']:.3f} | {p['sink_gm_id']:.1f} | {p['sink_gm_eff_id']:.2f} | "
                    f"{p['top_gm_id']:.1f} | {p['top_gm_eff_id']:.2f} | {p['mirror_pole_over_gbw']:.1f} |")
    return "\n".join(rows)


def offset_table(sizes: dict) -> str:
    tt = sizes["predicted"]["tt"]["offset"]
    names = list(tt["regions"]["mid"]["terms_mv"]) + ["n tail mirror"]
    rows = ["| source | p region (mV) | n region (mV) | mid-rail (mV) | step (mV) |", "|---|---|---|---|---|"]
    for name in names:
        cells = [tt["regions"][r]["terms_mv"].get(name) for r in ("p", "n", "mid")] + [tt["step_terms_mv"].get(name)]
        rows.append(f"| {name} | " + " | ".join("" if v is None else f"{v:.3f}" for v in cells) + " |")
    totals = [tt["regions"][r]["total_mv"] for r in ("p", "n", "mid")] + [tt["step_mv"]]
    rows.append("| total | " + " | ".join(f"{v:.3f}" for v in totals) + " |")
    return "\n".join(rows)


def offset_corners_table(sizes: dict) -> str:
    rows = ["| corner | p region (mV) | n region (mV) | mid-rail (mV) | step (mV) | leading at mid-rail |",
            "|---|---|---|---|---|---|"]
    for corner, p in sizes["predicted"].items():
        o = p["offset"]
        rows.append(f"| {corner} | {o['regions']['p']['total_mv']:.3f} | {o['regions']['n']['total_mv']:.3f} | "
                    f"{o['regions']['mid']['total_mv']:.3f} | {o['step_mv']:.3f} | {o['regions']['mid']['leading']} |")
    return "\n".join(rows)


def noise_table(sizes: dict) -> str:
    n = sizes["noise"]
    rows = [f"| source | {n['spot_hz']:g} Hz, p / n / mid (nV/rtHz) | {n['band_hz'][0]:g} Hz to {n['band_hz'][1]:g} Hz, "
            "p / n / mid (uVrms) |", "|---|---|---|"]
    for name in n["regions"]["mid"]["spot_nv_rthz"]:
        spot = " / ".join("" if n["regions"][r]["spot_nv_rthz"].get(name) is None
                          else f"{n['regions'][r]['spot_nv_rthz'][name]:.1f}" for r in ("p", "n", "mid"))
        band = " / ".join("" if n["regions"][r]["band_uvrms"].get(name) is None
                          else f"{n['regions'][r]['band_uvrms'][name]:.2f}" for r in ("p", "n", "mid"))
        rows.append(f"| {name} | {spot} | {band} |")
    rows.append("| total | " + " / ".join(f"{n['regions'][r]['total_spot_nv_rthz']:.1f}" for r in ("p", "n", "mid"))
                + " | " + " / ".join(f"{n['regions'][r]['total_band_uvrms']:.2f}" for r in ("p", "n", "mid")) + " |")
    return "\n".join(rows)


def measured_offset(sizes: dict, path: Path) -> str:
    """The 40-sample record of `make add-offset` beside the sizer's sigmas."""
    try:
        rows = add_offset.read_csv(path)
    except (add_offset.OffsetError, OSError, ValueError) as exc:
        raise DocError(f"{path}: {exc}") from None
    samples = [int(row["sample"]) for row in rows]
    lines = ["| figure | mean (mV) | sigma (mV) | worst (mV) | predicted sigma (mV) | measured / predicted |",
             "|---|---|---|---|---|---|"]
    predicted = {"vos_mid_mv": sizes["offset"]["sigma_mid_mv"], "step_mv": sizes["offset"]["step_sigma_mv"]}
    for figure in ("vos_mid_mv", "vos_high_mv", "vos_low_mv", "step_mv"):
        s = add_offset.statistics(samples, [row[figure] for row in rows])
        cells = ["", ""]
        if figure in predicted:
            cells = [f"{predicted[figure]:.3f}", f"{s.sigma / predicted[figure]:.2f}"]
        lines.append(f"| {figure} | {s.mean:+.3f} | {s.sigma:.3f} | {s.worst:+.3f} (sample {s.worst_sample}) | "
                     f"{cells[0]} | {cells[1]} |")
    return "\n".join(lines)


def predictions_table(sizes: dict) -> str:
    rows = ["| corner | tail (uA) | supply (uA) | gm1 (uS) | CC (pF) | GBW_A (kHz) | A0 (dB) | p2/GBW_A | "
            "lag pole/GBW_A | z/GBW_A | centre (mV) | gm n/p |",
            "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for corner, p in sizes["predicted"].items():
        rows.append(f"| {corner} | {p['tail_ua']:.2f} | {p['supply_ua']:.1f} | {p['gm1_us']:.2f} | {p['cc_pf']:.2f} | "
                    f"{p['gbw_hz'] / 1e3:.0f} | {p['a0_db']:.1f} | {p['p2_over_gbw']:.0f} | "
                    f"{p['lag_pole_over_gbw']:.1f} | {p['z_over_gbw']:.0f} | "
                    f"{p['handover']['centre_above_ref_v'] * 1e3:.0f} | {p['handover']['gm_ratio_n_p']:.3f} |")
    return "\n".join(rows)


def zeros_table(results: dict) -> str:
    rows = ["| corner | R2/R1 | predicted zA (rad/s) | simulated zA (rad/s) | eq. 9 (rad/s) | error (%) |",
            "|---|---|---|---|---|---|"]
    for corner, r in results.items():
        if r["failed"]:
            rows.append(f"| {corner} | | | the bench failed: {r['failed']} | | |")
            continue
        f = r["figures"]
        for tag, label in RATIOS:
            where = f"{corner} {tag}"
            rows.append(f"| {corner} | {label} | {_need(f, f'zero_{tag}_pred_rad_s', where):.4g} | "
                        f"{_need(f, f'zero_{tag}_sim_rad_s', where):.4g} | {_need(f, f'zero_{tag}_eq9_rad_s', where):.4g} | "
                        f"{_need(f, f'zero_{tag}_err_pct', where):.1f} |")
    return "\n".join(rows)


def gains_table(results: dict) -> str:
    rows = ["| corner | A_A0 predicted | A_A0 simulated | error (%) | H(0) error at R2 = R1 (%) | 1 + R4/R3 simulated | "
            "zero_err_pct | gain_err_pct |", "|---|---|---|---|---|---|---|---|"]
    for corner, r in results.items():
        if r["failed"]:
            rows.append(f"| {corner} | | | | | | failed | failed |")
            continue
        f = r["figures"]
        rows.append(f"| {corner} | {_need(f, 'a0_r2_r1_pred', corner):.4g} | {_need(f, 'a0_r2_r1_sim', corner):.4g} | "
                    f"{_need(f, 'a0_r2_r1_err_pct', corner):.1f} | {_need(f, 'h0_r2_r1_err_pct', corner):.1f} | "
                    f"{_need(f, 'g_rnet_sim', corner):.5f} | {_need(f, 'zero_err_pct', corner):.1f} | "
                    f"{_need(f, 'gain_err_pct', corner):.1f} |")
    return "\n".join(rows)


def render(sizes: dict, results: dict, sizes_path: Path) -> str:
    ch, h = sizes["choices"], sizes["handover"]
    cap = sizes["capacitors"]["CC"]
    commands = ", ".join(f"`{r['command']}`" for r in results.values())
    return f"""Generated by `{COMMAND}` (python3 -m lizampsizer.report.add_doc, lizampsizer/report/add_doc.py) from {sizes_path} and the predict bench. Do not edit it, run it again.

# scamp_add: the AddAmp

scamp_add is the outer error amplifier of the system-corrected structure (paper section 2.1, Fig. 1). Its output
V0 drives R2 to X, so it sees R1 + R2 ({ch['load_ohm'] / 1e3:.0f} kOhm) as its load. It is a complementary-input folded
cascode with a current switch (Hogervorst et al. 1994), followed by a class-A second stage with a Miller capacitor of
cap_mim_m3_1 and a pfet in triode as its nulling resistor. Its bias comes from the add outputs of scamp_bias, and no ideal
source feeds it. The sizes are those of `lizampsizer size add --out {sizes_path}` (lizampsizer/size/add.py), which
the schematic xschem/scamp_add.sch reads. xschem/check_devices.py fails the netlist when it differs from that file.

## Ports

| port | direction | connection |
|---|---|---|
| VDD, VSS | supply | |
| INP, INN | input | non-inverting and inverting inputs |
| V0 | output | to R2 |
| REF | input | mid-rail reference, gate of the current switch |
| VBN, VBP | input | VBN_ADD and VBP_ADD of scamp_bias |
| VCN, VBF | input | currents of VCN_ADD (two units) and VBF_ADD (one unit) of scamp_bias, into MCD and MBR |
| VCP | input | current of VCP_ADD (one unit) of scamp_bias, out of MCP |

## Circuit

The p pair MP1 and MP2 and the switch MSW share the tail PTAIL, with their bodies on PTAIL. The n pair MN1 and MN2
has its body on NTAIL, in its own p-well, so that neither pair's gm moves with the input through body effect. MSW is
a copy of one p input device with its gate on REF. Below REF the p pair carries the tail, and above it MSW takes the
tail and the mirror MMD and MMO hands it to the n pair. The handover therefore follows REF at every corner, and its
centre lies ln 2 / (gm/ID) above REF because the switch is one device against the pair's two. In weak inversion gm
is the current times gm/ID, so the total gm stays nearly constant through the handover when the mirror's ratio
({ch['mirror_ratio']}) matches the gm/ID of the two pairs.

The pairs fold into {ch['fold_units']} unit currents a side. Each unit of the sinks MB1 and MB2 and of the top mirror MT1 and MT2 is
a device over a res_xhigh_po to its rail, with {ch['degeneration_v']:g} V across a sink's resistor at tt and
{ch['top_degeneration_v']:g} V across a top mirror's in the n region, where it carries the n pair's tail as well. The resistor takes the unit's gm down to
nearly 1/R, and with it the share of the unit's threshold mismatch and flicker noise that reaches the input. Their
own mismatch then sets the current, and a long resistor matches better than a device of the same area at low gm/ID.
The sinks' gate line VBF is the diode MBR over RBR, one unit of the same kind, fed one unit current by scamp_bias.
The cascode gates are made the same way: VCN is the diode MCD over RCN and VCP the diode MCP over RCP, so that the
levels follow the resistors' corner and hold each source device {ch['source_margin_v']:g} V above its Vdsat in the n region at tt.
The kit's res_xhigh_po model turns negative at hundreds of volts, and ngspice's dc sweeps of mismatch samples
landed on such roots, so each node between a resistor and a source device also carries the drain of an off clamp
device of the least size (MQB1, MQB2, MQBR, MQCN, MQT1, MQT2, MQCP) to the far rail, and the top mirror's and
MCP's wells sit on VDD. The clamps carry no current in operation. The top mirror
converts to one output, OUT1, which drives the pfet units M2 of the second stage against the nfet units ML. CC
({cap['count']} units of {cap['w_um']:g} x {cap['l_um']:g} um) runs from V0 to CT and MRZ from CT to OUT1. The pfet cascodes MPC1 and
MPC2 sit in wells on their sources, because at -40 C their impact-ionisation current into a body on VDD loads
OUT1 past the cascode.

## Sizing

- Tail: {ch['tail_units']} pfet units, drawn as one device of L = 4 um with the units' W/L, so that its current moves less with the
  input common mode.
- Input devices: L = {ch['input_l_um']:g} um. Their width is the greatest at which fT = gm/(2 pi Cgg) of one device at half the tail
  stays at {ch['ft_ratio']:g} GBW_A. The gate capacitance of wider devices feeds the signal past their gm and lags the loop.
  The sizing counts that lag as a pole at 4.5 gm/Cgg of one input device at mid-rail, a factor read from add_ol at tt,
  and the top mirror's doublet as a pole at twice the mirror's pole. With fT at 8 GBW_A, the ratio of the old fold,
  add_ol put the second pole at 7.3 GBW_A at ff.
- CC: gm of both pairs at mid-rail over 2 pi GBW_A at tt, GBW_A = {ch['gbw_hz'] / 1e3:.0f} kHz.
- Second stage: {ch['stage2_units']} units, enough to put gm2/CC at 10 GBW_A or more at tt.
- Fold sources: the sinks' resistor for {ch['degeneration_v']:g} V at the unit current at tt ({ch['fold_r_tt_ohm'] / 1e3:.0f} kOhm), the top
  mirror's for {ch['top_degeneration_v']:g} V at its n-region current ({ch['top_r_tt_ohm'] / 1e3:.0f} kOhm), the devices at
  L = 4 um and the width at which their threshold mismatch adds {ch['sink_device_sigma_mv']:g} mV (sinks) and
  {ch['top_device_sigma_mv']:g} mV (top mirror) at the input at tt, one pair active. The top mirror's share is the larger because its
  gate capacitance sets the mirror's pole, which must stay at 8 GBW_A or more.
- RCN and RCP: the lengths that put the sink and top devices {ch['source_margin_v']:g} V above Vdsat in the n region at tt.
- MRZ: {ch['nulling_gm2']} / gm2 at tt ({ch['nulling_tt_ohm'] / 1e3:.2f} kOhm), with its gate on VSS and its well on OUT1. A poly
  resistor there carries no DC current, and the kink of the kit's model at zero volts stalls ngspice's dc sweeps.

{devices_table(sizes)}

## Predictions per corner

From the gm/ID tables, the unit current that scamp_bias predicts at each corner and the kit's MIM coefficients of
the corner's cap setting. The input is at mid-rail, where MSW and each p input device carry a third of the tail.
p2 is the two-pole model's second pole (Miller, fold and nulling poles), the lag pole adds the input devices'
feed-forward, z is the Miller zero (negative in the left half-plane), and the centre is that of the handover above
REF.

{predictions_table(sizes)}

The fold sources at each corner, from the same model:

{fold_table(sizes)}

## Input offset and noise

Each source of input offset is given with its sigma at tt, from the Pelgrom coefficients of the lookups (pair
convention) and the kit's mismatch of the res_xhigh_po body. A fold source puts a current between the two sides,
which reaches the input divided by the gm of the active pair. The p region has the p pair alone, the n region the
n pair alone, and at mid-rail both carry the tail. The step column is the handover step, the n region's offset less
the p region's. The top mirror carries the n pair's tail in the n region and gives up the p pair's in the p region,
so its share does not cancel in the step, while the sinks' does.

{offset_table(sizes)}

Over the corners (greatest mid-rail sigma {sizes['offset']['greatest_sigma_mid_mv']:.3f} mV at {sizes['offset']['at']}, against the aim of
{sizes['offset']['aim_mv']:g} mV at 1 sigma, and 3 sigma against the offset row's {sizes['offset']['row_max_mv']:g} mV):

{offset_corners_table(sizes)}

The record of `make add-offset` (lizampsizer/report/add_offset.py, {OFFSET_CSV}), scamp_add alone as a follower into
600 kOhm fed by scamp_bias, 40 mismatch samples of seeds 1 to 40 at tt on the schematic, INP at REF, REF + 0.5 V and
REF - 0.4 V, sigma with ddof = 1:

{measured_offset(sizes, REPO / OFFSET_CSV)}

Input noise at tt, from the kit's flicker and thermal coefficients (build/gmid/noise.json, `lizampsizer lookup
noise`) at each device's gm/ID and L. A fold unit puts out its device's gate noise times gm_eff squared and its
resistor's 4 k T R. The kit's res_xhigh_po carries no flicker term.{' The gm/ID of ' + ', '.join(sizes['noise']['gm_id_past_fit']) + ' lies past the fit and is taken at its edge.' if sizes['noise']['gm_id_past_fit'] else ''}

{noise_table(sizes)}

## Handover step

The offset step Vos_n - Vos_p reaches OUT with gain 1. Its sigma is the step column above at the corner where it is
greatest ({h['at']}), with A_VT {h['a_vt_nfet_mv_um']} mV um for the nfet and {h['a_vt_pfet_mv_um']} mV um for the pfet.
The THD is that of a 1.2 V sine with a square wave of half the step added.

| item | value |
|---|---|
| gate area of one n and one p input device | {h['area_nfet_um2']:g} and {h['area_pfet_um2']:g} um2 |
| area of the input devices with the switch | {h['input_area_um2']:g} um2 (allowance {h['allowance_um2']:.0f} um2, a quarter of the area stretch) |
| sigma of the step | {h['sigma_mv']} mV |
| step at 3 sigma | {h['three_sigma_mv']} mV, THD {h['thd_three_sigma_db']} dB at 2.4 Vpp |
| budget | {h['budget_three_sigma_mv']:g} mV at 3 sigma (-83 dB) |
| input area the budget needs | {h['area_for_budget_um2']:.0f} um2 |

The input area is limited by {h['limited_by']}. The step misses its budget and stands in signoff/pending as
brief:handover.

## Predicted and simulated zeros and gains

The predict bench (`lizampsizer predict`, lizampsizer/bench/predict.py) builds the Fig. 1 configuration around scamp_add
with bench resistors R1 and R2 (R1 + R2 = 600 kOhm) and bias from scamp_bias, INP at mid-rail. The model's zeros are
the roots of R1 A(s) + R2 = 0 with A(s) = A0 (1 - s/z)/((1 + s/p1)(1 + s/p2)), and eq. 9 (-A0 p1 R1/R2) is printed
beside them. The runs are {commands}.

{zeros_table(results)}

{gains_table(results)}

The characterisation benches add_cm and add_ol are reported in doc/scamp_add_benches.md.
"""


def main(argv: list[str] | None = None) -> int:
    p = argparse.ArgumentParser(prog="python3 -m lizampsizer.report.add_doc", description=__doc__)
    p.add_argument("--out", type=Path, default=Path("doc/scamp_add.md"))
    p.add_argument("--jobs", type=int, default=2, help="signoff sim runs at once, one core each (default 2)")
    args = p.parse_args(argv)
    root = REPO
    try:
        try:
            sizes = json.loads((root / SIZES).read_text())
        except (FileNotFoundError, json.JSONDecodeError) as exc:
            raise DocError(f"{SIZES}: {exc}") from None
        with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            futures = {c: pool.submit(run_predict, c, root) for c in CORNERS}
            results = {c: f.result() for c, f in futures.items()}
        text = render(sizes, results, SIZES)
    except (DocError, KeyError, spice.SpiceError) as exc:
        print(f"add_doc: {exc}", file=sys.stderr)
        return 1
    runs.write_report(root / args.out, text)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
