import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "measure"))

from wrdata import MeasureError  # noqa: E402

NAME = re.compile(r"^[a-z][a-z0-9_]*$")

# Parameters of model/daymux.va that a fit sets, in SI units
MODE_PARAMETERS = ("a0", "p1", "p2", "q2", "z1", "sr_up", "sr_down", "swing_low", "swing_high", "vos", "tau_wake",
                   "tau_off", "vwind")
SHARED_PARAMETERS = ("rsil", "rpd", "tsel", "cfit", "cout")
MODEL_PARAMETERS = tuple(f"{name}_{mode}" for name in MODE_PARAMETERS for mode in ("fast", "slow")) + SHARED_PARAMETERS


def write_params(path, values, comments=()):
    """Write one 'name = value' line a parameter, in SI units, after '#' comment lines."""
    lines = [f"# {comment}" for comment in comments]
    for name, value in values.items():
        if not NAME.match(name):
            raise MeasureError(f"parameter name {name!r} is not a lower-case identifier")
        value = float(value)
        if not math.isfinite(value):
            raise MeasureError(f"parameter {name} is not finite")
        lines.append(f"{name} = {value:.8g}")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def read_params(path, required=MODEL_PARAMETERS):
    """Read a params file; every name in required must be there."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: file not found")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        name, equals, value = (part.strip() for part in text.partition("="))
        if not equals or not NAME.match(name):
            raise MeasureError(f"{path.name}: line {number} is not 'name = value'")
        try:
            number_value = float(value)
        except ValueError:
            raise MeasureError(f"{path.name}: line {number} has no number") from None
        if not math.isfinite(number_value):
            raise MeasureError(f"{path.name}: line {number} is not finite")
        if name in values:
            raise MeasureError(f"{path.name}: {name} is given twice")
        values[name] = number_value
    missing = [name for name in required if name not in values]
    if missing:
        raise MeasureError(f"{path.name}: no {', '.join(missing)}")
    return values


def model_card(values, load=None):
    """The .model parameter list of daymux.va from a params dictionary, with the tester's capacitance if given."""
    missing = [name for name in MODEL_PARAMETERS if name not in values]
    if missing:
        raise MeasureError(f"no value for {', '.join(missing)}")
    lines = [f"+ {name}={float(values[name]):.8g}" for name in MODEL_PARAMETERS]
    if load is not None:
        if not load > 0:
            raise MeasureError(f"load {load} F is not a capacitance")
        lines.append(f"+ cload={float(load):.8g}")
    return "\n".join(lines)
