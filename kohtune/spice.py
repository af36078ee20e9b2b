"""Running ngspice on the kit's models from the project's own scripts."""

import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = "ihp-sg13g2"

# Process, passives and temperature of the specification's corners
CORNERS = {
    "tt": dict(process="tt", res="typ", cap="typ", hbt="typ", vdd=1.50, vddd=1.20, temp=27),
    "ss": dict(process="ss", res="wcs", cap="wcs", hbt="wcs", vdd=1.40, vddd=1.08, temp=0),
    "ff": dict(process="ff", res="bcs", cap="bcs", hbt="bcs", vdd=1.60, vddd=1.32, temp=85),
}

OSDI = ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")


class SpiceError(RuntimeError):
    pass


def kit_root():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT
    if not root.is_dir():
        raise SpiceError(f"{root}: the {KIT} kit is not installed under PDK_ROOT")
    return root


def kit_header(corner):
    """Model libraries, temperature and supplies of one corner, as a deck's first lines."""
    if corner not in CORNERS:
        raise SpiceError(f"unknown corner {corner!r}, the corners are {', '.join(CORNERS)}")
    settings = CORNERS[corner]
    models = kit_root() / "libs.tech" / "ngspice" / "models"
    lines = [
        f".lib {models}/cornerMOSlv.lib mos_{settings['process']}",
        f".lib {models}/cornerRES.lib res_{settings['res']}",
        f".lib {models}/cornerCAP.lib cap_{settings['cap']}",
        f".lib {models}/cornerHBT.lib hbt_{settings['hbt']}",
        f".temp {settings['temp']}",
        f".param vdd={settings['vdd']}",
        f".param vddd={settings['vddd']}",
    ]
    return "\n".join(lines) + "\n"


def write_spiceinit(folder):
    """ngspice start-up file: one thread, the kit's compiled models, sources found from the root."""
    osdi = kit_root() / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=15"]
    lines += [f"osdi {osdi / name}" for name in OSDI]
    lines.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' )")
    Path(folder, ".spiceinit").write_text("\n".join(lines) + "\n")


def run_deck(folder, name, text, timeout=3600):
    """Run one deck in batch mode and return its log; any error fails."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if not (folder / ".spiceinit").exists():
        write_spiceinit(folder)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    try:
        result = subprocess.run(
            ["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
            timeout=timeout,
        )
    except FileNotFoundError:
        raise SpiceError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SpiceError(f"{deck}: ngspice did not finish in {timeout} s") from None
    output = result.stdout + result.stderr
    log.write_text(output)
    if result.returncode != 0:
        raise SpiceError(f"{deck}: ngspice exited with {result.returncode}, see {log}")
    for line in output.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "timestep too small" in lowered or "aborted" in lowered:
            raise SpiceError(f"{deck}: {line.strip()} (see {log})")
    return output


def figures(output):
    """The 'name = number' lines that a deck printed, as a dict."""
    values = {}
    for line in output.splitlines():
        parts = line.split("=")
        if len(parts) != 2:
            continue
        name, value = parts[0].strip(), parts[1].strip()
        if not name.isidentifier():
            continue
        try:
            values[name] = float(value.split()[0])
        except (ValueError, IndexError):
            continue
    return values
