# ---------------------------------------------------------------------------
# test_regroup.py  extracted fingers regrouped into drawn instances
# ---------------------------------------------------------------------------
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "tools"))
import regroup  # noqa: E402

TOOL = ROOT / "tools" / "regroup.py"
CASES = ROOT / "tests" / "cases"
FLAT = CASES / "regroup_flat.spice"
SCHEMATIC = CASES / "regroup_schematic.spice"
SLICED_FLAT = CASES / "regroup_sliced_flat.spice"
SLICED = CASES / "regroup_sliced_schematic.spice"


def instances(text):
    """Regrouped MOS lines by name: nets and parameters."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("X") and len(words) > 5 and words[5].startswith("sg13_"):
            params = dict(word.split("=") for word in words[6:])
            found[words[0]] = (words[1:5], {name: float(value) for name, value in params.items()})
    return found


def test_areas_summed_with_reversed_fingers_swapped():
    found = instances(regroup.regroup(FLAT, SCHEMATIC))
    assert sorted(found) == ["XA", "XB"]
    nets, first = found["XA"]
    assert nets == ["D", "G", "S", "S"]
    # fingers 0-9, of which 3 and 8 are drawn reversed: their drain area counts to the source
    assert first["ng"] == 10 and first["w"] == pytest.approx(90e-6)
    assert first["ad"] == pytest.approx(16.02e-12, rel=1e-6)
    assert first["as"] == pytest.approx(29.48e-12, rel=1e-6)
    assert first["pd"] == pytest.approx(85.04e-6, rel=1e-6)
    assert first["ps"] == pytest.approx(173.44e-6, rel=1e-6)
    # fingers 10-19, of which 14 is reversed
    _, second = found["XB"]
    assert second["ad"] == pytest.approx(17.70e-12, rel=1e-6)
    assert second["as"] == pytest.approx(30.04e-12, rel=1e-6)
    assert second["pd"] == pytest.approx(89.42e-6, rel=1e-6)
    assert second["ps"] == pytest.approx(180.12e-6, rel=1e-6)


def test_capacitors_kept():
    text = regroup.regroup(FLAT, SCHEMATIC)
    for line in ("C0 D G 0.17p", "C1 D S 0.26p", "C2 G S 0.40p"):
        assert line in text
    assert re.search(r"(?m)^\.subckt pair D G S$", text) and re.search(r"(?m)^\.ends pair$", text)


def coss(tmp_path, netlist, name):
    """Output capacitance at 0.8 V, 2.44 GHz, of a netlist of the pair, gate and source grounded."""
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    assert (pdk / "models" / "cornerMOShv.lib").is_file(), f"the kit's models are not under {pdk}"
    work = tmp_path / name
    work.mkdir()
    (work / ".spiceinit").write_text(f"osdi '{pdk}/osdi/psp103.osdi'\n")
    (work / "pair.spice").write_text(netlist)
    (work / "coss.sp").write_text(f"""* coss of the pair
