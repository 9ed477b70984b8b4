# Loop coefficients
import numpy as np
import pytest

import coefficients as loop


def test_ntf_is_second_order_difference():
    numerator, denominator = loop.noise_transfer(*loop.coefficients())
    assert np.allclose(numerator, [1.0, -2.0, 1.0])
    assert np.allclose(denominator, [1.0, 0.0, 0.0])


def test_doubled_second_gain_breaks_ntf():
    capacitors = dict(loop.CAPACITORS, Cs2=2 * loop.CAPACITORS["Cs2"])
    _, denominator = loop.noise_transfer(*loop.coefficients(capacitors))
    assert not np.allclose(denominator, [1.0, 0.0, 0.0])


def test_scaled_weights():
    a1, a2, b0, k1, k2 = loop.coefficients()
    assert (a1, a2) == pytest.approx((0.25, 0.5))
    assert (b0, k1, k2) == pytest.approx((0.125, 0.5, 1.0))


@pytest.mark.parametrize("value", [-0.5, -0.25, 0.0, 0.25, 0.5])
def test_ideal_loop_dc_window(value):
    assert loop.dc_mean_error(value) <= 2.0 / 160 + 1e-12


def test_ideal_loop_tracks_sign():
    bits, _ = loop.simulate(*loop.coefficients(), np.full(224, 0.5))
    assert bits[64:].mean() == pytest.approx(0.5, abs=0.0125)
    bits, _ = loop.simulate(*loop.coefficients(), np.full(224, -0.5))
    assert bits[64:].mean() == pytest.approx(-0.5, abs=0.0125)


def test_capacitors_come_from_cells():
    assert loop.CAPACITORS["Ci1"] / loop.CAPACITORS["Cs1"] == pytest.approx(4.0)
    assert 1.1e-12 < loop.CAPACITORS["Cs1"] < 1.3e-12


def test_missing_capacitor_units_fail(tmp_path):
    (tmp_path / "cells").mkdir()
    for cell in ("dsm_int1", "dsm_int2", "dsm_ffsum"):
        (tmp_path / "cells" / f"{cell}.spice").write_text("* Empty cell\n")
    with pytest.raises(SystemExit, match="no MIM unit"):
        loop.cell_capacitors(tmp_path)
