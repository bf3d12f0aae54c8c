#----------------------------------------------------------------------
# decks.py  Block decks run inside a command bench
#----------------------------------------------------------------------

import os
import re
import subprocess
from pathlib import Path

from measure.records import RecordError

INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)
FAILURE = re.compile(r"(?im)^.*(?:error|cannot open|timestep too small|singular matrix|aborted).*$")


def _inlined(path, seen):
    path = path.resolve()
    if path in seen:
        raise RecordError(f"{path} includes itself")
    if not path.is_file():
        raise RecordError(f"{path}: no such deck or include")
    lines = []
    for line in path.read_text().splitlines():
        match = INCLUDE.match(line)
        if match and not match[1].startswith("/"):
            lines.extend(_inlined(path.parent / match[1], seen | {path}))
        else:
            lines.append(line)
    return lines


def assemble(deck, folder):
    """A runnable copy of a project deck in folder, on the run's header and netlist.

    The title line stays first, the corner header and the cell netlist
    follow it, and the deck's own relative includes are read in place.
    """
    deck = Path(deck)
    lines = _inlined(deck, frozenset())
    if not lines:
        raise RecordError(f"{deck} is empty")
    text = [lines[0],
            f".include {os.environ['SIGNOFF_HEADER']}",
            f".include {os.environ['SIGNOFF_NETLIST']}"] + lines[1:]
    target = Path(folder) / deck.name
    target.write_text("\n".join(text) + "\n")
    return target


def ngspice(deck, failure=FAILURE):
    """Runs a deck that lies in its run folder and returns its log path.

    Any log line that failure matches voids the run, as does a non-zero
    exit.
    """
    deck = Path(deck)
    log = deck.with_suffix(".log")
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=out, stderr=subprocess.STDOUT)
    problems = failure.findall(log.read_text(errors="replace"))
    if done.returncode or problems:
        raise RecordError(f"ngspice failed on {deck.name} (exit {done.returncode}): {'; '.join(problems[:3])}; see {log}")
    return log


def run(deck, folder):
    """Runs a project deck through ngspice in folder and returns its log."""
    return ngspice(assemble(deck, folder))


def run_template(template, folder, words, failure=FAILURE):
    """Fills the $NAME words of a template deck, runs it in folder and returns its log."""
    template = Path(template)
    text = re.sub(r"\$(\w+)", lambda match: words.get(match[1], match[0]), template.read_text())
    deck = Path(folder) / template.name
    deck.write_text(text)
    return ngspice(deck, failure)
