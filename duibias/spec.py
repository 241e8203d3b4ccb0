"""Reading and checking the specification files that sizing and rendering share."""

import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
GRID_UM = 0.005


class SpecError(ValueError):
    """A specification that can't be sized, with the field or equation at fault."""


@dataclass(frozen=True)
class Field:
    section: str
    key: str
    low: float
    high: float
    unit: str = ""
    whole: bool = False


def read_toml(path):
    path = Path(path)
    if not path.is_file():
        raise SpecError(f"{path}: no such specification file")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SpecError(f"{path}: not valid TOML ({error})") from None


def check_fields(spec, fields, where):
    for field in fields:
        name = f"{field.section}.{field.key}"
        section = spec.get(field.section)
        if not isinstance(section, dict) or field.key not in section:
            raise SpecError(f"{where}: {name} is missing")
        value = section[field.key]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise SpecError(f"{where}: {name} must be a number, not {value!r}")
        if field.whole and value != int(value):
            raise SpecError(f"{where}: {name} must be a whole number, not {value}")
        if value < field.low:
            raise SpecError(f"{where}: {name} = {value} {field.unit} is {field.low - value:.4g} {field.unit} "
                            f"under its least value {field.low}")
        if value > field.high:
            raise SpecError(f"{where}: {name} = {value} {field.unit} is {value - field.high:.4g} {field.unit} "
                            f"over its greatest value {field.high}")


def snap(value_um):
    return round(round(value_um / GRID_UM) * GRID_UM, 3)
