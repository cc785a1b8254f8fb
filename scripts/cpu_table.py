#!/usr/bin/env python3

import os
import re
import sys
import time

TICKS = os.sysconf("SC_CLK_TCK")
RUN_FOLDER = re.compile(r"/build/signoff/([^/]+)/(spec|faults)/([^/]+)(/|$)")
# signoff builds each fault's patched copy of the project here
FAULT_COPIES = "/var/tmp/signoff-"


class TableError(Exception):
    pass


# Each process is sampled once a second, so one that ends between two samples loses
# up to a second and one shorter than a second is not seen.
def sample(roots):
    """(pid, start, cpu seconds, folder) of every process whose working folder lies in a root."""
    found = []
    for name in os.listdir("/proc"):
        if not name.isdigit():
            continue
        try:
            folder = os.readlink(f"/proc/{name}/cwd")
            with open(f"/proc/{name}/stat") as handle:
                stat = handle.read()
        except OSError:
            continue
        if not folder.startswith(roots):
            continue
        fields = stat[stat.rindex(")") + 2:].split()
        # utime, stime and starttime are fields 14, 15 and 22 of stat
        cpu = (int(fields[11]) + int(fields[12])) / TICKS
        found.append((int(name), int(fields[19]), cpu, folder))
    return found


def watch(log, roots, period=1.0, stop_file=None):
    with open(log, "a") as handle:
        while stop_file is None or not os.path.exists(stop_file):
            for pid, start, cpu, folder in sample(roots):
                handle.write(f"{pid}\t{start}\t{cpu:.2f}\t{folder}\n")
            handle.flush()
            time.sleep(period)


def bench_of(folder):
    """CONFIG BENCH, or CONFIG fault:FAULT, or None for a folder outside any run."""
    if folder.startswith(FAULT_COPIES):
        return ("", "builds of the faults' copies")
    match = RUN_FOLDER.search(folder)
    if not match:
        return None
    config, kind, name = match.group(1), match.group(2), match.group(3)
    return (config, name if kind == "spec" else f"fault:{name}")


def totals(lines):
    """CPU seconds by (config, bench) and outside any run, from the lines of a log."""
    last = {}
    for number, line in enumerate(lines, 1):
        fields = line.rstrip("\n").split("\t")
        if len(fields) != 4:
            raise TableError(f"line {number}: {len(fields)} fields, expected 4")
        try:
            key = (int(fields[0]), int(fields[1]))
            cpu = float(fields[2])
        except ValueError:
            raise TableError(f"line {number}: not a number in {line.strip()}") from None
        if cpu < 0:
            raise TableError(f"line {number}: negative CPU time")
        # A process keeps its working folder once a run has started it, so its
        # last folder names its bench.
        if key not in last or cpu >= last[key][0]:
            last[key] = (cpu, fields[3])
    sums = {}
    for cpu, folder in last.values():
        bench = bench_of(folder) or ("", "outside the runs")
        sums[bench] = sums.get(bench, 0.0) + cpu
    return sums


def table(sums):
    if not sums:
        raise TableError("no process was sampled")
    rows = sorted(sums.items(), key=lambda item: (-item[1], item[0]))
    lines = ["| Configuration | Bench | CPU (min) |", "|---|---|---|"]
    for (config, bench), seconds in rows:
        lines.append(f"| {config} | {bench} | {seconds / 60:.1f} |")
    lines.append(f"| all | | {sum(sums.values()) / 60:.1f} |")
    return "\n".join(lines)


def main(arguments):
    if len(arguments) == 3 and arguments[0] == "watch":
        # the project's folder and the faults' copies
        watch(arguments[1], (os.path.abspath("."), FAULT_COPIES), stop_file=arguments[2])
    elif len(arguments) == 2 and arguments[0] == "table":
        with open(arguments[1]) as handle:
            print(table(totals(handle.readlines())))
    else:
        raise TableError("usage: cpu_table.py watch LOG STOP_FILE | table LOG")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (TableError, OSError) as error:
        print(f"cpu_table.py: {error}", file=sys.stderr)
        sys.exit(1)
