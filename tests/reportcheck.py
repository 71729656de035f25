# Shared check of a report reader: garbled texts and a missing file must fail
import pytest

from walkchargesizer.errors import ToolError


def refuses(read, folder, texts, name):
    """read(path) fails on each of texts ({what: text}) and on a missing file, whose message names
    the report."""
    for what, text in texts.items():
        print(f"report: a report with a bad {what} must fail")
        path = folder / "bad.txt"
        path.write_text(text)
        with pytest.raises(ToolError):
            read(path)
    with pytest.raises(ToolError, match=f"no {name} report"):
        read(folder / "missing.txt")


def run_row(figures, finished, cpu_s, stop_s, **key):
    """One run as a block study's runner gives it to write_report: key fields, CPU time, whether it
    finished, and the figures of a finished run or ngspice's message of a stopped one."""
    return {**key, "cpu_s": cpu_s if finished else float("nan"), "finished": finished,
            "said": None if finished else f"Timestep too small; time = {stop_s}",
            **({"figures": figures} if finished else {})}
