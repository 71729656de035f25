# The end of a transient run

# Import nothing outside the standard library and errors.py here: signoff runs the pause bench's
# command, which reads this module, with the system's Python
import math
import re

from .errors import ToolError

# What ngspice prints when it gives a transient up before its stop time: the step that fell below
# its least, the analysis that it then aborts, and a run that it interrupts
STOPPED = re.compile(r"timestep too small|simulation\(s\) aborted|simulation interrupted", re.IGNORECASE)
# The time in ngspice's message where it stopped a run
STOP_TIME = re.compile(r"time = ([^,\s]+)")
# Every transient bench ends its control block with: let run_end_s = vecmax(time), print run_end_s
RUN_END = re.compile(r"^run_end_s = (.*)$", re.MULTILINE)
# ngspice prints the time with six significant digits, so a stop of 27 s reads back to 1e-5 s
END_TOLERANCE_S = 1e-5


def stop_message(text):
    """ngspice's own words where it gave a run up, or None. ngspice prints them on the line of its
    progress report, so the line is cut at the message."""
    for line in text.splitlines():
        found = STOPPED.search(line)
        if found:
            return line[found.start():].strip()
    return None


def check(text, stop_s, where="run.log"):
    """The time at which a transient ended; a run that ngspice gave up fails with ngspice's own
    message, and so does a missing, repeated or garbled run_end_s, or an end short of stop_s."""
    said = stop_message(text)
    if said:
        raise ToolError(f"ngspice stopped the transient before its stop time {stop_s:g} s: {said} (see {where})")
    found = RUN_END.findall(text)
    if len(found) != 1:
        raise ToolError(f"the run printed run_end_s {len(found)} times, not once (see {where})")
    try:
        end = float(found[0].strip())
    except ValueError:
        end = math.nan
    if not math.isfinite(end):
        raise ToolError(f"the run printed run_end_s = {found[0].strip()}, not a number (see {where})")
    if abs(end - stop_s) > END_TOLERANCE_S * max(1.0, stop_s):
        raise ToolError(f"the transient ended at {end:g} s, not at its stop time {stop_s:g} s (see {where})")
    return end


def check_echoes(spiceinit, text, where):
    """Fail where the log lacks a line that the start-up file echoes, such as the marker of the
    limited model: ngspice then read another start-up file, or stopped before it ran."""
    said = {line.strip() for line in text.splitlines()}
    for line in spiceinit.splitlines():
        words = line.split(maxsplit=1)
        if words[:1] == ["echo"] and len(words) == 2 and words[1].strip() not in said:
            raise ToolError(f"the log lacks the start-up file's line '{words[1].strip()}', so ngspice did not "
                            f"load the start-up file written for the run, see {where}")


def stop_time(said):
    """The time at which ngspice stopped a run, from its message."""
    found = STOP_TIME.search(said or "")
    try:
        value = float(found.group(1)) if found else math.nan
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise ToolError(f"ngspice's message gives no time: {said!r}")
    return value
