# Bad input stops the tool with a clear message
import json
import subprocess
import sys
from pathlib import Path


def run(*args, cwd=None):
    done = subprocess.run([sys.executable, "-m", "walkchargesizer", *args], capture_output=True, text=True, cwd=cwd)
    print(done.stdout, done.stderr)
    return done


def test_unknown_kit(tmp_path):
    done = run("sizes", "--kit", "nokit", "--build", str(tmp_path))
    assert done.returncode == 2
    assert "unknown kit 'nokit'" in done.stderr


def test_missing_sizes_file(tmp_path):
    done = run("netlists", "--build", str(tmp_path))
    assert done.returncode == 2
    assert "no sizes file" in done.stderr


def test_sizes_file_of_another_kit(tmp_path):
    (tmp_path / "sky130").mkdir()
    (tmp_path / "sky130" / "sizes.json").write_text(json.dumps({"kit": "ihp-sg13g2"}))
    done = run("layout", "--build", str(tmp_path))
    assert done.returncode == 2
    assert "not 'sky130'" in done.stderr


def test_garbled_sizes_file(tmp_path):
    (tmp_path / "sky130").mkdir()
    (tmp_path / "sky130" / "sizes.json").write_text("{ not json")
    done = run("netlists", "--build", str(tmp_path))
    assert done.returncode == 2
    assert "is not a sizes file" in done.stderr


def test_garbled_limits_file(tmp_path):
    limits = tmp_path / "garbled.limits.toml"
    limits.write_text('kit = "sky130"\n[[corner]\nname = tt\n')
    done = run("sizes", "--limits", str(limits), "--build", str(tmp_path))
    assert done.returncode == 2
    assert "is not valid TOML" in done.stderr


def test_limits_file_without_corners(tmp_path):
    limits = tmp_path / "bare.limits.toml"
    limits.write_text('kit = "sky130"\n')
    done = run("sizes", "--limits", str(limits), "--build", str(tmp_path))
    assert done.returncode == 2
    assert "lacks the kit, corners or rows" in done.stderr


def test_missing_limits_file(tmp_path):
    done = run("sizes", "--limits", str(tmp_path / "none.toml"), "--build", str(tmp_path))
    assert done.returncode == 2
    assert "no limits file" in done.stderr


def test_known_kit_not_laid_out_yet(tmp_path):
    done = run("layout", "--kit", "ihp-sg13g2", "--build", str(tmp_path))
    assert done.returncode == 2
    assert "not built yet" in done.stderr


def test_sizes_step_needs_the_tables(tmp_path):
    done = run("sizes", "--build", str(tmp_path))
    assert done.returncode == 2
    assert "run the tables step first" in done.stderr


def test_sizes_step_writes_a_sizes_file(tmp_path):
    tables = Path(__file__).resolve().parent.parent / "build" / "sky130" / "tables"
    assert (tables / "build.json").is_file(), "build the SKY130 tables first (make tables)"
    (tmp_path / "sky130").mkdir()
    (tmp_path / "sky130" / "tables").symlink_to(tables)
    done = run("sizes", "--build", str(tmp_path))
    assert done.returncode == 0
    sizes = json.loads((tmp_path / "sky130" / "sizes.json").read_text())
    assert sizes["kit"] == "sky130" and "comp1" in sizes and "switch_p" in sizes
    assert sizes["quadrupler"]["way"] == sizes["supply"]["chosen"]
    assert set(sizes["rails"]) == {"tt", "ss_cold", "ff_hot"}
