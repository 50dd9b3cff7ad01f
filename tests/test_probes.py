"""Device probes of the benches"""

import re
from pathlib import Path

import pytest

from doc.op_table import DEVICES

ROOT = Path(__file__).resolve().parents[1]
NETLISTS = ROOT / "build" / "netlist"
PROBE = re.compile(r"\b(x\w+)\.(x\w+)\.m(sky130_fd_pr__\w+)")
PROBING_BENCHES = ["handover.sp", "tails.sp", "op_table.sp"]
NET_BENCHES = ["loop.sp", "supply.sp", "offset.sp", "step.sp", "quiescent.sp", "noise.sp", "follow.sp", "startup.sp"]


def block_cells():
    """Instance name of each block in follower_amp, with its cell."""
    blocks = {}
    for line in (ROOT / "spice" / "follower_amp.spice").read_text().splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x"):
            blocks[words[0].lower()] = words[-1].lower()
    return blocks


def cell_devices(cell):
    """Device instance names of one leaf netlist, with their models."""
    path = NETLISTS / f"{cell}.spice"
    if not path.is_file():
        pytest.fail(f"{path} is missing: run make first")
    devices = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        models = [word.lower() for word in words if word.lower().startswith("sky130_fd_pr__")]
        if models:
            devices[words[0].lower()] = models[0]
    return devices


def deck_text(name):
    # Leave out comment lines, which may name devices in passing
    lines = (ROOT / "benches" / name).read_text().splitlines()
    return "\n".join(line for line in lines if not line.lstrip().startswith("*"))


@pytest.mark.parametrize("bench", PROBING_BENCHES)
def test_probes_name_devices_of_the_netlists(bench):
    blocks = block_cells()
    probes = PROBE.findall(deck_text(bench))
    assert probes, f"{bench} probes no device"
    for block, instance, model in probes:
        assert block in blocks, f"{bench}: no block {block} in follower_amp"
        devices = cell_devices(blocks[block])
        assert instance in devices, f"{bench}: no device {instance} in {blocks[block]}"
        assert devices[instance] == model, (
            f"{bench}: {block}.{instance} is a {devices[instance]}, the probe names {model}"
        )


@pytest.mark.parametrize("bench", NET_BENCHES)
def test_benches_of_locked_rows_read_nets_only(bench):
    assert "@m" not in deck_text(bench).lower()


def test_op_table_names_match_its_paths():
    text = deck_text("op_table.sp")
    names = [word for word in re.search(r"set names = \(([^)]*)\)", text).group(1).split() if word != "+"]
    paths = [word for word in re.search(r"set paths = \(([^)]*)\)", text).group(1).split() if word != "+"]
    count = int(re.search(r"let count = (\d+)", text).group(1))
    assert len(names) == len(paths) == count
    assert [path.split(".")[1] for path in paths] == [f"x{name}" for name in names]
    assert names == [device for device, _ in DEVICES]
