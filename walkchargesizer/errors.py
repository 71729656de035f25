# Errors that stop the tool


class ToolError(Exception):
    """A problem in the input or the tools, reported to the user in one message."""
