import pytest

from abecol import plots
from abecol.hostlog import MeasureError

MODEL_LOG = """corner tt: process tt, 1.2 V, 25 C
held rbl0, model:       """ + " ".join(f"{1.2 - 0.034 * k:.4f}" for k in range(17)) + """
held rbl0, transistors: """ + " ".join(f"{1.2 - 0.033 * k:.4f}" for k in range(17)) + """
vbl_error_mv = 16
"""


def test_held_levels_model_and_transistors_apart():
    model, transistors = plots.held_levels(MODEL_LOG)
    assert model[16] == pytest.approx(1.2 - 0.544)
    assert transistors[16] == pytest.approx(1.2 - 0.528)
    assert model[0] == transistors[0] == pytest.approx(1.2)


def test_held_levels_short_line_fails():
    with pytest.raises(MeasureError):
        plots.held_levels(MODEL_LOG.replace(" 0.6560", "").replace(f" {1.2 - 0.033 * 16:.4f}", ""))


def test_held_levels_missing_line_fails():
    with pytest.raises(MeasureError):
        plots.held_levels("held rbl0, model: 1 2 3\n")


def test_pulse_drops_skips_the_step_lines():
    log = ('"drops = ' + " ".join(f"{2.4 + 0.05 * k:g}" for k in range(16)) + '"\n'
           '"drop_steps = ' + " ".join("1.4" for _ in range(15)) + '"\n')
    drops = plots.pulse_drops(log)
    assert drops[0] == pytest.approx(2.4)
    assert drops[15] == pytest.approx(3.15)


def test_pulse_drops_garbled_fails():
    with pytest.raises(MeasureError):
        plots.pulse_drops('"drops = 2.4 nan? 2.5"\n')
    with pytest.raises(MeasureError):
        plots.pulse_drops('"drops = 2.4 2.5"\n')
