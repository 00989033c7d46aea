# ------------------------------------------------------------------------------
# parameters.py     type and sign checks of primitive parameters
# ------------------------------------------------------------------------------

import math
import numbers


def _pairs(values):
    # a list of pairs keeps two entries of the same label apart
    return values.items() if isinstance(values, dict) else values


def sizes(error, owner, values):
    """Raise error unless every value is a finite number above zero.

    values is a dict or a list of (label, value) pairs.
    """
    for label, value in _pairs(values):
        number = isinstance(value, numbers.Real) and not isinstance(value, bool)
        if not number or not math.isfinite(value) or value <= 0:
            raise error(f"{owner}: {label} must be a positive number, not {value!r}")


def is_count(value, least=1):
    return isinstance(value, int) and not isinstance(value, bool) and value >= least


def counts(error, owner, values, least=1, wanted=None):
    """Raise error unless every value is a whole number of at least least.

    wanted names the rule in the message when it is narrower than that.
    """
    if wanted is None:
        wanted = "a positive whole number" if least == 1 else \
            f"a whole number of at least {least}"
    for label, value in _pairs(values):
        if not is_count(value, least):
            raise error(f"{owner}: {label} must be {wanted}, not {value!r}")


def records(error, owner, items, fields, what):
    """Raise error unless items is a tuple or list of tuples of len(fields)."""
    if not isinstance(items, (tuple, list)):
        raise error(f"{owner}: {what} must be a tuple, not {items!r}")
    for item in items:
        if not isinstance(item, (tuple, list)) or len(item) != len(fields):
            raise error(f"{owner}: {what} entry {item!r} is not "
                        f"({', '.join(fields)})")
