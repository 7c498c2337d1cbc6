# ======================================================================
#  exceptions.py  input and feasibility errors with exit codes
# ======================================================================


class InputError(Exception):
    """A missing, unknown or out-of-range input; the command exits 2."""

    exit_code = 2


class InfeasibleError(Exception):
    """A budget or headroom that no size can meet; the command exits 3."""

    exit_code = 3


class ToolError(Exception):
    """A tool that is missing, crashed or wrote no result; the command exits 1."""

    exit_code = 1
