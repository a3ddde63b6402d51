#!/usr/bin/env python3
"""CPU time of each ngspice run while CI's sign-off runs.

signoff starts ngspice itself, so CI cannot time each run with a wrapper. This sampler reads
/proc every few seconds, keeps the user and system time of every ngspice process by the deck it
runs (its run folder), and rewrites OUT with one line per run folder. It stops when STOP exists.
A run's figure is its last sample, so it can fall short by up to one period (5 s).

    run_cpu.py OUT STOP
"""
import os
import sys
import time

PERIOD = 5.0
TICKS = os.sysconf("SC_CLK_TCK")


def sample(seen):
    for pid in os.listdir("/proc"):
        if not pid.isdigit():
            continue
        try:
            with open(f"/proc/{pid}/cmdline", "rb") as f:
                args = [a.decode(errors="replace") for a in f.read().split(b"\0") if a]
            if not args or os.path.basename(args[0]) != "ngspice":
                continue
            with open(f"/proc/{pid}/stat") as f:
                fields = f.read().rsplit(")", 1)[1].split()
            cwd = os.readlink(f"/proc/{pid}/cwd")
        except (FileNotFoundError, ProcessLookupError, PermissionError):
            continue
        deck = next((a for a in args[1:] if a.endswith(".sp")), "?")
        folder = os.path.dirname(os.path.join(cwd, deck))
        # fields after the command: state is [0], utime [11], stime [12] (proc(5), counted from 3)
        cpu = (int(fields[11]) + int(fields[12])) / TICKS
        seen[folder] = max(seen.get(folder, 0.0), cpu)


def main():
    out, stop = sys.argv[1], sys.argv[2]
    seen = {}
    while True:
        sample(seen)
        with open(out + ".tmp", "w") as f:
            for folder, cpu in sorted(seen.items()):
                f.write(f"{folder}\t{cpu:.0f}\n")
        os.replace(out + ".tmp", out)
        if os.path.exists(stop):
            return
        time.sleep(PERIOD)


if __name__ == "__main__":
    main()
