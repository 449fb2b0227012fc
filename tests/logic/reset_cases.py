"""Reset test of pll_ctrl in Icarus: outputs must be known from reset onwards."""

import json
import os
from pathlib import Path

import cocotb
from cocotb.triggers import ReadOnly, Timer

from maklink.cosim import OUTPUTS, Loop
from maklink.model import CornerModel, Plant

SAMPLE_PS = 100
RESET_PERIODS = 8
AFTER_PERIODS = 40


async def watch(dut, unknown, stop):
    while not stop:
        await ReadOnly()
        for name in OUTPUTS:
            value = getattr(dut, name).value
            text = str(value)
            for index, bit in enumerate(reversed(text)):
                if bit not in "01":
                    unknown.add(f"{name}[{index}]" if len(text) > 1 else name)
        await Timer(SAMPLE_PS, "ps")


@cocotb.test()
async def reset_outputs(dut):
    """Every output bit is sampled each 100 ps from the first picosecond of reset to 40 cycles after release."""
    corner = CornerModel.from_json(os.environ["MAKLINK_PLANT"])
    loop = Loop(dut, Plant(corner))
    unknown = set()
    stop = []
    await loop.start()
    watcher = cocotb.start_soon(watch(dut, unknown, stop))
    await loop.reset(RESET_PERIODS)
    await loop.run(AFTER_PERIODS)
    stop.append(True)
    await Timer(2 * SAMPLE_PS, "ps")
    watcher.cancel()

    result = {"unknown_outputs": len(unknown), "bits": sorted(unknown),
              "samples_span_ps": int(round(loop.now_s * 1e12))}
    folder = Path(os.environ.get("MAKLINK_RECORDS", "."))
    (folder / "reset_outputs.json").write_text(json.dumps(result) + "\n")
