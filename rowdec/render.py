import dataclasses
import math
from pathlib import Path

import jinja2

TEMPLATES = Path(__file__).parent / "templates"

_environment = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                                  keep_trailing_newline=True, trim_blocks=True, lstrip_blocks=True)


def _um(nanometres):
    """A length in nm as a SPICE value in um, exact to the nm."""
    return f"{nanometres / 1000:.3f}".rstrip("0").rstrip(".") + "u"


_environment.filters["um"] = _um


def render(template, **values):
    return _environment.get_template(template).render(**values)


def size(name, value, least=None, most=None):
    """A device size in um, checked as a positive finite number within bounds."""
    if isinstance(value, bool) or not isinstance(value, (int, float, str)):
        raise ValueError(f"size {name} must be a number of um, not {value!r}")
    try:
        number = float(value)
    except ValueError:
        raise ValueError(f"size {name} must be a number of um, not {value!r}") from None
    if not math.isfinite(number) or number <= 0:
        raise ValueError(f"size {name} must be a positive number of um, not {value!r}")
    if least is not None and number < least - 1e-9:
        raise ValueError(f"size {name} = {number:g} um is below the least {least:g} um")
    if most is not None and number > most + 1e-9:
        raise ValueError(f"size {name} = {number:g} um is above the most {most:g} um")
    return number


def nm(um):
    """um to a whole number of nm on the 5 nm grid, or an error."""
    value = round(um * 1000, 6)
    if value != round(value) or round(value) % 5:
        raise ValueError(f"{um:g} um is off the 5 nm grid")
    return int(round(value))


class Sizes:
    """Base of a cell's sizes dataclass: every field a width or length in um, checked against BOUNDS."""

    CELL = ""
    BOUNDS = {}

    @classmethod
    def of(cls, values):
        """The sizes from a mapping that must hold every size of the cell and nothing else."""
        if not isinstance(values, dict):
            raise ValueError(f"{cls.CELL} sizes must be a table of name = um, not {values!r}")
        names = [field.name for field in dataclasses.fields(cls)]
        if missing := [name for name in names if name not in values]:
            raise ValueError(f"{cls.CELL} sizes: missing {', '.join(missing)}")
        if unknown := sorted(set(values) - set(names)):
            raise ValueError(f"{cls.CELL} sizes: unknown size {', '.join(unknown)}")
        return cls(**values)

    def __post_init__(self):
        for field in dataclasses.fields(self):
            least, most = self.BOUNDS[field.name]
            value = size(field.name, getattr(self, field.name), least=least, most=most)
            nm(value)
            object.__setattr__(self, field.name, value)
