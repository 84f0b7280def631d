# Guard against a hung tool

import subprocess

# Magic, KLayout and the kit's LVS finish a cell in seconds; the guard sits far above any
# healthy run on a loaded machine, so that only a hung process ever reaches it
GUARD = 3600


class HungTool(RuntimeError):
    pass


def run(command, tool, log, **options):
    """subprocess.run with the guard; a trip is a hung tool and never a result."""
    try:
        return subprocess.run(command, timeout=GUARD, **options)
    except subprocess.TimeoutExpired:
        raise HungTool(f"{tool} hung: killed after {GUARD} s, far above any healthy run; "
                       f"this is a fault of the tool, not a result of the design; see {log}") from None
