"""Random threshold shifts for the benches' fixed-seed mismatch runs."""

import os
import re
from pathlib import Path

import numpy as np

from maklink import spice

# threshold spread of one fin; a device of n fins gets SIGMA_ONE_FIN / sqrt(n)
SIGMA_ONE_FIN = 10e-3


def mismatch_netlist(seed, cells, sigma_one_fin=SIGMA_ONE_FIN, folder=None):
    """A copy of the sign-off netlist with a random threshold shift (delvtrand) on every
    transistor of CELLS, drawn from SEED. Returns its path in the run folder."""
    rng = np.random.default_rng(seed)
    inside = False
    shifted = 0
    lines = []
    for line in Path(os.environ["SIGNOFF_NETLIST"]).read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            inside = words[1] in cells
        elif len(words) >= 1 and words[0].lower() == ".ends":
            inside = False
        elif inside and line.startswith(("N", "n")):
            fins = re.search(r"nfin=(\d+)", line)
            if not fins:
                raise spice.SimulationError(f"no nfin on {line!r}")
            shift = rng.normal(0, sigma_one_fin / np.sqrt(int(fins.group(1))))
            device, _, comment = line.partition(" $")
            line = f"{device} delvtrand={shift:.5e}" + (f" ${comment}" if comment else "")
            shifted += 1
        lines.append(line)
    if shifted == 0:
        raise spice.SimulationError(f"no devices of {cells} in the netlist")
    path = Path(folder or spice.workdir()) / f"mismatch_{seed}.spice"
    path.write_text("\n".join(lines) + "\n")
    return path
