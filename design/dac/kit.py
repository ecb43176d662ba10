import os
import re
import shutil
import subprocess
import tempfile

PDK_ROOT = "/opt/pdk"
PDK = "ihp-sg13g2"
MODELS = f"{PDK_ROOT}/{PDK}/libs.tech/ngspice/models"
SPICEINIT = f"{PDK_ROOT}/{PDK}/libs.tech/ngspice/.spiceinit"

# corner name -> process, vdd, temperature, passives
CORNERS = {
    "tt": ("tt", 1.2, 27, "typ"),
    "ss_cold": ("ss", 1.08, -20, "wcs"),
    "ss_hot": ("ss", 1.08, 105, "wcs"),
    "ff_hot": ("ff", 1.32, 105, "bcs"),
    "ff_hot_low": ("ff", 1.08, 105, "bcs"),
}


def header(process="tt", passives="typ", temp=27, mismatch=False):
    suffix = "_mismatch" if mismatch else ""
    return "\n".join([
        f".lib {MODELS}/cornerMOSlv.lib mos_{process}{suffix}",
        f".lib {MODELS}/cornerRES.lib res_{passives}{suffix}",
        f".lib {MODELS}/cornerCAP.lib cap_{passives}",
        f".temp {temp}",
    ])


def run(deck):
    """Run one deck in batch mode and return the 'name = value' lines it prints."""
    env = dict(os.environ, PDK_ROOT=PDK_ROOT, PDK=PDK)
    with tempfile.TemporaryDirectory(prefix="dac_") as work:
        shutil.copy(SPICEINIT, os.path.join(work, ".spiceinit"))
        path = os.path.join(work, "run.sp")
        with open(path, "w") as handle:
            handle.write(deck)
        result = subprocess.run(["ngspice", "-b", path], cwd=work, env=env,
                                capture_output=True, text=True)
    if result.returncode != 0 or "error" in result.stdout.lower():
        raise RuntimeError(result.stdout[-2000:] + result.stderr[-2000:])
    values = {}
    for match in re.finditer(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", result.stdout, re.M):
        values[match.group(1)] = float(match.group(2))
    return values
