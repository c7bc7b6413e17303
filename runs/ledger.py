# ------------------------------------------------------------------------
# ledger.py    CPU minutes of a command and its benches
# ------------------------------------------------------------------------
"""Run a command, then print its CPU minutes and the run time of each bench.

    python3 runs/ledger.py [--runs build/signoff] -- make test-steps

The command's own user and system time (every process it waited for) is
exact. Per bench, the ledger adds the wall time of each run folder that
signoff left, from its first file to its last. Each ngspice run has one
thread, so on a machine with a free core for every run this is its CPU
time; on a machine with more runs than cores it is an upper bound.
"""

import argparse
import collections
import pathlib
import resource
import subprocess
import sys

STARTS = ("run.log.cmd", "command.log.cmd")


def run_folders(root):
    """Every run folder below root: those holding a command line that signoff wrote.

    A planted fault's own folder encloses the runs of its row, so a folder
    with run folders below it is left out, and its runs are counted once.
    """
    root = pathlib.Path(root)
    found = set()
    for start in STARTS:
        found.update(path.parent for path in root.rglob(start))
    enclosing = {parent for folder in found for parent in folder.parents if parent in found}
    return sorted(found - enclosing)


def seconds(folder):
    """Wall time of one run, from its first file to its last, in s.

    Links are left out: the d_cosim image that signoff links into a run
    folder carries the time it was built, not the time of the run.
    """
    times = [path.lstat().st_mtime for path in folder.iterdir() if path.is_file() and not path.is_symlink()]
    return max(times) - min(times) if times else 0.0


def bench_of(folder, root):
    """(configuration, bench) of a run folder below root/CONFIG/.../spec/BENCH/RUN."""
    parts = folder.relative_to(root).parts
    configuration = parts[0]
    if "spec" in parts[1:-1]:
        index = parts.index("spec", 1)
        bench = "/".join(parts[index + 1:-1])
        fault = "/".join(part for part in parts[1:index] if part not in ("faults", "run"))
        return configuration, f"{bench} ({fault})" if fault else bench
    return configuration, "/".join(parts[1:]) or parts[0]


def ledger(root):
    """{(configuration, bench): [runs, seconds]} of every run below root."""
    root = pathlib.Path(root)
    table = collections.defaultdict(lambda: [0, 0.0])
    for folder in run_folders(root):
        entry = table[bench_of(folder, root)]
        entry[0] += 1
        entry[1] += seconds(folder)
    return dict(table)


def print_ledger(table, out=sys.stdout):
    total = sum(seconds for _, seconds in table.values())
    print("bench run times (wall time of each run folder, one ngspice thread a run):", file=out)
    print(f"  {'configuration':<22} {'bench':<40} {'runs':>5} {'minutes':>8}", file=out)
    for (configuration, bench), (runs, seconds) in sorted(table.items(), key=lambda item: -item[1][1]):
        print(f"  {configuration:<22} {bench:<40} {runs:>5} {seconds / 60:>8.2f}", file=out)
    print(f"  {'all runs':<63} {sum(runs for runs, _ in table.values()):>5} {total / 60:>8.2f}", file=out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--runs", default="build/signoff", help="folder of signoff's run folders")
    parser.add_argument("command", nargs=argparse.REMAINDER)
    options = parser.parse_args(argv)
    command = options.command[1:] if options.command[:1] == ["--"] else options.command
    if not command:
        parser.error("no command given")

    status = subprocess.call(command)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)

    root = pathlib.Path(options.runs)
    if root.is_dir():
        print_ledger(ledger(root))
    else:
        print(f"no run folders in {root}, so no bench ledger")
    print(f"CPU time of '{' '.join(command)}': {(usage.ru_utime + usage.ru_stime) / 60:.1f} minutes "
          f"(user {usage.ru_utime / 60:.1f}, system {usage.ru_stime / 60:.1f})")
    return status


if __name__ == "__main__":
    sys.exit(main())
