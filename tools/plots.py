#!/usr/bin/env python3
"""The datasheet's plots, drawn from the benches' outputs of one signoff run (make plots)."""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from kiln_model.gate import CODES, GateModel  # noqa: E402
from waveform import column, crossings, read_table  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot")
SIZE = (6.0, 3.6)
DPI = 110


def bitline_plot(run, out):
    """The bitline and vref through the first read of the typical column run."""
    table = read_table(run / "spec/column/tt/column.txt")
    time = [moment * 1e9 for moment in column(table, "time")]
    vdd = max(column(table, "vref")) / 0.7
    senses = [moment * 1e9 for moment in crossings(column(table, "time"), column(table, "sae"), vdd / 2)]
    if len(senses) < 8:
        raise SystemExit(f"{run}: fewer than 8 sense pulses in the typical column run")
    start, stop = senses[0] - 25, senses[7] + 10
    keep = [index for index, moment in enumerate(time) if start <= moment <= stop]
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot([time[i] for i in keep], [column(table, "bl")[i] for i in keep], label="bitline")
    axes.plot([time[i] for i in keep], [column(table, "vref")[i] for i in keep], "--", label="vref")
    for row, moment in enumerate(senses[:8]):
        axes.axvline(moment, color="grey", linewidth=0.5)
        axes.text(moment, 0.5, f"row {row}", rotation=90, fontsize=7, va="center", ha="right",
                  transform=axes.get_xaxis_transform())
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("V")
    axes.set_title("First read of the column bench, tt (grey: sae rising)")
    axes.legend(loc="upper right", fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "bitline_read.png", dpi=DPI)
    plt.close(figure)


def printed(path):
    """{name: value} of the "name = number" lines a command bench printed."""
    if not path.is_file():
        raise SystemExit(f"{path} is missing")
    return {name: float(value) for name, value in
            re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", path.read_text(), re.M)}


def gate_plot(run, out):
    """Gate delay against the code at every corner: the model's curve, the transistors at codes 0,
    32 and 63 (model_gate) and at the searched code (trim), with the specification's band."""
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        values = printed(run / f"spec/model_gate/{corner}/command.log")
        model = GateModel(fixed_current=values["i_fixed_ua"] * 1e-6, unit_current=values["i_unit_na"] * 1e-9,
                          reference_current=values["i_ua_code8"] * 1e-6,
                          reference_delay=values["stage_ns_code8"] * 1e-9,
                          exponent=values["stage_exponent"], fixed_delay=values["fixed_ns"] * 1e-9)
        codes = range(CODES)
        line, = axes.plot(codes, [model.delay(code) * 1e9 for code in codes], linewidth=1, label=corner)
        axes.plot([0, 32, 63], [values[f"transistor_ns_code{code}"] for code in (0, 32, 63)], "o",
                  color=line.get_color(), markersize=4)
        trim = printed(run / f"spec/trim/{corner}/run.log")
        axes.plot(trim["code"], trim["gate_delay_ns"], "*", color=line.get_color(), markersize=9)
    axes.axhspan(4.85, 5.15, color="green", alpha=0.15, linewidth=0)
    axes.set_xlabel("trim code")
    axes.set_ylabel("trig to pixel 7 armed (ns)")
    axes.set_title("Gate delay: model (lines), transistors (dots), searched code (stars)")
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "gate_delay.png", dpi=DPI)
    plt.close(figure)


def rate_plot(run, out):
    """The model's recovered rate against the applied one, at every corner."""
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        values = printed(run / f"spec/model_rate/{corner}/command.log")
        applied = sorted(float(name[len("estimate_"):].replace("p", ".")) for name in values
                         if name.startswith("estimate_"))
        if not applied:
            raise SystemExit(f"model_rate at {corner} printed no estimate")
        errors = [(values["estimate_" + f"{rate:g}".replace(".", "p")] / rate - 1) * 100 for rate in applied]
        axes.semilogx(applied, errors, marker="o", markersize=3, label=corner)
    for limit in (-3, 3):
        axes.axhline(limit, color="red", linewidth=0.8)
    axes.set_xlabel("applied rate (detections a frame)")
    axes.set_ylabel("recovered / applied - 1 (%)")
    axes.set_title("Recovered rate against applied rate (model)")
    axes.set_ylim(-4, 4)
    axes.legend(fontsize=8, ncol=5, loc="lower center")
    figure.tight_layout()
    figure.savefig(out / "rate_recovery.png", dpi=DPI)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff/kiln_gate", type=Path,
                        help="folder of a signoff run of signoff/kiln_gate.toml")
    parser.add_argument("--out", default="doc", type=Path)
    args = parser.parse_args()
    bitline_plot(args.run, args.out)
    gate_plot(args.run, args.out)
    rate_plot(args.run, args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
