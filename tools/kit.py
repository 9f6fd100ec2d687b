"""Model cards and ngspice runs for the project's own sweeps outside signoff."""

import os
import re
import subprocess
from pathlib import Path

CORNERS = ("tt", "ss", "ff")
TEMPERATURES = (0, 27, 70)


class SimulationError(RuntimeError):
    pass


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    path = Path(root, "sky130A/libs.tech/combined/sky130.lib.spice")
    if not path.is_file():
        raise SimulationError(f"no combined model library at {path}")
    return path


def _section(path, name):
    text = path.read_text()
    found = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", text, re.S | re.M)
    if not found:
        raise SimulationError(f"{path} has no section {name}")
    for line in found[1].split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from _section(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {path.parent / words[1]}"
        elif line.startswith("."):
            yield line


def model_lines(corner):
    """The cards of one corner, written out so that ngspice skips the slow .lib search."""
    if corner not in CORNERS:
        raise SimulationError(f"unknown corner {corner!r}; one of {', '.join(CORNERS)}")
    return list(_section(kit_root(), corner))


SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"


def run(deck_text, folder, name, minutes=10, may_fail=()):
    """Run one deck in its own folder on one thread and return its output. Any error raises, and so does
    a failed measure that may_fail does not name."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                              timeout=minutes * 60, env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    except FileNotFoundError as error:
        raise SimulationError("ngspice is not installed") from error
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{deck} ran past {minutes} minutes") from error
    output = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(output)
    allowed = [line for line in output.split("\n")
               if re.search(r"failed!|^Error: measure", line) and any(re.search(rf"\b{name}\b", line) for name in may_fail)]
    bad = [line for line in output.split("\n") if line not in allowed
           and re.search(r"^\s*(Error|error:|Fatal)|Timestep too small|simulation\(s\) aborted|failed!", line)]
    if done.returncode != 0 or bad:
        raise SimulationError(f"{deck} failed: {(bad or [f'exit code {done.returncode}'])[0].strip()}")
    return output
