"""Model bench"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from model.follower import ModelError, budget, read_blocks

ROOT = Path(__file__).resolve().parent.parent
CORE = "follower_amp"
PROBE = "follower_amp_probe"
PROBED_NETS = ("gp", "gn")

# Decks in run order: the model's block runs, then the project's own benches
DECKS = [
    ROOT / "benches" / "model" / "loop.sp",
    ROOT / "benches" / "model" / "charge.sp",
    ROOT / "benches" / "model" / "transfer.sp",
    ROOT / "benches" / "model" / "slew.sp",
    ROOT / "benches" / "step.sp",
    ROOT / "benches" / "supply.sp",
    ROOT / "benches" / "noise.sp",
]
ERROR_LINE = re.compile(r"^\s*error\b", re.IGNORECASE)
LOCAL_INCLUDE = re.compile(r"^(\.include\s+)(spice/\S+)\s*$", re.IGNORECASE)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise ModelError(f"{name} is not set")
    return value


def probe_copy(netlist):
    """The core's subcircuit again, renamed and with gp and gn brought out as ports."""
    lines = Path(netlist).read_text().splitlines()
    head = re.compile(rf"^\.subckt\s+{CORE}\s+(.*)$", re.IGNORECASE)
    start = next((k for k, line in enumerate(lines) if head.match(line)), None)
    if start is None:
        raise ModelError(f"{netlist}: no .subckt {CORE}")
    end = next((k for k in range(start + 1, len(lines)) if lines[k].lower().startswith(".ends")), None)
    if end is None:
        raise ModelError(f"{netlist}: .subckt {CORE} has no .ends")

    body = lines[start + 1:end]
    nets = {token.lower() for line in body if line and not line.startswith(("*", "+")) for token in line.split()[1:]}
    missing = [net for net in PROBED_NETS if net not in nets]
    if missing:
        raise ModelError(f"{netlist}: {CORE} has no net {', '.join(missing)}")

    ports = head.match(lines[start]).group(1)
    return "\n".join([f".subckt {PROBE} {ports} {' '.join(PROBED_NETS)}", *body, f".ends {PROBE}", ""])


def prepared(deck, header, netlist, probe):
    """The deck with the corner and the cells under its title, and the project's includes made absolute."""
    lines = deck.read_text().splitlines()
    body = []
    for line in lines[1:]:
        match = LOCAL_INCLUDE.match(line)
        body.append(f"{match.group(1)}{ROOT / match.group(2)}" if match else line)
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", f".include {probe}", *body, ""])


def shown(path):
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def simulate(deck, folder, header, netlist, probe):
    name = deck.stem
    target = folder / f"{name}.sp"
    target.write_text(prepared(deck, header, netlist, probe))
    log = folder / f"{name}.log"
    print(f"model: ngspice {shown(deck)}", file=sys.stderr, flush=True)
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", target.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT).returncode
    errors = [line for line in log.read_text(errors="replace").splitlines() if ERROR_LINE.match(line)]
    if status != 0 or errors:
        detail = errors[0].strip() if errors else f"exit status {status}"
        raise ModelError(f"{shown(deck)} failed ({detail}), see {log}")


def write_step(path, time, model, transistor):
    rows = np.column_stack([time, model, transistor])
    np.savetxt(path, rows, fmt="%.9e", header="time model transistor", comments="")


def main():
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        header = environment("SIGNOFF_HEADER")
        netlist = environment("SIGNOFF_NETLIST")
        corner = environment("SIGNOFF_CORNER")
        vdd = float(environment("SIGNOFF_VDD"))

        probe = folder / "probe.spice"
        probe.write_text(probe_copy(netlist))
        for deck in DECKS:
            simulate(deck, folder, header, netlist, probe)

        print(f"model: error budget at {corner}", file=sys.stderr, flush=True)
        figures, step = budget(corner, vdd, read_blocks(folder, vdd))
        figures.save(folder / "budget.json")
        write_step(folder / "model_step.data", *step)
    except (ModelError, OSError, ValueError) as error:
        print(f"model.bench: error: {error}", file=sys.stderr)
        return 1

    print(f"model_settle_ns = {figures.settle_model_ns:.6g}")
    print(f"transistor_settle_ns = {figures.settle_transistor_ns:.6g}")
    print(f"settle_error_pct = {abs(figures.settle_error_pct):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
