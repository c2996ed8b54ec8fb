"""Packet charge of the drawn packet with its MIM counted once: python3 -m stepic.plate.

Magic's extraction adds a wiring capacitor between the MIM's own two terminals, although the
device model already holds that capacitance. This command bench drops exactly those capacitors
from the extracted netlist and runs the packet_charge deck on the rest."""

import os
import re
import subprocess
import sys
from pathlib import Path

DECK = Path("benches/blocks/packet_charge.sp")
MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"


class PlateError(Exception):
    pass


def without_plate_wiring(netlist):
    """The netlist less the capacitors in parallel with a MIM, and their sum in farads."""
    lines = netlist.splitlines()
    plates = set()
    for line in lines:
        fields = line.split()
        if len(fields) >= 4 and fields[0][:1] in "xX" and fields[3] == MIM_MODEL:
            plates.add(frozenset(fields[1:3]))
    if not plates:
        raise PlateError("no MIM capacitor in the extracted netlist")

    kept, removed = [], 0.0
    for line in lines:
        fields = line.split()
        if len(fields) >= 4 and fields[0][:1] in "cC" and frozenset(fields[1:3]) in plates:
            removed += float(fields[3])
            continue
        kept.append(line)
    return "\n".join(kept) + "\n", removed


def figure(output, name):
    match = re.search(rf"^{name}\s*=\s*(\S+)\s*$", output, re.M)
    if not match:
        raise PlateError(f"ngspice printed no {name}")
    return float(match.group(1))


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    except (KeyError, OSError) as error:
        print(f"plate: {error}", file=sys.stderr)
        return 1
    try:
        corrected, removed = without_plate_wiring(netlist)
        body = DECK.read_text().split("\n", 1)[1]
        deck = folder / "plate.sp"
        deck.write_text("* packet charge, the MIM counted once\n" + header + corrected + body)
        run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
        (folder / "plate.log").write_text(run.stdout + run.stderr)
        if run.returncode != 0:
            raise PlateError(f"ngspice exited with {run.returncode}")
        charge = figure(run.stdout, "q_fire_fc")
    except (PlateError, OSError, ValueError) as error:
        print(f"plate: {error}", file=sys.stderr)
        return 1
    print(f"q_fire_fc = {charge:.6g}")
    print(f"plate_wiring_ff = {removed * 1e15:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
