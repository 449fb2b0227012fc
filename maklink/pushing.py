"""Supply pushing of the VCO split by the devices that its supply feeds."""

import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from maklink import jitter, spice, waveform

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "spice" / "vco.sp"
BUILD = ROOT / "build" / "pushing"
CELLS = ["vco", "div", "dcc", "outbuf", "TIEHIx1_ASAP7_75t_R", "TIELOx1_ASAP7_75t_R"]

# Groups in order of the first match on the device name. Every other device that touches vdd
# falls into "other", so a device added to the netlist still counts towards the whole.
GROUPS = {
    "control": r"ncontrol\d",
    "floor": r"nfloor\d",
    "ring": r"n[ab]\d[pn]\d|n[ab]\d[ab]\d[pn]\d",
    "load": r"n[ab]\d_load",
    "bank": r"n[ab]\d_(switch|cap|clear)\d",
    "band": r"nband\d_\w+",
    "output": r"n[ab]\d_(tail|minus|plus|diode|sink|b1p|b1n|b2p|b2n)",
}
WORKERS = 2


class PushingError(RuntimeError):
    pass


def group_of(device):
    for name, pattern in GROUPS.items():
        if re.fullmatch(pattern, device, re.IGNORECASE):
            return name
    return "other"


def split_netlist(text):
    """The VCO netlist as subckt vco_split, with every vdd connection moved onto the supply of
    its group, which the subckt takes as extra ports after its own. Returns the text and the
    devices of each group that touches vdd."""
    lines = text.splitlines()
    headers = [index for index, line in enumerate(lines) if re.match(r"\.subckt\s+vco\s", line, re.IGNORECASE)]
    ends = [index for index, line in enumerate(lines) if re.match(r"\.ends\b", line, re.IGNORECASE)]
    if len(headers) != 1 or len(ends) != 1 or ends[0] < headers[0]:
        raise PushingError("the VCO netlist has no single .subckt vco ... .ends")
    members = {}
    body = []
    for line in lines[headers[0] + 1:ends[0]]:
        words = line.split()
        if not words or words[0][0] in "*.":
            body.append(line)
            continue
        if words[0].startswith("+"):
            if "vdd" in words:
                raise PushingError(f"a continuation line reaches vdd: {line}")
            body.append(line)
            continue
        if "vdd" not in words[1:]:
            body.append(line)
            continue
        group = group_of(words[0])
        members.setdefault(group, []).append(words[0])
        code, _, comment = line.partition("$")
        moved = re.sub(r"(?<=\s)vdd(?=\s|$)", f"vdd_{group}", code)
        body.append(moved + (f"${comment}" if comment else ""))
    missing = [name for name in GROUPS if name not in members]
    if missing:
        raise PushingError(f"no device of the VCO netlist falls in the groups {missing}")
    ports = " ".join(f"vdd_{group}" for group in members)
    header = re.sub(r"^\.subckt\s+vco\s", ".subckt vco_split ", lines[headers[0]], flags=re.IGNORECASE)
    split = ["* written by maklink.pushing from spice/vco.sp, with vdd split by group", f"{header} {ports}",
             *body, ".ends vco_split"]
    return "\n".join(split) + "\n", members


def split_deck(deck, netlist, supplies):
    """A VCO bench duty deck with its VCO replaced by the split one, each group on its own source,
    whose current the deck writes after out and outb."""
    instance = re.compile(r"^(Xvco\s.+)\s+vco\s*$", re.MULTILINE)
    record = re.compile(r"^(wrdata \S+ v\(out\) v\(outb\))$", re.MULTILINE)
    if len(instance.findall(deck)) != 1 or len(record.findall(deck)) != 1:
        raise PushingError("the duty deck has no single Xvco instance and wrdata line")
    ports = " ".join(f"vdd_{group}" for group in supplies)
    deck = instance.sub(lambda match: f"{match.group(1)} {ports} vco_split", deck)
    currents = " ".join(f"i(vgroup_{group})" for group in supplies)
    deck = record.sub(lambda match: f"{match.group(1)} {currents}", deck)
    sources = "\n".join(f"vgroup_{group} vdd_{group} 0 {volts:.5f}" for group, volts in supplies.items())
    anchor = re.compile(r"^vdd_source .*$", re.MULTILINE)
    if len(anchor.findall(deck)) != 1:
        raise PushingError("the duty deck has no single vdd_source line")
    return anchor.sub(lambda match: f".include {netlist}\n{match.group(0)}\n{sources}", deck)


