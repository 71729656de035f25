# Device tables against second simulations and hand calculations
import math
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from walkchargesizer import kits, ngspice, spec, tables
from walkchargesizer.errors import ToolError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
KITS = {"sky130": kits.SKY130, "sg13g2": kits.SG13G2}
BOLTZMANN_V_PER_K = 8.617333e-5


def folder(tag):
    path = ROOT / "build" / tag / "tables"
    if not (path / "build.json").is_file():
        pytest.fail(f"no tables under {path}: run make tables KIT={tag} first")
    return path


def limits(tag):
    return spec.load(ROOT / "signoff" / f"rectifier_{tag}.limits.toml")


def run_case(tag, case, out):
    """Run a test deck with the kit's typical models put under its title line."""
    kit, corner = KITS[tag], limits(tag).corners["tt"]
    title, _, body = (CASES / case).read_text().partition("\n")
    deck = "\n".join([title, *kit.models(corner["process"]), f".temp {corner['temp']}", body])
    text, _ = ngspice.run(deck, out, kit.spiceinit(), kit.environment())
    return ngspice.figures(text)


# Second simulation: operating points off the bias grid, on the size grid but for n2
POINTS = {
    "sky130": (("nfet_g5v0d10v5", 3.0, 2.0, 0.6125), ("pfet_g5v0d10v5", 3.0, 2.0, 0.9125),
               ("nfet_05v0_nvt", 3.0, 5.0)),
    "sg13g2": (("sg13_hv_nmos", 3.0, 3.0, 0.5125), ("sg13_lv_pmos", 3.0, 1.0, 0.3125), ("sg13_lv_nmos", 3.0, 3.0)),
}


@pytest.mark.parametrize("tag", POINTS)
def test_points_match_an_operating_point(tag, tmp_path):
    (nmos, width_n, length_n, vgs_n), (pmos, width_p, length_p, vgs_p), (diode, width_d, length_d) = POINTS[tag]
    found = run_case(tag, f"table_point_{tag}.sp", tmp_path / "run")
    n = tables.Table.load(folder(tag), nmos, "tt")
    p = tables.Table.load(folder(tag), pmos, "tt")
    pairs = []
    on_grid = n.point(width_n, length_n, vgs_n, 0.45, vsb=0.45)
    between = n.point(5.0, 3.0 if tag == "sky130" else 2.0, vgs_n, 0.45, vsb=0.45)
    pmos_point = p.point(width_p, length_p, vgs_p, 0.45, vsb=0.45)
    # gds falls steeply between the VDS points 0.4 V and 0.8 V, so it gets the wider margin
    for quantity, tolerance in (("id", 0.05), ("gm", 0.05), ("gds", 0.15), ("cgg", 0.05)):
        pairs.append((f"n1_{quantity}", on_grid[quantity], tolerance))
        pairs.append((f"p1_{quantity}", pmos_point[quantity], tolerance))
    pairs += [("n2_id", between["id"], 0.15), ("n2_gm", between["gm"], 0.15)]
    for name, table, tolerance in pairs:
        print(f"{tag} {name}: table {table:.4g}, operating point {found[name]:.4g}")
        assert table == pytest.approx(found[name], rel=tolerance), name

    # VGS against ID of a diode-connected device
    vgs = tables.Table.load(folder(tag), diode, "tt").vgs_at(100e-9, width_d, length_d, vsb=0.45)
    print(f"{tag} diode VGS at 100 nA: table {vgs:.4f} V, operating point {found['d1_vgs']:.4f} V")
    assert vgs == pytest.approx(found["d1_vgs"], abs=0.005)


# Hand calculation: in deep weak inversion gm/ID = 1/(n kT/q), with n from the slope
WEAK = {"sky130": ("nfet_g5v0d10v5", 5.0, 0.25, 0.35), "sg13g2": ("sg13_hv_nmos", 3.0, 0.15, 0.25)}


