# ============================================================================
# test_agreement.py    Tcl cascade, ngspice and scikit-rf agreement
# ============================================================================

import json
import os
import re
import shutil
import subprocess
from collections import namedtuple
from pathlib import Path

import numpy as np
import pytest
import skrf
from skrf.media import DefinedGammaZ0

ROOT = Path(__file__).resolve().parents[1]
OUT  = ROOT / "build" / "tests" / "agreement"

DB_LIMIT     = 0.05
DEGREE_LIMIT = 0.2

START = 0.7e9
STOP  = 1e9
COUNT = 301

SPEC     = ["--fn", "850e6", "--phase", "-67", "--match-db", "-20"]
SPEC_2G4 = ["--fn", "2.4e9", "--phase", "-67", "--match-db", "-20"]

PUBLISHED = {"lp": 7.6e-9, "cp": 2.33e-12, "r": 77.0, "l": 25.8e-9, "c": 1.04e-12}

# The output NGD cell of the asymmetric set differs from the input cell,
# so a swap of the ports or a reversed cascade shows as a gap.
ASYMMETRIC = {"r2": 120.0, "l2": 18e-9, "c2": 1.6e-12}

# At 2.4 GHz the sweep ends (1976470588.235294 and 2823529411.7647057 Hz)
# are no round numbers, so the digits of the deck's sweep show there.
SETS = {
    "cps_850m_n67":            SPEC,
    "cps_850m_n67_published":  SPEC + ["--name", "cps_850m_n67_published",
                                       "--elements", "7.6e-9,2.33e-12,77,25.8e-9,1.04e-12"],
    "cps_850m_n67_r75":        SPEC + ["--name", "cps_850m_n67_r75", "--r0", "75"],
    "cps_850m_n67_asymmetric": SPEC + ["--name", "cps_850m_n67_asymmetric",
                                       "--elements", "7.6e-9,2.33e-12,77,25.8e-9,1.04e-12,120,18e-9,1.6e-12"],
    "cps_2g4_n67":             SPEC_2G4,
}

R0 = {"cps_850m_n67_r75": 75.0}

FN = {"cps_2g4_n67": 2.4e9}

# Tcl's points and numpy's linspace may round the last bit apart, and
# ngspice prints 13 digits.
GRID_MATCH = 1e-12

PARAMETERS = {
    "S11": (0, 0),
    "S21": (1, 0),
    "S12": (0, 1),
    "S22": (1, 1),
}

PAIRS = [("tcl", "ngspice"), ("tcl", "skrf"), ("ngspice", "skrf")]

NGSPICE_HEADER = ["frequency", "S_1_1", "S_1_1", "S_2_1", "S_2_1",
                  "S_1_2", "S_1_2", "S_2_2", "S_2_2"]

Gap = namedtuple("Gap", "db db_where degrees degrees_where")


# ---------------------------------------------------------------- readers

def read_touchstone(path):
    # Data lines are checked here as well, so a garbled line is reported by
    # its number and does not rest on the reader's own checks.
    with open(path) as channel:
        for number, line in enumerate(channel, 1):
            text = line.split("!", 1)[0].strip()
            if not text or text.startswith("#"):
                continue
            fields = text.split()
            if len(fields) != 9:
                raise ValueError(f"{path}:{number}: {len(fields)} fields, 9 expected")
            for field in fields:
                try:
                    float(field)
                except ValueError:
                    raise ValueError(f"{path}:{number}: not a number: {field}") from None
    return skrf.Network(str(path))


def read_ngspice(path, r0=50.0):
    with open(path) as channel:
        header = channel.readline().split()
    if header != NGSPICE_HEADER:
        raise ValueError(f"{path}: header {header}, expected {NGSPICE_HEADER}")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != 9:
        raise ValueError(f"{path}: {data.shape[1]} columns, 9 expected")

    s = np.empty((data.shape[0], 2, 2), dtype=complex)
    for column, (row, port) in enumerate(PARAMETERS.values()):
        s[:, row, port] = data[:, 1 + 2 * column] + 1j * data[:, 2 + 2 * column]
    frequency = skrf.Frequency.from_f(data[:, 0], unit="Hz")
    return skrf.Network(frequency=frequency, s=s, z0=r0)


# ---------------------------------------------------------------- lumped model

