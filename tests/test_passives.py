# ------------------------------------------------------------------------------
# test_passives.py  Coil and transformer models against their values
# ------------------------------------------------------------------------------
import math

import numpy as np
import pytest

from bucina import ngspice

PASSIVES = ngspice.ROOT / "models" / "passives.spice"
OMEGA    = 2 * math.pi * 5.25e9


def z_parameters(simulate, temperature):
    folder = simulate("passives_z", passives=PASSIVES, temperature=temperature)
    table = ngspice.read_table(folder / "passives_z.txt")
    assert table["frequency"][0] == pytest.approx(5.25e9)
    names = ("coil", "z11", "z21", "z22", "zaa", "zba", "zbb")
    return {name: complex(table[f"{name}r"][0], table[f"{name}i"][0]) for name in names}


def z_three_windings(simulate, temperature):
    folder = simulate("passives_z3", passives=PASSIVES, temperature=temperature)
    table = ngspice.read_table(folder / "passives_z3.txt")
    names = ("z11", "z21", "z31", "z22", "z32", "z33")
    return {name: complex(table[f"{name}r"][0], table[f"{name}i"][0]) for name in names}


def inductance(z):
    return z.imag / OMEGA


def quality(z):
    return z.imag / z.real


def coupling(z11, z12, z22):
    return z12.imag / math.sqrt(z11.imag * z22.imag)


# ------------------------------------------------------------------------------
# At 27 C
# ------------------------------------------------------------------------------
def test_coil(simulate):
    z = z_parameters(simulate, 27)
    assert inductance(z["coil"]) == pytest.approx(1e-9, rel=0.01)
    assert quality(z["coil"]) == pytest.approx(10, rel=0.01)


def test_transformer(simulate):
    z = z_parameters(simulate, 27)
    primary = inductance(z["z11"])
    assert primary == pytest.approx(2e-9, rel=0.01)
    assert inductance(z["z22"]) == pytest.approx(primary / 4, rel=0.01)
    assert coupling(z["z11"], z["z21"], z["z22"]) == pytest.approx(0.7, rel=0.01)
    assert quality(z["z11"]) == pytest.approx(10, rel=0.01)
    assert quality(z["z22"]) == pytest.approx(10, rel=0.01)


def test_secondary_halves(simulate):
    z = z_parameters(simulate, 27)
    assert inductance(z["zaa"]) == pytest.approx(inductance(z["zbb"]), rel=0.01)
    assert coupling(z["zaa"], z["zba"], z["zbb"]) == pytest.approx(0.5, rel=0.01)


# ------------------------------------------------------------------------------
# Three windings
# ------------------------------------------------------------------------------
def test_notch_winding(simulate):
    z = z_three_windings(simulate, 27)
    assert inductance(z["z33"]) == pytest.approx(0.4e-9, rel=0.01)
    assert quality(z["z33"]) == pytest.approx(10, rel=0.01)
    assert coupling(z["z22"], z["z32"], z["z33"]) == pytest.approx(0.7, rel=0.01)
    assert coupling(z["z11"], z["z31"], z["z33"]) == pytest.approx(0.5, rel=0.01)


def test_three_windings_keep_the_pair(simulate):
    z = z_three_windings(simulate, 27)
    assert inductance(z["z11"]) == pytest.approx(2e-9, rel=0.01)
    assert inductance(z["z22"]) == pytest.approx(0.5e-9, rel=0.01)
    assert coupling(z["z11"], z["z21"], z["z22"]) == pytest.approx(0.7, rel=0.01)
    assert quality(z["z11"]) == pytest.approx(10, rel=0.01)
    assert quality(z["z22"]) == pytest.approx(10, rel=0.01)


def test_three_windings_positive_definite(simulate):
    z = z_three_windings(simulate, 27)
    mutual = [[z["z11"], z["z21"], z["z31"]],
              [z["z21"], z["z22"], z["z32"]],
              [z["z31"], z["z32"], z["z33"]]]
    inductances = np.array([[inductance(entry) for entry in row] for row in mutual])
    assert np.linalg.eigvalsh(inductances).min() > 0


@pytest.mark.parametrize("temperature, expected", [(105, 7.7), (-40, 13.5)])
def test_notch_winding_quality_over_temperature(simulate, temperature, expected):
    z = z_three_windings(simulate, temperature)
    assert quality(z["z33"]) == pytest.approx(expected, rel=0.02)


# ------------------------------------------------------------------------------
# Hot and cold
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("temperature, expected", [(105, 7.7), (-40, 13.5)])
def test_primary_quality_over_temperature(simulate, temperature, expected):
    z = z_parameters(simulate, temperature)
    assert quality(z["z11"]) == pytest.approx(expected, rel=0.02)
