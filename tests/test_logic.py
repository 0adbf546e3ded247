import pytest

from abecol import logic
from abecol.hostlog import MeasureError

PARAMETERS = """# two points
vdd 1.2
cell_current 0 15e-6
cell_current 1 12e-6
bitline_cap 0 1e-12
"""


def test_scaled_parameters_scale_only_the_current():
    scaled = logic.scaled_parameters(PARAMETERS, 1.25).splitlines()
    assert scaled[0] == "# two points"
    assert scaled[1] == "vdd 1.2"
    assert float(scaled[2].split()[2]) == pytest.approx(18.75e-6)
    assert float(scaled[3].split()[2]) == pytest.approx(15e-6)
    assert scaled[4] == "bitline_cap 0 1e-12"


def test_scaled_parameters_weaker_part():
    scaled = logic.scaled_parameters(PARAMETERS, 0.75).splitlines()
    assert float(scaled[2].split()[2]) == pytest.approx(11.25e-6)


def test_scaled_parameters_without_current_fail():
    with pytest.raises(MeasureError):
        logic.scaled_parameters("vdd 1.2\n", 1.25)


def test_scaled_parameters_garbled_current_fails():
    with pytest.raises(MeasureError):
        logic.scaled_parameters("cell_current 0 lots\n", 1.25)
    with pytest.raises(MeasureError):
        logic.scaled_parameters("cell_current 15e-6\n", 1.25)


def test_read_result():
    output = "shortest code 6\nFAIL dot 3, exact 4\nreset_unknowns = 3\nlogic_tb: 19 passed, 1 failed\n"
    assert logic.read_result(output) == (19, 1, 3)


def test_read_result_passed_and_failed_not_swapped():
    output = "reset_unknowns = 0\nlogic_tb: 2 passed, 7 failed\n"
    assert logic.read_result(output) == (2, 7, 0)


def test_read_result_unfinished_run_fails():
    with pytest.raises(MeasureError):
        logic.read_result("shortest code 6\nreset_unknowns = 0\n")
    with pytest.raises(MeasureError):
        logic.read_result("logic_tb: 20 passed, 0 failed\n")


def test_read_result_no_checks_fails():
    with pytest.raises(MeasureError):
        logic.read_result("reset_unknowns = 0\nlogic_tb: 0 passed, 0 failed\n")
