"""Deck bench that reads the OTA's tail current, with the tail devices found in the netlist being simulated.

Run by signoff as a command bench: python3 -m timvra.tail_bench DECK INSTANCE
"""

import os
import re
import sys
from pathlib import Path

from timvra import ngspice

ROOT = Path(__file__).resolve().parent.parent


class NetlistError(Exception):
    pass


def subcircuit(text, name):
    """Device lines of one .subckt, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(rf"(?ims)^\.subckt\s+{name}\s[^\n]*\n(.*?)^\.ends\b", joined)
    if not match:
        raise NetlistError(f"no .subckt {name} in the netlist")
    return [line.split() for line in match[1].splitlines() if line[:1].lower() == "x"]


def tail_devices(text, cell="ota", tail="tail", ground="vss"):
    """(instance, model) of every nfet between the tail net and ground, drawn either way round."""
    found = []
    for words in subcircuit(text, cell):
        if len(words) < 6:
            continue
        name, drain, _, source, _, model = words[:6]
        if "nfet" not in model.lower() or {drain, source} != {tail, ground}:
            continue
        found.append((name.lower(), model.lower()))
    if not found:
        raise NetlistError(f"no device of {cell} joins {tail} to {ground}")
    return found


def probes(devices, instance):
    """The save list and the sum that gives the tail current, as ngspice expressions."""
    # BSIM gives the channel current whichever terminal the layout calls the drain, so the fingers add
    names = [f"@m.{instance}.{name}.m{model}[id]" for name, model in devices]
    return " ".join(names), " + ".join(names)


def fill(deck, netlist_text, instance):
    """The deck with {tail_saves} and {tail_current} written out and $ROOT filled in."""
    if "{tail_saves}" not in deck or "{tail_current}" not in deck:
        raise NetlistError("the deck has no {tail_saves} or {tail_current} to fill")
    saves, current = probes(tail_devices(netlist_text), instance)
    return deck.replace("{tail_saves}", saves).replace("{tail_current}", current).replace("$ROOT", str(ROOT))


def main(arguments):
    if len(arguments) != 2:
        print("usage: python3 -m timvra.tail_bench DECK INSTANCE", file=sys.stderr)
        return 2
    deck_path, instance = Path(arguments[0]), arguments[1]
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    lines = deck_path.read_text().splitlines()

    # title line first, then what signoff supplies, then the deck
    extra = [f".param speed={os.environ['SIGNOFF_SPEED']}"] if "SIGNOFF_SPEED" in os.environ else []
    body = "\n".join([lines[0], f'.include "{os.environ["SIGNOFF_HEADER"]}"', f'.include "{netlist}"', *extra, *lines[1:]]) + "\n"
    try:
        text = fill(body, netlist.read_text(), instance)
    except NetlistError as error:
        print(f"{deck_path}: {error}", file=sys.stderr)
        return 1
    (folder / "run.sp").write_text(text)
    log = ngspice.run(folder, "run.sp", "run.log")
    if log is None:
        return 1
    for line in log.splitlines():
        if re.match(r"^\s*[A-Za-z_]\w*\s*=\s*\S+\s*$", line):
            print(line.strip())
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
