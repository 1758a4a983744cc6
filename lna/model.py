"""Cascade model of the three stages: IIP3, noise figure and S21 from block benches."""

import json
from dataclasses import dataclass, replace

import numpy as np

from .errors import MeasurementError
from .units import BOLTZMANN, RS, T0, watts_to_dbm

STAGES = ("stage1", "stage2", "buffer")
SIDES = ("lower", "upper")


@dataclass(frozen=True)
class Stage:
    """One stage at one frequency.

    gain is the voltage gain from the stage's input node to its output node, loaded by the
    next stage; for the first stage the input is the source EMF. iip3_v is the peak tone
    amplitude at the input at the IIP3, and noise the stage's own noise referred to its
    input (V^2/Hz). A band point away from the tones has no iip3_v, and a stage taken from
    a two-tone alone (stage 1 in low gain) has no noise."""

    name: str
    gain: float
    noise: float = None
    iip3_v: float = None

    def __post_init__(self):
        for field in ("gain", "iip3_v", "noise"):
            value = getattr(self, field)
            if field != "gain" and value is None:
                continue
            if (isinstance(value, bool) or not isinstance(value, (int, float))
                    or not np.isfinite(value) or value <= 0):
                raise MeasurementError(f"{self.name}: {field} must be finite and positive, "
                                       f"got {value!r}")


@dataclass(frozen=True)
class ModelFigures:
    iip3_dbm: float
    nf_db: float
    s21_db: float


def _checked(stages):
    stages = list(stages)
    if not stages:
        raise MeasurementError("the cascade has no stages")
    return stages


def cascade_iip3_v(stages):
    """IIP3 amplitude at the first stage's input.

    Soorapanth and Lee, section III, equation (12), in voltages:
    1/A^2 = 1/A1^2 + G1^2/A2^2 + G1^2 G2^2/A3^2. The expression takes the third-order
    products of the stages to add in phase. It leaves out the interaction between stages
    (a stage's second-order product mixed again in the next); against the transistor
    two-tone at the trimmed codes the cascade reads 0.09 to 0.44 dB high (run E2 of the
    README)."""
    inverse_square = 0.0
    gain_ahead = 1.0
    for stage in _checked(stages):
        if stage.iip3_v is None:
            raise MeasurementError(f"{stage.name} has no IIP3 at this frequency")
        inverse_square += gain_ahead**2 / stage.iip3_v**2
        gain_ahead *= stage.gain
    return 1.0 / np.sqrt(inverse_square)


def emf_to_dbm(amplitude, rs=RS):
    """Available power of a source of peak EMF `amplitude` behind rs."""
    return float(watts_to_dbm(amplitude**2 / (8 * rs)))


def friis(noise_factors, available_gains):
    """F = F1 + (F2 - 1)/G1 + (F3 - 1)/(G1 G2) + ..., with available gains G."""
    factors = list(noise_factors)
    gains = list(available_gains)
    if not factors or len(gains) != len(factors):
        raise MeasurementError("Friis needs one noise factor and one available gain a stage")
    total = factors[0]
    gain_ahead = gains[0]
    for factor, gain in zip(factors[1:], gains[1:]):
        total = total + (factor - 1) / gain_ahead
        gain_ahead = gain_ahead * gain
    return total


def noise_factors(stages, rs=RS):
    """Each stage's noise factor and available gain, every interface referred to rs.

    A stage's true noise factor and the true available gain ahead of it carry the same
    interface resistance, so it cancels in Friis's sum and the cascade comes out exact."""
    stages = _checked(stages)
    source = 4 * BOLTZMANN * T0 * rs
    for stage in stages:
        if stage.noise is None:
            raise MeasurementError(f"{stage.name} has no noise figure")
    return ([1 + stage.noise / source for stage in stages],
            [stage.gain**2 for stage in stages])


def cascade_nf_db(stages, rs=RS):
    return float(10 * np.log10(friis(*noise_factors(stages, rs))))


