# Job counts

import argparse
import os

from .errors import EclinkError


def available_cores():
    """Cores that this process may run on, which taskset or a CI runner can hold below the machine's count."""
    if hasattr(os, "sched_getaffinity"):
        return len(os.sched_getaffinity(0))
    return os.cpu_count() or 1


def check_jobs(jobs):
    """A job count of at least 1, or None for the default."""
    if jobs is not None and (isinstance(jobs, bool) or not isinstance(jobs, int) or jobs < 1):
        raise EclinkError(f"jobs must be at least 1, not {jobs}")
    return jobs


def lowered_jobs(jobs):
    """A given job count held to the cores this process may use; None stays None."""
    if check_jobs(jobs) is None:
        return None
    return min(jobs, available_cores())


def job_count(jobs=None, most=None):
    """The given job count, else one a core this process may use, and no more than most when it is given."""
    if check_jobs(jobs) is not None:
        return jobs
    cores = available_cores()
    return max(1, min(cores, most)) if most is not None else cores


def jobs_argument(text):
    """argparse type of a script's -j, refused as the commands refuse it."""
    try:
        return check_jobs(int(text))
    except (ValueError, EclinkError):
        raise argparse.ArgumentTypeError(f"jobs must be at least 1, not {text}") from None
