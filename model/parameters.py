import json
import math
from pathlib import Path

BANDS = ("band0", "band1", "band2", "band3")
MODES = ("x10", "x14")
BETA_FREQUENCIES = ("200", "280")
STRENGTHS = 4
LADDER_CODES = 128
DELAYS = (
    "receiver", "injector", "pulse_width", "tap_path", "divider",
    "detector", "detector_offset", "level_shift", "output",
)

PLACEHOLDER_FILE = Path(__file__).with_name("placeholder.json")


class ParameterError(ValueError):
    pass


def _number(value, where, positive=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParameterError(f"{where} is not a number: {value!r}")
    if not math.isfinite(value):
        raise ParameterError(f"{where} is not finite")
    if positive and value <= 0:
        raise ParameterError(f"{where} must be positive")
    return float(value)


def _section(data, key, kind, where="parameters"):
    if key not in data:
        raise ParameterError(f"{where} has no {key}")
    if not isinstance(data[key], kind):
        raise ParameterError(f"{where}.{key} has the wrong type")
    return data[key]


def validate(data):
    """Check a parameter set and return it with every number as a float."""
    if not isinstance(data, dict):
        raise ParameterError("parameters must be a JSON object")
    result = {}

    # tuning points per band
    tuning = _section(data, "tuning", dict)
    result["tuning"] = {}
    for band in BANDS:
        points = _section(tuning, band, list, "tuning")
        if len(points) < 3:
            raise ParameterError(f"tuning.{band} needs at least three points")
        pairs = []
        for i, point in enumerate(points):
            if not isinstance(point, list) or len(point) != 2:
                raise ParameterError(f"tuning.{band}[{i}] is not a [vreg, frequency] pair")
            pairs.append((_number(point[0], f"tuning.{band}[{i}] vreg"),
                          _number(point[1], f"tuning.{band}[{i}] frequency", positive=True)))
        pairs.sort()
        if any(b[0] <= a[0] for a, b in zip(pairs, pairs[1:])):
            raise ParameterError(f"tuning.{band} repeats a vreg")
        result["tuning"][band] = pairs

    # injection strength per mode and reference frequency
    beta = _section(data, "beta", dict)
    result["beta"] = {}
    for mode in MODES:
        table = _section(beta, mode, dict, "beta")
        result["beta"][mode] = {}
        for frequency in BETA_FREQUENCIES:
            values = _section(table, frequency, list, f"beta.{mode}")
            if len(values) != STRENGTHS:
                raise ParameterError(f"beta.{mode}.{frequency} needs {STRENGTHS} strengths")
            checked = [_number(v, f"beta.{mode}.{frequency}[{i}]") for i, v in enumerate(values)]
            if not all(0 < v < 1 for v in checked):
                raise ParameterError(f"beta.{mode}.{frequency} must lie between 0 and 1")
            result["beta"][mode][frequency] = checked

    # ladder, filter and delays
    ladder = _section(data, "ladder_vreg", list)
    if len(ladder) != LADDER_CODES:
        raise ParameterError(f"ladder_vreg needs {LADDER_CODES} codes, not {len(ladder)}")
    result["ladder_vreg"] = [_number(v, f"ladder_vreg[{i}]") for i, v in enumerate(ladder)]
    if any(b <= a for a, b in zip(result["ladder_vreg"], result["ladder_vreg"][1:])):
        raise ParameterError("ladder_vreg is not monotonic")
    if "filter_pole_hz" not in data:
        raise ParameterError("parameters has no filter_pole_hz")
    result["filter_pole_hz"] = _number(data["filter_pole_hz"], "filter_pole_hz", positive=True)

    delays = _section(data, "delays", dict)
    result["delays"] = {}
    for name in DELAYS:
        if name not in delays:
            raise ParameterError(f"delays has no {name}")
        result["delays"][name] = _number(delays[name], f"delays.{name}",
                                         positive=name != "detector_offset")
    return result


def load(source=None):
    """Read a parameter file (or take a dict) and validate it."""
    if source is None:
        source = PLACEHOLDER_FILE
    if isinstance(source, dict):
        return validate(source)
    try:
        text = Path(source).read_text(encoding="utf-8")
    except OSError as error:
        raise ParameterError(f"{source}: cannot read ({error})") from error
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise ParameterError(f"{source}: not valid JSON ({error})") from error
    return validate(data)