@pytest.mark.parametrize("tag", WEAK)
def test_weak_inversion_gm_over_id(tag):
    device, length, low, high = WEAK[tag]
    table = tables.Table.load(folder(tag), device, "tt")
    thermal = BOLTZMANN_V_PER_K * (table.temp + 273.15)
    first, last = table.point(10.0, length, low, 1.0), table.point(10.0, length, high, 1.0)
    slope = (high - low) / (thermal * math.log(last["id"] / first["id"]))
    middle = table.point(10.0, length, (low + high) / 2, 1.0)
    print(f"{tag} {device}: n = {slope:.3f}, gm/ID = {middle['gm_id']:.2f} 1/V, 1/(n kT/q) = {1 / (slope * thermal):.2f} 1/V")
    assert 1.05 < slope < 2.0
    assert middle["gm_id"] == pytest.approx(1 / (slope * thermal), rel=0.05)


# Second simulation: threshold difference of 100 pairs of one size, on a seed the tables never used
PAIRS = {"sky130": ("nfet_g5v0d10v5", 3.0, 3.0, 29), "sg13g2": ("sg13_lv_nmos", 3.0, 3.0, 29)}


@pytest.mark.parametrize("tag", PAIRS)
def test_mismatch_slope_matches_pairs(tag, tmp_path):
    device, width, length, seed = PAIRS[tag]
    kit, corner = KITS[tag], limits(tag).corners["tt"]
    sweep = kit.sweep(device)
    assert seed != tables.MISMATCH_SEED

    lines = [f"* Pair mismatch of {device}, {width}/{length}", *kit.models(corner["process"], mismatch=True),
             f".option seed={seed}", f".temp {corner['temp']}"]
    for number in range(100):
        for side in "ab":
            node = f"{side}{number}"
            source = f"i{node} 0 {node}" if sweep.polarity > 0 else f"i{node} {node} 0"
            lines += [f"{source} {tables.THRESHOLD_DENSITY_A * width / length}",
                      f"x{node} {node} {node} 0 0 {kit.model(sweep)} w={width}{kit.length_suffix} "
                      f"l={length}{kit.length_suffix}"]
    lines += [".control", "op"]
    lines += [f"let pair{number} = v(a{number}) - v(b{number})" for number in range(100)]
    lines += [f"print pair{number}" for number in range(100)]
    lines += [".endc", ".end"]
    text, _ = ngspice.run("\n".join(lines) + "\n", tmp_path / "run", kit.spiceinit(), kit.environment())
    found = ngspice.figures(text)
    difference = np.array([found[f"pair{number}"] for number in range(100)])

    measured = difference.std(ddof=1) * 1e3
    predicted = tables.avt(folder(tag), device) / math.sqrt(width * length)
    print(f"{tag} {device} {width}/{length}: sigma of the pair difference {measured:.2f} mV, from AVT {predicted:.2f} mV")
    assert predicted == pytest.approx(measured, rel=0.25)


@pytest.mark.parametrize("tag, device, row", [
    ("sky130", "nfet_g5v0d10v5", (0.53, 0.78)), ("sky130", "pfet_g5v0d10v5", (0.81, 1.05)),
    ("sky130", "nfet_05v0_nvt", (-0.06, 0.11)), ("sg13g2", "sg13_hv_nmos", (0.44, 0.61)),
    ("sg13g2", "sg13_hv_pmos", (0.47, 0.68)), ("sg13g2", "sg13_lv_nmos", (0.03, 0.18)),
    ("sg13g2", "sg13_lv_pmos", (0.20, 0.36)),
])
def test_reference_points_match_the_plan(tag, device, row):
    # The plan's Table 1 came from a plain ngspice sweep and is rounded to 10 mV
    point = tables.Table.load(folder(tag), device, "tt").reference_point()
    print(f"{tag} {device}: {point['vgs_10n_v']:.3f} V and {point['vgs_1u_v']:.3f} V against {row}")
    assert point["vgs_10n_v"] == pytest.approx(row[0], abs=0.0101)
    assert point["vgs_1u_v"] == pytest.approx(row[1], abs=0.0101)


# Lookups just inside and just past each edge of the table
def nfet():
    return tables.Table.load(folder("sky130"), "nfet_g5v0d10v5", "tt")


def test_lookup_at_the_edges():
    table = nfet()
    assert table.point(10.0, 20.0, 2.5, 2.5, vsb=2.5)["id"] > 0
    assert table.point(1.0, 0.5, 0.0, 0.025)["id"] > 0
    assert table.point(40.0, 1.0, 1.0, 1.0, fingers=4)["id"] > 0
    assert table.diode(10.0, 1.0, 0.025)["id"] > 0


