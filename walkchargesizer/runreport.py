# Reports of transient runs: a line a run, ngspice's message under a stopped one
import math
from pathlib import Path

from .errors import ToolError


def cell(value, digits):
    """A figure as the report prints it; a missing one is a dash."""
    return "-" if value is None or (isinstance(value, float) and math.isnan(value)) else f"{value:.{digits}f}"


def model_line(kit, sizes_path):
    """The header line that names the transistor models of the runs, so that a report made on
    another model shows as stale."""
    return f"# model {kit.model_digest(Path(sizes_path).parent)}"


def write(path, header, kit, count_name, columns, lines, fields=()):
    """The report: its header, the kit, any (name, value) fields, the count of runs, the column
    names and the run lines."""
    text = [*header, "", f"kit {kit.tag}", *(f"{name} {value}" for name, value in fields),
            f"{count_name} {sum(1 for line in lines if not line.startswith('stopped'))}",
            "", "# " + " ".join(columns), *lines, "", "end"]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(text) + "\n")


def number(text, name, where):
    try:
        value = float(text)
    except ValueError:
        raise ToolError(f"{where}: {name} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise ToolError(f"{where}: {name} {text!r} is not a finite number")
    return value


def read(path, what, count_name, columns, numeric, key_of):
    """The kit and the run lines of a report that write wrote, as {key: row} with the numeric
    columns as numbers (None for a dash); a garbled, repeated or missing line, a finished word
    other than yes or no, or a report cut short, fails."""
    kit, _, rows = read_fields(path, what, count_name, columns, numeric, key_of)
    return kit, rows


def read_fields(path, what, count_name, columns, numeric, key_of, fields=()):
    """As read, with the values of the named one-word fields, each of which must be there once."""
    path = Path(path)
    if not path.is_file():
        raise ToolError(f"no {what} report at {path}")
    rows, declared, ended, kit, values = {}, None, False, None, {}
    for index, line in enumerate(path.read_text().splitlines(), start=1):
        where = f"{path}:{index}"
        words = line.split()
        if not words or line.startswith("#") or words[0] == "stopped":
            continue
        if ended:
            raise ToolError(f"{where}: a line after end")
        if words == ["end"]:
            ended = True
        elif words[0] == "kit" and len(words) == 2:
            kit = words[1]
        elif words[0] in fields and len(words) == 2:
            if words[0] in values:
                raise ToolError(f"{where}: {words[0]} twice")
            values[words[0]] = words[1]
        elif words[0] == count_name and len(words) == 2 and words[1].isdigit():
            declared = int(words[1])
        elif len(words) == len(columns):
            row = dict(zip(columns, words))
            key = key_of(row)
            if key in rows:
                raise ToolError(f"{where}: {key} twice")
            if "finished" in row and row["finished"] not in ("yes", "no"):
                raise ToolError(f"{where}: finished is {row['finished']!r}, not yes or no")
            for name in numeric:
                row[name] = None if row[name] == "-" else number(row[name], name, where)
            rows[key] = row
        else:
            raise ToolError(f"{where}: cannot read '{line.strip()}'")
    if not ended:
        raise ToolError(f"{path} is cut short: no end line")
    if kit is None or declared is None:
        raise ToolError(f"{path} names no kit or no count of {count_name}")
    missing = [name for name in fields if name not in values]
    if missing:
        raise ToolError(f"{path} names no {', '.join(missing)}")
    if declared != len(rows):
        raise ToolError(f"{path} declares {declared} {count_name} and holds {len(rows)}")
    return kit, values, rows
