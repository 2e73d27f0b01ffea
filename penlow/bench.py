# ----------------------------------------------------------------------------
# bench.py    Figure printing and failure exit of the bench commands
# ----------------------------------------------------------------------------

import sys

from . import measure, ngspice


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def entry(name, main):
    """Run a bench's main, print its figures, and exit non-zero when a simulation or measure fails."""
    try:
        report(main())
    except (ngspice.SimulationError, measure.MeasureError) as error:
        print(f"{name} bench failed: {error}", file=sys.stderr)
        sys.exit(1)
