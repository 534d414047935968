#!/usr/bin/env python3
"""Model bench: block simulations at one corner and mismatch sample, then the error and noise model."""

import argparse
import dataclasses
import json
import os
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from conversionchannel import blocks, corners, model, spice  # noqa: E402

# The sweep runs to the signal at vrefn, so with the reset at vrefp it covers the over-range differences up to
# 1.2 V, where the code saturates.
RESETS = (1.4, 1.6)


def print_blocks(channel, deck):
    print(f"# thresholds run: {channel['attempt']}, {channel['cpu_s']:.0f} CPU s; block deck {deck['cpu_s']:.0f} CPU s")
    print(f"ci_pf = {channel['ci'] * 1e12:.5f}")
    print(f"cs_pf = {channel['cs'] * 1e12:.5f}")
    print(f"cr_pf = {channel['cr'] * 1e12:.5f}")
    print(f"cp_ff = {channel['cp'] * 1e15:.2f}")
    for figure, value in channel["printed"].items():
        print(f"{figure} = {value:.4f}")
    # stimulus the noise deck's column actually got
    print(f"column_level_v = {deck['column_level']:.4f}")
    print(f"ota_gain_least = {min(deck['gain']):.0f}")
    print(f"ota_p2_noise_uv = {deck['ota_p2_noise'] * 1e6:.2f}")
    print(f"ota_hold_noise_uv = {deck['ota_hold_noise'] * 1e6:.2f}")
    print(f"comparator_noise_uv = {deck['comparator_noise'] * 1e6:.2f}")
    print(f"column_noise_uv = {deck['column_noise'] * 1e6:.2f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    args = parser.parse_args()
    corner = corners.corner(args.corner)
    temperature = float(os.environ.get("SIGNOFF_TEMP", corner["temp"]))
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "model" / args.corner)
    started = time.process_time()

    try:
        channel, deck = blocks.simulate(args.corner, folder)
    except spice.SimulationError as error:
        sys.exit(f"a block simulation failed: {error}")
    print_blocks(channel, deck)
    params = blocks.model_parameters(channel, deck, temperature)

    # noise, an estimate from .noise
    budget = model.noise_budget(params)
    for source, value in budget.items():
        if source not in ("total", "follower_flicker"):
            print(f"# noise from {source}: {value * 1e6:.2f} uV rms at the column")
    print(f"noise_uv = {budget['total'] * 1e6:.2f}")
    # pixel noise, outside the row
    print(f"follower_flicker_uv = {budget['follower_flicker'] * 1e6:.2f}")

    # the whole transfer at both ends of the reset window
    records = [model.linearity(params, reset, top=reset - params.vrefn) for reset in RESETS]
    for reset, record in zip(RESETS, records):
        print(f"# reset {reset} V: DNL {record.dnl_min:+.3f} to {record.dnl_abs:.3f} LSB in magnitude, "
              f"{record.missing} missing codes, {record.falls} falls, vint left the gain table in "
              f"{record.off_table} conversions")
    print(f"dnl_min_lsb = {min(record.dnl_min for record in records):.4f}")
    print(f"dnl_abs_lsb = {max(record.dnl_abs for record in records):.4f}")
    print(f"missing_codes = {max(record.missing for record in records)}")
    print(f"code_falls = {max(record.falls for record in records)}")

    headroom = model.headroom(params, RESETS)
    print(f"zero_headroom_lsb = {headroom.zero_code}")
    print(f"full_headroom_lsb = {headroom.full_margin}")

    # settled vint, and the OTA offsets that keep it where the ota bench checks the gain
    low, high = model.vint_range(params, RESETS)
    window = model.offset_window(params, RESETS)
    print(f"vint_settled_low_v = {low:.4f}")
    print(f"vint_settled_high_v = {high:.4f}")
    print(f"offset_window_low_mv = {window.low * 1e3:.3f}")
    print(f"offset_window_high_mv = {window.high * 1e3:.3f}")
    record = {
        "corner": args.corner, "temperature_c": temperature, "seed": os.environ.get("SIGNOFF_SEED"),
        "netlist": "extracted where drawn" if os.environ.get("SIGNOFF_NETLIST") else "schematic",
        "parameters": dataclasses.asdict(params), "noise_v": budget,
        "linearity": [{"reset": reset, "dnl_min": record.dnl_min, "dnl_abs": record.dnl_abs,
                       "missing": record.missing, "falls": record.falls,
                       "codes": record.full_codes.tolist(), "dnl": record.dnl.tolist()}
                      for reset, record in zip(RESETS, records)],
    }
    (folder / "model.json").write_text(json.dumps(record))
    print(f"# model CPU seconds {time.process_time() - started:.1f}; ngspice "
          f"{channel['cpu_s'] + deck['cpu_s']:.0f} CPU s")
    print(f"cpu_s = {channel['cpu_s'] + deck['cpu_s'] + time.process_time() - started:.1f}")


if __name__ == "__main__":
    main()
