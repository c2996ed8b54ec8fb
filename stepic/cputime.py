"""CPU seconds of a simulator run or of a shell script, printed as 'cpu_s = seconds'.

A deck ends with 'shell python3 $ROOT/stepic/cputime.py', and the script finds the ngspice
process among its ancestors and prints its user and system time so far, every thread included.
A shell script ends with 'times > FILE' and 'python3 -m stepic.cputime --times FILE'. Either
way it exits non-zero, printing no figure, when it can't read the time."""

import os
import re
import resource
import sys

SIMULATOR = "ngspice"
TIMES_FIELD = re.compile(r"^(\d+)m(\d+(?:\.\d*)?)s$")


def stat_fields(pid):
    with open(f"/proc/{pid}/stat") as handle:
        text = handle.read()
    # the command name is in parentheses and may hold spaces
    name = text[text.index("(") + 1:text.rindex(")")]
    return name, text[text.rindex(")") + 2:].split()


def simulator_seconds(pid):
    ticks = os.sysconf("SC_CLK_TCK")
    while pid > 1:
        name, fields = stat_fields(pid)
        if name == SIMULATOR:
            # the fields after the name start at the state; utime and stime are the 12th and 13th
            return (int(fields[11]) + int(fields[12])) / ticks
        pid = int(fields[1])
    raise LookupError(f"no {SIMULATOR} process above {os.getpid()}")


def own_and_children_seconds():
    """User and system CPU of this process and of every child it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def parse_times(path):
    """Bash's 'times': the shell's user and system seconds, then its children's."""
    with open(path) as handle:
        lines = handle.read().split("\n")
    values = []
    for line in lines[:2]:
        for field in line.split():
            match = TIMES_FIELD.match(field)
            if not match:
                raise ValueError(f"{path}: '{field}' is not a time from bash's times")
            values.append(60 * int(match.group(1)) + float(match.group(2)))
    if len(values) != 4:
        raise ValueError(f"{path} is not the output of bash's times")
    return values


def main(argv):
    try:
        if len(argv) == 3 and argv[1] == "--times":
            seconds = sum(parse_times(argv[2]))
        elif len(argv) == 1:
            seconds = simulator_seconds(os.getppid())
        else:
            print("usage: cputime.py [--times FILE]", file=sys.stderr)
            return 2
    except (OSError, LookupError, ValueError, IndexError) as error:
        print(f"cputime: {error}", file=sys.stderr)
        return 1
    print(f"cpu_s = {seconds:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
