"""Timed stages."""

import resource
import subprocess
import sys
import time

USAGE = "usage: python3 -m dotgen.stage NAME -- COMMAND [ARGS...]"


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(name, command):
    """Run one stage and print its wall and CPU time. Returns the exit code."""
    wall_start = time.monotonic()
    cpu_start = children_cpu()
    try:
        code = subprocess.call(command)
    except FileNotFoundError:
        print(f"stage {name}: command not found: {command[0]}", file=sys.stderr)
        return 127
    except PermissionError:
        print(f"stage {name}: command not executable: {command[0]}", file=sys.stderr)
        return 126
    wall = time.monotonic() - wall_start
    cpu = children_cpu() - cpu_start
    print(f"stage {name}: wall {wall:.1f} s, CPU {cpu:.1f} s", flush=True)
    # Killed by a signal, as a shell reports it
    if code < 0:
        code = 128 - code
    return code


def main(argv):
    if len(argv) < 3 or argv[1] != "--" or not argv[0]:
        print(USAGE, file=sys.stderr)
        return 2
    return run(argv[0], argv[2:])


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