def frequency(name, deck, record, vdd, groups):
    """Frequency of out and the mean current of each group's source over the steady periods."""
    import vco

    spice.run(name, deck, record.parent)
    currents = [f"i(vgroup_{group})" for group in groups]
    time, data = spice.read_wrdata(record, ["v(out)", "v(outb)", *currents])
    rises, found, _ = vco.steady(time, data["v(out)"], vdd, vco.DUTY_PERIODS, name)
    drawn = {group: waveform.average_power(time, data[current], 1.0, rises[1], rises[-1])
             for group, current in zip(groups, currents)}
    return found, drawn


def bench(band, vctrl, netlist):
    """Runs inside signoff sim: the nominal point, each group alone at +1 % and every group at
    once, with the loads on the corner's supply."""
    sys.path.insert(0, str(ROOT / "benches"))
    import vco

    vdd = spice.corner()["vdd"]
    folder = spice.workdir()
    groups = list(split_netlist(NETLIST.read_text())[1])
    high = vdd * (1 + jitter.SUPPLY_STEP)
    cases = {"nominal": {}, **{group: {group: high} for group in groups}, "all": {group: high for group in groups}}
    jobs = []
    for case, moved in cases.items():
        supplies = {group: moved.get(group, vdd) for group in groups}
        tag = f"_{case}"
        deck = split_deck(vco.duty_deck(band, vctrl, vdd, tag=tag), netlist, supplies)
        jobs.append((f"vco_duty_band{band}{tag}", deck, folder / f"duty_band{band}{tag}.dat"))
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = dict(zip(cases, pool.map(lambda job: frequency(*job, vdd, groups), jobs)))
    found = {case: result[0] for case, result in results.items()}

    step = high - vdd
    slopes = {case: (found[case] - found["nominal"]) / step / 1e9 for case in cases if case != "nominal"}
    spice.figure("pushing_band", band)
    spice.figure("pushing_vctrl_mv", vctrl * 1e3)
    spice.figure("pushing_f_nominal_ghz", found["nominal"] / 1e9)
    for case, slope in slopes.items():
        spice.figure(f"pushing_f_{case}_ghz", found[case] / 1e9)
        spice.figure(f"pushing_{case}_mhz_per_mv", slope)
    for group, current in results["nominal"][1].items():
        spice.figure(f"pushing_current_{group}_ua", current * 1e6)
    total = sum(slopes[group] for group in groups)
    spice.figure("pushing_sum_mhz_per_mv", total)
    spice.figure("pushing_sum_over_all_pct", 100 * total / slopes["all"])
    spice.cpu_figure()


def vco_point(run):
    """Band and vctrl of the supply pushing in a VCO bench's command log."""
    log = Path(run) / "command.log"
    if not log.is_file():
        raise PushingError(f"missing {log}")
    text = log.read_text(errors="replace")
    values = {}
    for name in ("kvdd_band", "kvdd_vctrl_mv", "kvdd_mhz_per_mv"):
        match = re.search(rf"^{name} = ([-+0-9.eE]+)\s*$", text, re.MULTILINE)
        if not match:
            raise PushingError(f"{log} prints no {name}")
        values[name] = float(match.group(1))
    return int(values["kvdd_band"]), values["kvdd_vctrl_mv"] / 1e3, values["kvdd_mhz_per_mv"]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--vco-run", required=True, help="the VCO bench's run folder at this corner")
    parser.add_argument("--bench", nargs=3, metavar=("BAND", "VCTRL", "NETLIST"), help=argparse.SUPPRESS)
    options = parser.parse_args()
    if options.bench:
        band, vctrl, netlist = options.bench
        bench(int(band), float(vctrl), netlist)
        return

    band, vctrl, pushing = vco_point(options.vco_run)
    BUILD.mkdir(parents=True, exist_ok=True)
    netlist = BUILD / "vco_split.sp"
    text, members = split_netlist(NETLIST.read_text())
    netlist.write_text(text)
    for group, devices in members.items():
        print(f"group {group}: {len(devices)} devices on vdd")
    config = BUILD / "pushing.toml"
    config.write_text(f"""# written by maklink.pushing, outside CI
include = "signoff/maklink.toml"

[[bench]]
name = "pushing"
command = "python3 -m maklink.pushing --vco-run {options.vco_run} --bench {band} {vctrl:.5f} {netlist}"
cell = {CELLS!r}
""".replace("'", '"'))
    print(f"VCO bench at {options.corner}: band {band}, vctrl {vctrl * 1e3:.1f} mV, kvdd {pushing:.3f} MHz/mV "
          "with the loads on the moved supply")
    done = subprocess.run(["signoff", "sim", str(config.relative_to(ROOT)), "pushing", "--corner", options.corner],
                          cwd=ROOT, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    print(done.stdout + done.stderr, end="")
    if done.returncode:
        raise SystemExit(done.returncode)


if __name__ == "__main__":
    main()
