import math

import numpy as np
import pytest

from benches.lib import blocks, corners, netlist
from model import distortion, errors, noise, search, section
from model.oscillator import Dac, Oscillator

CHEBYSHEV = ((1.0313, 2.94), (0.5970, 0.705))   # natural frequency over the ripple edge, Q


def biquad(f0, q, c=1e-12, **extra):
    w0 = 2 * math.pi * f0
    values = dict(gm1=w0 * q * c, gm1_in=w0 * q * c, gm2=w0 * c / q, g_x=0.0, g_out=0.0, c_x=c, c_xo=0.0, c_ox=0.0,
                  c_out=c, c_xi=0.0, c_oi=0.0, i_pair=1e-9, i_follower=1e-9, noise_x=0.0, noise_out=0.0)
    values.update(extra)
    return section.Section(**values)


def chebyshev(fc, **extra):
    edge = fc / 1.0931
    return [biquad(ratio * edge, q, **extra) for ratio, q in CHEBYSHEV]


# SECTIONS
def test_peak_of_an_ideal_section_is_its_q():
    part = biquad(100.0, 2.94)
    assert abs(section.response(part, [100.0])[0]) == pytest.approx(2.94, rel=1e-9)
    assert section.natural(part) == pytest.approx((100.0, 2.94), rel=1e-9)


@pytest.mark.parametrize("fc", [50.0, 300.0])
def test_chebyshev_cascade_cuts_off_at_its_design(fc):
    assert section.cutoff(chebyshev(fc), fc) == pytest.approx(fc, rel=2e-3)
    assert section.ripple_db(chebyshev(fc), fc) == pytest.approx(0.5, abs=0.02)


def test_drain_conductance_lowers_dc_gain_and_q():
    part = biquad(100.0, 2.94, g_x=2e-11, g_out=2e-11)
    gain = abs(section.response(part, [1e-3])[0])
    expected = part.gm1 * part.gm2 / (part.g_x * (part.gm2 + part.g_out) + part.gm1 * part.gm2)
    assert gain == pytest.approx(expected, rel=1e-6)
    assert section.natural(part)[1] < 2.94
    assert section.natural(section.ideal(part))[1] == pytest.approx(2.94)


def test_a_response_that_never_falls_fails():
    with pytest.raises(ValueError):
        section.cutoff(chebyshev(1e6), 150.0)


def pair_devices(gm_in, gm_fb, tail_gds=0.0):
    device = netlist.Element
    elements = [device("m4", "nfet", ("xn", "inp", "tailp", "vss"), 0.0),
                device("m5", "nfet", ("xp", "outp", "tailp", "vss"), 0.0),
                device("m6", "nfet", ("xp", "inn", "tailn", "vss"), 0.0),
                device("m7", "nfet", ("xn", "outn", "tailn", "vss"), 0.0),
                device("m2p", "nfet", ("tailp", "ib", "vss", "vss"), 0.0),
                device("m2n", "nfet", ("tailn", "ib", "vss", "vss"), 0.0)]
    figures = {name: {"gm": gm, "gmbs": 0.2 * gm, "gds": 0.0}
               for name, gm in (("m4", gm_in), ("m5", gm_fb), ("m6", gm_in), ("m7", gm_fb))}
    figures.update({name: {"gm": 1e-8, "gmbs": 0.0, "gds": tail_gds} for name in ("m2p", "m2n")})
    pairs = [[elements[0]], [elements[1]], [elements[2]], [elements[3]]]
    return elements, figures, pairs


def test_equal_pair_devices_give_their_gm_from_both_gates():
    assert blocks._pair(*pair_devices(1e-8, 1e-8, tail_gds=1e-10)) == pytest.approx((1e-8, 1e-8), rel=1e-12)


@pytest.mark.parametrize("gm_in, gm_fb", [(1.3e-8, 1e-8), (1e-8, 1.3e-8)])
def test_unequal_pair_devices_on_an_ideal_tail_give_twice_the_harmonic_mean(gm_in, gm_fb):
    # G proportional to gm: both paths carry 2 gm_in gm_fb / (gm_in + gm_fb)
    expected = 2 * gm_in * gm_fb / (gm_in + gm_fb)
    assert blocks._pair(*pair_devices(gm_in, gm_fb, tail_gds=1e-24)) == pytest.approx((expected, expected), rel=1e-9)


def test_pair_devices_on_two_tails_fail():
    elements, figures, pairs = pair_devices(1e-8, 1e-8)
    pairs[1] = [elements[2]]
    with pytest.raises(blocks.BlockError):
        blocks._pair(elements, figures, pairs)


# OSCILLATOR
def test_dac_adds_its_bits():
    dac = Dac(1e-12, [1e-11 * 2 ** k for k in range(8)])
    assert dac.current(0) == 1e-12
    assert dac.current(0b10000001) == pytest.approx(1e-12 + 1e-11 + 128e-11)
    for code in (-1, 256):
        with pytest.raises(ValueError):
            dac.current(code)


def test_oscillator_periods():
    dac = Dac(0.0, [1e-11 * 2 ** k for k in range(8)])
    oscillator = Oscillator(dac, c_osc=10e-12, threshold=0.2, delay_s=1e-6, reset_s=10e-6, release_s=3e-6)
    steady, first = oscillator.periods(100)
    assert steady == pytest.approx(10e-12 * 0.2 / 1e-9 + 11e-6)
    assert first == pytest.approx(10e-12 * 0.2 / 1e-9 + 4e-6)
    assert oscillator.periods(0) is None


