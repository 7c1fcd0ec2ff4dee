"""A corner with its temperature, supply or passives moved, for runs between the sign-off corners."""

import math
import os
import re
from dataclasses import dataclass, field

from heath import spice

KEYS = ("temp", "vdd", "rscale", "cscale", "cwire")


class ConditionError(ValueError):
    pass


@dataclass(frozen=True)
class Condition:
    corner: str | None = None
    overrides: dict = field(default_factory=dict)

    def __post_init__(self):
        for key, value in self.overrides.items():
            if key not in KEYS:
                raise ConditionError(f"cannot override {key!r}; overrides are {', '.join(KEYS)}")
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ConditionError(f"override {key} must be a finite number, not {value!r}")
        if self.overrides and self.corner is None and os.environ.get("SIGNOFF_HEADER"):
            # signoff moves a corner by its own --at option; a second route would hide which one won
            raise ConditionError("under signoff, overrides come from --at, not from the bench")

    def header(self):
        params = {key: value for key, value in self.overrides.items() if key != "temp"}
        text = spice.corner_header(self.corner, params or None)
        if "temp" in self.overrides:
            text, count = re.subn(r"^\.temp\s.*$", f".temp {self.overrides['temp']:g}", text, flags=re.MULTILINE)
            if count != 1:
                raise ConditionError(f"the corner header holds {count} .temp lines, not one")
        return text

    def values(self):
        return {**spice.corner_values(self.corner), **self.overrides}


def at(corner=None):
    """A Condition from a corner name, None (the corner in force) or a Condition."""
    if isinstance(corner, Condition):
        return corner
    if corner is not None and not isinstance(corner, str):
        raise ConditionError(f"a corner is a name or a Condition, not {corner!r}")
    return Condition(corner)
