# ==============================================================================
# kit.py : SKY130 model headers for design-time decks
# ==============================================================================
import os
import pathlib
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "haalo.limits.toml"


def pdk_combined():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SystemExit("PDK_ROOT is not set")
    path = pathlib.Path(pdk_root) / "sky130A" / "libs.tech" / "combined"
    if not (path / "sky130.lib.spice").is_file():
        raise SystemExit(f"no sky130A combined models under {path}")
    return path


def corners():
    with open(LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    return {corner["name"]: corner for corner in table["corner"]}


def header(corner_name, seed=None):
    """Model includes, temperature and parameters for one corner.

    A seed switches the kit's mismatch on and fixes ngspice's draw.
    """
    table = corners()
    if corner_name not in table:
        raise SystemExit(f"unknown corner {corner_name!r}; known: {', '.join(table)}")
    corner = table[corner_name]
    process = corner["process"]
    rescap = corner.get("res", "typical")
    rescap_name = f"res_{rescap}__cap_{corner.get('cap', 'typical')}"
    res_param = {"typical": "nom", "high": "high", "low": "low"}[rescap]
    cap_param = {"typical": "nom", "high": "high", "low": "low"}[corner.get("cap", "typical")]
    models = pdk_combined()
    mismatch = 1 if seed is not None else 0
    lines = [
        f"* {corner_name}: {process}, {corner['vdd']} V, {corner['temp']} C, {rescap_name}",
        f".param MC_MM_SWITCH={mismatch}",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {models}/continuous/parameters_fet_{process}.spice",
        f".include {models}/continuous/parameters_res_{res_param}.spice",
        f".include {models}/continuous/parameters_cap_{cap_param}.spice",
    ]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {models}/continuous/models_{part}.spice")
    lines += [
        f".include {models}/corners/{process}.spice",
        f".include {models}/corners/{process}/specialized_cells.spice",
        f".include {models}/rescap/{rescap_name}.spice",
        f".include {models}/rescap/{rescap_name}__lin.spice",
    ]
    if seed is not None:
        lines.append(f".option seed={seed}")
    lines.append(f".temp {corner['temp']}")
    lines.append(f".param vdd={corner['vdd']}")
    for name, value in corner.get("params", {}).items():
        lines.append(f".param {name}={value}")
    return "\n".join(lines) + "\n"