def lumped_network(elements, sweep, r0):
    start, stop, count = sweep
    media = DefinedGammaZ0(skrf.Frequency(start, stop, int(count), unit="Hz"),
                           z0_port=r0, z0=r0)

    def ngd(r, l, c):
        return media.shunt(media.resistor(r) ** media.inductor(l) ** media.capacitor(c) ** media.short())

    first = ngd(elements["r"], elements["l"], elements["c"])
    if "r2" in elements:
        second = ngd(elements["r2"], elements["l2"], elements["c2"])
    else:
        second = first
    pi_cell = (media.shunt_capacitor(elements["cp"])
               ** media.inductor(elements["lp"])
               ** media.shunt_capacitor(elements["cp"]))
    return first ** pi_cell ** second


# ---------------------------------------------------------------- comparison

def check_grid(frequency, start=START, stop=STOP, count=COUNT):
    frequency = np.asarray(frequency, dtype=float)
    if frequency.shape != (count,):
        raise ValueError(f"grid holds {frequency.size} points, {count} expected")
    expected = np.linspace(start, stop, count)
    if not np.allclose(frequency, expected, rtol=1e-9, atol=0):
        worst = int(np.argmax(np.abs(frequency - expected)))
        raise ValueError(f"grid point {worst} is {frequency[worst]} Hz, {expected[worst]} Hz expected")


def wrap_degrees(angle):
    return (np.asarray(angle) + 180.0) % 360.0 - 180.0


def worst_gap(first, second):
    if first.s.shape != second.s.shape:
        raise ValueError(f"shapes differ: {first.s.shape} against {second.s.shape}")
    if not np.allclose(first.f, second.f, rtol=1e-9, atol=0):
        raise ValueError("frequency grids differ")

    db = []
    degrees = []
    for row, column in PARAMETERS.values():
        a = first.s[:, row, column]
        b = second.s[:, row, column]
        db.append(np.abs(20 * np.log10(np.abs(a)) - 20 * np.log10(np.abs(b))))
        degrees.append(np.abs(wrap_degrees(np.angle(a, deg=True) - np.angle(b, deg=True))))
    db = np.array(db)
    degrees = np.array(degrees)
    if not (np.all(np.isfinite(db)) and np.all(np.isfinite(degrees))):
        raise ValueError("a gap is not finite")

    names = list(PARAMETERS)
    where = {}
    for key, gaps in (("db", db), ("degrees", degrees)):
        parameter, point = np.unravel_index(np.argmax(gaps), gaps.shape)
        where[key] = (float(gaps[parameter, point]), (names[parameter], float(first.f[point])))
    return Gap(where["db"][0], where["db"][1], where["degrees"][0], where["degrees"][1])


def within(gap):
    return gap.db <= DB_LIMIT and gap.degrees <= DEGREE_LIMIT


def describe(gap):
    return (f"{gap.db:.3e} dB ({gap.db_where[0]} at {gap.db_where[1] / 1e6:.0f} MHz), "
            f"{gap.degrees:.3e} deg ({gap.degrees_where[0]} at {gap.degrees_where[1] / 1e6:.0f} MHz)")


# ---------------------------------------------------------------- tool runs

def run(command, folder, log):
    # A missing tool raises RuntimeError, so it cannot pass for a missing file.
    if shutil.which(command[0]) is None:
        raise RuntimeError(f"{command[0]} is not installed")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with open(folder / log, "w") as channel:
        result = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL, stdout=channel,
                                stderr=subprocess.STDOUT, env=environment)
    if result.returncode != 0:
        tail = (folder / log).read_text().splitlines()[-5:]
        raise RuntimeError(f"{command[0]} exited {result.returncode}: " + " | ".join(tail))


def simulate(folder, name):
    deck = folder / f"{name}.sp"
    if not re.search(r"^\s*set\s+num_threads\s*=\s*1\s*$", deck.read_text(), re.MULTILINE):
        raise ValueError(f"{deck} does not set num_threads=1")
    run(["ngspice", "-b", deck.name], folder, "ngspice.log")
    return folder / f"{name}_ngspice.txt"


@pytest.fixture(scope="module")
def shifter(request):
    name = request.param
    folder = OUT / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)

    run(["tclsh", str(ROOT / "bin" / "ferngd"), "size", *SETS[name], "--out", str(folder)],
        folder, "ferngd.log")
    report = json.loads((folder / f"{name}.json").read_text())
    r0 = float(report["spec"]["r0"])

    networks = {
        "tcl":     read_touchstone(folder / f"{name}.s2p"),
        "ngspice": read_ngspice(simulate(folder, name), r0),
        "skrf":    lumped_network(report["elements"], report["sweep"], r0),
    }
    return name, report, networks


