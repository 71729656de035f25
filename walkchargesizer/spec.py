# Target table: the specification's limits file
import dataclasses
import tomllib
from pathlib import Path

from .errors import ToolError


@dataclasses.dataclass(frozen=True)
class Limits:
    path: str
    kit: str
    corners: dict
    rows: dict

    def vdd(self, corner):
        return self.corners[corner]["vdd"]


def load(path):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise ToolError(f"no limits file at {path}") from None
    except tomllib.TOMLDecodeError as error:
        raise ToolError(f"{path} is not valid TOML: {error}") from None
    try:
        corners = {c["name"]: {"vdd": float(c["vdd"]), "temp": float(c["temp"]), "process": c["process"],
                               "res": c.get("res", "nom"), "cap": c.get("cap", "nom")}
                   for c in data["corner"]}
        rows = {row["name"]: row for row in data["spec"]}
        kit = data["kit"]
    except (KeyError, TypeError, ValueError) as error:
        raise ToolError(f"{path} lacks the kit, corners or rows of a limits file ({error!r})") from None
    if "tt" not in corners:
        raise ToolError(f"{path} has no typical corner tt")
    return Limits(str(path), kit, corners, rows)