@pytest.mark.parametrize("query, message", [
    (dict(w=10.0, l=20.001, vgs=1.0, vds=1.0), "L = 20.001 is outside"),
    (dict(w=10.0, l=0.499, vgs=1.0, vds=1.0), "L = 0.499 is outside"),
    (dict(w=10.0, l=1.0, vgs=2.501, vds=1.0), "VGS = 2.501 is outside"),
    (dict(w=10.0, l=1.0, vgs=-0.001, vds=1.0), "VGS = -0.001 is outside"),
    (dict(w=10.0, l=1.0, vgs=1.0, vds=2.501), "VDS = 2.501 is outside"),
    (dict(w=10.0, l=1.0, vgs=1.0, vds=0.024), "VDS = 0.024 is outside"),
    (dict(w=10.0, l=1.0, vgs=1.0, vds=1.0, vsb=2.501), "VSB = 2.501 is outside"),
    (dict(w=10.0, l=1.0, vgs=1.0, vds=1.0, vsb=-0.001), "VSB = -0.001 is outside"),
    (dict(w=0.999, l=1.0, vgs=1.0, vds=1.0), "finger width = 0.999 is outside"),
    (dict(w=10.001, l=1.0, vgs=1.0, vds=1.0), "finger width = 10.001 is outside"),
    (dict(w=3.6, l=1.0, vgs=1.0, vds=1.0, fingers=4), "finger width = 0.9 is outside"),
    (dict(w=10.0, l=1.0, vgs=1.0, vds=1.0, fingers=0), "not a count of fingers"),
    (dict(w=10.0, l=1.0, vgs=float("nan"), vds=1.0), "VGS = nan is outside"),
])
def test_lookup_refuses_outside_the_table(query, message):
    with pytest.raises(ToolError, match=message):
        nfet().point(**query)


def test_diode_and_current_lookups_refuse_outside_the_table():
    table = nfet()
    with pytest.raises(ToolError, match="VGS of a diode = 0 is outside"):
        table.diode(10.0, 1.0, 0.0)
    largest = table.point(10.0, 1.0, 2.5, 1.0)["id"]
    assert table.vgs_at(largest * 0.999, 10.0, 1.0, vds=1.0) < 2.5
    with pytest.raises(ToolError, match="outside the table"):
        table.vgs_at(largest * 1.001, 10.0, 1.0, vds=1.0)
    with pytest.raises(ToolError, match="outside the table"):
        table.vgs_at(1e-30, 10.0, 1.0, vds=1.0)
    with pytest.raises(ToolError, match="outside the table"):
        table.vgs_at(-1e-9, 10.0, 1.0)


def test_vgs_at_inverts_the_current():
    table = nfet()
    for current in (1e-10, 1e-8, 1e-6):
        vgs = table.vgs_at(current, 10.0, 2.0, vds=1.0, vsb=0.6)
        assert table.point(10.0, 2.0, vgs, 1.0, vsb=0.6)["id"] == pytest.approx(current, rel=1e-3)


# Inputs that must stop the step
def test_missing_model_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(ToolError, match="no model file"):
        tables.build(kits.SKY130, limits("sky130"), tmp_path / "tables")


def test_model_file_that_ngspice_cannot_find_fails(tmp_path):
    deck = "* missing library\n.lib /nowhere/sky130.lib.spice tt\nv1 a 0 1\nr1 a 0 1k\n.control\nop\n.endc\n.end\n"
    with pytest.raises(ToolError, match="ngspice"):
        ngspice.run(deck, tmp_path / "run", kits.SKY130.spiceinit())


