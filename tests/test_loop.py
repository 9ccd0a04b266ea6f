import numpy as np
import pytest

from baize import loop

LOG = """Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vctrl                                 0.216176
xbias.ref                             0.271631
vbn                                   0.331354
vbp                                   0.217734
xring.mid1_p                          0.7
vsupply#branch                       -0.00132808


No. of Data Rows : 2038
"""


def test_mean_over_weights_by_time():
    # 1 V for 1 ns on coarse steps, then 3 V for 1 ns on fine ones: the mean is 2, not the sample mean
    time = np.concatenate([np.linspace(0, 1e-9, 3), np.linspace(1.001e-9, 2e-9, 200)])
    value = np.where(time <= 1e-9, 1.0, 3.0)
    assert loop.mean_over(time, value, 0.0) == pytest.approx(2.0, rel=2e-3)


def test_mean_over_window_starts_late():
    time = np.linspace(0, 2e-9, 201)
    value = np.where(time < 1e-9, 0.0, 5.0)
    assert loop.mean_over(time, value, 1.0e-9) == pytest.approx(5.0)


def test_mean_over_empty_window_fails():
    with pytest.raises(loop.LoopError):
        loop.mean_over(np.array([0.0, 1e-9]), np.array([1.0, 1.0]), 2e-9)


def test_bias_state_takes_the_bias_nodes_only():
    state = loop.bias_state(LOG)
    assert state == {"xbias.ref": 0.271631, "vbn": 0.331354, "vbp": 0.217734}


def test_bias_state_without_table_fails():
    with pytest.raises(loop.LoopError):
        loop.bias_state("Doing analysis at TEMP = 25\n")


def test_bias_state_without_vbn_fails():
    with pytest.raises(loop.LoopError):
        loop.bias_state(LOG.replace("vbn ", "vbx "))
