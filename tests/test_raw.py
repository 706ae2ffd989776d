# Raw-file reader tests

import math
from pathlib import Path

import numpy as np
import pytest

from amber_gate.raw import Plot, RawError, read_raw

CASES = Path(__file__).parent / "cases" / "rawlog"
RC_TAU = 1e-9


def edited(tmp_path, source, old, new, name=None):
    content = (CASES / source).read_bytes()
    assert content.count(old) >= 1, f"{old!r} not in {source}"
    path = tmp_path / (name or source)
    path.write_bytes(content.replace(old, new, 1))
    return path


def raises_naming(path, pattern):
    with pytest.raises(RawError, match=pattern) as caught:
        read_raw(path)
    assert str(path) in str(caught.value)
    return str(caught.value)


# binary transient written by ngspice

def test_binary_tran_header():
    plots = read_raw(CASES / "rc_tran.raw")
    assert len(plots) == 1
    plot = plots[0]
    assert isinstance(plot, Plot)
    assert plot.path == str(CASES / "rc_tran.raw")
    assert plot.title == "* rc low-pass, tran and ac"
    assert plot.name == "Transient Analysis"
    assert plot.flags == frozenset({"real"})
    assert plot.variables == [("time", "time"), ("v(in)", "voltage"), ("v(out)", "voltage")]
    assert plot.commands and plot.commands[0].startswith("ngspice-45")
    assert plot.points > 100
    for name, _ in plot.variables:
        assert plot.data[name].dtype == np.float64
        assert plot.data[name].shape == (plot.points,)


def test_binary_tran_values():
    plot = read_raw(CASES / "rc_tran.raw")[0]
    time = plot.scale
    assert time[0] == 0.0
    assert time[-1] == pytest.approx(20e-9, rel=1e-12)
    assert np.all(np.diff(time) > 0)
    assert plot.vector("v(in)").max() == pytest.approx(1.0, abs=1e-12)

    # compare with the ramp response of the RC, 1 ns delay, 0.1 ns rise
    delay, rise = 1e-9, 0.1e-9
    window = (time >= delay + rise) & (time <= 6e-9)
    expected = 1 - (RC_TAU / rise) * (np.exp(-(time[window] - delay - rise) / RC_TAU)
                                      - np.exp(-(time[window] - delay) / RC_TAU))
    assert window.sum() > 20
    assert np.max(np.abs(plot.vector("v(out)")[window] - expected)) < 2e-3


def test_vector_lookup_is_case_insensitive():
    plot = read_raw(CASES / "rc_tran.raw")[0]
    assert plot.vector("V(OUT)") is plot.vector("v(out)")
    assert plot.vector("Time") is plot.scale


def test_vector_lookup_missing_names_file_and_vectors():
    plot = read_raw(CASES / "rc_tran.raw")[0]
    with pytest.raises(RawError) as caught:
        plot.vector("out")
    message = str(caught.value)
    assert str(CASES / "rc_tran.raw") in message
    assert "'out'" in message
    assert "time, v(in), v(out)" in message


def test_nfet_dc_sweep():
    plot = read_raw(CASES / "nfet_idvg.raw")[0]
    assert plot.name == "DC transfer characteristic"
    assert plot.variables == [("v(v-sweep)", "voltage"), ("i(vd)", "current")]
    assert plot.points == 37
    assert plot.scale[0] == 0.0
    assert plot.scale[-1] == pytest.approx(1.8, rel=1e-12)

    # check drain current flows out of Vd and grows with the gate voltage
    drain = -plot.vector("i(Vd)")
    assert abs(drain[0]) < 1e-9
    assert 1e-4 < drain[-1] < 1e-2
    assert np.all(np.diff(drain[10:]) > 0)


# damaged copies of the binary transient

def test_truncated_by_one_byte(tmp_path):
    path = tmp_path / "rc_tran.raw"
    path.write_bytes((CASES / "rc_tran.raw").read_bytes()[:-1])
    raises_naming(path, r"binary block of plot 1 \('Transient Analysis'\) is truncated")


def test_truncated_in_header(tmp_path):
    content = (CASES / "rc_tran.raw").read_bytes()
    path = tmp_path / "rc_tran.raw"
    path.write_bytes(content[:content.index(b"No. Points") + 5])
    raises_naming(path, "file ends inside the header of plot 1")


def test_one_extra_byte(tmp_path):
    path = tmp_path / "rc_tran.raw"
    path.write_bytes((CASES / "rc_tran.raw").read_bytes() + b"\0")
    raises_naming(path, r"1 trailing bytes after plot 1 \('Transient Analysis'\)")