# ---------------------------------------------------------------- agreement

# the sweep runs from 14/17 to 20/17 of f_n
@pytest.mark.parametrize("shifter", SETS, indirect=True)
def test_grids(shifter):
    name, report, networks = shifter
    fn = FN.get(name, 850e6)
    sweep = [fn * 14 / 17, fn * 20 / 17, COUNT]
    assert report["name"] == name
    assert report["sweep"] == sweep
    for network in networks.values():
        check_grid(network.f, *sweep)
    for other in ("ngspice", "skrf"):
        assert np.allclose(networks["tcl"].f, networks[other].f, rtol=GRID_MATCH, atol=0), other
    assert np.all(networks["tcl"].z0 == report["spec"]["r0"])


@pytest.mark.parametrize("shifter", ["cps_850m_n67_published"], indirect=True)
def test_published_elements(shifter):
    name, report, networks = shifter
    for key, value in PUBLISHED.items():
        assert report["elements"][key] == pytest.approx(value, rel=1e-9)


@pytest.mark.parametrize("shifter", ["cps_850m_n67_asymmetric"], indirect=True)
def test_asymmetric_elements(shifter):
    name, report, networks = shifter
    for key, value in {**PUBLISHED, **ASYMMETRIC}.items():
        assert report["elements"][key] == pytest.approx(value, rel=1e-9)


@pytest.mark.parametrize("shifter", SETS, indirect=True)
def test_reference_resistance(shifter):
    name, report, networks = shifter
    r0 = R0.get(name, 50.0)
    assert float(report["spec"]["r0"]) == r0
    deck = (OUT / name / f"{name}.sp").read_text()
    assert len(re.findall(rf"^vp[12] .* z0 {r0:g}$", deck, re.MULTILINE)) == 2
    for network in networks.values():
        assert np.all(network.z0 == r0)


# A swap of the ports, as a reversed cascade or a deck with its ports
# exchanged would give, must open a gap past the limits here.
@pytest.mark.parametrize("tool", ["tcl", "ngspice", "skrf"])
@pytest.mark.parametrize("shifter", ["cps_850m_n67_asymmetric"], indirect=True)
def test_port_swap_shows(shifter, tool):
    name, report, networks = shifter
    for other in networks:
        gap = worst_gap(networks[other], networks[tool].flipped())
        assert not within(gap), f"{other} against {tool} with its ports swapped: {describe(gap)}"


@pytest.mark.parametrize("first, second", PAIRS, ids=[f"{a}-{b}" for a, b in PAIRS])
@pytest.mark.parametrize("shifter", SETS, indirect=True)
def test_pair_agrees(shifter, first, second):
    name, report, networks = shifter
    gap = worst_gap(networks[first], networks[second])
    print(f"{name} {first}-{second}: {describe(gap)}")
    assert within(gap), f"{first} against {second}: {describe(gap)}"


# ---------------------------------------------------------------- comparison code

def flat_network(count=COUNT, s11=0.3 + 0.1j, s21=0.2 - 0.7j):
    s = np.empty((count, 2, 2), dtype=complex)
    s[:, 0, 0] = s[:, 1, 1] = s11
    s[:, 1, 0] = s[:, 0, 1] = s21
    return skrf.Network(frequency=skrf.Frequency(START, STOP, count, unit="Hz"), s=s, z0=50)


def shifted(network, parameter="S21", db=0.0, degrees=0.0, points=slice(None)):
    row, column = PARAMETERS[parameter]
    copy = network.copy()
    copy.s[points, row, column] *= 10 ** (db / 20) * np.exp(1j * np.radians(degrees))
    return copy


