"""Replica chain's share of power and noise"""

import argparse
import json
import math
import re
import sys
from pathlib import Path

from seitia import corners, opread

ROOT = corners.ROOT
NOISE_BAND_HZ = (1e6, 4e9)
STAGES = (1, 2, 3)

# Device groups, by the instance path inside the front end
GROUPS = (
    ("replica chain", "xdut.xopen.xcore.xreplica."),
    ("main chain", "xdut.xopen.xcore.xmain."),
    ("bias", "xdut.xopen.xcore."),
    ("offset loop", "xdut.xopen.xloop."),
    ("buffer", "xdut.xopen.xbuffer."),
    ("stage servos", "xdut.xopen.xservo."),
    ("spirals", "xdut.xopen.xl"),
    ("replica input cap", "xdut.xopen.xcore.xcdummy"),
)

DECK = """\
seitia replica share
{header}
.include {circuits}/seitia.sp
.include {benches}/load.sp

* photodiode, dark
Iphoto 0 inp dc 0 ac 1
Cpd inp 0 150f

* front end and its loads
Xdut inp outp outn vdd 0 seitia
Xloadp outp vdd 0 seitia_next_stage
Xloadn outn vdd 0 seitia_next_stage
Vdd vdd 0 {{vdd}}

.control
set num_threads=1
op
let supply_a = -i(vdd)
echo "supply_a = $&supply_a"
{currents}
noise v(outp, outn) Iphoto dec 10 {low:g} {high:g} 1
setplot noise2
print all
.endc
.end
"""


class ReplicaError(RuntimeError):
    """A run whose printout cannot give the shares."""


def current_lines():
    lines = []
    for chain in ("main", "replica"):
        for stage in STAGES:
            probe = f"@n.xdut.xopen.xcore.x{chain}.x{stage}.xm1.nsg13_lv_nmos[ids]"
            lines.append(f"let {chain}{stage}_a = {probe}")
            lines.append(f'echo "{chain}{stage}_a = ${chain}{stage}_a"'.replace(f"${chain}", f"$&{chain}"))
    for name, sink in (("main_sink", "xmsm"), ("replica_sink", "xmsf")):
        lines.append(f"let {name}_a = @n.xdut.xopen.xloop.{sink}.nsg13_lv_nmos[ids]")
        lines.append(f'echo "{name}_a = $&{name}_a"')
    return "\n".join(lines)


def read_values(log):
    """Every 'name = number' line of the printout, the first of each name."""
    values = {}
    for line in log.splitlines():
        name, equals, number = line.partition(" = ")
        if not equals or not re.fullmatch(opread.NUMBER, number.strip()):
            continue
        values.setdefault(name.strip().lower(), float(number))
    return values


def device_noise(values):
    """Integrated output noise of each device, leaving out its single sources."""
    names = [name[len("onoise_total_"):] for name in values if name.startswith("onoise_total_")]
    devices = set(names)
    totals = {}
    for name in names:
        if any(name.startswith(other + "_") for other in devices if other != name):
            continue
        totals[name.split(".", 1)[1] if "." in name else name] = values["onoise_total_" + name]
    return totals


def group_of(device):
    for name, prefix in GROUPS:
        if device.startswith(prefix):
            return name
    return "other"


def shares(values):
    """Power and noise shares from the printout's values."""
    try:
        supply = values["supply_a"]
        chains = {chain: sum(values[f"{chain}{stage}_a"] for stage in STAGES) + values[f"{chain}_sink_a"]
                  for chain in ("main", "replica")}
        total_noise = values["onoise_total"]
    except KeyError as error:
        raise ReplicaError(f"the printout holds no {error}") from error
    if not (supply > 0 and total_noise > 0 and all(value > 0 for value in chains.values())):
        raise ReplicaError("a supply current, chain current or total noise is not positive")

    # Sum each device's integrated output noise power into its group
    groups = {}
    for device, value in device_noise(values).items():
        groups[group_of(device)] = groups.get(group_of(device), 0.0) + value**2
    if not groups:
        raise ReplicaError("the printout holds no noise of single devices")
    total_power = total_noise**2
    summed = sum(groups.values())
    if abs(summed / total_power - 1) > 0.02:
        raise ReplicaError(f"the devices' noise adds up to {summed / total_power:.3f} of the total")
    return {
        "supply_ma": supply * 1e3,
        "main_chain_ma": chains["main"] * 1e3,
        "replica_chain_ma": chains["replica"] * 1e3,
        "replica_power_pct": chains["replica"] / supply * 100,
        "output_noise_uv": total_noise * 1e6,
        "noise_pct": {group: power / total_power * 100 for group, power in sorted(groups.items(), key=lambda item: -item[1])},
    }


def run(corner_name, folder):
    every = corners.read_corners()
    if corner_name not in every:
        raise ReplicaError(f"no corner {corner_name} in the configuration")
    corner = every[corner_name]
    deck = DECK.format(header=corners.kit_header(corner), circuits=ROOT / "circuits", benches=ROOT / "benches",
                       currents=current_lines(), low=NOISE_BAND_HZ[0], high=NOISE_BAND_HZ[1])
    print(f"replica: running the schematic front end at {corner_name} in {folder}", flush=True)
    log = opread.run_deck(deck, folder, "replica")
    result = shares(read_values(log))
    result["corner"] = corner_name
    result["vdd_v"] = corner.vdd
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder", default="build/replica")
    parser.add_argument("--out", default="build/replica/replica.json")
    args = parser.parse_args(argv)
    try:
        result = run(args.corner, Path(args.folder))
    except (ReplicaError, opread.SimulationError, corners.ConfigError) as error:
        print(f"replica: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(json.dumps(result, indent=2) + "\n")
    print(f"replica: chain {result['replica_chain_ma']:.2f} mA of {result['supply_ma']:.2f} mA "
          f"({result['replica_power_pct']:.1f} %), noise share {result['noise_pct'].get('replica chain', 0):.1f} %")
    return 0


if __name__ == "__main__":
    sys.exit(main())
