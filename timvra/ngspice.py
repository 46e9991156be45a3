"""One batch run of ngspice in a run folder, with its log kept and its failures caught."""

import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

FAILURE = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|^\s*error:|simulation\(s\) aborted|Timestep too small|Unable to open")


def run(folder, deck, log):
    """The log of `ngspice -b deck` in folder, written to log as well, or None after telling why it failed."""
    done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    text = done.stdout + done.stderr
    (folder / log).write_text(text)
    failures = [line for line in text.splitlines() if FAILURE.search(line)]
    if done.returncode != 0 or failures:
        print(f"ngspice failed (exit code {done.returncode}, {failures[:1]}); see {folder / log}", file=sys.stderr)
        return None
    return text


def flatten(path):
    """A SPICE file with its relative includes read in, as ngspice would, and $ROOT filled in."""
    lines = []
    for line in path.read_text().splitlines():
        match = re.match(r"(?i)^\.include\s+['\"]?([^'\"\s]+)", line)
        if match and not match[1].startswith(("/", "$")):
            lines += flatten(path.parent / match[1]).splitlines()
        else:
            lines.append(line.replace("$ROOT", str(ROOT)))
    return "\n".join(lines) + "\n"
