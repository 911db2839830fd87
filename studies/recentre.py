# ============================================================================
# recentre.py    five-corner re-centring of the sizing plan on the extraction
# ============================================================================

import argparse
import json
import os
import re
import shutil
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
PLAN_KEYS = ("lp", "cp", "ln", "cn", "rn")

# the binding rows of the specification, in deg and dB
PHASE_LOW, PHASE_HIGH = -70.0, -64.0
FLAT_MAX, MATCH_MAX, S21_MIN, RIPPLE_MAX = 4.0, -10.0, -8.0, 1.5

SIZING = r"""
source [file join {ROOT} lib size.tcl]
set plan {PLAN}
dict for {key value} $plan {
    dict set size::plan $key $value
}
set s [size::first {PICK}]
lassign [dict get $s cp_plates] cp_count cp_side
lassign [dict get $s cn_plates] cn_count cn_side
lassign [dict get $s rppd] r_count r_w r_l
if {$cp_count != 1 || $cn_count != 1 || $r_count != 1} {
    error "the floorplan holds one plate and one segment each, not $cp_count $cn_count $r_count"
}
puts [format "%s %s %s %s %.4f %.4f %.4f %.4f %.4f %.4f %.6g %.6g %.6g %.6g" \
    [expr {[dict get $s pi w]*1e6}] [dict get $s pi n] [expr {[dict get $s ngd w]*1e6}] [dict get $s ngd n] \
    [expr {[dict get $s pi d]*1e6}] [expr {[dict get $s ngd d]*1e6}] \
    [expr {$cp_side*1e6}] [expr {$cn_side*1e6}] [expr {$r_w*1e6}] [expr {$r_l*1e6}] \
    [expr {[dict get $s pi model lsp]*1e9}] [dict get $s pi model rsp] \
    [expr {[dict get $s ngd model lsp]*1e9}] [dict get $s ngd model rsp]]
"""


class StudyError(Exception):
    pass


def run(command, cwd=None, limit=120):
    try:
        done = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=limit)
    except subprocess.TimeoutExpired:
        raise StudyError(f"{command[0]} ran past {limit} s")
    if done.returncode:
        text = (done.stderr or done.stdout).strip().splitlines()
        raise StudyError(f"{command[0]} exited with {done.returncode}: {text[-1] if text else ''}")
    return done.stdout


# ---------------------------------------------------------------- sizing

def tcl(script):
    # from a file, so that an error ends tclsh with a non-zero status
    path = os.path.join(os.environ.get("TMPDIR", "/tmp"), f"recentre_{os.getpid()}.tcl")
    with open(path, "w") as channel:
        channel.write(script)
    try:
        done = subprocess.run(["tclsh", path], capture_output=True, text=True, timeout=60)
    except subprocess.TimeoutExpired:
        raise StudyError("tclsh ran past 60 s")
    if done.returncode:
        text = done.stderr.strip().splitlines()
        raise StudyError(f"tclsh: {text[-1] if text else done.returncode}")
    return done.stdout


def plan_of(root):
    words = tcl(f"source [file join {{{root}}} lib size.tcl]\nputs $size::plan\n").split()
    return {words[i]: float(words[i + 1]) for i in range(0, len(words), 2)}


def geometry(root, plan, pick=None):
    """Sized shape; pick ({pi_w, pi_n, ngd_w, ngd_n}) skips the spiral candidate search."""
    words = " ".join(f"{key} {value:.6g}" for key, value in plan.items())
    chosen = ""
    if pick:
        chosen = "pi {w %.6g n %d} ngd {w %.6g n %d}" % (pick["pi_w"] * 1e-6, pick["pi_n"], pick["ngd_w"] * 1e-6, pick["ngd_n"])
    script = SIZING.replace("{ROOT}", "{" + root + "}").replace("{PLAN}", "{" + words + "}").replace("{PICK}", "{" + chosen + "}")
    text = tcl(script)
    fields = text.split()
    if len(fields) != 14:
        raise StudyError(f"sizing printed {text!r}")
    return {"pi_w": float(fields[0]), "pi_n": int(fields[1]), "ngd_w": float(fields[2]), "ngd_n": int(fields[3]),
            "pi_d": float(fields[4]), "ngd_d": float(fields[5]), "cp": float(fields[6]), "cn": float(fields[7]),
            "rw": float(fields[8]), "rl": float(fields[9]),
            "pi_lsp": float(fields[10]), "pi_rsp": float(fields[11]), "ngd_lsp": float(fields[12]), "ngd_rsp": float(fields[13])}


# ---------------------------------------------------------------- netlist

def set_value(line, key, value, unit="u", digits=4):
    changed, count = re.subn(r"\b%s=[0-9.]+%s(?=\s|$)" % (key, unit), "%s=%.*f%s" % (key, digits, value, unit), line)
    if count != 1:
        raise StudyError(f"no single {key}= in: {line}")
    return changed


