# ============================================================================
# pin_tie.py    block figures with one GND pin tie left out
# ============================================================================
"""Runs the sp bench at the five corners on the extracted netlist as it is,
with both GND pins tied to the bench's ground by 1 mohm, and on a copy with
the tie of one pin removed, so that only the on-chip bar joins the pins."""

import argparse
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from recentre import CORNERS, FIGURES, StudyError, figures  # noqa: E402

TIE = re.compile(r"^(rpin\d+)\s+GND\s+(\S+)\s+(\S+)\s*$")


def without_tie(netlist, pin):
    """The netlist less the tie of one GND pin node; exactly one must match."""
    lines = []
    removed = []
    ties = 0
    for line in netlist.splitlines():
        match = TIE.match(line)
        if match:
            ties += 1
            if match.group(2) == pin:
                removed.append(match.group(1))
                continue
        lines.append(line)
    if ties < 2:
        raise StudyError(f"the netlist holds {ties} GND pin ties, not two or more")
    if len(removed) != 1:
        raise StudyError(f"no single tie of pin node {pin} in the netlist")
    return "\n".join(lines) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(prog="pin_tie.py", description=__doc__)
    parser.add_argument("--root", default=os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
    parser.add_argument("--netlist", default="build/pex/cps_5g8_n67.spice")
    parser.add_argument("--pin", default="GND_pin4", help="pin node whose tie is left out")
    parser.add_argument("--work", default="build/studies/pin_tie")
    options = parser.parse_args(argv)
    root = options.root
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    with open(os.path.join(root, options.netlist)) as channel:
        netlist = channel.read()

    runs = {"tied": netlist, "one tie": without_tie(netlist, options.pin)}
    found = {name: figures(root, pdk, os.path.join(root, options.work, name.replace(" ", "_")), text)
             for name, text in runs.items()}

    print(f"{'corner':<16} {'figure':<14} {'tied':>10} {'one tie':>10} {'change':>10}")
    for corner in CORNERS:
        for figure in FIGURES:
            a = found["tied"][corner][figure]
            b = found["one tie"][corner][figure]
            print(f"{corner:<16} {figure:<14} {a:10.3f} {b:10.3f} {b - a:10.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (StudyError, OSError) as error:
        print(f"pin_tie: {error}")
        sys.exit(1)
