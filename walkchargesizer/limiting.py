# Newton-limited copy of a kit's Verilog-A transistor model
import dataclasses
import hashlib
import shutil
import subprocess
from pathlib import Path

from .errors import ToolError

# The compilers that the kit's own compile script tries, in its order, and its flags for a
# generic target
COMPILERS = ("openvaf-r", "openvaf")
FLAGS = ("-D__NGSPICE__", "--target_cpu", "generic")
# Echoed by the transient start-up file once the copy is loaded, and looked for in every log
MARKER = "walkchargesizer: Newton-limited model loaded"


@dataclasses.dataclass(frozen=True)
class Edit:
    """One exact replacement in a file of the model's source."""
    file: str
    old: str
    new: str


@dataclasses.dataclass(frozen=True)
class Limited:
    """A kit's model to copy and limit: its source folder under PDK_ROOT, the top file to compile,
    the edits, the compiled library that the copy replaces in the kit's start-up file, the
    name of the copy's library, and the devices (name, width um, length um) whose drain current
    the DC check holds to the kit's model."""
    source: str
    top: str
    edits: tuple
    replaces: str
    library: str
    devices: tuple = ()


@dataclasses.dataclass(frozen=True)
class Candidate:
    """One limiter of the study: its edits, and the ngspice options that its decks add."""
    name: str
    summary: str
    edits: tuple
    options: str = ""


def apply(text, edit):
    """The text with one edit made; the old text must be there exactly once."""
    found = text.count(edit.old)
    if found != 1:
        first = edit.old.strip().splitlines()[0]
        raise ToolError(f"{edit.file}: the text to limit ('{first.strip()}' ...) is there {found} times, "
                        f"not once; the kit's model source has changed")
    return text.replace(edit.old, edit.new)


def compiler():
    for name in COMPILERS:
        path = shutil.which(name)
        if path:
            return path
    raise ToolError(f"no Verilog-A compiler: install {' or '.join(COMPILERS)}")


def source_folder(limited, pdk_root):
    folder = Path(pdk_root) / limited.source
    if not (folder / limited.top).is_file():
        raise ToolError(f"no model source {folder / limited.top} (check PDK_ROOT)")
    return folder


def build(limited, pdk_root, folder):
    """Copy the model's source into folder, limit it and compile it; returns the library's path."""
    source = source_folder(limited, pdk_root)
    copy = Path(folder) / "source"
    if copy.exists():
        shutil.rmtree(copy)
    shutil.copytree(source, copy)
    for path in copy.iterdir():
        path.chmod(0o644)

    # Make every edit before writing any, so that a failed edit leaves no half-limited copy
    texts = {}
    for edit in limited.edits:
        texts[edit.file] = apply(texts.get(edit.file) or (copy / edit.file).read_text(), edit)
    for name, text in texts.items():
        (copy / name).write_text(text)

    library = Path(folder) / limited.library
    library.unlink(missing_ok=True)
    command = [compiler(), *FLAGS, "-o", str(library.resolve()), limited.top]
    done = subprocess.run(command, cwd=copy, capture_output=True, text=True)
    if done.returncode != 0 or not library.is_file():
        raise ToolError(f"{' '.join(command)} failed with {done.returncode}: {(done.stdout + done.stderr)[-2000:]}")
    (Path(folder) / "digest").write_text(digest(limited, copy) + "\n")
    return library


def digest(limited, copy):
    """SHA-256 of the limited source and the compile flags, which name the copy in reports."""
    hashed = hashlib.sha256(" ".join(FLAGS).encode())
    for path in sorted(Path(copy).iterdir()):
        hashed.update(path.name.encode() + b"\0" + path.read_bytes())
    return hashed.hexdigest()


def osdi_path(line):
    """The library that a start-up file's osdi line loads, unquoted, or None for any other line."""
    words = line.split(maxsplit=1)
    if words[:1] != ["osdi"] or len(words) < 2:
        return None
    return words[1].strip().strip("'\"")


def libraries(start_up_text, variables):
    """The compiled libraries that a start-up file loads, with $PDK_ROOT and $PDK taken from
    variables; a library that is not there fails."""
    found = []
    for line in start_up_text.splitlines():
        text = osdi_path(line)
        if text is None:
            continue
        for name in ("PDK_ROOT", "PDK"):
            text = text.replace(f"${name}", variables.get(name, f"${name}"))
        path = Path(text)
        if not path.is_file():
            raise ToolError(f"the start-up file loads {path}, which is not there")
        found.append(path)
    return found


def start_up(kit_text, limited, folder):
    """The kit's start-up file with the copy loaded in place of the library that it replaces,
    then the marker echoed."""
    library = Path(folder) / limited.library
    if not library.is_file():
        raise ToolError(f"no limited model at {library}: run make model first")
    lines = kit_text.splitlines()
    found = [index for index, line in enumerate(lines)
             if (osdi_path(line) or "").endswith("/" + limited.replaces)]
    if len(found) != 1:
        raise ToolError(f"the kit's start-up file loads {limited.replaces} {len(found)} times, not once")
    lines[found[0]:found[0] + 1] = [f"osdi '{library.resolve()}'", f"echo {MARKER}"]
    return "\n".join(lines) + "\n"