def set_path(line, shape, key):
    """lsp and rsp of a spiral line, where the netlist gives them."""
    if "lsp=" not in line:
        return line
    return set_value(set_value(line, "lsp", shape[key + "_lsp"], "n", 5), "rsp", shape[key + "_rsp"], "", 5)


def apply(netlist, shape):
    lines = []
    seen = {"xlp": 0, "xln": 0, "cp": 0, "cn": 0, "rppd": 0}
    for line in netlist.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            pass
        elif words[0] == "xlp":
            line = set_path(set_value(line, "d", shape["pi_d"]), shape, "pi")
            seen["xlp"] += 1
        elif words[0].startswith("xln"):
            line = set_path(set_value(line, "d", shape["ngd_d"]), shape, "ngd")
            seen["xln"] += 1
        elif "cap_cmim" in words:
            # the pi-cell plates' bottom nodes lie on the ground net
            key = "cp" if words[2] == "GND" or words[2].startswith("GND_") else "cn"
            line = set_value(set_value(line, "w", shape[key]), "l", shape[key])
            seen[key] += 1
        elif "rppd" in words:
            line = set_value(set_value(line, "w", shape["rw"]), "l", shape["rl"])
            seen["rppd"] += 1
        lines.append(line)
    if seen != {"xlp": 1, "xln": 2, "cp": 2, "cn": 2, "rppd": 2}:
        raise StudyError(f"the netlist does not hold the block's nine devices: {seen}")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- bench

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


def margins(found):
    phase = [values["phase_fn_deg"] for values in found.values()]
    worst = lambda name, pick: pick(values[name] for values in found.values())
    return {"phase_low": min(phase) - PHASE_LOW,
            "phase_high": PHASE_HIGH - max(phase),
            "phase_flat": FLAT_MAX - worst("phase_dev_deg", max),
            "s11_band": MATCH_MAX - worst("s11_max_db", max),
            "s22_band": MATCH_MAX - worst("s22_max_db", max),
            "s21_fn": worst("s21_fn_db", min) - S21_MIN,
            "s21_ripple": RIPPLE_MAX - worst("s21_ripple_db", max)}


# ---------------------------------------------------------------- search

def main(argv):
    parser = argparse.ArgumentParser(prog="recentre.py")
    parser.add_argument("--root", default=os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
    parser.add_argument("--netlist", default="build/pex/cps_5g8_n67.spice")
    parser.add_argument("--work", default="build/studies/recentre")
    parser.add_argument("--evaluations", type=int, default=150)
    options = parser.parse_args(argv)
    root = options.root
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    with open(os.path.join(root, options.netlist)) as channel:
        netlist = channel.read()
    work = os.path.join(root, options.work)
    shutil.rmtree(work, ignore_errors=True)

    plan = plan_of(root)
    start = geometry(root, plan)

    def score(candidate):
        shape = geometry(root, candidate, start)
        for key in ("pi_w", "pi_n", "ngd_w", "ngd_n"):
            if shape[key] != start[key]:
                return None, shape, None
        found = figures(root, pdk, work, apply(netlist, shape))
        return margins(found), shape, found

    best_margins, shape, found = score(plan)
    best = min(best_margins.values())
    print("start  ", json.dumps({key: plan[key] for key in PLAN_KEYS}), f"worst margin {best:.3f}", flush=True)
    step, evaluations = 0.04, 1
    while step > 0.002 and evaluations < options.evaluations:
        moved = False
        for key in PLAN_KEYS:
            for sign in (1, -1):
                candidate = dict(plan)
                candidate[key] = plan[key] * (1 + sign * step)
                result, candidate_shape, candidate_found = score(candidate)
                evaluations += 1
                if result is not None and min(result.values()) > best + 1e-4:
                    plan, best, best_margins, shape, found = candidate, min(result.values()), result, candidate_shape, candidate_found
                    moved = True
                    print(f"step {step:.3f}", json.dumps({key: float(f"{plan[key]:.5g}") for key in PLAN_KEYS}),
                          f"worst margin {best:.3f}", flush=True)
                    break
            if moved or evaluations >= options.evaluations:
                break
        if not moved:
            step /= 2
    print("plan    " + " ".join(f"{key} {plan[key]:.5g}" for key in PLAN_KEYS))
    print("shape   " + " ".join(f"{key} {value}" for key, value in shape.items()))
    print("margins " + " ".join(f"{key} {value:.3f}" for key, value in best_margins.items()))
    for corner, values in found.items():
        print(f"corner  {corner:<16} " + " ".join(f"{key} {value:.3f}" for key, value in values.items()))
    print(f"evaluations {evaluations}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except StudyError as error:
        print(f"recentre: {error}")
        sys.exit(1)
