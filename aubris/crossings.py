"""Corner crossing table"""

import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^(\w+) (\w[\w.+-]*)((?: \w+=\S+)*): (.*)$")
PAIR = re.compile(r"(\w+)=(\S+?)(?:,|$)")
EXIT = re.compile(r"^exit = (\d+)$", re.MULTILINE)
CPU = re.compile(r"^cpu_s = ([\d.]+) ([\d.]+)$", re.MULTILINE)


BENCHES = ["ota", "trim", "latch", "level", "calsw", "por", "loop", "comp", "dropout", "top", "pin", "casc_loop"]
CORNERS = ["sf_cold", "fs_hot", "ff_hot_low", "ss_cold_high", "ss_cold_rc_low", "ff_hot_rc_high", "ss_hot",
           "tt", "tt_rc_low", "tt_rc_high"]


class CrossingError(Exception):
    pass


def read_run(folder):
    """Figures, exit status and CPU seconds of one run folder (BENCH/CORNER)."""
    log = folder / "sim.log"
    if not log.exists():
        raise CrossingError(f"{log} is missing")
    text = log.read_text()
    status = EXIT.search(text)
    if status is None:
        raise CrossingError(f"{log} has no exit status")
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match[1] == folder.parent.name and match[2] == folder.name:
            where = match[3].strip()
            figures.update((f"{name} ({where})" if where else name, float(value)) for name, value in PAIR.findall(match[4]))
    timing = CPU.search((folder / "time.txt").read_text()) if (folder / "time.txt").exists() else None
    cpu = float(timing[1]) + float(timing[2]) if timing else float("nan")
    return {"figures": figures, "exit": int(status[1]), "cpu_s": cpu, "view": view(folder)}


def view(folder):
    """Which cells the run simulated as schematics and which as extracted, from its netlist folder."""
    netlists = sorted(path.name for path in (folder / "run" / "netlists").glob("*.spice"))
    kit = [name.split(".")[0] for name in netlists if name.startswith("sky130_")]
    schematic = [name.removesuffix(".schematic.spice") for name in netlists
                 if name.endswith(".schematic.spice") and not name.startswith("sky130_")]
    extracted = [name.removesuffix(".spice") for name in netlists if not name.endswith(".schematic.spice")]
    parts = [(extracted, "extracted"), (schematic, "schematic"), (kit, "from the kit")]
    return "; ".join(f"{', '.join(names)} {label}" for names, label in parts if names)


def spread(runs):
    """Full-scale current of every top run, and its spread about the typical corner."""
    scale = {corner: run["figures"]["fs_ma"] for (bench, corner), run in runs.items()
             if bench == "top" and "fs_ma" in run["figures"]}
    if "tt" not in scale:
        raise CrossingError("no full-scale current at tt")
    return {corner: (value, 100 * (value / scale["tt"] - 1)) for corner, value in scale.items()}


def rst(runs, corners):
    """One list-table a bench, a figure a row and a corner a column, for the user guide."""
    lines = []
    found = {bench for bench, _ in runs}
    for bench in [name for name in BENCHES if name in found] + sorted(found - set(BENCHES)):
        present = [corner for corner in corners if (bench, corner) in runs]
        names = list(dict.fromkeys(name for corner in present for name in runs[bench, corner]["figures"]))
        views = sorted({runs[bench, corner]["view"] for corner in present})
        lines += [f"``{bench}``", "~" * (len(bench) + 4), "",
                  f"Run: ``signoff sim crossings/crossings.toml {bench} --corner NAME``. Netlists: {' / '.join(views)}.", "",
                  ".. list-table::", "   :header-rows: 1", "", "   * - Figure"]
        lines += [f"     - {corner}" for corner in present]
        for name in names:
            lines += [f"   * - ``{name}``"]
            lines += [f"     - {runs[bench, corner]['figures'][name]:.5g}" if name in runs[bench, corner]["figures"] else "     -"
                      for corner in present]
        lines += ["   * - Exit status"] + [f"     - {runs[bench, corner]['exit']}" for corner in present]
        lines += ["   * - CPU s"] + [f"     - {runs[bench, corner]['cpu_s']:.0f}" for corner in present]
        lines += [""]
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (1, 2) or (len(argv) == 2 and argv[1] != "--rst"):
        sys.stderr.write("usage: python3 -m aubris.crossings FOLDER [--rst]\n")
        return 2
    root = Path(argv[0])
    folders = sorted(path.parent for path in root.glob("*/*/sim.log"))
    if not folders:
        sys.stderr.write(f"aubris.crossings: no runs under {root}\n")
        return 1
    runs = {}
    for folder in folders:
        print(f"reading {folder}", file=sys.stderr, flush=True)
        try:
            runs[folder.parent.name, folder.name] = read_run(folder)
        except CrossingError as error:
            sys.stderr.write(f"aubris.crossings: {error}\n")
            return 1

    # Print the user guide's tables
    if argv[1:] == ["--rst"]:
        print(rst(runs, CORNERS))
        return 0

    # Print every figure of every run
    failed = 0
    for (bench, corner), run in sorted(runs.items()):
        state = "ok" if run["exit"] == 0 and run["figures"] else f"FAILED (exit {run['exit']})"
        failed += state != "ok"
        print(f"\n{bench} at {corner}: {state}, {run['cpu_s']:.1f} CPU s, {run['view']}")
        for name, value in run["figures"].items():
            print(f"  {name} = {value:.6g}")

    # Print the full-scale spread, where the whole circuit ran
    if any(bench == "top" for bench, _ in runs):
        try:
            table = spread(runs)
        except CrossingError as error:
            sys.stderr.write(f"aubris.crossings: {error}\n")
            return 1
        print("\nfull scale at code 255 and 1.5 V, after calibration")
        for corner, (value, change) in sorted(table.items(), key=lambda item: item[1][0]):
            print(f"  {corner:16s} {value:8.4f} mA  {change:+6.2f} % against tt")
    print(f"\n{len(runs)} runs, {failed} failed, {sum(run['cpu_s'] for run in runs.values()):.0f} CPU s in all")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
