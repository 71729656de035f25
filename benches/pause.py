#!/usr/bin/env python3
# Pause bench for signoff
import json
import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from walkchargesizer import kits, pausedeck, runend  # noqa: E402  (standard library only)

BENCH = Path("benches/pause.sp")


def main():
    try:
        kit = kits.bench_kit(sys.argv[1:], "pause")
    except kits.ToolError as error:
        sys.exit(str(error))
    build = Path(f"build/{kit.tag}")
    sizes_path = build / "sizes.json"
    netlists = build / "netlists"
    corner = os.environ["SIGNOFF_CORNER"]
    try:
        sizes = json.loads(sizes_path.read_text())
        lines = pausedeck.parameters(sizes, corner)
        start_up = kit.transient_spiceinit(build)
    except (FileNotFoundError, KeyError, json.JSONDecodeError, kits.ToolError) as error:
        sys.exit(f"pause: no pause rails for {corner} in {sizes_path} or no transient model ({error}); "
                 f"run make pumps KIT={kit.tag}")

    # signoff hands the bench only its own cell, comp1; the others have no layout yet, so their
    # schematic netlists, the ones that signoff holds them to, come straight from the build
    includes = [f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}"]
    for cell in pausedeck.CELLS:
        if cell == "comp1":
            continue
        path = netlists / f"{cell}.spice"
        if not path.is_file():
            sys.exit(f"pause: no {cell} netlist at {path}; run make netlists KIT={kit.tag}")
        includes.append(f".include {path.resolve()}")
    title, _, body = BENCH.read_text().partition("\n")
    deck = "\n".join([title, *includes, *lines, body])

    folder = Path(os.environ["SIGNOFF_DIR"])
    (folder / "pause.sp").write_text(deck)
    # ngspice reads the run folder's start-up file first, and on SG13G2 it loads the limited model
    (folder / ".spiceinit").write_text(start_up)
    print(f"pause: {corner}, rails preset from the sizes, {pausedeck.PAUSE_REST_S} s at rest, "
          f"{pausedeck.PAUSE_CYCLES} cycles after the restart", flush=True)
    done = subprocess.run(["ngspice", "-b", "pause.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, **kit.environment()))
    print(done.stdout)
    try:
        runend.check_echoes(start_up, done.stdout, folder / "pause.sp")
        runend.check(done.stdout, pausedeck.PAUSE_REST_S + pausedeck.PAUSE_CYCLES / 8, folder / "pause.sp")
    except kits.ToolError as error:
        sys.exit(f"pause: {error}")
    if done.returncode != 0 or "error" in done.stdout.lower():
        sys.exit(f"pause: ngspice exited with {done.returncode} or reported an error")


if __name__ == "__main__":
    main()
