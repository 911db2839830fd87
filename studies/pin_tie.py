# ============================================================================
# pin_tie.py    block figures with one GND pin tie left out
# ============================================================================
"""Runs the sp bench at the five corners on the extracted netlist as it is,
with both GND pins tied to the bench's ground by 1 mohm, and on a copy with
the tie of one pin removed, so that only the on-chip bar joins the pins."""

import argparse
import os
import re
import subprocess
import sys

CORNERS = {
    "typical":         ("res_typ", "cap_typ"),
    "slow":            ("res_wcs", "cap_wcs"),
    "fast":            ("res_bcs", "cap_bcs"),
    "res_wcs_cap_bcs": ("res_wcs", "cap_bcs"),
    "res_bcs_cap_wcs": ("res_bcs", "cap_wcs"),
}

FIGURES = ("phase_fn_deg", "phase_dev_deg", "s21_fn_db", "s11_max_db", "s22_max_db", "s21_ripple_db")

TIE = re.compile(r"^(rpin\d+)\s+GND\s+(\S+)\s+(\S+)\s*$")


class StudyError(Exception):
    pass


# ---------------------------------------------------------------- bench

def run(command, cwd=None, limit=120):
    try:
        done = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=limit)
    except subprocess.TimeoutExpired:
        raise StudyError(f"{command[0]} ran past {limit} s")
    if done.returncode:
        text = (done.stderr or done.stdout).strip().splitlines()
        raise StudyError(f"{command[0]} exited with {done.returncode}: {text[-1] if text else ''}")
    return done.stdout


def spiceinit(pdk):
    source = os.path.join(pdk, "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
    with open(source) as channel:
        text = channel.read()
    return text.replace("$PDK_ROOT/$PDK", os.path.join(pdk, "ihp-sg13g2")).replace("$PDK_ROOT", pdk)


def deck(root, pdk, corner, cell):
    res, cap = CORNERS[corner]
    models = os.path.join(pdk, "ihp-sg13g2", "libs.tech", "ngspice", "models")
    with open(os.path.join(root, "benches", "sp.sp")) as channel:
        bench = channel.read().splitlines()
    head = [bench[0],
            f".lib {models}/cornerRES.lib {res}",
            f".lib {models}/cornerCAP.lib {cap}",
            ".temp 27",
            f".include {os.path.join(root, 'models', 'spiral.lib')}",
            f".include {cell}"]
    return "\n".join(head + bench[1:]) + "\n"


def parse_figures(output, corner):
    values = {}
    for name in FIGURES:
        match = re.search(r"^\s*%s\s*=\s*([-+0-9.eE]+)" % name, output, re.M)
        if not match:
            raise StudyError(f"{corner}: ngspice printed no {name}")
        try:
            values[name] = float(match.group(1))
        except ValueError:
            raise StudyError(f"{corner}: {name} is not a number: {match.group(1)}")
    return values


def figures(root, pdk, work, netlist):
    os.makedirs(work, exist_ok=True)
    cell = os.path.join(work, "cell.spice")
    with open(cell, "w") as channel:
        channel.write(netlist)
    with open(os.path.join(work, ".spiceinit"), "w") as channel:
        channel.write(spiceinit(pdk))
    found = {}
    for corner in CORNERS:
        path = os.path.join(work, corner + ".sp")
        with open(path, "w") as channel:
            channel.write(deck(root, pdk, corner, cell))
        found[corner] = parse_figures(run(["ngspice", "-b", path], cwd=work), corner)
    return found


# ---------------------------------------------------------------- netlist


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