def copy_runs(tmp_path):
    group = tables.groups(kits.SKY130)[0]
    runs = tmp_path / "tt"
    shutil.copytree(folder("sky130") / "runs" / "tt", runs)
    assert tables.read_group(runs, group)[1]["id"].shape == (3, 5, 6, 8, 101)
    return runs, group, runs / group["runs"][3]["file"]


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines.__setitem__(5, lines[5].replace("e-", "x-", 1)), ":6: cannot read"),
    (lambda lines: lines.__setitem__(7, lines[7] + " 1.0"), ":8: cannot read"),
    (lambda lines: lines.__setitem__(9, " ".join(lines[9].split()[:-1])), ":10: cannot read"),
    (lambda lines: lines.__setitem__(4, "Warning: a stray line"), ":5: cannot read"),
    (lambda lines: lines.pop(), "data rows, expected 101"),
    (lambda lines: lines.__setitem__(0, lines[0].replace("[gm]", "[gmbs]", 1)), ":1: expected the columns"),
])
def test_garbled_run_file_fails(tmp_path, change, message):
    runs, group, path = copy_runs(tmp_path)
    lines = path.read_text().splitlines()
    change(lines)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ToolError, match=message):
        tables.read_group(runs, group)


def test_missing_run_file_fails(tmp_path):
    runs, group, path = copy_runs(tmp_path)
    path.unlink()
    with pytest.raises(ToolError, match="ngspice wrote no"):
        tables.read_group(runs, group)


def test_missing_table_fails(tmp_path):
    with pytest.raises(ToolError, match="no table"):
        tables.Table.load(tmp_path, "nfet_g5v0d10v5", "tt")
    (tmp_path / "nfet_g5v0d10v5_tt.npz").write_text("not a table")
    with pytest.raises(ToolError, match="is not a device table"):
        tables.Table.load(tmp_path, "nfet_g5v0d10v5", "tt")
    with pytest.raises(ToolError, match="no mismatch table"):
        tables.avt(tmp_path, "nfet_g5v0d10v5")
    (tmp_path / "mismatch.json").write_text('{"nfet_g5v0d10v5": ')
    with pytest.raises(ToolError, match="is not a mismatch table"):
        tables.avt(tmp_path, "nfet_g5v0d10v5")
    (tmp_path / "mismatch.json").write_text('{"pfet_g5v0d10v5": {"avt_mv_um": 17.0}}')
    with pytest.raises(ToolError, match="has no mismatch slope of nfet_g5v0d10v5"):
        tables.avt(tmp_path, "nfet_g5v0d10v5")


@pytest.mark.parametrize("kit, extra, message", [
    ("nokit", [], "unknown kit 'nokit'"),
    ("sky130", [], "no model file"),
    ("sky130", ["--workers", "0"], "on 0 workers"),
])
def test_tables_step_exits_2(kit, extra, message, tmp_path):
    environment = {"PATH": "/usr/bin:/bin", "PDK_ROOT": str(tmp_path), "HOME": str(tmp_path)}
    done = subprocess.run([sys.executable, "-m", "walkchargesizer", "tables", "--kit", kit, "--build", str(tmp_path),
                           *extra], cwd=ROOT, capture_output=True, text=True, env=environment)
    print(done.stderr)
    assert done.returncode == 2
    assert message in done.stderr


# Hand calculation of the Pelgrom fit
def test_avt_fit_through_the_origin():
    sizes = [{"w_um": 1.0, "l_um": 1.0, "avt_mv_um": 10.0}, {"w_um": 2.0, "l_um": 2.0, "avt_mv_um": 12.0}]
    # sigma 10 mV at x = 1 and 6 mV at x = 0.5: slope (10 + 3) / (1 + 0.25) = 10.4
    assert tables.avt_fit(sizes) == pytest.approx(10.4)
    assert tables.avt_fit(sizes[::-1]) == pytest.approx(10.4)


# Second measurement of the CPU time that each run reports
def test_run_cpu_time_matches_the_children_total(tmp_path):
    deck = "* busy loop\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nlet n = 0\nwhile n < 20000\nlet n = n + 1\nend\n.endc\n.end\n"
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    _, cpu = ngspice.run(deck, tmp_path / "run", kits.SKY130.spiceinit())
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    total = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    print(f"run reports {cpu:.3f} s, children took {total:.3f} s")
    assert cpu > 0.2
    assert cpu == pytest.approx(total, rel=0.05)


def test_missing_mismatch_run_fails(tmp_path):
    with pytest.raises(ToolError, match="ngspice wrote no"):
        tables.read_mismatch(tmp_path, kits.SKY130)
