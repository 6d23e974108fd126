import os
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
MODELS = KIT / "models"
OSDI = ["mosvar", "psp103", "psp103_nqs", "r3_cmc"]

# name: process, passives (res, cap, hbt), vdd, temp
CORNERS = {
    "tt": ("tt", "typ", 1.2, 27),
    "slow_cold": ("ss", "wcs", 1.08, 0),
    "slow_hot": ("ss", "wcs", 1.08, 105),
    "fast_hot": ("ff", "bcs", 1.32, 105),
}


def header(process, passives, temp, seed=None, mos=None):
    """Model and temperature lines as signoff writes them; a seed selects the mismatch libraries."""
    if process not in ("tt", "ss", "ff", "sf", "fs"):
        raise ValueError(f"unknown process {process!r}")
    if passives not in ("typ", "bcs", "wcs"):
        raise ValueError(f"unknown passive corner {passives!r}")
    mos = mos or process
    suffix = "" if seed is None else "_mismatch"
    diode = {"tt": "tt", "ss": "ss", "ff": "ff"}.get(mos, "tt")
    lines = [
        f".lib {MODELS}/cornerMOSlv.lib mos_{mos}{suffix}",
        f".lib {MODELS}/cornerMOShv.lib mos_{mos}{suffix}",
        f".lib {MODELS}/cornerRES.lib res_{passives}{suffix}",
        f".lib {MODELS}/cornerCAP.lib cap_{passives}{suffix}",
        f".lib {MODELS}/cornerHBT.lib hbt_{passives}{suffix}",
        f".lib {MODELS}/cornerDIO.lib dio_{diode}",
    ]
    if seed is not None:
        lines.append(f".option seed={int(seed)}")
    lines.append(f".temp {temp:g}")
    return "\n".join(lines) + "\n"


def corner_header(name, seed=None):
    process, passives, vdd, temp = CORNERS[name]
    return header(process, passives, temp, seed), vdd


def spiceinit(folder):
    """The kit's model loading for ngspice runs outside signoff."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name in OSDI:
        if not (KIT / "osdi" / f"{name}.osdi").is_file():
            raise FileNotFoundError(f"{KIT / 'osdi' / name}.osdi is missing")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {KIT}/osdi/{name}.osdi" for name in OSDI]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
