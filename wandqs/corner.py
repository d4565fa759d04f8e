"""Model headers for block testbenches, one per corner of the locked limits."""

import sys
import tomllib
from pathlib import Path

COMBINED = "$PDK_ROOT/sky130A/libs.tech/combined"
LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "wandqs.limits.toml"


def corners(path=LIMITS):
    with open(path, "rb") as handle:
        return {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}


def header(corner, pdk_root):
    combined = COMBINED.replace("$PDK_ROOT", pdk_root)
    res = corner.get("res", "typical")
    cap = corner.get("cap", "typical")
    res_param = "nom" if res == "typical" else res
    cap_param = "nom" if cap == "typical" else cap
    process = corner["process"]
    lines = [
        f"* {corner['name']}",
        ".param MC_MM_SWITCH=0",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {combined}/continuous/parameters_fet_{process}.spice",
        f".include {combined}/continuous/parameters_res_{res_param}.spice",
        f".include {combined}/continuous/parameters_cap_{cap_param}.spice",
    ]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {combined}/continuous/models_{part}.spice")
    lines += [
        f".include {combined}/corners/{process}.spice",
        f".include {combined}/corners/{process}/specialized_cells.spice",
        f".include {combined}/rescap/res_{res}__cap_{cap}.spice",
        f".include {combined}/rescap/res_{res}__cap_{cap}__lin.spice",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    for name, value in corner.get("params", {}).items():
        lines.append(f".param {name}={value}")
    return "\n".join(lines) + "\n"


def main(argv):
    out = Path(argv[1])
    pdk_root = argv[2]
    out.mkdir(parents=True, exist_ok=True)
    for name, corner in corners().items():
        (out / f"{name}.spice").write_text(header(corner, pdk_root))


if __name__ == "__main__":
    main(sys.argv)
