"""The model's parameters and the plusargs of a logged run, and the code density of its records."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.run import ArrayCapacitors, ModelError, ModelParameters, code_density, logged_parameters, run_model  # noqa: E402

UNIT = 9.2e-15
VREF = 1.2


def nominal_array():
    down = [UNIT] + [UNIT * 2 ** (k - 1) for k in range(1, 9)] + [UNIT]
    up = [0.0] + [UNIT * 2 ** (k - 1) for k in range(1, 9)]
    return ArrayCapacitors(down, up)


def test_full_scale_follows_parasitic_and_gain():
    parameters = ModelParameters(vref=VREF, vcm=0.6, temp_c=27, vdd=1.8, sw_a1=1.0,
                                 array_p=nominal_array(), array_n=nominal_array(), cpar_p=0.0, cpar_n=0.0,
                                 offsets={0.6: 0.0})
    assert parameters.full_scale() == pytest.approx(VREF * 511 / 512, rel=1e-9)
    parameters.cpar_p = parameters.cpar_n = 512 * UNIT
    assert parameters.full_scale() == pytest.approx(VREF * 511 / 1024, rel=1e-9)
    parameters.sw_a1 = 0.5
    assert parameters.full_scale() == pytest.approx(VREF * 511 / 512, rel=1e-9)
    parameters.sw_a3 = -0.1
    vd = parameters.full_scale()
    assert 0.5 * vd - 0.1 * vd ** 3 / 4 == pytest.approx(VREF * 511 / 1024, rel=1e-9)


def test_parameters_list_every_capacitor_and_sorted_offsets():
    parameters = ModelParameters(vref=VREF, vcm=0.6, temp_c=27, vdd=1.8, array_p=nominal_array(),
                                 array_n=nominal_array(), offsets={0.6: -1e-3, 0.3: 2e-3})
    args = dict(arg[1:].split("=") for arg in parameters.plusargs())
    assert len([name for name in args if name.startswith("cap_p")]) == 10
    assert len([name for name in args if name.startswith("cap_up_n")]) == 9
    assert args["offset_points"] == "2"
    assert float(args["offset_cm0"]) == 0.3 and float(args["offset_v1"]) == -1e-3


def test_parameters_without_offset_or_with_a_short_array_fail():
    with pytest.raises(ModelError):
        ModelParameters(vref=VREF, vcm=0.6, temp_c=27, vdd=1.8, array_p=nominal_array(),
                        array_n=nominal_array(), offsets={}).plusargs()
    short = ArrayCapacitors(nominal_array().down[:9], nominal_array().up)
    with pytest.raises(ModelError):
        ModelParameters(vref=VREF, vcm=0.6, temp_c=27, vdd=1.8, array_p=short,
                        array_n=nominal_array(), offsets={0.6: 0.0}).plusargs()


def test_code_density_of_an_even_ramp_and_of_a_missing_code():
    even = np.repeat(np.arange(1024), 64)
    dnl, inl = code_density(even)
    assert np.allclose(dnl, 0) and np.allclose(inl, 0)
    codes = even[even != 700]
    dnl, _ = code_density(codes)
    assert dnl[699] == pytest.approx(-1.0, abs=0.01)
    assert dnl[0] == pytest.approx(1 / 1021, rel=0.05)
    with pytest.raises(ModelError):
        code_density(np.zeros(100, dtype=int))


def test_logged_parameters_need_vcm_and_vdd(tmp_path):
    log = tmp_path / "model.log"
    log.write_text("vvp -n model.vvp +inputs=a.txt +count=3 +seed=2 +vdd=1.62 +vcm=0.6 +sw_a1=0.99 +noiseless\ncode 0 1\n")
    kept, vcm = logged_parameters(log)
    assert vcm == 0.6 and kept == ["+vdd=1.62", "+vcm=0.6", "+sw_a1=0.99"]
    log.write_text("vvp -n model.vvp +vdd=1.62\n")
    with pytest.raises(ModelError):
        logged_parameters(log)


def test_supply_ripple_reaches_the_comparator(tmp_path):
    # a steep supply term turns the ripple into a code that alternates
    parameters = ModelParameters(vref=VREF, vcm=0.6, temp_c=27, vdd=1.8, array_p=nominal_array(),
                                 array_n=nominal_array(), offsets={0.6: 0.0}, supply_slope=0.1)
    inputs = [0.4] * 12
    ripple = ("+ripple_v=0.05", "+ripple_hz=7e6", "+ripple_edge_ps=1000", "+ripple_lead_ps=22500")
    held = run_model(parameters, inputs, tmp_path / "held", noiseless=True)
    rippled = run_model(parameters, inputs, tmp_path / "rippled", noiseless=True, supply=ripple)
    assert len(set(held)) == 1
    assert max(rippled) - min(rippled) == 2 and min(rippled) < held[0] < max(rippled)


def test_ripple_needs_all_of_its_plusargs(tmp_path):
    parameters = ModelParameters(vref=VREF, vcm=0.6, temp_c=27, vdd=1.8, array_p=nominal_array(),
                                 array_n=nominal_array(), offsets={0.6: 0.0})
    with pytest.raises(ModelError):
        run_model(parameters, [0.1], tmp_path, noiseless=True, supply=("+ripple_v=0.05",))
