import os
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MAGICRC = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech", "magic", "ihp-sg13g2.magicrc")
PYTHON_EXE = os.environ.get("PYTHON_EXE", "python3")


def run(command, cwd=None, env=None, timeout=300):
    full_env = dict(os.environ)
    full_env.update(env or {})
    return subprocess.run(command, cwd=cwd or ROOT, env=full_env, capture_output=True,
                          text=True, timeout=timeout, stdin=subprocess.DEVNULL)


def magic(script, work, timeout=300):
    """Runs a Tcl script in batch Magic with the kit's tech."""
    env = {"PDK": "ihp-sg13g2", "GINTAR_ROOT": ROOT, "GINTAR_WORK": work,
           "DESIGN_SCRIPT": script}
    return run(["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC,
                os.path.join(ROOT, "flow", "batch.tcl")], env=env, timeout=timeout)