def touchstone_text(network):
    lines = ["! flat test network", "# Hz S RI R 50"]
    for f, s in zip(network.f, network.s):
        values = [s[0, 0], s[1, 0], s[0, 1], s[1, 1]]
        lines.append(f"{f:.9e} " + " ".join(f"{v.real:.12e} {v.imag:.12e}" for v in values))
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("db, degrees, inside", [
    (0.051,  0.0,  False),
    (-0.051, 0.0,  False),
    (0.0,    0.21, False),
    (0.0,   -0.21, False),
    (0.049,  0.0,  True),
    (-0.049, 0.0,  True),
    (0.0,    0.19, True),
    (0.0,   -0.19, True),
])
def test_limits(db, degrees, inside):
    reference = flat_network()
    gap = worst_gap(reference, shifted(reference, db=db, degrees=degrees, points=150))
    assert gap.db == pytest.approx(abs(db), abs=1e-9)
    assert gap.degrees == pytest.approx(abs(degrees), abs=1e-9)
    if db:
        assert gap.db_where == ("S21", pytest.approx(reference.f[150]))
    if degrees:
        assert gap.degrees_where == ("S21", pytest.approx(reference.f[150]))
    assert within(gap) is inside


def test_phase_wraps():
    a = flat_network(s21=np.exp(1j * np.radians(179.0)))
    b = flat_network(s21=np.exp(1j * np.radians(-179.0)))
    assert worst_gap(a, b).degrees == pytest.approx(2.0, abs=1e-9)
    assert worst_gap(b, a).degrees == pytest.approx(2.0, abs=1e-9)


@pytest.mark.parametrize("order", ["bigger-first", "bigger-last"])
def test_worst_point(order):
    reference = flat_network()
    big, small = (0, COUNT - 1) if order == "bigger-first" else (COUNT - 1, 0)
    other = shifted(reference, db=0.04, degrees=0.15, points=big)
    other = shifted(other, db=0.01, degrees=0.05, points=small)
    gap = worst_gap(reference, other)
    assert gap.db == pytest.approx(0.04, abs=1e-9)
    assert gap.degrees == pytest.approx(0.15, abs=1e-9)
    assert gap.db_where == ("S21", pytest.approx(reference.f[big]))
    assert gap.degrees_where == ("S21", pytest.approx(reference.f[big]))


@pytest.mark.parametrize("order", ["bigger-first", "bigger-last"])
def test_worst_parameter(order):
    reference = flat_network()
    big, small = ("S11", "S22") if order == "bigger-first" else ("S22", "S11")
    other = shifted(reference, big, db=0.04, degrees=0.15, points=7)
    other = shifted(other, small, db=0.01, degrees=0.05, points=7)
    gap = worst_gap(reference, other)
    assert gap.db == pytest.approx(0.04, abs=1e-9)
    assert gap.degrees == pytest.approx(0.15, abs=1e-9)
    assert gap.db_where[0] == big
    assert gap.degrees_where[0] == big


def test_missing_ngspice_output(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_ngspice(tmp_path / "cps_ngspice.txt")


def test_deck_without_output(tmp_path):
    deck = tmp_path / "quiet.sp"
    deck.write_text("quiet deck\nr1 in 0 50\nv1 in 0 dc 1\n"
                    ".control\nset num_threads=1\nop\n.endc\n.end\n")
    with pytest.raises(FileNotFoundError):
        read_ngspice(simulate(tmp_path, "quiet"))


def test_garbled_ngspice_output(tmp_path):
    path = tmp_path / "cps_ngspice.txt"
    rows = ["  ".join(NGSPICE_HEADER)]
    rows += [f"{f:.12e}" + " 0.5 0.1" * 4 for f in np.linspace(START, STOP, COUNT)]
    rows[9] = rows[9].replace("0.5", "nan?", 1)
    path.write_text("\n".join(rows) + "\n")
    with pytest.raises(ValueError):
        read_ngspice(path)


def test_garbled_touchstone(tmp_path):
    good = tmp_path / "good.s2p"
    good.write_text(touchstone_text(flat_network()))
    check_grid(read_touchstone(good).f)

    lines = good.read_text().splitlines()
    fields = lines[12].split()
    fields[3] = "0.2x"
    lines[12] = " ".join(fields)
    bad = tmp_path / "bad.s2p"
    bad.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        read_touchstone(bad)


def test_wrong_grid_length(tmp_path):
    with pytest.raises(ValueError):
        check_grid(flat_network(COUNT - 1).f)
    with pytest.raises(ValueError):
        worst_gap(flat_network(), flat_network(COUNT - 1))

    path = tmp_path / "short.s2p"
    path.write_text(touchstone_text(flat_network(COUNT - 1)))
    with pytest.raises(ValueError):
        check_grid(read_touchstone(path).f)
