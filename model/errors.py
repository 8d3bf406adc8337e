import math

from model import search, section


def terms(oscillator, sections, result, fsel, filter_current):
    """The calibrated cutoff's error split into terms, in percent of a natural log.

    fc T_ramp = (fc / fc_ideal) (I_f / I_osc) (fc_ideal C_osc V_th / I_f), with
    T_ramp = T - delay - reset and T = T_b exp(-q) at the code found. Each
    term is 100 ln of its factor; their sum less 100 ln(T_b fsel) is
    100 ln(fc / fsel). Between corners the constant drops out, so the change
    of each term is its share of the change of the calibrated error.
    """
    fc = section.cutoff(sections, fsel)
    fc_ideal = section.cutoff([section.ideal(s) for s in sections], fsel)
    current = oscillator.dac.current(result.code)
    period = oscillator.periods(result.code)[0]
    boundary = search.boundary_s(fsel)
    quantisation = math.log(boundary / period)
    scale = math.exp(quantisation) / boundary
    found = {
        "dac": math.log(filter_current / current),
        "drain_conductance": math.log(fc / fc_ideal),
        "threshold": math.log(fc_ideal * oscillator.c_osc * oscillator.threshold / filter_current),
        "comparator_delay": -math.log(1 - oscillator.delay_s * scale),
        "reset": -math.log(1 - (oscillator.delay_s + oscillator.reset_s) * scale) + math.log(1 - oscillator.delay_s * scale),
        "clock_quantisation": quantisation,
    }
    constant = math.log(boundary * fsel)
    total = sum(found.values()) - constant
    if abs(total - math.log(fc / fsel)) > 1e-9:
        raise ArithmeticError(f"the error terms add to {total:.6f}, the model's error is {math.log(fc / fsel):.6f}")
    return {name: 100 * value for name, value in found.items()}, 100 * constant
