# Settling at every corner

from types import SimpleNamespace

import numpy as np
import pytest

from amber_gate import kit, methods


def rising_output(vdd, short):
    """An output that rises and ends a share of the swing short of VDD."""
    time = np.linspace(0, 20e-9, 401)
    value = vdd * (1 - short) * (1 - np.exp(-time / 1e-9))
    return SimpleNamespace(scale=time, vector=lambda name: value)


@pytest.mark.parametrize("corner_name", ["ss", "ff"])
def test_output_just_short_of_its_rail_fails(corner_name):
    vdd = kit.corner(corner_name).vdd
    stop = 20.0
    methods.expect_level(rising_output(vdd, 0.09), "Y", stop, 1, vdd, "at the end")
    with pytest.raises(methods.MeasureFailure, match="is at 0.89 of VDD at the end"):
        methods.expect_level(rising_output(vdd, 0.11), "Y", stop, 1, vdd, "at the end")