.lib '{pdk}/models/cornerMOShv.lib' mos_tt
.include pair.spice
X1 d 0 0 pair
Vd d 0 dc 0.8 ac 1
.control
set num_threads=1
ac lin 1 2.44e9 2.44e9
let coss_pf = -imag(i(vd))/(2*pi*2.44e9)*1e12
print coss_pf
.endc
.end
""")
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    done = subprocess.run([ngspice, "-b", "coss.sp"], cwd=work, capture_output=True, text=True, timeout=300,
                          env={"PATH": os.environ["PATH"], "HOME": str(work), "SPICE_USERINIT_DIR": str(work)})
    match = re.search(r"(?m)^coss_pf = (\S+)$", done.stdout)
    assert match, f"no coss_pf from ngspice:\n{done.stdout}{done.stderr}"
    return float(match[1])


def test_coss_of_regrouped_cell_within_two_percent(tmp_path):
    flat = coss(tmp_path, FLAT.read_text(), "flat")
    regrouped = coss(tmp_path, regroup.regroup(FLAT, SCHEMATIC), "regrouped")
    # two 90 um hv cells with 0.26 pF of drain wiring: about 0.3 pF
    assert 0.15 < flat < 0.6
    assert regrouped == pytest.approx(flat, rel=0.02)


def run_tool(tmp_path, flat, schematic=SCHEMATIC):
    out = tmp_path / "out" / "pair.spice"
    done = subprocess.run([sys.executable, str(TOOL), str(flat), str(schematic), str(out)],
                          capture_output=True, text=True, timeout=60)
    return done, out


def test_tool_writes_the_netlist(tmp_path):
    done, out = run_tool(tmp_path, FLAT)
    assert done.returncode == 0, done.stderr
    assert sorted(instances(out.read_text())) == ["XA", "XB"]


def assert_refused(tmp_path, text, *messages, schematic=SCHEMATIC):
    """The tool run on a netlist of the given text fails with the messages and writes nothing."""
    flat = tmp_path / "flat.spice"
    flat.write_text(text)
    done, out = run_tool(tmp_path, flat, schematic)
    assert done.returncode != 0, done.stderr
    for message in messages:
        assert message in done.stderr, done.stderr
    assert not out.exists()


def test_missing_netlist_fails(tmp_path):
    done, out = run_tool(tmp_path, tmp_path / "absent.spice")
    assert done.returncode != 0 and "cannot be read" in done.stderr
    assert not out.exists()


def test_garbled_netlist_fails(tmp_path):
    assert_refused(tmp_path, FLAT.read_text().replace("ad=1.75p", "ad=1.7.5p"), "not a number")


def test_truncated_netlist_fails(tmp_path):
    assert_refused(tmp_path, FLAT.read_text().replace(".ends pair", ""), ".subckt")


def test_fingers_short_of_the_schematic_fail(tmp_path):
    assert_refused(tmp_path, re.sub(r"(?m)^X19 .*\n", "", FLAT.read_text()),
                   "XA, XB take 20 fingers", "the extracted netlist has 19")


def test_fingers_left_over_fail(tmp_path):
    extra = FLAT.read_text().replace(
        "C0 D G", "X20 D G S S sg13_hv_nmos ad=1p pd=9u as=1p ps=9u w=9u l=0.45u pre_layout=0\nC0 D G")
    assert_refused(tmp_path, extra, "XA, XB take 20 fingers", "the extracted netlist has 21")


def test_finger_of_another_width_fails(tmp_path):
    assert_refused(tmp_path, re.sub(r"(?m)^(X5 .*)w=9u", r"\1w=10u", FLAT.read_text()),
                   "1 extracted fingers fit no schematic instance", "finger w=10u", "has 19")


# sliced gates: each slice's cells take the fingers on their own gate net only


def test_sliced_fingers_go_to_their_own_gate():
    found = instances(regroup.regroup(SLICED_FLAT, SLICED))
    assert sorted(found) == ["XA", "XB", "XC"]
    assert [found[name][0] for name in ("XA", "XB", "XC")] == [
        ["D", "G0", "S", "S"], ["D", "G0", "S", "S"], ["D", "G1", "S", "S"]]
    # G0's fingers in the netlist's order: X0 X2 X3 X5 to XA, X7 X8 X10 X11 to XB
    _, xa = found["XA"]
    assert xa["ng"] == 4 and xa["w"] == pytest.approx(36e-6)
    assert xa["ad"] == pytest.approx(6.90e-12, rel=1e-6)
    assert xa["as"] == pytest.approx(12.24e-12, rel=1e-6)
    assert xa["pd"] == pytest.approx(37.52e-6, rel=1e-6)
    assert xa["ps"] == pytest.approx(74.72e-6, rel=1e-6)
    assert found["XB"][1]["ad"] == pytest.approx(7.16e-12, rel=1e-6)
    # G1's: X1 X4 X6 X9, X6 reversed (its drain area counts to the source)
    _, xc = found["XC"]
    assert xc["ad"] == pytest.approx(6.24e-12, rel=1e-6)
    assert xc["as"] == pytest.approx(11.68e-12, rel=1e-6)
    assert xc["pd"] == pytest.approx(33.14e-6, rel=1e-6)
    assert xc["ps"] == pytest.approx(68.04e-6, rel=1e-6)


def test_sliced_areas_and_capacitors_kept():
    text = regroup.regroup(SLICED_FLAT, SLICED)
    flat = [line for line in SLICED_FLAT.read_text().splitlines() if line.startswith("X")]
    total = sum(float(word.split("=")[1].rstrip("p")) for line in flat for word in line.split()
                if word.startswith(("ad=", "as=")))
    found = instances(text)
    assert sum(params["ad"] + params["as"] for _, params in found.values()) == pytest.approx(total * 1e-12)
    for line in ("C0 D G0 0.09p", "C1 D G1 0.05p", "C2 G0 G1 0.01p", "C3 D S 0.13p"):
        assert line in text
    assert re.search(r"(?m)^\.subckt sliced D G0 G1 S$", text)


def test_finger_on_the_other_slice_fails(tmp_path):
    # one of G0's fingers drawn on G1: the totals agree, the slices do not
    moved = re.sub(r"(?m)^X11 D G0 ", "X11 D G1 ", SLICED_FLAT.read_text())
    assert_refused(tmp_path, moved, "XA, XB take 8 fingers", "gate G0", "has 7",
                   "XC takes 4 fingers", "gate G1", "has 5", schematic=SLICED)


def test_finger_on_an_unknown_net_fails(tmp_path):
    # a gate that the extraction could not name after the schematic (an open gate drop)
    stray = re.sub(r"(?m)^X4 D G1 ", "X4 D a_12_34# ", SLICED_FLAT.read_text())
    assert_refused(tmp_path, stray, "X4 has its gate on net 'a_12_34#'", "does not have", schematic=SLICED)


# a block with no MOS (the load network's capacitors): its extraction passes through

CAPS_FLAT = CASES / "regroup_caps_flat.spice"
CAPS = CASES / "regroup_caps_schematic.spice"


def test_block_without_mos_passes_through():
    text = regroup.regroup(CAPS_FLAT, CAPS)
    body = [line for line in text.splitlines() if line and not line.startswith("*")]
    assert body[0] == ".subckt caps A B VSS" and body[-1] == ".ends caps"
    assert body[1:-1] == ["X0 A mid cap_cmim l=20u w=20u", "X1 mid B cap_cmim l=20u w=20u",
                          "X2 B VSS cap_cmim l=10u w=10u", "Cw0 A VSS 3.1e-15", "Cw1 mid VSS 4.2e-15",
                          "Cw2 B VSS 1.05e-15"]


def test_finger_in_a_block_without_mos_fails(tmp_path):
    extra = CAPS_FLAT.read_text().replace(
        "Cw0 A", "X3 A B VSS VSS sg13_lv_nmos ad=1p pd=9u as=1p ps=9u w=1u l=0.13u\nCw0 A")
    assert_refused(tmp_path, extra, "1 extracted fingers fit no schematic instance", schematic=CAPS)


# fingers off the grid: the kit's PCell cuts w/ng down to 5 nm


def test_fingers_cut_to_the_grid_regroup():
    found = instances(regroup.regroup(CASES / "regroup_grid_flat.spice", CASES / "regroup_grid_schematic.spice"))
    nets, params = found["XP"]
    assert nets == ["D", "G", "S", "S"]
    assert params["ng"] == 3 and params["w"] == pytest.approx(16e-6)
    # X1 is drawn reversed: its drain area (0.91p) counts to the source, its source area to the drain
    assert params["ad"] == pytest.approx(2.72e-12, rel=1e-6)
    assert params["as"] == pytest.approx(2.81e-12, rel=1e-6)


def test_fingers_over_the_grid_fail(tmp_path):
    # a finger wider than w/ng (5.34 um) is no cut of the schematic's
    wide = re.sub(r"(?m)^(X2 .*)w=5.33u", r"\1w=5.34u", (CASES / "regroup_grid_flat.spice").read_text())
    assert_refused(tmp_path, wide, "XP takes 3 fingers", "the extracted netlist has 2",
                   schematic=CASES / "regroup_grid_schematic.spice")
