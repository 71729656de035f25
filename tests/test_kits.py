# The kit seam: roles, models, instance forms, mismatch parameters and ratings of each kit
import json
import math
import re
from pathlib import Path

import pytest

from walkchargesizer import cells, kits, tables
from walkchargesizer.errors import ToolError

ROOT = Path(__file__).resolve().parent.parent
KITS = (kits.SKY130, kits.SG13G2)


def test_roles_by_hand():
    assert [kits.SKY130.part(kits.SKY130.device(role)).model for role in ("nmos", "pmos", "native", "resistor")] == [
        "sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5", "sky130_fd_pr__nfet_05v0_nvt",
        "sky130_fd_pr__res_xhigh_po"]
    assert [kits.SG13G2.part(kits.SG13G2.device(role)).model for role in ("nmos", "pmos", "resistor")] == [
        "sg13_hv_nmos", "sg13_hv_pmos", "rhigh"]
    # The pump diode is whatever the supply study chose among the kit's ways
    assert kits.SG13G2.device("pump_diode", "sg13_lv_pmos") == "sg13_lv_pmos"


def test_instance_lines_by_hand():
    device = cells.Device("MX", "nmos", 20.0, 0.5, 2, "D", "G", "S", "B")
    assert kits.SKY130.instance_line(device) == "XMX D G S B sky130_fd_pr__nfet_g5v0d10v5 W=20.0 L=0.5 nf=2"
    assert kits.SG13G2.instance_line(device) == "XMX D G S B sg13_hv_nmos w=20.0u l=0.5u ng=2"
    resistor = cells.Device("RR", "resistor", 0.35, 1467.0, 1, "A", "", "B", "VSSQ")
    assert kits.SKY130.instance_line(resistor) == "XRR A B VSSQ sky130_fd_pr__res_xhigh_po w=0.35 l=1467.0"
    resistor = cells.Device("RR", "resistor", 0.5, 2628.4, 1, "A", "", "B", "VSSQ")
    assert kits.SG13G2.instance_line(resistor) == "XRR A B VSSQ rhigh w=0.5u l=2628.4u"


def test_ratings_and_longest_lengths_by_hand():
    # SkyWater SKY130 PDK documentation, Device Details: 5.5 V; SG13G2 Process Specification,
    # sections 2.1 to 2.5: 1.65 V thin, 3.3 V thick
    assert kits.SKY130.part(kits.SKY130.device("pmos")).rating_v == 5.5
    assert kits.SG13G2.part("sg13_lv_pmos").rating_v == 1.65
    assert kits.SG13G2.part(kits.SG13G2.device("nmos")).rating_v == 3.3
    # each rating cites its document and section
    assert kits.SG13G2.part("sg13_lv_pmos").rating_source == "SG13G2 Process Specification, sections 2.1 and 2.2"
    assert all(part.rating_source for kit in KITS for part in kit.parts)
    assert kits.SKY130.longest_um("nmos", "pmos") == 20.0
    assert kits.SG13G2.longest_um("nmos", "pmos") == 10.0


def test_mismatch_parameters_read_from_the_model_files():
    assert kits.SKY130.mismatch_parameters("nfet_g5v0d10v5") == ("sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5",)
    assert kits.SKY130.mismatch_parameters("pfet_g5v0d10v5") == ("sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5",)
    assert kits.SG13G2.mismatch_parameters("sg13_hv_pmos") == tuple(
        f"sg13g2_hv_pmos_{name}_mm" for name in ("delvto", "factuo", "dw", "dl"))


def parameter_value(kit, device, name):
    """The value that the kit's model files give one mismatch parameter."""
    folder = kit.present_model_files()[0].parent
    for path in sorted(folder.rglob("*")):
        if path.suffix in (".spice", ".lib") and path.is_file():
            found = re.search(rf"\b{re.escape(name)}\s*=\s*([-+0-9.eE]+)", path.read_text(errors="replace"))
            if found:
                return float(found.group(1))
    pytest.fail(f"no value of {name} in the files of kit {kit.name}")


