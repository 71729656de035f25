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
