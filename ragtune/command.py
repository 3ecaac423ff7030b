"""Entry point of the project's command benches under signoff."""

import math
import os
import sys
from pathlib import Path

import numpy as np

from . import measure
from .ngspice import SimulationError

FAILURES = (SimulationError, measure.MeasurementError, np.linalg.LinAlgError)


def run(figures, *arguments, failures=()):
    """Print the figures of figures(folder, header, netlist, *arguments) as 'name = value' lines.

    Exits non-zero when signoff's environment is missing, a simulation or measurement fails, or a figure is not
    finite, so that signoff voids the run.
    """
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        sys.exit(f"error: {missing} is not set; this command runs under signoff")
    try:
        found = figures(folder, header, netlist, *arguments)
    except FAILURES + tuple(failures) as error:
        print(f"error: {error}")
        sys.exit(1)
    for name, value in found.items():
        if not (isinstance(value, int) or math.isfinite(value)):
            print(f"error: {name} is not finite")
            sys.exit(1)
        print(f"{name} = {value:.6g}")
