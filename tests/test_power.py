# ------------------------------------------------------------------------------
# test_power.py   per-block supplies and power averages
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from lubin import power

TOP = """\
.subckt lubin_edge ref tile ctl_clk vdd vss
xselect ref pol line_in vdd vss ref_select
xbuffer fine_out tile vdd vss tile_buffer
xdetect_rise clk_rise sense sense_b vdd early_rise late_rise vdd vss sense_flop
.ends lubin_edge
"""
GROUPS = {"xselect": "select", "xbuffer": "buffer", "xdetect_rise": "detectors"}


def test_split_supplies_renames_every_vdd_and_ground():
    lines, groups = power.split_supplies(TOP, GROUPS)
    assert groups == ["select", "buffer", "detectors"]
    assert lines[0] == "xselect ref pol line_in vdd_select 0 ref_select"
    assert lines[2] == "xdetect_rise clk_rise sense sense_b vdd_detectors early_rise late_rise vdd_detectors 0 sense_flop"


def test_split_supplies_fails_on_a_block_without_group():
    with pytest.raises(power.PowerError, match="no supply group"):
        power.split_supplies(TOP, {"xselect": "select", "xbuffer": "buffer"})


def test_split_supplies_fails_on_a_group_without_block():
    with pytest.raises(power.PowerError, match="lacks"):
        power.split_supplies(TOP, dict(GROUPS, xfine="fine"))


def test_split_supplies_fails_on_a_device_in_the_top():
    with pytest.raises(power.PowerError, match="not a block instance"):
        power.split_supplies(TOP.replace(".ends", "cload tile vss 1f\n.ends"), GROUPS)


def test_the_real_top_has_every_block_in_a_group():
    lines, groups = power.split_supplies(power.read_top())
    assert set(groups) == set(power.GROUPS.values())
    assert all(" vdd " not in f" {line} " for line in lines)


def test_average_power_of_a_square_current():
    time = np.linspace(0, 4e-9, 4001)
    current = np.where((time % 1e-9) < 0.5e-9, -2e-3, 0.0)
    assert power.average_power(time, 0.7, current, 0.0, 4e-9) == pytest.approx(0.7e-3, rel=2e-3)


def test_average_power_fails_outside_the_run():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(power.PowerError, match="outside"):
        power.average_power(time, 0.7, np.zeros(11), 0.0, 2e-9)


def test_average_power_fails_on_nan():
    time = np.linspace(0, 1e-9, 11)
    current = np.zeros(11)
    current[3] = np.nan
    with pytest.raises(power.PowerError, match="finite"):
        power.average_power(time, 0.7, current, 0.0, 1e-9)


def test_swing():
    time = np.linspace(0, 1e-9, 1001)
    wave = 0.35 + 0.3 * np.sin(2 * np.pi * 2e9 * time)
    assert power.swing(time, wave, 0.0, 1e-9) == pytest.approx(0.6, rel=1e-3)


# ------------------------------------------------------------------------------
# Register readback
# ------------------------------------------------------------------------------

def readback(mode, ready=1, write_refused=0):
    return {"control": mode, "status": (write_refused << 12) | (ready << 11) | 1, "mode": mode,
            "ready": ready, "write_refused": write_refused}


def test_readback_gives_the_mode_of_each_run():
    assert power.check_readback({0: readback(0), 1: readback(1)}) == {0: 0, 1: 1}


@pytest.mark.parametrize("readbacks, message", [
    ({0: readback(0), 1: readback(0)}, "fallback run reads mode 0"),
    ({0: readback(1), 1: readback(1)}, "double-edge run reads mode 1"),
    ({0: readback(0, ready=0), 1: readback(1)}, "ready = 0"),
    ({0: readback(0), 1: readback(1, write_refused=1)}, "write_refused = 1"),
    ({0: readback(0)}, "fallback run has no register readback"),
    ({0: None, 1: readback(1)}, "double-edge run has no register readback"),
    ({0: readback(0), 1: dict(readback(1), mode="1")}, "read no bit for mode"),
    ({0: readback(0), 1: dict(readback(1), ready=None)}, "read no bit for ready"),
    ({0: {"control": 0}, 1: readback(1)}, "read no bit for mode, ready, write_refused"),
    ({0: readback(0), 1: dict(readback(1), mode=3)}, "read no bit for mode"),
])
def test_wrong_or_garbled_readback_fails(readbacks, message):
    with pytest.raises(power.PowerError, match=message):
        power.check_readback(readbacks)
