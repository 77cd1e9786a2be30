"""CPU time of a command bench, for the record's table by bench."""

import atexit
import resource


def seconds():
    """User and system seconds of this process and of every child it has waited for."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


def report():
    print(f"cpu_s = {seconds():.2f}", flush=True)


def report_at_exit():
    """Print the CPU figure when the bench ends, also when it stops on an error, so every run shows its cost."""
    atexit.register(report)
