# The Newton-limited model copy: its edits, its build and the start-up files that load it
import shutil
from pathlib import Path

import pytest

from walkchargesizer import kits, limiting, runend, runreport
from walkchargesizer.errors import ToolError

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "sg13g2"
KIT = kits.kit("ihp-sg13g2")
EDIT = limiting.Edit("model.va", "x = V(a, b);\n", "x = $limit(V(a, b), \"limitlog\", 0.5);\n")
LIMITED = limiting.Limited("fake/model", "model.va", (EDIT,), "model.osdi", "model_limited.osdi")


def fake_source(root, text="module m;\nx = V(a, b);\nendmodule\n"):
    folder = Path(root) / "fake" / "model"
    folder.mkdir(parents=True)
    (folder / "model.va").write_text(text)
    return folder


def test_edit_needs_its_text_exactly_once():
    print("limiting: an edit whose text is missing or found twice must fail")
    assert limiting.apply("y = 1;\nx = V(a, b);\n", EDIT) == "y = 1;\nx = $limit(V(a, b), \"limitlog\", 0.5);\n"
    with pytest.raises(ToolError, match="0 times"):
        limiting.apply("y = 1;\n", EDIT)
    with pytest.raises(ToolError, match="2 times"):
        limiting.apply("x = V(a, b);\nx = V(a, b);\n", EDIT)


def test_kit_edits_apply_once_to_the_kit_source():
    source = limiting.source_folder(KIT.limited, kits.pdk_root())
    text = (source / "PSP103_module.include").read_text()
    for edit in KIT.limited.edits:
        text = limiting.apply(text, edit)
    assert text.count("$limit(") == 5
    assert text.count('"limitlog", 0.5') == 5
    assert text.count('analysis("ic")') == 1


def test_each_candidate_edits_the_kit_source_and_one_is_the_build():
    source = limiting.source_folder(KIT.limited, kits.pdk_root())
    text = (source / "PSP103_module.include").read_text()
    for candidate in KIT.limiters:
        edited = text
        for edit in candidate.edits:
            edited = limiting.apply(edited, edit)
        assert edited.count("$limit(") == 5, candidate.name
    built = [c.name for c in KIT.limiters if c.edits == KIT.limited.edits and not c.options]
    assert built == ["limitlog_raw_start"]


def test_missing_source_fails(tmp_path):
    with pytest.raises(ToolError, match="no model source"):
        limiting.build(LIMITED, tmp_path, tmp_path / "out")


def test_failed_edit_writes_no_library(tmp_path):
    fake_source(tmp_path, "module m;\nendmodule\n")
    with pytest.raises(ToolError, match="0 times"):
        limiting.build(LIMITED, tmp_path, tmp_path / "out")
    assert not (tmp_path / "out" / LIMITED.library).exists()
    assert (tmp_path / "out" / "source" / "model.va").read_text() == "module m;\nendmodule\n"


def test_missing_compiler_fails(tmp_path, monkeypatch):
    fake_source(tmp_path)
    monkeypatch.setattr(limiting.shutil, "which", lambda name: None)
    with pytest.raises(ToolError, match="no Verilog-A compiler"):
        limiting.build(LIMITED, tmp_path, tmp_path / "out")


def test_compiler_error_fails(tmp_path):
    # The fake source is no Verilog-A module, so the compiler refuses it
    fake_source(tmp_path)
    with pytest.raises(ToolError, match="failed"):
        limiting.build(LIMITED, tmp_path, tmp_path / "out")


def test_digest_follows_the_source(tmp_path):
    first = fake_source(tmp_path / "a")
    second = fake_source(tmp_path / "b", "module m;\nx = V(a, c);\nendmodule\n")
    assert limiting.digest(LIMITED, first) == limiting.digest(LIMITED, first)
    assert limiting.digest(LIMITED, first) != limiting.digest(LIMITED, second)


