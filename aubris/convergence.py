"""Stepping notes in the run logs"""

import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

# Notes that ngspice 45 prints when Newton's steps alone do not converge
GMIN_STARTS = ("Starting dynamic gmin stepping", "Starting true gmin stepping", "Starting spice3 gmin stepping",
               "Starting gmin stepping")
SOURCE_STARTS = ("Starting source stepping",)
OPTRAN_STARTS = ("Transient op started",)
FAILURES = ("Dynamic gmin stepping failed", "True gmin stepping failed", "spice3 gmin stepping failed",
            "gmin stepping failed", "source stepping failed", "Transient op failed")
PROGRESS = ("Dynamic gmin stepping completed", "True gmin stepping completed", "spice3 gmin stepping completed",
            "gmin stepping completed", "Source stepping completed", "Transient op finished successfully",
            "One successful gmin step", "One successful source step", "Last gmin step failed",
            "Further gmin increment", "gmin step failed", "Trying gmin =", "Supplies reduced to")

NOTE = re.compile(r"(?:Note|Warning|Error):\s*(.*?)\s*$")
ABOUT_STEPPING = re.compile(r"gmin|stepping|source step|transient op", re.IGNORECASE)
NGSPICE = re.compile(r"(?m)^Circuit: ")
ABORTED = re.compile(r"Simulation interrupted due to error|simulation\(s\) aborted|no simulations run|"
                     r"operating point could not be simulated")
FINISHED = re.compile(r"(?m)^Note: Simulation executed from \.control section")


class ConvergenceError(Exception):
    """A run folder whose logs are missing or cannot be read."""


@dataclass
class Count:
    gmin: int = 0
    source: int = 0
    optran: int = 0
    failed: int = 0
    runs: int = 0
    stepped: list = field(default_factory=list)
    broken: list = field(default_factory=list)

    def add(self, other):
        self.gmin += other.gmin
        self.source += other.source
        self.optran += other.optran
        self.failed += other.failed
        self.runs += other.runs
        self.stepped += other.stepped
        self.broken += other.broken

    @property
    def steps(self):
        return self.gmin + self.source + self.optran


def classify(message):
    """The kind of one stepping message, or None for a line that is not about stepping."""
    for kind, forms in (("failed", FAILURES), ("gmin", GMIN_STARTS), ("source", SOURCE_STARTS),
                        ("optran", OPTRAN_STARTS), ("progress", PROGRESS)):
        if any(message.startswith(form) for form in forms):
            return kind
    return None


def count_text(text, name="log"):
    """Starts of gmin, source and transient stepping and the failures among them, in one log."""
    found = Count()
    for number, line in enumerate(text.splitlines(), 1):
        # ngdebug's 'Trying gmin =' has no newline, so a note can follow it on the same line
        for message in re.split(r"(?=(?:Note|Warning|Error):)", line):
            note = NOTE.match(message.strip())
            body = note[1] if note else message.strip()
            kind = classify(body)
            if kind is None:
                if note and ABOUT_STEPPING.search(body):
                    raise ConvergenceError(f"{name}:{number}: unknown stepping note: {line.strip()}")
                continue
            if kind in ("gmin", "source", "optran", "failed"):
                setattr(found, kind, getattr(found, kind) + 1)
    return found


def count_run(folder):
    """Counts of one run folder, from a deck's run.log, or a command bench's command.log and the logs of its decks."""
    logs = [path for path in (folder / "run.log", folder / "command.log") if path.is_file()]
    if not logs:
        raise ConvergenceError(f"{folder}: neither run.log nor command.log")
    logs += sorted(path for path in folder.glob("*.log") if path not in logs)
    texts = {}
    for path in logs:
        try:
            texts[path] = path.read_text(errors="strict")
        except (OSError, UnicodeDecodeError) as error:
            raise ConvergenceError(f"{path}: unreadable ({error})") from error
    deck = folder / "run.sp"
    if deck.is_file() and not NGSPICE.search(texts.get(folder / "run.log", "")):
        raise ConvergenceError(f"{folder / 'run.log'}: the deck's log holds no ngspice circuit")
    found = Count(runs=1)
    simulated = False
    for path, text in texts.items():
        if not NGSPICE.search(text):
            continue
        simulated = True
        found.add(count_text(text, str(path)))

        # An aborted or cut log undercounts, so name it
        if ABORTED.search(text):
            found.broken.append((path, "aborted"))
        elif not FINISHED.search(text):
            found.broken.append((path, "unfinished"))
    found.runs = 1
    if found.steps or found.failed:
        found.stepped = [(folder, found.gmin, found.source, found.optran, found.failed)]
    return found, simulated


def count_folder(root):
    """Counts for every bench under ROOT/spec, a bench a key, and the benches whose runs hold no ngspice log."""
    spec = Path(root) / "spec"
    if not spec.is_dir():
        raise ConvergenceError(f"{root}: no spec folder")
    counts, without = {}, []
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        marks = ("run.log", "command.log", "run.sp", "run.log.cmd", "command.log.cmd")
        folders = sorted({path.parent for name in marks for path in bench.rglob(name)})
        if not folders:
            raise ConvergenceError(f"{bench}: no run.log or command.log in any run folder")
        total, simulated = Count(), False
        for folder in folders:
            found, ran = count_run(folder)
            total.add(found)
            simulated |= ran
        if simulated:
            counts[bench.name] = total
        else:
            without.append(bench.name)
    if not counts and not without:
        raise ConvergenceError(f"{spec}: no bench folders")
    return counts, without


def table(counts, without, root):
    lines = [f"{'bench':12s} {'runs':>5s} {'gmin':>6s} {'source':>6s} {'optran':>6s} {'failed':>6s}"]
    total = Count()
    for bench, found in counts.items():
        lines.append(f"{bench:12s} {found.runs:5d} {found.gmin:6d} {found.source:6d} {found.optran:6d} {found.failed:6d}")
        total.add(found)
    lines.append(f"{'all':12s} {total.runs:5d} {total.gmin:6d} {total.source:6d} {total.optran:6d} {total.failed:6d}")
    if without:
        lines.append(f"no ngspice log: {', '.join(without)}")
    if total.broken:
        lines.append("logs that count short:")
        lines += [f"  {path.relative_to(root)}: {state}" for path, state in total.broken]
    if total.stepped:
        lines.append("runs that stepped (gmin, source, optran, failed):")
        lines += [f"  {folder.relative_to(root)}: {gmin} {source} {optran} {failed}"
                  for folder, gmin, source, optran, failed in total.stepped]
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        sys.stderr.write("usage: python3 -m aubris.convergence FOLDER\n")
        return 2
    root = Path(argv[0])
    print(f"counting stepping notes under {root / 'spec'}", file=sys.stderr, flush=True)
    try:
        counts, without = count_folder(root)
    except ConvergenceError as error:
        sys.stderr.write(f"aubris.convergence: {error}\n")
        return 1
    print(table(counts, without, root))
    return 1 if any(found.broken for found in counts.values()) else 0


if __name__ == "__main__":
    sys.exit(main())