def test_error_terms_add_up_to_the_models_error():
    dac = Dac(0.0, [3.4e-11 * 2 ** k for k in range(8)])
    oscillator = Oscillator(dac, c_osc=10e-12, threshold=0.2, delay_s=1e-6, reset_s=15e-6, release_s=3e-6)
    result = search.search(oscillator.periods, 150)
    sections = chebyshev(148.0, g_x=1e-11, g_out=1e-11)
    terms, constant = errors.terms(oscillator, sections, result, 150, 4e-9)
    total = sum(terms.values()) - constant
    assert math.exp(total / 100) * 150 == pytest.approx(section.cutoff(sections, 150), rel=1e-9)
    assert terms["drain_conductance"] < 0


# NOISE AND DISTORTION
def test_output_noise_at_dc_follows_the_node_equations():
    part = biquad(100.0, 2.94, g_x=2e-11, g_out=3e-11, noise_out=1e-28)
    density = noise.output_density([part], np.array([1e-4]))[0]
    transfer = part.g_x / (part.g_x * (part.gm2 + part.g_out) + part.gm1 * part.gm2)
    assert density == pytest.approx(transfer ** 2 * 2 * 1e-28, rel=1e-6)
    doubled = noise.output_density([part._replace(noise_out=2e-28)], np.array([1e-4]))[0]
    assert doubled == pytest.approx(2 * density)


def test_thd_grows_as_the_square_of_the_input():
    parts = chebyshev(150.0, i_pair=0.4e-9, i_follower=0.4e-9)
    parts = [p._replace(gm1=p.gm1, i_pair=p.gm1 * 0.035, i_follower=p.gm2 * 0.035) for p in parts]
    low = distortion.thd_pct(parts, 0.005, 50)
    high = distortion.thd_pct(parts, 0.010, 50)
    assert high / low == pytest.approx(4, rel=0.15)
    assert distortion.thd_pct(parts, 1e-5, 50) < 1e-3


# NETLIST AND HEADER
NETLIST = """* made-up cell
.subckt cell a b vss
XM1 a b vss vss sky130_fd_pr__nfet_01v8_lvt L=2 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='0.29 * W'
XC1 a b sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
C2 a vss 20f
.ends
"""


def test_netlist_reads_devices_through_quotes_and_continuations(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    elements = netlist.read(path)["cell"]
    assert [(e.name, e.kind, e.nodes) for e in elements] == [
        ("xm1", "nfet", ("a", "b", "vss", "vss")), ("xc1", "mim", ("a", "b")), ("c2", "cap", ("a", "vss"))]
    assert elements[2].value == pytest.approx(20e-15)


def test_netlist_rejects_a_transistor_short_of_nodes(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt cell a\nXM1 a b sky130_fd_pr__nfet_01v8_lvt W=1 L=1\n.ends\n")
    with pytest.raises(netlist.NetlistError):
        netlist.read(path)


def test_capacitance_matrix_of_caps_and_a_reversed_device():
    elements = [netlist.Element("c1", "cap", ("x", "y"), 1e-12), netlist.Element("c2", "cap", ("x", "vss"), 2e-12)]
    matrix = blocks.capacitance(elements, {}, {}, ["x", "y"])
    assert matrix.ravel().tolist() == pytest.approx([3e-12, -1e-12, -1e-12, 1e-12])

    figure = {f"c{a}{b}": 0.0 for a in "dgsb" for b in "dgsb"}
    figure.update(css=5e-15, cdd=1e-15, capbd=0.0, capbs=0.0)
    device = netlist.Element("m1", "nfet", ("x", "g", "y", "vss"), 0.0)
    forward = blocks.capacitance([device], {"m1": dict(figure, vds=0.5)}, {}, ["x"])
    backward = blocks.capacitance([device], {"m1": dict(figure, vds=-0.5)}, {}, ["x"])
    assert forward[0, 0] == pytest.approx(1e-15)
    assert backward[0, 0] == pytest.approx(5e-15)


HEADER = """* tt
.include /kit/continuous/parameters_fet_tt.spice
.include /kit/continuous/parameters_res_nom.spice
.include /kit/continuous/parameters_cap_nom.spice
.include /kit/corners/tt.spice
.include /kit/corners/tt/specialized_cells.spice
.include /kit/rescap/res_typical__cap_typical.spice
.include /kit/rescap/res_typical__cap_typical__lin.spice
.temp 27
.param vdd=1.0
.param dvdd=1.8
"""


def test_header_moves_to_another_corner():
    moved = corners.header(HEADER, corners.corners()["ss"])
    assert "parameters_fet_ss.spice" in moved and "corners/ss/specialized_cells" in moved
    assert "res_high__cap_high__lin.spice" in moved and "parameters_cap_high" in moved
    assert ".temp 0\n" in moved and ".param vdd=0.9\n" in moved and ".param dvdd=1.6\n" in moved


def test_header_without_a_corner_line_fails():
    with pytest.raises(corners.CornerError):
        corners.header(HEADER.replace(".temp 27\n", ""), corners.corners()["ff"])
