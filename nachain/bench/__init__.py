"""Cell testbenches that signoff runs at each corner on the extracted netlist."""

import math
import os

# Each bench's settings, from its option or else from signoff's environment
VARIABLES = {
    "netlist": "SIGNOFF_NETLIST",
    "header": "SIGNOFF_HEADER",
    "corner": "SIGNOFF_CORNER",
    "vdd": "SIGNOFF_VDD",
    "out_dir": "SIGNOFF_DIR",
}


class BenchError(RuntimeError):
    """The bench could not produce a trustworthy figure."""


def settings(arguments):
    """The options of VARIABLES, each taken from its environment variable where not given."""
    return {key: getattr(arguments, key) or os.environ.get(variable)
            for key, variable in VARIABLES.items()}


def require(given, keys):
    """BenchError naming each of keys that given lacks, with its option and variable."""
    if missing := [f"--{key.replace('_', '-')} or ${VARIABLES[key]}"
                   for key in keys if not given[key]]:
        raise BenchError(f"not given: {', '.join(missing)}")


def positive(text, what):
    """A finite positive number from an option's text, or BenchError."""
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise BenchError(f"{what} {text!r} is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise BenchError(f"{what} {text!r} is not a positive number")
    return value
