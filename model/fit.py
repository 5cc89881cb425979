"""Parameters of the Verilog-A model (model/katro.va) from the figures of the block benches."""

import math

import numpy as np

IREF = 1e-6
SHARPNESS = 5.0
MID_CODE = 32
LAST_CODE = 63

# figures that the block benches must give, in SI units
REQUIRED = {
    "dac": ("ichg_code0", "ichg_code32", "ichg_code63", "idis_code0", "idis_code32", "idis_code63"),
    "thresholds": ("ilow", "ihigh"),
    "vtoi": ("ifold", "vcap_low", "vcap_high", "vsrc_low", "vsrc_high"),
    "ramp": ("ichg", "idis", "slope_up", "slope_down"),
    "lag": ("lag_top", "lag_bottom"),
    "delay": ("td_top", "td_bottom"),
}


class FitError(ValueError):
    """Bench figures from which no sound model can be fitted."""


def number(figures, block, name):
    try:
        value = figures[block][name]
    except KeyError:
        raise FitError(f"the {block} bench gave no {name}") from None
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise FitError(f"the {block} bench gave {name} = {value!r}, not a number") from None
    if not math.isfinite(value):
        raise FitError(f"the {block} bench gave {name} = {value!r}")
    return value


def positive(figures, block, name):
    value = number(figures, block, name)
    if not value > 0:
        raise FitError(f"the {block} bench gave {name} = {value:.6g}, which must be positive")
    return value


def steer(x, sharpness=SHARPNESS):
    return np.tanh(sharpness * x) / np.tanh(sharpness)


def delay_factor(sharpness=SHARPNESS):
    """The trigger's delay in units of tau, as the ramp sees it.

    Once the input has passed its threshold, x relaxes from +1 to -1 as
    -1 + 2 exp(-t / tau), and the ramp current follows steer(x). The delay is that
    of an instantaneous reversal moving the same charge.
    """
    time = np.linspace(0.0, 40.0, 400001)
    share = (1 + steer(-1 + 2 * np.exp(-time), sharpness)) / 2
    return float(np.sum((share[1:] + share[:-1]) / 2 * np.diff(time)))


def dac(figures):
    """Charge and discharge currents as a value at code 0 and a step per code.

    The ramp bench's own currents set mid code, and the DAC bench's codes 0 and 63
    set the step as a share of it.
    """
    result = {}
    for name in ("ichg", "idis"):
        low, mid, high = (positive(figures, "dac", f"{name}_code{code}") for code in (0, MID_CODE, LAST_CODE))
        if not low < mid < high:
            raise FitError(f"{name} does not rise with the code: {low:.4g}, {mid:.4g}, {high:.4g} A")
        current = positive(figures, "ramp", name)
        step = current * (high - low) / LAST_CODE / mid
        result[f"{name}_code"] = step
        result[f"{name}_zero"] = current - MID_CODE * step
    return result


def thresholds(figures):
    low = positive(figures, "thresholds", "ilow")
    high = positive(figures, "thresholds", "ihigh")
    if not high > low:
        raise FitError(f"the upper threshold {high:.4g} A does not lie above the lower {low:.4g} A")
    return {"ilow": low, "ihigh": high}


def vtoi(figures, ilow, ihigh):
    """R, the sink, v0 and n*Ut that put the model's window exactly where the bench found it.

    The bench gives vcap and the source voltage where ix meets each threshold: ix
    equals ihigh at the bottom of the window (vcap_low) and ilow at its top.
    """
    fold = positive(figures, "vtoi", "ifold")
    vcap_low, vcap_high = (positive(figures, "vtoi", name) for name in ("vcap_low", "vcap_high"))
    vsrc_low, vsrc_high = (positive(figures, "vtoi", name) for name in ("vsrc_low", "vsrc_high"))
    if not vcap_high > vcap_low:
        raise FitError(f"the window's top {vcap_high:.4g} V does not lie above its bottom {vcap_low:.4g} V")
    if not vsrc_high > vsrc_low:
        raise FitError(f"the source voltage falls across the window ({vsrc_low:.4g} to {vsrc_high:.4g} V)")
    if not fold > ihigh:
        raise FitError(f"the fold current {fold:.4g} A does not exceed the upper threshold {ihigh:.4g} A")

    ixn_low, ixn_high = fold - ihigh, fold - ilow
    r = (vsrc_high - vsrc_low) / (ixn_high - ixn_low)
    sink = ixn_low - vsrc_low / r
    vgs_low, vgs_high = vcap_low - vsrc_low, vcap_high - vsrc_high
    if not vgs_high > vgs_low:
        raise FitError(f"the gate-source voltage falls as the current rises ({vgs_low:.4g} to {vgs_high:.4g} V)")
    nut = (vgs_high - vgs_low) / math.log(ixn_high / ixn_low)
    v0 = vgs_low - nut * math.log(ixn_low / IREF)
    return {"ifold": fold, "r": r, "isink": sink, "nut": nut, "v0": v0, "iref": IREF}


def ramp(figures):
    """One capacitance that gives the bench's charge and discharge times with the model's currents."""
    charge, discharge = positive(figures, "ramp", "ichg"), positive(figures, "ramp", "idis")
    up, down = positive(figures, "ramp", "slope_up"), positive(figures, "ramp", "slope_down")
    c_up, c_down = charge / up, discharge / down
    return {"c": (c_up / charge + c_down / discharge) / (1 / charge + 1 / discharge)}


def lags(figures):
    return {name: number(figures, "lag", name) for name in REQUIRED["lag"]}


def trigger(figures, sharpness=SHARPNESS):
    factor = delay_factor(sharpness)
    result = {"sharpness": sharpness}
    for edge in ("top", "bottom"):
        delay = positive(figures, "delay", f"td_{edge}")
        result[f"tau_{edge}"] = delay / factor
    return result


def parameters(figures):
    """Every parameter of the model from the block benches' figures, keyed as in model/katro.va."""
    result = dac(figures)
    result.update(thresholds(figures))
    result.update(vtoi(figures, result["ilow"], result["ihigh"]))
    result.update(ramp(figures))
    result.update(lags(figures))
    result.update(trigger(figures))
    return result


def window(parameters):
    """Swing of vcap between the thresholds, from the model's own V-to-I law."""
    def vcap(ix):
        ixn = parameters["ifold"] - ix
        return (ixn - parameters["isink"]) * parameters["r"] + parameters["v0"] + parameters["nut"] * math.log(ixn / parameters["iref"])

    return vcap(parameters["ilow"]) - vcap(parameters["ihigh"])


def period(parameters, code=MID_CODE):
    """The period that the model's equations give, for a check of the compiled model."""
    charge = parameters["ichg_zero"] + parameters["ichg_code"] * code
    discharge = parameters["idis_zero"] + parameters["idis_code"] * code
    ramp_time = window(parameters) * parameters["c"] * (1 / charge + 1 / discharge)
    factor = delay_factor(parameters["sharpness"])
    delays = 2 * factor * (parameters["tau_top"] + parameters["tau_bottom"])
    return ramp_time + delays + 2 * (parameters["lag_top"] + parameters["lag_bottom"])


def model_card(name, parameters):
    """A .model line for ngspice."""
    values = " ".join(f"{key}={value:.8g}" for key, value in sorted(parameters.items()))
    return f".model {name} katro {values}"
