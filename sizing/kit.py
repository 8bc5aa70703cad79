"""Corners of the locked specification and ngspice runs with the kit's models."""
import os
import shutil
import subprocess
import tomllib
from dataclasses import dataclass, field

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT = os.path.join(PDK_ROOT, "ihp-sg13g2")
MODELS = os.path.join(KIT, "libs.tech", "ngspice", "models")
LIMITS = os.path.join(ROOT, "signoff", "spst.limits.toml")


class SimError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"
    params: dict = field(default_factory=dict, hash=False, compare=False)


def load_corners(path=LIMITS):
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    corners = {}
    for entry in data.get("corner", []):
        corner = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                        entry.get("res", "typ"), entry.get("cap", "typ"), dict(entry.get("params", {})))
        corners[corner.name] = corner
    if not corners:
        raise SimError(f"{path}: no [[corner]] entry")
    return corners


def header(corner):
    """Model and corner lines, in the order signoff writes them."""
    diode = {"ss": "dio_ss", "ff": "dio_ff"}.get(corner.process, "dio_tt")
    lines = [
        f".lib {MODELS}/cornerMOSlv.lib mos_{corner.process}",
        f".lib {MODELS}/cornerMOShv.lib mos_{corner.process}",
        f".lib {MODELS}/cornerRES.lib res_{corner.res}",
        f".lib {MODELS}/cornerCAP.lib cap_{corner.cap}",
        f".lib {MODELS}/cornerDIO.lib {diode}",
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
    ]
    lines += [f".param {name}={value:g}" for name, value in corner.params.items()]
    return "\n".join(lines) + "\n"


def prepare(folder):
    """A run folder with the kit's .spiceinit, limited to one thread."""
    os.makedirs(folder, exist_ok=True)
    source = os.path.join(KIT, "libs.tech", "ngspice", ".spiceinit")
    target = os.path.join(folder, ".spiceinit")
    shutil.copyfile(source, target)
    with open(target, "a", encoding="utf-8") as handle:
        handle.write("\nset num_threads=1\n")
    return folder


def run_deck(text, folder, name="run"):
    """Runs one deck in batch mode and returns its output; any ngspice error raises."""
    prepare(folder)
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w", encoding="utf-8") as handle:
        handle.write(text)
    env = dict(os.environ, PDK_ROOT=PDK_ROOT, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=env,
                            capture_output=True, text=True, stdin=subprocess.DEVNULL)
    output = result.stdout + result.stderr
    with open(os.path.join(folder, f"{name}.out"), "w", encoding="utf-8") as handle:
        handle.write(output)
    if result.returncode != 0:
        raise SimError(f"{deck}: ngspice exited with {result.returncode}: {last_lines(output)}")
    for line in output.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "fatal" in lowered or "simulation interrupted" in lowered \
                or "singular matrix" in lowered or "timestep too small" in lowered:
            raise SimError(f"{deck}: {line.strip()}")
    return output


def last_lines(text, count=5):
    return " | ".join(text.strip().splitlines()[-count:])
