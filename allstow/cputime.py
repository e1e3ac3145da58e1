"""Prints the CPU time so far of the ngspice run that called it through its shell command."""

import os
import sys


def process(pid):
    """CPU seconds, name and parent of a process, from /proc."""
    with open(f"/proc/{pid}/stat") as stat:
        fields = stat.read().rsplit(")", 1)[1].split()
    with open(f"/proc/{pid}/comm") as comm:
        name = comm.read().strip()
    return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK"), name, int(fields[1])


def main():
    # ngspice's shell command runs this through sh, so ngspice is the parent or the grandparent
    pid = os.getppid()
    while pid > 1:
        seconds, name, parent = process(pid)
        if name == "ngspice":
            print(f"\ncpu_s = {seconds:.1f}", flush=True)
            return 0
        pid = parent
    print("cputime: no ngspice among the callers", file=sys.stderr)
    return 1


if __name__ == "__main__":
    sys.exit(main())
