#!/usr/bin/env python3
"""Datasheet plots from the model and channel benches' records (model.json, agreement.json) under a run folder."""

import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from conversionchannel import model  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot", "sf_cold"]
SIZE = (5.0, 3.2)


def records(folder, name):
    found = [json.loads(path.read_text()) | {"path": str(path)} for path in sorted(Path(folder).rglob(name))]
    if not found:
        sys.exit(f"no {name} under {folder}")
    return found


def parameters(record):
    values = dict(record["parameters"])
    for key in ("gain_levels", "gain"):
        values[key] = tuple(values[key])
    return model.Parameters(**values)


def transfer(agreements, out, run):
    chosen = [record for record in agreements if record["corner"] == "tt"] or agreements[:1]
    record = chosen[0]
    params = parameters(record)
    conversions = record["conversions"]
    differences = np.linspace(0.0, 1.0, 2001)
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(5.0, 4.2), sharex=True, height_ratios=(2, 1))
    upper.plot(differences * 1e3, model.transfer(params, 1.4, differences), lw=1, label="model, reset 1.4 V")
    upper.plot([entry["difference"] * 1e3 for entry in conversions], [entry["code"] for entry in conversions],
               "o", ms=4, color="C3", label="transistors")
    upper.set_ylabel("code")
    upper.set_title(f"Transfer at {record['corner']}\n{run}", fontsize=8)
    upper.legend(fontsize=8)

    # transistor codes against the model's after the two-point fit on zero and three-quarter scale
    names = [entry["name"] for entry in conversions]
    measured = np.array([entry["code"] for entry in conversions], dtype=float)
    modelled = np.array([entry["model_code"] for entry in conversions], dtype=float)
    first, second = names.index("zero"), names.index("three_quarter")
    gain = (measured[second] - measured[first]) / (modelled[second] - modelled[first])
    fitted = measured[first] + gain * (modelled - modelled[first])
    lower.plot([entry["difference"] * 1e3 for entry in conversions], measured - fitted, "o", ms=4, color="C3")
    lower.axhline(0, color="k", lw=0.6)
    lower.set_ylabel("less model (LSB)")
    lower.set_xlabel("reset less signal at the column (mV)")
    figure.tight_layout()
    figure.savefig(out / "transfer.png", dpi=110)


def dnl(models, out, run):
    sampled = [record for record in models if record.get("seed")]
    worst = min(sampled or models, key=lambda record: min(entry["dnl_min"] for entry in record["linearity"]))
    corner = worst["corner"]
    figure, axis = plt.subplots(figsize=SIZE)
    for record in sampled or models:
        if record["corner"] != corner or record["temperature_c"] != worst["temperature_c"]:
            continue
        entry = record["linearity"][1]
        axis.plot(entry["codes"], entry["dnl"], lw=0.4)
    axis.set_xlabel("code")
    axis.set_ylabel("DNL (LSB)")
    axis.axhline(-0.9, color="k", lw=0.6, ls="--")
    axis.set_title(f"DNL with mismatch at {corner}, reset 1.6 V\n{run}", fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "dnl.png", dpi=110)


def noise(models, out, run):
    hot = {record["corner"]: record for record in models if record["temperature_c"] == 85 and not record.get("seed")}
    corners = [corner for corner in CORNERS if corner in hot]
    if not corners:
        sys.exit("no model record at 85 C without mismatch")
    sources = [source for source in hot[corners[0]]["noise_v"] if source not in ("total", "follower_flicker")]
    figure, axis = plt.subplots(figsize=SIZE)
    width = 0.8 / len(corners)
    for index, corner in enumerate(corners):
        values = [hot[corner]["noise_v"][source] * 1e6 for source in sources]
        axis.bar(np.arange(len(sources)) + index * width, values, width,
                 label=f"{corner}: {hot[corner]['noise_v']['total'] * 1e6:.0f} uV total")
    axis.set_xticks(np.arange(len(sources)) + 0.4 - width / 2, [source.replace("_", " ") for source in sources],
                    rotation=30, fontsize=7)
    axis.set_ylabel("uV rms at the column")
    axis.set_title(f"Thermal noise by source at 85 C, an estimate from .noise\n{run}", fontsize=8)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out / "noise.png", dpi=110)


def gain(agreements, out, run):
    nominal = {record["corner"]: record for record in agreements}
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        if corner in nominal:
            values = nominal[corner]["parameters"]
            axis.plot(values["gain_levels"], 20 * np.log10(values["gain"]), "o-", ms=3,
                      label=f"{corner}, {values['temperature_c']:g} C")
    axis.axhline(70, color="k", lw=0.6, ls="--")
    axis.set_xlabel("OTA output (V)")
    axis.set_ylabel("DC gain (dB)")
    axis.set_title(f"OTA gain against output level\n{run}", fontsize=8)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out / "ota_gain.png", dpi=110)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="run folder that holds the records, for example build/signoff")
    parser.add_argument("--run", required=True, help="the run that made the records, printed in each title")
    parser.add_argument("--out", default=str(ROOT / "doc"))
    args = parser.parse_args()
    if not args.run.strip():
        sys.exit("name the run that made the records with --run")
    out = Path(args.out)
    models = records(args.folder, "model.json")
    agreements = records(args.folder, "agreement.json")
    transfer(agreements, out, args.run)
    dnl(models, out, args.run)
    noise(models, out, args.run)
    gain(agreements, out, args.run)


if __name__ == "__main__":
    main()
