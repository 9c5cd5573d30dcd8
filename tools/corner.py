#!/usr/bin/env python3
import os
import sys

# name: process, vdd, temp, res and cap
CORNERS = {
    "tt": ("tt", 1.8, 27, "nom"),
    "ss_cold": ("ss", 1.71, -40, "high"),
    "ss_hot": ("ss", 1.71, 85, "high"),
    "ff_hot": ("ff", 1.89, 85, "low"),
    # crossings of the ranges, outside sign-off
    "ff_hot_lv": ("ff", 1.71, 85, "low"),
    "ss_cold_caplow": ("ss", 1.71, -40, "low"),
    "ff_hot_caphigh": ("ff", 1.89, 85, "high"),
}
RESCAP = {"nom": "res_typical__cap_typical", "high": "res_high__cap_high", "low": "res_low__cap_low"}


def header(name, seed, kit):
    process, vdd, temp, rescap = CORNERS[name]
    combined = f"{kit}/libs.tech/combined"
    parameters = "nom" if rescap == "nom" else rescap
    lines = [
        f"* corner {name}, {process}, {vdd} V, {temp} C, seed {seed}",
        f".param MC_MM_SWITCH={1 if seed else 0}",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {combined}/continuous/parameters_fet_{process}.spice",
        f".include {combined}/continuous/parameters_res_{parameters}.spice",
        f".include {combined}/continuous/parameters_cap_{parameters}.spice",
    ]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {combined}/continuous/models_{part}.spice")
    lines += [
        f".include {combined}/corners/{process}.spice",
        f".include {combined}/corners/{process}/specialized_cells.spice",
        f".include {combined}/rescap/{RESCAP[rescap]}.spice",
        f".include {combined}/rescap/{RESCAP[rescap]}__lin.spice",
        f".option seed={seed if seed else 1}",
        f".temp {temp}",
        f".param vdd={vdd}",
    ]
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: corner.py CORNER [SEED]", file=sys.stderr)
        return 2
    name = argv[1]
    if name not in CORNERS:
        print(f"corner.py: unknown corner '{name}' (known: {' '.join(CORNERS)})", file=sys.stderr)
        return 2
    try:
        seed = int(argv[2]) if len(argv) == 3 else 0
    except ValueError:
        print(f"corner.py: seed '{argv[2]}' is not a whole number", file=sys.stderr)
        return 2
    root = os.environ.get("PDK_ROOT")
    kit = os.path.join(root, "sky130A") if root else ""
    if not root or not os.path.isdir(os.path.join(kit, "libs.tech", "combined")):
        print("corner.py: no sky130A kit under PDK_ROOT", file=sys.stderr)
        return 1
    sys.stdout.write(header(name, seed, kit))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
