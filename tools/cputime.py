"""CPU time of each ngspice run under a folder, sampled from /proc until the watcher is stopped.

Prints one CSV row a run (its folder, CPU seconds, wall seconds) when it gets SIGTERM or SIGINT. A run counts from
its first sample, so a run is missed only if it ends within one interval of its start.
"""

import argparse
import os
import signal
import sys
import time
from pathlib import Path

TICK = os.sysconf("SC_CLK_TCK")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("folder", type=Path)
    parser.add_argument("--interval", type=float, default=1.0, help="seconds between samples")
    args = parser.parse_args(argv)
    folder = str(args.folder.resolve()) + os.sep
    runs = {}
    stopped = []
    signal.signal(signal.SIGTERM, lambda *_: stopped.append(True))
    signal.signal(signal.SIGINT, lambda *_: stopped.append(True))
    while not stopped:
        now = time.monotonic()
        for pid, deck, seconds in ngspice_runs():
            if deck.startswith(folder):
                run = runs.setdefault((pid, deck), {"first": now, "cpu": 0.0})
                run["cpu"], run["last"] = seconds, now
        time.sleep(args.interval)
    print("run,cpu_s,wall_s")
    for (_, deck), run in sorted(runs.items(), key=lambda item: item[0][1]):
        print(f"{os.path.relpath(os.path.dirname(deck))},{run['cpu']:.1f},{run['last'] - run['first']:.1f}")
    return 0


def ngspice_runs():
    """(pid, absolute deck path, user plus system seconds) of every ngspice process that runs a deck."""
    for entry in os.scandir("/proc"):
        if not entry.name.isdigit():
            continue
        try:
            words = Path(entry.path, "cmdline").read_bytes().split(b"\0")
            stat = Path(entry.path, "stat").read_text()
        except OSError:
            continue
        if not words or os.path.basename(words[0]) != b"ngspice":
            continue
        decks = [word.decode(errors="replace") for word in words[1:] if word.endswith(b".sp")]
        if not decks:
            continue
        try:
            deck = os.path.join(os.readlink(Path(entry.path, "cwd")), decks[-1])
        except OSError:
            continue
        fields = stat[stat.rindex(")") + 2:].split()
        yield int(entry.name), os.path.normpath(deck), (int(fields[11]) + int(fields[12])) / TICK


if __name__ == "__main__":
    sys.exit(main())