@pytest.mark.parametrize("kit, device, threshold", [
    (kits.SKY130, "nfet_g5v0d10v5", "sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5"),
    (kits.SKY130, "pfet_g5v0d10v5", "sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5"),
    (kits.SG13G2, "sg13_hv_nmos", "sg13g2_hv_nmos_delvto_mm"),
    (kits.SG13G2, "sg13_hv_pmos", "sg13g2_hv_pmos_delvto_mm"),
], ids=lambda value: value if isinstance(value, str) else value.tag)
def test_threshold_slope_against_the_tables(kit, device, threshold):
    # hand: the threshold slope is one device's sigma times sqrt(WL), so a pair's slope is
    # sqrt(2) times it; the tables' slope from 60 pairs must lie within 15%, which a factor of
    # sqrt(2) or a parameter of the wrong device would break
    folder = ROOT / "build" / kit.tag / "tables"
    if not (folder / "mismatch.json").is_file():
        pytest.fail(f"no tables under {folder}: run make tables KIT={kit.tag}")
    assert threshold in kit.mismatch_parameters(device)
    slope = math.sqrt(2) * parameter_value(kit, device, threshold) * 1000
    measured = tables.avt(folder, device)
    print(f"{kit.tag} {device}: sqrt(2) x {threshold} = {slope:.2f} mV um, tables {measured:.2f} mV um")
    assert measured == pytest.approx(slope, rel=0.15)


def built_sizes(kit):
    path = ROOT / "build" / kit.tag / "sizes.json"
    if not path.is_file():
        pytest.fail(f"no sizes at {path}: run make sizes KIT={kit.tag}")
    return json.loads(path.read_text())


@pytest.mark.parametrize("kit", KITS, ids=lambda kit: kit.tag)
def test_every_model_of_the_cells_is_in_the_kit_model_files(kit):
    sizes = built_sizes(kit)
    models = {kit.part_of(device).model for name in kit.cells for device in cells.CELLS[name](sizes).devices()}
    folder = kit.present_model_files()[0].parent
    text = "\n".join(path.read_text(errors="replace") for path in folder.rglob("*")
                     if path.suffix in (".spice", ".lib") and path.is_file())
    print(kit.tag, sorted(models))
    for model in models:
        assert re.search(rf"^\.subckt\s+{re.escape(model)}\s", text, re.MULTILINE | re.IGNORECASE), model


def test_a_role_that_a_kit_lacks_fails_with_its_name():
    with pytest.raises(ToolError, match="kit ihp-sg13g2 has no substrate native NMOS"):
        kits.SG13G2.instance_line(cells.Device("MS", "native", 1.0, 20.0, 1, "D", "G", "S", "B"))
    with pytest.raises(ToolError, match="no role 'diode'"):
        kits.SKY130.device("diode")
    with pytest.raises(ToolError, match="no pump diode 'sg13_lv_pmos'"):
        kits.SKY130.device("pump_diode", "sg13_lv_pmos")


def test_shared_code_names_no_kit_device():
    # Every model name, kit name and branch on a kit lives in kits.py; the Magic templates are
    # the SKY130 layout writer's own
    pattern = re.compile(r"sky130_fd_pr|nfet_|pfet_|sg13_(hv|lv)|ihp-sg13g2|xhigh|\b(name|tag) == \"")
    found = []
    for path in sorted((ROOT / "walkchargesizer").glob("*.py")) + sorted((ROOT / "benches").glob("*.py")):
        if path.name == "kits.py":
            continue
        for number, line in enumerate(path.read_text().splitlines(), start=1):
            if pattern.search(line):
                found.append(f"{path.name}:{number}: {line.strip()}")
    assert not found, "\n".join(found)


def test_sg13g2_resistor_corners():
    # the specification's res corner picks the section of cornerRES.lib; none is typical
    lines = kits.SG13G2.corner_models({"process": "ss", "res": "wcs"})
    assert lines[-1].endswith("cornerRES.lib res_wcs")
    assert kits.SG13G2.corner_models({"process": "tt", "res": "nom"})[-1].endswith("res_typ")
    with pytest.raises(ToolError, match="unknown res corner"):
        kits.SG13G2.corner_models({"process": "tt", "res": "nokit"})
