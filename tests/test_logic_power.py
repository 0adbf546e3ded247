import pytest

from abecol import hostlog, logic_power
from abecol.hostlog import MeasureError

REPORT = """Annotated 1904 pin activities.
Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           1.703705e-04 9.535447e-06 5.367185e-08 1.799596e-04  52.2%
Combinational        5.215942e-05 5.615069e-05 6.196012e-08 1.083721e-04  31.4%
Clock                3.435364e-05 2.222391e-05 3.253474e-09 5.658080e-05  16.4%
Macro                0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
Pad                  0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
------------------------------------------------------------------------
Total                2.568836e-04 8.791005e-05 1.188854e-07 3.449125e-04 100.0%
                            74.5%        25.5%         0.0%
"""

LOG = """cycle 0 3125
cal 8 0 277182
write 4 0 287600
write 1 1 300100
write 12 2 312600
input 9 aec0 1
window 9 453124
input 10 1db1 0
input 11 1377 0
input 12 d81f 0
end 653124
dot 708 1 708 656250
"""

HOST = """trim 8 0
cycle 0 0
write 4 0 100
write 1 1 200
write 12 2 300
window 3
input 3 aec0 1
input 4 1db1 0
input 5 1377 0
input 6 d81f 0
end 400000
"""


# OpenSTA's report

def test_total_power_of_a_known_report():
    assert logic_power.parse_power(REPORT) == pytest.approx(3.449125e-4, rel=1e-6)


def test_report_without_annotation_fails():
    with pytest.raises(MeasureError, match="annotated no pin"):
        logic_power.parse_power(REPORT.replace("Annotated 1904", "Annotated 0"))
    with pytest.raises(MeasureError, match="annotated no pin"):
        logic_power.parse_power(REPORT.replace("Annotated 1904 pin activities.\n", ""))


def test_report_without_total_fails():
    text = "\n".join(line for line in REPORT.splitlines() if not line.startswith("Total"))
    with pytest.raises(MeasureError, match="0 total lines"):
        logic_power.parse_power(text)


def test_garbled_total_fails():
    with pytest.raises(MeasureError, match="not numbers"):
        logic_power.parse_power(REPORT.replace("3.449125e-04 100.0%", "3.44x125e-04 100.0%"))


def test_total_that_does_not_add_up_fails():
    # internal, switching and leakage add to 0.345 mW, not the 0.69 mW claimed
    with pytest.raises(MeasureError, match="add up"):
        logic_power.parse_power(REPORT.replace("3.449125e-04 100.0%", "6.898250e-04 100.0%"))


# records of the gate-level run

def test_log_of_a_known_run():
    log = logic_power.parse_log(LOG)
    assert (log.cal_code, log.cal_fail) == (8, False)
    assert log.writes == {4: 0, 1: 1, 12: 2}
    assert log.inputs == [(0xAEC0, True), (0x1DB1, False), (0x1377, False), (0xD81F, False)]
    assert (log.window_ps, log.end_ps) == (453124, 653124)
    assert (log.dot, log.dot_valid, log.dot_expected) == (708, True, 708)


def test_log_of_a_run_that_timed_out_fails():
    with pytest.raises(MeasureError, match="timed out"):
        logic_power.parse_log("cycle 0 3125\ncal 8 0 277182\ntimeout 2000000\n")


def test_log_without_window_fails():
    text = "\n".join(line for line in LOG.splitlines() if not line.startswith(("window", "end")))
    with pytest.raises(MeasureError, match="no window"):
        logic_power.parse_log(text)


def test_garbled_log_fails():
    with pytest.raises(MeasureError, match="line 2"):
        logic_power.parse_log(LOG.replace("cal 8 0 277182", "cal 8 O 277182"))
    with pytest.raises(MeasureError, match="line 3"):
        logic_power.parse_log(LOG.replace("write 4 0 287600", "wrote 4 0 287600"))


def test_run_with_the_deck_sequence_passes():
    logic_power.check_run(logic_power.parse_log(LOG), hostlog.parse(HOST))


def test_run_with_other_weights_or_inputs_fails():
    log = logic_power.parse_log(LOG)
    with pytest.raises(MeasureError, match="deck"):
        logic_power.check_run(log, hostlog.parse(HOST.replace("write 1 1 200", "write 1 3 200")))
    with pytest.raises(MeasureError, match="deck"):
        logic_power.check_run(log, hostlog.parse(HOST.replace("input 4 1db1 0", "input 4 1db1 1")))


def test_run_with_a_wrong_code_or_product_fails():
    with pytest.raises(MeasureError, match="calibrated to code 7"):
        logic_power.check_run(logic_power.parse_log(LOG.replace("cal 8 0", "cal 7 0")))
    with pytest.raises(MeasureError, match="composed 354"):
        logic_power.check_run(logic_power.parse_log(LOG.replace("dot 708 1", "dot 354 1")))


# VCD and SDF

VCD = """$timescale 1ps $end
$scope module power_logic $end
$var wire 1 ! clk $end
$upscope $end
$enddefinitions $end
#100
$dumpvars
0!
$end
#3225
1!
#6350
0!
#9475
1!
"""


def test_vcd_ends_at_the_window():
    text = logic_power.cut_vcd(VCD, 6400)
    assert text.splitlines()[-3:] == ["#6350", "0!", "#6400"]


def test_vcd_that_ends_on_an_event_gets_no_second_stamp():
    assert logic_power.cut_vcd(VCD, 6350).splitlines()[-2:] == ["#6350", "0!"]


def test_vcd_without_header_fails():
    with pytest.raises(MeasureError, match="no header"):
        logic_power.cut_vcd("#0\n1!\n", 100)


SDF = """(DELAYFILE
 (SDFVERSION "3.0")
 (DESIGN "abecol_logic")
 (DIVIDER /)
 (VOLTAGE 1.200::1.200)
 (PROCESS "1.000::1.000")
 (TEMPERATURE 25.000::25.000)
 (TIMESCALE 1ns)
 (CELL
  (CELLTYPE "abecol_logic")
  (INSTANCE)
  (DELAY
   (ABSOLUTE
    (INTERCONNECT clk _001_/CLK (0.000::0.000))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_inv_1")
  (INSTANCE _0472_)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.066:0.073:0.080) (0.069:0.077:0.086))
   )
  )
 )
)
"""


def test_sdf_keeps_cell_delays_only():
    text = logic_power.clean_sdf(SDF)
    assert "IOPATH A Y (0.066:0.073:0.080)" in text
    assert "INTERCONNECT" not in text and "VOLTAGE" not in text and "abecol_logic\")\n  (INSTANCE)" not in text
    assert text.count("(CELLTYPE") == 1 and text.count("(") == text.count(")")


def test_sdf_without_cell_delays_fails():
    with pytest.raises(MeasureError, match="no cell delay"):
        logic_power.clean_sdf(SDF.replace("IOPATH", "COND"))


# the whole gate-level run, on the netlist that make logic-netlist builds

def test_gate_level_run_calibrates_and_composes(tmp_path):
    watts, log = logic_power.simulate(str(tmp_path))
    assert (log.cal_code, log.cal_fail) == (8, False)
    assert log.dot == log.dot_expected == 708
    assert log.end_ps - log.window_ps == 200000
    assert watts > 0
