"""ngspice runs for the command benches."""

import os
import re
import subprocess
from pathlib import Path

OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
# messages of ngspice 45 for an analysis that stopped or never started
STOPPED = re.compile(r"timestep too small|simulation\(s\) aborted|simulation aborted"
                     r"|simulation interrupted|solution failed", re.IGNORECASE)


def write_spiceinit(folder, extra=()):
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    # Use the settings of the plain benches
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    for path in [models / name for name in OSDI] + [Path(name) for name in extra]:
        if not path.is_file():
            raise ValueError(f"{path} is missing")
        lines.append(f"osdi '{path}'")
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def check_log(report, log="log"):
    # Fail on an error line, and on an analysis that stopped early
    # A transient that stops still leaves exit code 0 when a later analysis of the deck runs,
    # and its wrdata writes the part that was simulated.
    if not re.search(r"^Circuit:", report, re.MULTILINE):
        raise RuntimeError(f"{log} is not an ngspice log, no circuit was read")
    for line in report.splitlines():
        if line.startswith("Circuit:"):
            continue
        if re.match(r"\s*error", line, re.IGNORECASE) or STOPPED.search(line):
            raise RuntimeError(f"ngspice failed, {log}: {line.strip()}")


def run(folder, name, text):
    # Write the deck, run it in batch mode and check the log
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                                stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed on {deck} with code {result.returncode}, see {log}")
    check_log(log.read_text(errors="replace"), log)
    return log