def test_extra_point(tmp_path):
    path = tmp_path / "rc_tran.raw"
    path.write_bytes((CASES / "rc_tran.raw").read_bytes() + bytes(24))
    raises_naming(path, "24 trailing bytes after plot 1")


def test_unknown_flag(tmp_path):
    path = edited(tmp_path, "rc_tran.raw", b"Flags: real", b"Flags: real forward")
    raises_naming(path, "unknown flag 'forward'")


def test_unpadded_flag(tmp_path):
    path = edited(tmp_path, "rc_tran.raw", b"Flags: real", b"Flags: real unpadded")
    raises_naming(path, "flag 'unpadded' .* not supported")


def test_padded_flag_is_accepted(tmp_path):
    path = edited(tmp_path, "rc_tran.raw", b"Flags: real", b"Flags: real padded")
    assert read_raw(path)[0].flags == frozenset({"real", "padded"})


def test_real_and_complex_flags(tmp_path):
    path = edited(tmp_path, "rc_tran.raw", b"Flags: real", b"Flags: real complex")
    raises_naming(path, "exactly one of real and complex")


@pytest.mark.parametrize("field", ["Title", "Date", "Plotname", "Flags", "No. Variables",
                                   "No. Points"])
def test_missing_field(tmp_path, field):
    content = (CASES / "rc_tran.raw").read_bytes()
    start = content.index(field.encode() + b":")
    end = content.index(b"\n", start) + 1
    path = tmp_path / "rc_tran.raw"
    path.write_bytes(content[:start] + content[end:])
    if field == "Title":
        raises_naming(path, "does not begin with 'Title:'")
    else:
        raises_naming(path, f"has no '{field}:' field")


def test_repeated_field(tmp_path):
    path = edited(tmp_path, "rc_tran.raw", b"No. Points:", b"No. Points: 234\nNo. Points:")
    raises_naming(path, "repeats the field 'No. Points'")


@pytest.mark.parametrize("field, value", [("No. Points", b"23x"), ("No. Points", b""),
                                          ("No. Points", b"-234"),
                                          ("No. Variables", b"three")])
def test_non_numeric_count(tmp_path, field, value):
    content = (CASES / "rc_tran.raw").read_bytes()
    start = content.index(field.encode() + b":") + len(field) + 1
    end = content.index(b"\n", start)
    path = tmp_path / "rc_tran.raw"
    path.write_bytes(content[:start] + b" " + value + content[end:])
    raises_naming(path, f"'{field}' of plot 1 .* is not a count")


def test_variable_list_shorter_than_count(tmp_path):
    path = edited(tmp_path, "rc_tran.raw", b"\t2\tv(out)\tvoltage\n", b"")
    raises_naming(path, "lists 2 variables but 'No. Variables' is 3")


def test_variable_list_longer_than_count(tmp_path):
    path = edited(tmp_path, "rc_tran.raw", b"No. Variables: 3", b"No. Variables: 2")
    raises_naming(path, "lists 3 variables but 'No. Variables' is 2")


def test_duplicate_variable(tmp_path):
    path = edited(tmp_path, "rc_tran.raw", b"\t1\tv(in)", b"\t1\tv(out)")
    raises_naming(path, r"duplicate variable name 'v\(out\)'")


def test_duplicate_variable_differing_in_case(tmp_path):
    path = edited(tmp_path, "rc_tran.raw", b"\t1\tv(in)", b"\t1\tV(OUT)")
    raises_naming(path, r"duplicate variable name 'v\(out\)'")


def test_variable_index_out_of_order(tmp_path):
    path = edited(tmp_path, "rc_tran.raw", b"\t1\tv(in)", b"\t7\tv(in)")
    raises_naming(path, "variable 1 of plot 1 .* has index '7'")


def test_variable_without_type(tmp_path):
    path = edited(tmp_path, "rc_tran.raw", b"\t1\tv(in)\tvoltage", b"\t1\tv(in)")
    raises_naming(path, "needs index, name and type")


def test_variable_with_own_dims(tmp_path):
    path = edited(tmp_path, "rc_tran.raw", b"\t1\tv(in)\tvoltage", b"\t1\tv(in)\tvoltage dims=3")
    raises_naming(path, "has its own dims")


