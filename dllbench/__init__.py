"""Bench helpers for the receive-clock DLL: ngspice runs and edge measurements."""

import resource


def process_cpu_seconds():
    """CPU time of this process and every child it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
