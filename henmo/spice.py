"""ngspice runs for the command benches."""

import os
import re
import subprocess
from pathlib import Path

OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]


def write_spiceinit(folder, extra=()):
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    # Use the settings of the plain benches
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    for path in [models / name for name in OSDI] + [Path(name) for name in extra]:
        if not path.is_file():
            raise ValueError(f"{path} is missing")
        lines.append(f"osdi '{path}'")
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def run(folder, name, text):
    # Write the deck, run it in batch mode and fail on any error line
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                                stdout=output, stderr=subprocess.STDOUT)
    report = log.read_text(errors="replace")
    if result.returncode != 0 or re.search(r"^\s*error", report, re.IGNORECASE | re.MULTILINE):
        raise RuntimeError(f"ngspice failed on {deck}, see {log}")
    return log
