import os

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
COMBINED = os.path.join(PDK_ROOT, "sky130A", "libs.tech", "combined")

CORNERS = {
    "tt": {"process": "tt", "vdd": 1.80, "temp": 27, "rc": "typical"},
    "ss_cold": {"process": "ss", "vdd": 1.62, "temp": -40, "rc": "high"},
    "ff_hot": {"process": "ff", "vdd": 1.98, "temp": 85, "rc": "low"},
}

# crossings that the specification's ranges allow beyond the CI corners, run outside CI
CROSSINGS = {
    "ss_hot": {"process": "ss", "vdd": 1.62, "temp": 85, "rc": "high"},
    "ff_cold_low": {"process": "ff", "vdd": 1.62, "temp": -40, "rc": "low"},
    "ff_hot_low": {"process": "ff", "vdd": 1.62, "temp": 85, "rc": "low"},
    "ss_cold_low_rc": {"process": "ss", "vdd": 1.62, "temp": -40, "rc": "low"},
    "ff_hot_high_rc": {"process": "ff", "vdd": 1.98, "temp": 85, "rc": "high"},
    "sf_cold_low": {"process": "sf", "vdd": 1.62, "temp": -40, "rc": "typical"},
    "fs_cold_low": {"process": "fs", "vdd": 1.62, "temp": -40, "rc": "typical"},
}

# signoff's decks run in this compatibility mode, which changes a seed's mismatch draw, so every
# ngspice that the project starts itself reads the same settings from .spiceinit in its folder
COMPATIBILITY = "hsa"
SPICE_INIT = ("set num_threads=1", "set ng_nomodcheck", f"set ngbehavior={COMPATIBILITY}")

MODEL_FILES = ["models_global", "models_fet", "models_bjt", "models_diodes",
               "models_resistors", "models_capacitors"]


def header(process, rc="typical", mismatch=False, seed=None):
    """Model lines equal to the kit's PROCESS or PROCESS_mm library section, with full paths."""
    if process not in ("tt", "ss", "ff", "sf", "fs"):
        raise ValueError(f"unknown process {process!r}")
    if rc not in ("typical", "high", "low"):
        raise ValueError(f"unknown rc {rc!r}")
    res = {"typical": "nom", "high": "high", "low": "low"}[rc]
    rescap = f"res_{rc}__cap_{rc}"
    lines = [
        f".param MC_MM_SWITCH={1 if mismatch else 0}",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {COMBINED}/continuous/parameters_fet_{process}.spice",
        f".include {COMBINED}/continuous/parameters_res_{res}.spice",
        f".include {COMBINED}/continuous/parameters_cap_{res}.spice",
    ]
    lines += [f".include {COMBINED}/continuous/{name}.spice" for name in MODEL_FILES]
    lines += [
        f".include {COMBINED}/corners/{process}.spice",
        f".include {COMBINED}/corners/{process}/specialized_cells.spice",
        f".include {COMBINED}/rescap/{rescap}.spice",
        f".include {COMBINED}/rescap/{rescap}__lin.spice",
    ]
    if seed is not None:
        lines.append(f".option seed={int(seed)}")
    for line in lines:
        if line.startswith(".include") and not os.path.exists(line.split(None, 1)[1]):
            raise FileNotFoundError(line.split(None, 1)[1])
    return "\n".join(lines) + "\n"


def corner_header(corner, mismatch=False, seed=None):
    """Header, temperature and supply of one of the project's corners."""
    spec = CORNERS[corner] if corner in CORNERS else CROSSINGS[corner]
    return (header(spec["process"], spec["rc"], mismatch, seed)
            + f".temp {spec['temp']}\n.param vdd={spec['vdd']}\n")


def write_spice_init(folder):
    """.spiceinit for an ngspice started in FOLDER, with the settings of signoff's decks."""
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("\n".join(SPICE_INIT) + "\n")