def test_start_up_replaces_the_kit_library_and_echoes_the_marker():
    text = KIT.transient_spiceinit(BUILD)
    lines = text.splitlines()
    assert not any(line.split()[:1] == ["osdi"] and line.rstrip("'").endswith("/psp103.osdi") for line in lines)
    copy = [index for index, line in enumerate(lines) if KIT.limited.library in line]
    assert len(copy) == 1 and lines[copy[0] + 1] == f"echo {limiting.MARKER}"
    for kept in ("psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
        assert kept in text
    assert "set num_threads=1" in text


def test_start_up_without_the_copy_or_with_the_library_twice_fails(tmp_path):
    with pytest.raises(ToolError, match="make model"):
        KIT.transient_spiceinit(tmp_path)
    (tmp_path / "model").mkdir()
    (tmp_path / "model" / KIT.limited.library).write_text("")
    kit_text = KIT.spiceinit()
    line = next(line for line in kit_text.splitlines() if line.rstrip("'").endswith("/psp103.osdi"))
    with pytest.raises(ToolError, match="2 times"):
        limiting.start_up(kit_text + line + "\n", KIT.limited, tmp_path / "model")
    with pytest.raises(ToolError, match="0 times"):
        limiting.start_up(kit_text.replace(line, ""), KIT.limited, tmp_path / "model")


def test_sky130_transients_take_the_kit_start_up():
    assert kits.SKY130.transient_spiceinit(ROOT / "build" / "sky130") == kits.SKY130.spiceinit()
    assert kits.SKY130.model_digest(ROOT / "build" / "sky130") == "kit"


def test_log_must_hold_every_echoed_line():
    print("limiting: a log without the start-up file's marker must fail")
    start_up = f"set num_threads=1\necho {limiting.MARKER}\n"
    runend.check_echoes(start_up, f"Note: x\n{limiting.MARKER}\nrun_end_s = 1\n", "run.log")
    for log in ("run_end_s = 1\n", f"{limiting.MARKER[:-1]}\n", ""):
        with pytest.raises(ToolError, match="lacks"):
            runend.check_echoes(start_up, log, "run.log")


def test_tables_keep_the_kit_start_up_and_transients_take_the_copy():
    # The specification runs the SG13G2 tables with the kit's .spiceinit (design review entry 64)
    tables = sorted((BUILD / "tables" / "runs").glob("*/.spiceinit"))
    assert tables, "run make tables KIT=sg13g2 first"
    for path in tables:
        assert path.read_text() == KIT.spiceinit(), path
    pumps = sorted((BUILD / "pumps").glob("*/.spiceinit"))
    assert pumps, "run make pumps KIT=sg13g2 first"
    for path in pumps:
        assert path.read_text() == KIT.transient_spiceinit(BUILD), path


def test_model_step_builds_the_copy_from_the_kit(tmp_path):
    library = limiting.build(KIT.limited, kits.pdk_root(), tmp_path)
    assert library.is_file() and library.stat().st_size > 0
    assert (tmp_path / "digest").read_text().strip() == KIT.model_digest(BUILD)
    assert shutil.which("openvaf-r") or shutil.which("openvaf")


def test_libraries_expand_the_kit_variables_and_need_every_file(tmp_path):
    print("limiting: the libraries of a start-up file, with a missing one failing")
    (tmp_path / "kit" / "osdi").mkdir(parents=True)
    for name in ("a.osdi", "b.osdi"):
        (tmp_path / "kit" / "osdi" / name).write_text(name)
    text = "set num_threads=1\nosdi '$PDK_ROOT/$PDK/osdi/a.osdi'\n* osdi not a load\nosdi $PDK_ROOT/kit/osdi/b.osdi\n"
    found = limiting.libraries(text, {"PDK_ROOT": str(tmp_path), "PDK": "kit"})
    assert [path.name for path in found] == ["a.osdi", "b.osdi"]
    assert limiting.libraries("set num_threads=1\n", {}) == []
    with pytest.raises(ToolError, match="c.osdi, which is not there"):
        limiting.libraries(text + "osdi $PDK_ROOT/kit/osdi/c.osdi\n", {"PDK_ROOT": str(tmp_path), "PDK": "kit"})
    with pytest.raises(ToolError, match="not there"):
        limiting.libraries(text, {"PDK_ROOT": str(tmp_path)})


def test_kit_libraries_are_the_kit_compiled_models():
    found = limiting.libraries(KIT.spiceinit(), KIT.environment())
    assert "psp103.osdi" in [path.name for path in found]
    assert all(KIT.limited.library != path.name for path in found)
    assert limiting.libraries(kits.SKY130.spiceinit(), kits.SKY130.environment()) == []


@pytest.mark.parametrize("name", ["block", "cellsupply", "pause", "rating", "modelcheck"])
def test_committed_reports_ran_on_the_built_copy(name):
    # A report whose runs loaded another model is stale, so its header must name the build's copy
    print(f"limiting: reports/{name}_sg13g2.txt must name the model that make model builds")
    digest = (BUILD / "model" / "digest").read_text().strip()
    named = [line.split()[2] for line in (ROOT / "reports" / f"{name}_sg13g2.txt").read_text().splitlines()
             if line.startswith("# model ")]
    assert named == [digest], f"rerun make {name} KIT=sg13g2 on the copy that make model builds"


def test_model_line_names_the_digest_or_the_kit(tmp_path):
    (tmp_path / "model").mkdir()
    (tmp_path / "model" / "digest").write_text("abc123\n")
    assert runreport.model_line(KIT, tmp_path / "sizes.json") == "# model abc123"
    assert runreport.model_line(kits.SKY130, tmp_path / "sizes.json") == "# model kit"
