"""CPU time of each bench of a sign-off run, from the cpu_s line that every run prints."""

import re
import sys
from collections import defaultdict
from pathlib import Path

CPU = re.compile(r"(?m)^\s*cpu_s\s*=\s*([0-9.eE+-]+)\s*$")


def run_cpu(folder):
    """The last cpu_s of a run folder's logs, or None."""
    found = None
    for name in ("run.log", "command.log"):
        path = folder / name
        if path.is_file():
            values = CPU.findall(path.read_text(errors="replace"))
            if values:
                found = float(values[-1])
    return found


def table(spec):
    """Per bench: runs, runs without a cpu_s line, and CPU seconds."""
    rows = defaultdict(lambda: [0, 0, 0.0])
    for folder in sorted(path for path in spec.glob("*/*") if path.is_dir()):
        row = rows[folder.parent.name]
        row[0] += 1
        seconds = run_cpu(folder)
        if seconds is None:
            row[1] += 1
        else:
            row[2] += seconds
    return rows


def report(title, spec):
    rows = table(spec)
    if not rows:
        return 0.0
    print(f"{title}")
    print(f"  {'bench':<10} {'runs':>5} {'CPU s':>9}")
    total = 0.0
    for bench, (runs, missing, seconds) in sorted(rows.items(), key=lambda item: -item[1][2]):
        note = f"  ({missing} without cpu_s)" if missing else ""
        print(f"  {bench:<10} {runs:>5} {seconds:>9.0f}{note}")
        total += seconds
    print(f"  {'all':<10} {'':>5} {total:>9.0f}")
    return total


def main(argv):
    configuration = Path(argv[1] if len(argv) > 1 else "build/signoff/allstow")
    if not (configuration / "spec").is_dir():
        print(f"benchcpu: no sign-off run in {configuration}", file=sys.stderr)
        return 1
    report(f"CPU time of the benches of {configuration.name}", configuration / "spec")
    for fault in sorted(path for path in (configuration / "faults").glob("*") if path.is_dir()):
        report(f"CPU time of the benches of {configuration.name} under the fault {fault.name}", fault / "run" / "spec")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
