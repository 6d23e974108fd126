"""Reset-phase transconductances of comparator 1, for the offset note."""

import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
CORNERS = {
    "tt": ("mos_tt", "res_typ", "cap_typ", 1.2, 27),
    "slow_cold": ("mos_ss", "res_wcs", "cap_wcs", 1.08, 0),
}
CELLS = ["aladroop_core.sp", "aladroop_srlatch.sp", "aladroop_slice_01.sp"]
DEVICES = {
    "m4": "xdut.xcore.xm4l",
    "m5": "xdut.xcore.xm5l",
    "switch": "xdut.xcore.xm6a",
}


def name(instance, kind):
    return f"@n.{instance}.nsg13_lv_{kind}"


def deck(corner):
    mos, res, cap, vdd, temp = CORNERS[corner]
    includes = "\n".join(f".include {ROOT / 'cells' / cell}" for cell in CELLS)
    prints = [f"print {name(DEVICES['m4'], 'nmos')}[gm] {name(DEVICES['m4'], 'nmos')}[ids]",
              f"print {name(DEVICES['m5'], 'pmos')}[gm]",
              f"print {name(DEVICES['switch'], 'nmos')}[gds]",
              "print v(xdut.bankl)"]
    prints += [f"print {name(f'xdut.xmil{i:02d}', 'nmos')}[gm]" for i in range(14)]
    body = "\n".join(prints)
    return f"""reset-phase gm of comparator 1
.lib cornerMOSlv.lib {mos}
.lib cornerRES.lib {res}
.lib cornerCAP.lib {cap}
{includes}
.option num_threads=1
.temp {temp}
vdd vdd 0 {vdd}
vrail rail 0 {0.95 + 0.144}
vset set 0 0.95
vsetref setref 0 0.95
vrefp refp 0 {0.95 + 0.168}
vrefn refn 0 {0.95 - 0.168}
vrst rst 0 {vdd}
venb enb 0 0
xdut rail set setref refp refn rst enb q vdd 0 aladroop_slice_01
rq q 0 1meg
.control
set num_threads=1
op
{body}
.endc
.end
"""


def values(text):
    found = {}
    for line in text.splitlines():
        if " = " in line:
            key, _, value = line.partition(" = ")
            try:
                found[key.strip()] = float(value.split()[0])
            except ValueError:
                continue
    return found


def main():
    print("| corner | branch current (uA) | Vds1 (mV) | gm M4 (mS) | gm M5 (mS) | switch (mS) | gm of input bank (uS) |")
    print("|---|---|---|---|---|---|---|")
    for corner in CORNERS:
        with tempfile.TemporaryDirectory() as folder:
            shutil.copy(KIT / ".spiceinit", folder)
            Path(folder, "gm.sp").write_text(deck(corner))
            run = subprocess.run(["ngspice", "-b", "gm.sp"], cwd=folder, capture_output=True, text=True,
                                 env=os.environ | {"PDK": "ihp-sg13g2"}, timeout=300)
        found = values(run.stdout)
        if run.returncode or "rror" in run.stdout:
            sys.exit(f"{corner}: ngspice failed\n{run.stdout[-2000:]}")
        try:
            m4 = found[f"{name(DEVICES['m4'], 'nmos')}[gm]"]
            current = found[f"{name(DEVICES['m4'], 'nmos')}[ids]"]
            m5 = found[f"{name(DEVICES['m5'], 'pmos')}[gm]"]
            switch = found[f"{name(DEVICES['switch'], 'nmos')}[gds]"]
            vds1 = found["v(xdut.bankl)"]
            bank = sum(found[f"{name(f'xdut.xmil{i:02d}', 'nmos')}[gm]"] for i in range(14))
        except KeyError as missing:
            sys.exit(f"{corner}: no value printed for {missing}")
        print(f"| {corner} | {1e6 * current:.1f} | {1e3 * vds1:.1f} | {1e3 * m4:.2f} | {1e3 * m5:.2f} | "
              f"{2e3 * switch:.2f} | {1e6 * bank:.1f} |")


if __name__ == "__main__":
    main()
