#!/usr/bin/env python3
#-------------------------------------------------------------------------------
# merge_fingers.py   extracted core with parallel fingers merged
#-------------------------------------------------------------------------------
import re
import sys
from pathlib import Path

SOURCE = Path("build/extracted/gr_integrator.spice")
TARGET = Path("build/extracted/gr_integrator.merged.spice")
MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_hv_[np]mos)\s+(.*)$", re.IGNORECASE)
SUMMED = ("w", "ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise ValueError(f"cannot read {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def merge(lines):
    devices = {}
    order = []
    kept = []
    for line in lines:
        match = MOS.match(line)
        if not match:
            kept.append(line)
            continue
        name, drain, gate, source, bulk, model, rest = match.groups()
        values = dict(item.split("=", 1) for item in rest.split())
        extra = set(values) - set(SUMMED) - {"l", "pre_layout"}
        if extra:
            raise ValueError(f"{name}: unexpected parameters {sorted(extra)}")

        # drain and source swap from one finger to the next
        key = (model.lower(), tuple(sorted((drain, source))), gate, bulk, number(values["l"]))
        if key not in devices:
            devices[key] = {"name": name, "nets": (drain, gate, source, bulk), "model": model,
                            "l": values["l"], "count": 0, **{field: 0.0 for field in SUMMED}}
            order.append(key)
            kept.append(key)
        device = devices[key]
        device["count"] += 1

        # a reversed finger's drain junction lies on the merged source
        if (drain, source) != (device["nets"][0], device["nets"][2]):
            values["ad"], values["as"] = values["as"], values["ad"]
            values["pd"], values["ps"] = values["ps"], values["pd"]
        for field in SUMMED:
            device[field] += number(values[field])

    out = []
    for item in kept:
        if isinstance(item, tuple):
            device = devices[item]
            out.append(f"{device['name']} {' '.join(device['nets'])} {device['model']} "
                       f"w={device['w'] * 1e6:.6g}u l={device['l']} ng={device['count']} "
                       f"ad={device['ad'] * 1e12:.6g}p as={device['as'] * 1e12:.6g}p "
                       f"pd={device['pd'] * 1e6:.6g}u ps={device['ps'] * 1e6:.6g}u pre_layout=0")
        else:
            out.append(item)
    return out, sum(device["count"] for device in devices.values()), len(devices)


def main():
    source = Path(sys.argv[1]) if len(sys.argv) > 1 else SOURCE
    target = Path(sys.argv[2]) if len(sys.argv) > 2 else TARGET
    lines = source.read_text().splitlines()
    if any(line.startswith("+") for line in lines):
        raise SystemExit(f"{source}: continuation lines are not handled")
    merged, fingers, devices = merge(lines)
    header = [f"* written by layout/merge_fingers.py from {source.name}: "
              f"{fingers} MOS fingers merged into {devices} devices"]
    target.write_text("\n".join(header + merged) + "\n")
    print(f"{target}: {fingers} fingers in {devices} devices")


if __name__ == "__main__":
    main()
