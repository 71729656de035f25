# Errors that stop the tool
import json
from pathlib import Path


class ToolError(Exception):
    """A problem in the input or the tools, reported to the user in one message."""


def read_json(path, what, step):
    """A JSON file that an earlier step wrote, or an error that names that step."""
    try:
        return json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise ToolError(f"no {what} at {path}: run the {step} step first (make {step})") from None
    except json.JSONDecodeError as error:
        raise ToolError(f"{path} is not a {what}: {error}") from None
