"""One batch run of ngspice in a run folder, with its log kept and its failures caught."""

import re
import subprocess
import sys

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
