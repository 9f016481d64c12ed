"""Reading ngspice logs."""

import re

# Lines that void a run, whatever the testbench
FAILURES = (r"^\s*error", r"failed", r"aborted", r"singular")


def first_failure(log, extra=()):
    """The first line of an ngspice log that voids the run, or None."""
    for pattern in FAILURES + tuple(extra):
        found = re.search(pattern, log, re.M | re.I)
        if found:
            return log[log.rfind("\n", 0, found.start()) + 1:].split("\n")[0].strip()
    return None
