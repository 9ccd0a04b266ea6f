"""CPU time of a bench and of its parts, its own and that of the simulators and builds it waited for, and its exit."""

import contextlib
import resource
import sys


def seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def minutes():
    return seconds() / 60


@contextlib.contextmanager
def part(name, report=print):
    """Print cpu_minutes_NAME for the CPU time spent inside the block, when it ends without an error."""
    start = seconds()
    yield
    report(f"cpu_minutes_{name} = {(seconds() - start) / 60:.2f}")


def command(main, errors=(RuntimeError, ValueError)):
    """Run a bench's main and exit with its code. One of errors is printed on one line and exits 1."""
    try:
        code = main()
    except errors as error:
        print(f"error: {error}", file=sys.stderr)
        code = 1
    sys.exit(code)
