# ---------------------------------------------------------------------------
# test_pacalc.py  known answers and input faults of pacalc
# ---------------------------------------------------------------------------
import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from pacalc import class_e, coil_model, design_file, matching, netlist, search
from pacalc.errors import InputError
from pacalc.spiral import Geometry

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
FREQUENCY = 2.44e9
OMEGA = 2.0 * math.pi * FREQUENCY


def run_cli(*arguments):
    return subprocess.run([sys.executable, "-m", "pacalc", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, timeout=300)


# ---------------------------------------------------------------------------
# Class-E stage
# ---------------------------------------------------------------------------
def test_class_e_table_ii():
    # Class-E/F design routine paper, Table II: 25 mW at 0.8 V
    stage = class_e.design(25e-3, 0.8, FREQUENCY, 7.0)
    assert stage.load_resistance == pytest.approx(14.8, rel=5e-3)
    assert stage.dc_current == pytest.approx(31.2e-3, rel=5e-3)
    assert stage.peak_voltage == pytest.approx(3.56 * 0.8)
    assert stage.peak_current == pytest.approx(2.86 * stage.dc_current)


def test_class_e_reactances_table_ii():
    # Table II at 2.4 GHz and QL 5: C1 0.82 pF, L2 4.90 nH
    stage = class_e.design(25e-3, 0.8, 2.4e9, 5.0)
    assert stage.shunt_capacitance == pytest.approx(0.82e-12, rel=1e-2)
    assert stage.series_inductance == pytest.approx(4.90e-9, rel=1e-2)
    omega = 2.0 * math.pi * 2.4e9
    excess = omega * stage.series_inductance - 1.0 / (omega * stage.series_capacitance)
    assert excess == pytest.approx(1.1525 * stage.load_resistance, rel=1e-9)


def test_class_e_rejects_low_loaded_q():
    with pytest.raises(InputError, match="negative reactance"):
        class_e.design(25e-3, 0.8, FREQUENCY, 1.0)


def test_feed_q():
    shunt = 0.811e-12
    resonant = 1.0 / (OMEGA ** 2 * shunt)
    assert class_e.feed_q(FREQUENCY, resonant, shunt) == pytest.approx(1.0)
    assert class_e.feed_q(FREQUENCY, 4.0 * resonant, shunt) == pytest.approx(0.5)
    assert class_e.feed_q(FREQUENCY, 7.5e-9, shunt) == pytest.approx(0.836, abs=1e-3)


# ---------------------------------------------------------------------------
# L-network and trap
# ---------------------------------------------------------------------------
def test_l_network_known_answer():
    network = matching.l_network(14.8, 50.0, FREQUENCY)
    assert network.series_inductance == pytest.approx(1.49e-9, rel=5e-3)
    assert network.shunt_capacitance == pytest.approx(2.01e-12, rel=5e-3)
    assert matching.input_impedance(network) == pytest.approx(14.8 + 0j, abs=1e-9)


def test_lossy_l_network_presents_low_resistance():
    lossless = matching.l_network(14.8, 50.0, FREQUENCY)
    lossy = matching.l_network(14.8, 50.0, FREQUENCY, coil_resistance=4.0)
    assert matching.input_impedance(lossy) == pytest.approx(14.8 + 0j, abs=1e-9)

    # the lossless values with the same coil loss would show 18.8 ohm
    uncorrected = matching.LNetwork(14.8, 50.0, FREQUENCY, 4.0,
                                    lossless.series_inductance, lossless.shunt_capacitance)
    assert matching.input_impedance(uncorrected).real == pytest.approx(18.8, rel=1e-9)

    # a deeper step down: less series L, more shunt C
    assert lossy.series_inductance < 0.95 * lossless.series_inductance
    assert lossy.shunt_capacitance > 1.1 * lossless.shunt_capacitance


def test_lossy_l_network_rejects_excess_loss():
    with pytest.raises(InputError, match="not below"):
        matching.l_network(14.8, 50.0, FREQUENCY, coil_resistance=15.0)


def test_trap_resonates_at_second_harmonic():
    network = matching.l_network(14.8, 50.0, FREQUENCY)
    branch = matching.trap(network)
    assert abs(matching.trap_reactance(branch, 2.0 * FREQUENCY)) < 1e-9 * network.shunt_reactance
    assert matching.trap_reactance(branch, FREQUENCY) == pytest.approx(-network.shunt_reactance)
    assert branch.capacitance == pytest.approx(0.75 * network.shunt_capacitance)
    assert branch.inductance == pytest.approx(0.704e-9, rel=5e-3)

    # the trap in place of Cm still presents the low resistance
    shunt = 1j * matching.trap_reactance(branch, FREQUENCY)
    load = 50.0 * shunt / (50.0 + shunt)
    presented = 1j * OMEGA * network.series_inductance + load
    assert presented == pytest.approx(14.8 + 0j, abs=1e-9)


# ---------------------------------------------------------------------------
# Spiral geometry and search
# ---------------------------------------------------------------------------
def test_monomial_table_iv():
    # Class-E/F design routine paper, Table IV: 4 turns, 221 um, w 11, s 2
    geometry = Geometry(4, 221, 11, 2)
    assert geometry.inner_um == pytest.approx(121.0)
    assert geometry.inductance == pytest.approx(4.39e-9, rel=5e-3)


@pytest.mark.parametrize("arguments", [(8, 150, 11, 2), (4, 221, 0, 2), (4, -221, 11, 2),
                                       (0, 221, 11, 2)])
def test_spiral_rejects_bad_geometry(arguments):
    with pytest.raises(InputError):
        Geometry(*arguments)


def test_search_hits_target():
    best = search.search(3e-9, 11, 2)
    geometry = best.geometry
    assert best.inductance == pytest.approx(3e-9, rel=1e-2)
    assert geometry.outer_um == int(geometry.outer_um)
    assert geometry.turns * 4 == int(geometry.turns * 4)
    assert geometry.width_um == 11 and geometry.spacing_um == 2
    others = search.candidates(3e-9, 11, 2)
    assert best.lossless_substrate_q == max(other.lossless_substrate_q for other in others)


# ---------------------------------------------------------------------------
# Coil model and generated netlists
# ---------------------------------------------------------------------------
def test_skin_resistance_table_iv():
    # Table IV gives Rs 5.26 ohm for its 0.35 um process metal
    resistance = coil_model.series_resistance(Geometry(4, 221, 11, 2), FREQUENCY)
    assert resistance == pytest.approx(5.5, rel=0.1)


def test_metal_limited_coil_fails():
    with pytest.raises(InputError, match="Rs alone"):
        coil_model.stated_model(Geometry(2.75, 154, 11, 2))


@pytest.fixture(scope="module")
def generated(tmp_path_factory):
    folder = tmp_path_factory.mktemp("coils")
    result = run_cli("coils", "design/coils.toml", "--out", folder)
    assert result.returncode == 0, result.stderr
    files = sorted(folder.glob("*.spice"))
    assert [path.stem for path in files] == sorted(
        entry.name for entry in design_file.load(ROOT / "design" / "coils.toml"))
    return files


def test_generated_header(generated):
    for path in generated:
        lines = path.read_text().splitlines()
        assert lines[0].startswith("* generated by pacalc")
        assert lines[0].endswith(f"python3 -m pacalc coils design/coils.toml --out {path.parent}")
        assert f".subckt {path.stem} A B SUB" in lines


def test_committed_coils_are_current(generated):
    for path in generated:
        committed = ROOT / "circuit" / "coils" / path.name
        assert committed.exists(), f"{committed} missing"
        assert committed.read_text().splitlines()[1:] == path.read_text().splitlines()[1:]


def test_generated_q_from_netlist(generated):
    for path in generated:
        text = path.read_text()
        assert netlist.netlist_quality(text) == pytest.approx(10.0, abs=0.01)
        hot = netlist.netlist_quality(text, temperature=105.0)
        cold = netlist.netlist_quality(text, temperature=-40.0)
        assert 6.0 < hot < 9.5
        assert 10.5 < cold < 15.0


def ngspice_quality(path, temperature, folder):
    deck = folder / f"{path.stem}_{temperature:g}.cir"
    deck.write_text("\n".join([
        f"coil Q check {path.stem}",
        f".include {path}",
        f"Xcoil port 0 0 {path.stem}",
        "Idrive 0 port dc 0 ac 1",
        f".options temp={temperature:g}",
        f".ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
        ".control",
        "run",
        "let quality = imag(v(port)) / real(v(port))",
        "print quality",
        ".endc",
        ".end",
    ]) + "\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                            timeout=120)
    for line in result.stdout.splitlines():
        if line.strip().startswith("quality ="):
            return float(line.split("=")[1])
    raise AssertionError(f"ngspice printed no Q:\n{result.stdout}\n{result.stderr}")


def test_generated_q_in_ngspice(generated, tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    for path in generated:
        nominal = ngspice_quality(path, 27.0, tmp_path)
        assert nominal == pytest.approx(10.0, abs=0.01)
        assert nominal == pytest.approx(netlist.netlist_quality(path.read_text()), rel=1e-4)
        assert ngspice_quality(path, 105.0, tmp_path) < nominal - 1.0
        assert ngspice_quality(path, -40.0, tmp_path) > nominal + 1.0


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------
def test_design_command():
    result = run_cli("design", "--power", 25, "--vdd", 0.8, "--ql", 7, "--coil-r-series", 4,
                     "--feed-l", 7.5)
    assert result.returncode == 0, result.stderr
    rows = {}
    for line in result.stdout.splitlines():
        label, value = line[:24].strip(), line[24:].split()[0]
        rows[label] = float(value)
    assert rows["RL"] == pytest.approx(14.8, rel=5e-3)
    assert rows["IDC"] == pytest.approx(31.2, rel=5e-3)
    assert rows["Lm lossless"] == pytest.approx(1.49, rel=5e-3)
    assert rows["Cm lossless"] == pytest.approx(2.01, rel=5e-3)
    assert rows["Lm lossy"] < rows["Lm lossless"]
    assert rows["q"] == pytest.approx(0.836, abs=2e-3)


def test_coils_command_round_trip(tmp_path):
    result = run_cli("coils", CASES / "coil_table_iv.toml", "--out", tmp_path)
    assert result.returncode == 0, result.stderr
    text = (tmp_path / "coil_table_iv.spice").read_text()
    assert netlist.netlist_quality(text) == pytest.approx(10.0, abs=0.01)


@pytest.mark.parametrize("case, message", [
    ("garbled_number.toml", "dout_um is not a number"),
    ("broken_syntax.toml", "not valid TOML"),
    ("unknown_key.toml", "unknown key 'wdth_um'"),
    ("negative_width.toml", "w_um: must be positive"),
    ("second_coil_closed.toml", "no inner opening"),
    ("metal_limited.toml", "Rs alone gives Q"),
    ("no_such_file.toml", "no such design file"),
])
def test_coils_command_fails_cleanly(case, message, tmp_path):
    result = run_cli("coils", CASES / case, "--out", tmp_path)
    assert result.returncode != 0
    assert message in result.stderr
    assert "Traceback" not in result.stderr
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("arguments, message", [
    (("--power", -25, "--vdd", 0.8, "--ql", 7), "must be positive"),
    (("--power", "2x5", "--vdd", 0.8, "--ql", 7), "not a number"),
    (("--power", 25, "--vdd", "nan", "--ql", 7), "not a finite number"),
    (("--power", 25, "--vdd", 0.8), "--ql"),
    (("--power", 25, "--vdd", 0.8, "--ql", 7, "--coil-r-series", -1), "must not be negative"),
    (("--power", 25, "--vdd", 0.8, "--ql", 7, "--coil-r-series", 20), "not below"),
])
def test_design_command_fails_cleanly(arguments, message):
    result = run_cli("design", *arguments)
    assert result.returncode != 0
    assert message in result.stderr
    assert "Traceback" not in result.stderr
    assert result.stdout == ""
