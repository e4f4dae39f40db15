"""Read-error model of the luzel column: the split at the sense amplifier and the per-bit failure rate."""

import math
from dataclasses import dataclass


class ModelError(Exception):
    """A parameter is missing or cannot hold, so no figure is given."""


@dataclass(frozen=True)
class Side:
    """One read direction: a stored 0 pulls RBL down, a stored 1 pulls RBLB down. SI units."""

    read_charge: float          # charge the read device takes from its bitline between CLK and SAE, C
    read_charge_sigma: float    # spread of that charge over mismatch samples, C
    capacitance: float          # capacitance of the falling bitline, F
    coupling: float             # share of the fall that the other, floating bitline follows
    kickback_sae: float         # share of the split that the kickback has taken when SAE is at 50 %
    kickback: float             # share of the split that the kickback has taken when the latch decides


@dataclass(frozen=True)
class Parameters:
    zero: Side                  # stored 0, RBL falls
    one: Side                   # stored 1, RBLB falls
    offset_mean: float          # sense amplifier input offset (INP - INN at which it flips), mean, V
    offset_sigma: float         # and its spread over samples, V
    noise_sigma: float          # input-referred noise, an estimate from .noise, V


def number(value, name, least=None, below=None):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"{name} must be a number, not {value!r}")
    if least is not None and value < least:
        raise ModelError(f"{name} must be at least {least}, not {value!r}")
    if below is not None and value >= below:
        raise ModelError(f"{name} must be below {below}, not {value!r}")
    return value


def check_side(side, name):
    if not isinstance(side, Side):
        raise ModelError(f"{name} is not a read direction")
    for field in ("read_charge", "capacitance"):
        if number(getattr(side, field), f"{name}.{field}") <= 0:
            raise ModelError(f"{name}.{field} must be above zero")
    number(side.read_charge_sigma, f"{name}.read_charge_sigma", least=0)
    number(side.coupling, f"{name}.coupling", least=0, below=1)
    number(side.kickback_sae, f"{name}.kickback_sae", below=1)
    number(side.kickback, f"{name}.kickback", below=1)


def check(parameters):
    check_side(parameters.zero, "zero")
    check_side(parameters.one, "one")
    number(parameters.offset_mean, "offset_mean")
    number(parameters.offset_sigma, "offset_sigma", least=0)
    number(parameters.noise_sigma, "noise_sigma", least=0)


# SPLIT
def split_released(side):
    """dV0 = Q / C (1 - a): the fall of the read bitline, less what the floating one follows."""
    check_side(side, "side")
    return side.read_charge / side.capacitance * (1 - side.coupling)


def split_at_sae(side):
    return split_released(side) * (1 - side.kickback_sae)


def split_at_decision(side):
    """dV_dec = dV0 (1 - k): the kickback takes the share k of the split before the latch decides."""
    return split_released(side) * (1 - side.kickback)


def split_sigma(side):
    """The split follows the read charge, so sigma_dV / dV = sigma_Q / Q."""
    return split_at_decision(side) * side.read_charge_sigma / side.read_charge


def total_sigma(parameters, side):
    """Cell, offset and noise spreads are independent: sigma^2 = sigma_dV^2 + sigma_os^2 + sigma_n^2."""
    return math.sqrt(split_sigma(side) ** 2 + parameters.offset_sigma ** 2 + parameters.noise_sigma ** 2)


# FAILURE RATE
def tail(margin, sigma):
    """P(x < 0) for a Gaussian x of mean margin and spread sigma."""
    if not sigma > 0:
        raise ModelError("a failure rate needs a spread above zero")
    return 0.5 * math.erfc(margin / (sigma * math.sqrt(2)))


def margins(parameters):
    """Mean margin of each stored value at the decision: a 1 reads as INP - INN = dV1 against the offset os,
    a 0 as INP - INN = -dV0, so the margins are dV1 - os and dV0 + os."""
    check(parameters)
    return {"zero": split_at_decision(parameters.zero) + parameters.offset_mean,
            "one": split_at_decision(parameters.one) - parameters.offset_mean}


def fail_rate(parameters):
    """P = (P(margin0 < 0) + P(margin1 < 0)) / 2, each with the spread of split, offset and noise together."""
    found = margins(parameters)
    return 0.5 * (tail(found["zero"], total_sigma(parameters, parameters.zero))
                  + tail(found["one"], total_sigma(parameters, parameters.one)))


def margin_sigmas(parameters):
    """The smaller of the two margins, in units of its total spread."""
    found = margins(parameters)
    return min(found["zero"] / total_sigma(parameters, parameters.zero),
               found["one"] / total_sigma(parameters, parameters.one))


# AGREEMENT
def error_pct(model, transistor):
    """|model - transistors| / transistors, in %; a split of the wrong sign or none cannot be compared."""
    number(model, "the model's split")
    if number(transistor, "the transistor split") <= 0:
        raise ModelError(f"the transistor split {transistor!r} cannot be compared with a model")
    return abs(model - transistor) / transistor * 100