def cascade_s21_db(gains):
    """S21 of the cascade from its voltage gains, the first referred to the source EMF."""
    gains = np.asarray(gains, dtype=float)
    if gains.size == 0 or not np.all(np.isfinite(gains)) or np.any(gains <= 0):
        raise MeasurementError(f"gains must be finite and positive, got {gains}")
    return float(20 * np.log10(2 * np.prod(gains)))


def cascade_iip3_dbm(sides):
    """IIP3 of the cascade as the worse of the two sides, in dBm available from the source."""
    if set(sides) != set(SIDES):
        raise MeasurementError(f"expected the sides {SIDES}, got {sorted(sides)}")
    return min(emf_to_dbm(cascade_iip3_v(stages)) for stages in sides.values())


def model_figures(sides, band):
    """IIP3 as the worse side, and NF and S21 as the worst over the band.

    sides maps each side of the two-tone to its stages at the tone next to its product;
    band is a list of stage lists, one per frequency of the band."""
    if not band:
        raise MeasurementError("no band points")
    return ModelFigures(
        iip3_dbm=cascade_iip3_dbm(sides),
        nf_db=max(cascade_nf_db(stages) for stages in band),
        s21_db=min(cascade_s21_db([stage.gain for stage in stages]) for stages in band))


def split_gain(stages, shift_db):
    """Moves shift_db of gain from stage 2 into stage 1 at constant total gain, each
    stage's output-referred IIP3 and input-referred noise held."""
    first, second, *rest = _checked(stages)
    ratio = 10 ** (shift_db / 20)

    def scaled(value, factor):
        return None if value is None else value * factor

    return [replace(first, gain=first.gain * ratio, iip3_v=scaled(first.iip3_v, 1 / ratio)),
            replace(second, gain=second.gain / ratio, iip3_v=scaled(second.iip3_v, ratio)),
            *rest]


# block figures as the model bench writes them
def _stage(name, figures, where, with_iip3):
    if not isinstance(figures, dict):
        raise MeasurementError(f"{where}: {name} is not a table of figures")
    fields = ("gain", "noise", "iip3_v") if with_iip3 else ("gain", "noise")
    missing = [field for field in fields if field not in figures]
    if missing:
        raise MeasurementError(f"{where}: {name} lacks {', '.join(missing)}")
    empty = [field for field in fields if figures[field] is None]
    if empty:
        raise MeasurementError(f"{where}: {name} has no value for {', '.join(empty)}")
    return Stage(name, **{field: figures[field] for field in fields})


def _stages(entry, where, with_iip3):
    if not isinstance(entry, dict):
        raise MeasurementError(f"{where}: not a table of stages")
    missing = [name for name in STAGES if name not in entry]
    if missing:
        raise MeasurementError(f"{where}: no figures for {', '.join(missing)}")
    return [_stage(name, entry[name], where, with_iip3) for name in STAGES]


def blocks_from_json(text, where="block figures"):
    """Sides and band of the block benches from their JSON record."""
    try:
        record = json.loads(text)
    except json.JSONDecodeError as error:
        raise MeasurementError(f"{where}: not JSON: {error}") from None
    if not isinstance(record, dict) or "sides" not in record or "band" not in record:
        raise MeasurementError(f"{where}: needs 'sides' and 'band'")
    sides = record["sides"]
    if not isinstance(sides, dict) or set(sides) != set(SIDES):
        raise MeasurementError(f"{where}: sides must be {SIDES}")
    band = record["band"]
    if not isinstance(band, list) or len(band) < 2:
        raise MeasurementError(f"{where}: the band needs two points or more")
    return ({side: _stages(sides[side], f"{where}, {side} side", True) for side in SIDES},
            [_stages(point, f"{where}, band point {index}", False)
             for index, point in enumerate(band)])


def blocks_to_json(sides, band):
    def table(stages):
        return {stage.name: {key: value for key, value in
                             (("gain", stage.gain), ("noise", stage.noise), ("iip3_v", stage.iip3_v))
                             if value is not None} for stage in stages}

    return json.dumps({"sides": {side: table(stages) for side, stages in sides.items()},
                       "band": [table(stages) for stages in band]}, indent=1)