def test_variable_with_unknown_attribute(tmp_path):
    path = edited(tmp_path, "rc_tran.raw", b"\t1\tv(in)\tvoltage", b"\t1\tv(in)\tvoltage x=1")
    raises_naming(path, "unknown attribute 'x=1'")


def test_dimensions_line(tmp_path):
    path = edited(tmp_path, "rc_tran.raw", b"Variables:\n", b"Dimensions: 2,117\nVariables:\n")
    raises_naming(path, "multi-dimensional plots are not supported")


def test_unknown_header_field(tmp_path):
    path = edited(tmp_path, "rc_tran.raw", b"Variables:\n", b"Offset: 0\nVariables:\n")
    raises_naming(path, "unknown header field 'Offset'")


def test_option_line_is_accepted(tmp_path):
    path = edited(tmp_path, "rc_tran.raw", b"Variables:\n", b"Option: reltol = 1e-4\nVariables:\n")
    assert read_raw(path)[0].options == ["reltol = 1e-4"]


def test_empty_file(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_bytes(b"")
    raises_naming(path, "empty file")


def test_missing_file(tmp_path):
    raises_naming(tmp_path / "nokit.raw", "cannot read")


def test_text_that_is_no_raw_file(tmp_path):
    raises_naming(CASES / "rc.spice", "does not begin with 'Title:'")


# ascii copies of the same runs

def test_ascii_equals_binary():
    binary = read_raw(CASES / "rc_tran.raw")[0]
    ascii = read_raw(CASES / "rc_tran_ascii.raw")[0]
    assert ascii.variables == binary.variables
    assert ascii.points == binary.points
    for name, _ in binary.variables:
        assert ascii.data[name].dtype == np.float64
        np.testing.assert_allclose(ascii.data[name], binary.data[name], rtol=1e-14, atol=0)


def test_ascii_truncated_by_one_point(tmp_path):
    content = (CASES / "rc_tran_ascii.raw").read_bytes()
    last = content.rindex(b"\n 233\t")
    path = tmp_path / "rc_tran_ascii.raw"
    path.write_bytes(content[:last + 1])
    raises_naming(path, "file ends before point 233 of plot 1")


def test_ascii_cut_inside_last_value(tmp_path):
    content = (CASES / "rc_tran_ascii.raw").read_bytes().rstrip(b"\n")
    path = tmp_path / "rc_tran_ascii.raw"
    path.write_bytes(content[:-3])
    raises_naming(path, "last line has no newline")


def test_ascii_extra_point(tmp_path):
    content = (CASES / "rc_tran_ascii.raw").read_bytes()
    path = tmp_path / "rc_tran_ascii.raw"
    path.write_bytes(content + b" 234\t2.1e-08\n\t0.0\n\t0.0\n\n")
    raises_naming(path, "trailing bytes after plot 1")


def test_ascii_non_numeric_value(tmp_path):
    path = edited(tmp_path, "rc_tran_ascii.raw", b" 1\t1.000000000000000e-12",
                  b" 1\t1.000000000000000e-1x")
    raises_naming(path, "not a real value: '1.000000000000000e-1x'")


def test_ascii_point_index_out_of_order(tmp_path):
    path = edited(tmp_path, "rc_tran_ascii.raw", b"\n 5\t", b"\n 6\t")
    raises_naming(path, "expected point 5 of plot 1")


def test_ascii_missing_value_line(tmp_path):
    content = (CASES / "rc_tran_ascii.raw").read_bytes()
    start = content.index(b"\n 3\t") + 1
    second = content.index(b"\n", start) + 1
    third = content.index(b"\n", second) + 1
    path = tmp_path / "rc_tran_ascii.raw"
    path.write_bytes(content[:second] + content[third:])
    raises_naming(path, "expected one value for variable 2, point 3")


# complex ac data

def test_complex_ac_against_hand_calculation():
    plot = read_raw(CASES / "rc_ac.raw")[0]
    assert plot.name == "AC Analysis"
    assert plot.flags == frozenset({"complex"})
    assert plot.points == 21
    frequency = plot.scale
    assert frequency.dtype == np.complex128
    assert np.all(frequency.imag == 0)
    gain = plot.vector("v(out)") / plot.vector("v(in)")
    np.testing.assert_array_equal(plot.vector("v(in)"), np.ones(21))

    # 1 kohm and 1 pF at 100 MHz: wRC = 0.6283, |H| = 1 / sqrt(1 + 0.3948) = 0.8467
    index = int(np.argmin(np.abs(frequency.real - 1e8)))
    assert frequency[index].real == pytest.approx(1e8, rel=1e-12)
    assert abs(gain[index]) == pytest.approx(0.8467, abs=1e-4)
    assert math.degrees(np.angle(gain[index])) == pytest.approx(-32.14, abs=0.01)

    # compare every point with 1 / (1 + jwRC)
    expected = 1 / (1 + 2j * np.pi * frequency.real * RC_TAU)
    np.testing.assert_allclose(gain, expected, rtol=1e-12)


def test_complex_ascii_equals_binary():
    binary = read_raw(CASES / "rc_ac.raw")[0]
    ascii = read_raw(CASES / "rc_ac_ascii.raw")[0]
    assert ascii.variables == binary.variables
    for name, _ in binary.variables:
        assert ascii.data[name].dtype == np.complex128
        np.testing.assert_allclose(ascii.data[name], binary.data[name], rtol=1e-14, atol=0)


def test_complex_truncated_by_half_a_value(tmp_path):
    path = tmp_path / "rc_ac.raw"
    path.write_bytes((CASES / "rc_ac.raw").read_bytes()[:-8])
    message = raises_naming(path, "binary block of plot 1 .* is truncated")
    assert "21 points x 3 variables need 1008 bytes" in message


def test_complex_ascii_value_without_imaginary_part(tmp_path):
    path = edited(tmp_path, "rc_ac_ascii.raw", b"\t1.000000000000000e+00,0.000000000000000e+00\n",
                  b"\t1.000000000000000e+00\n")
    raises_naming(path, "not a complex 're,im' value")


# files holding two plots

def test_two_plots_appended_by_write():
    tran, ac = read_raw(CASES / "rc_two.raw")
    assert (tran.name, ac.name) == ("Transient Analysis", "AC Analysis")
    assert tran.flags == frozenset({"real"})
    assert ac.flags == frozenset({"complex"})

    # compare with the single-plot files of the same run
    single_tran = read_raw(CASES / "rc_tran.raw")[0]
    single_ac = read_raw(CASES / "rc_ac.raw")[0]
    for name, _ in tran.variables:
        np.testing.assert_array_equal(tran.data[name], single_tran.data[name])
    for name, _ in ac.variables:
        np.testing.assert_array_equal(ac.data[name], single_ac.data[name])


def test_two_plots_from_batch_rawfile():
    ac, tran = read_raw(CASES / "rc_batch.raw")
    assert (ac.name, tran.name) == ("AC Analysis", "Transient Analysis")
    assert ac.points == 21
    assert tran.scale[-1] == pytest.approx(10e-9, rel=1e-12)
    expected = 1 / (1 + 2j * np.pi * ac.scale.real * RC_TAU)
    np.testing.assert_allclose(ac.vector("v(out)"), expected, rtol=1e-12)


def test_batch_ascii_equals_batch_binary():
    binary = read_raw(CASES / "rc_batch.raw")
    ascii = read_raw(CASES / "rc_batch_ascii.raw")
    assert [plot.name for plot in ascii] == [plot.name for plot in binary]
    for ascii_plot, binary_plot in zip(ascii, binary):
        assert ascii_plot.variables == binary_plot.variables
        assert ascii_plot.points == binary_plot.points

        # compare real parts of the scale only: ngspice -r leaves the imaginary part of
        # the ac frequency uninitialised, so it differs from run to run
        np.testing.assert_allclose(ascii_plot.scale.real, binary_plot.scale.real,
                                   rtol=1e-14, atol=0)
        for name, _ in binary_plot.variables[1:]:
            np.testing.assert_allclose(ascii_plot.data[name], binary_plot.data[name],
                                       rtol=1e-14, atol=0)


def test_second_plot_truncated(tmp_path):
    path = tmp_path / "rc_two.raw"
    path.write_bytes((CASES / "rc_two.raw").read_bytes()[:-1])
    raises_naming(path, r"binary block of plot 2 \('AC Analysis'\) is truncated")


def test_second_plot_without_points_field(tmp_path):
    content = (CASES / "rc_two.raw").read_bytes()
    start = content.index(b"No. Points:", content.index(b"Plotname: AC Analysis"))
    end = content.index(b"\n", start) + 1
    path = tmp_path / "rc_two.raw"
    path.write_bytes(content[:start] + content[end:])
    raises_naming(path, "plot 2 has no 'No. Points:' field")


def test_early_stop_file_reads():
    plot = read_raw(CASES / "timestep.raw")[0]
    assert plot.points == len(plot.scale)
    assert plot.scale[-1] < 1.01e-9
