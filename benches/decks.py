"""Deck handling for the command benches (master, step): a deck from benches/ with the corner's
header and the blocks' netlist included, run by ngspice in the run folder."""
import os
import re
import subprocess
import sys

from window import BenchError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def deck_text(name, header, netlist):
    """The deck with the corner and the blocks included and its own includes made absolute."""
    with open(os.path.join(ROOT, "benches", name + ".sp")) as handle:
        lines = handle.read().splitlines()
    out = [lines[0], f".include {header}", f".include {netlist}"]
    for line in lines[1:]:
        match = re.match(r"^\.include\s+((?:cells|benches)/\S+)\s*$", line, re.I)
        out.append(f".include {os.path.join(ROOT, match.group(1))}" if match else line)
    return "\n".join(out) + "\n"


def spice(folder, name, deck):
    """Run one deck in the folder; any ngspice error, or a failed run, fails the bench."""
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write(deck)
    log = os.path.join(folder, name + ".log")
    try:
        with open(log, "w") as handle:
            ran = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    except FileNotFoundError:
        raise BenchError("ngspice is not installed")
    with open(log, errors="replace") as handle:
        errors = [line.strip() for line in handle if re.search(r"\berror\b|timestep too small", line, re.I)]
    if ran.returncode != 0 or errors:
        raise BenchError(f"{name}: ngspice: {errors[0] if errors else f'exit {ran.returncode}'}; see {log}")


def inputs():
    """$SIGNOFF_DIR, $SIGNOFF_HEADER and $SIGNOFF_NETLIST; a header or netlist that is no file fails."""
    folder = os.environ.get("SIGNOFF_DIR", ".")
    header = os.environ.get("SIGNOFF_HEADER", "")
    netlist = os.environ.get("SIGNOFF_NETLIST", "")
    for name, path in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist)):
        if not os.path.isfile(path):
            raise BenchError(f"{name} names no file ('{path}')")
    return folder, header, netlist


def command(script, names, measure):
    """A command bench's main: run the decks in turn, then print measure(folder) as "name = value".
    Returns the exit status; a failed run or an unread figure prints nothing and gives 1."""
    try:
        folder, header, netlist = inputs()
        for name in names:
            spice(folder, name, deck_text(name, header, netlist))
        found = measure(folder)
    except BenchError as error:
        sys.stderr.write(f"{script}: {error}\n")
        return 1
    for name, value in found:
        print(f"{name} = {value:.6g}")
    return 0
