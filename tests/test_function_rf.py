import pytest

from kohtune import function_rf
from kohtune.rf_form import RfFormError

LOG = """\
Circuit: Kohtune function (RF form)
period              =  failed
meas tran period trig vout val=0 rise=1 td=23n targ vout val=0 rise=11 td=23n failed!
swing_mv = 0.0183
cm_mv = 0.0021
power_mw = 10.2
kick_ua = 1.66
"""


def test_figures_of_a_tank_that_never_started():
    assert function_rf.figures(LOG) == {"swing_mv": 0.0183, "cm_mv": 0.0021, "kick_ua": 1.66}


def test_missing_period_is_not_a_fault():
    assert function_rf.faults_of(0, LOG) == []


def test_other_failures_are_faults():
    log = LOG + "doAnalyses: TRAN:  Timestep too small; time = 2.18e-11, timestep = 1.25e-22: trouble with node\n"
    assert function_rf.faults_of(0, log)
    assert function_rf.faults_of(1, LOG) == ["ngspice exit code 1"]


def test_figure_printed_twice_is_refused():
    with pytest.raises(RfFormError):
        function_rf.figures(LOG + "swing_mv = 250\n")
