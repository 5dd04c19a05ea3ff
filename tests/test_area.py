# ------------------------------------------------------------------------------
# test_area.py   device footprints and the flow's area report
# ------------------------------------------------------------------------------

import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import area  # noqa: E402
from lubin import path  # noqa: E402

# A 2-fin and a 4-fin device, each leaf used twice. By hand: (2 + 1) x 27 x 108 = 8,748 nm2
# and (4 + 1) x 27 x 108 = 14,580 nm2, so the pair holds 46,656 nm2.
PAIR = """\
* two leaves
.subckt leaf a b vdd vss
Nlow   a b vss vss nmos_lvt nfin=2 asej={2*sd_area}  $ 2 fins
Nhigh  a b vdd vdd pmos_lvt
+ nfin=4 asej={4*sd_area}
Cw a vss {0.15f*cap_scale}
.ends leaf

.subckt pair a b vdd vss
X1 a b vdd vss leaf
X2 a b
+ vdd vss leaf
.ends pair
"""


def flow_folder(tmp_path, metrics):
    stages = tmp_path / "work" / "logs" / "asap7" / "lubin_ctrl" / "base"
    stages.mkdir(parents=True)
    (stages / "6_report.json").write_text(metrics if isinstance(metrics, str) else json.dumps(metrics))
    return tmp_path


REPORT = {"finish__design__instance__area__stdcell": 616.0, "finish__design__core__area": 1277.9,
          "finish__design__die__area": 1594.2}


# ------------------------------------------------------------------------------
# Analog devices
# ------------------------------------------------------------------------------

def test_pair_gives_its_hand_counted_area():
    result = area.analog_area([PAIR], top="pair")
    assert result["devices"] == 4
    assert result["fins"] == 12
    assert result["device_area_um2"] == pytest.approx(0.046656, rel=1e-9)
    assert result["area_um2"] == pytest.approx(2 * 0.046656, rel=1e-9)
    assert result["blocks"] == {"leaf": pytest.approx(0.046656, rel=1e-9)}


def test_unequal_leaves_add_in_either_order():
    small = ".subckt small a\nN1 a a a a nmos_lvt nfin=1\n.ends\n"
    large = ".subckt large a\nN1 a a a a nmos_lvt nfin=9\n.ends\n"
    for first, second in (("small", "large"), ("large", "small")):
        top = f".subckt top a\nX1 a {first}\nX2 a {second}\n.ends\n"
        result = area.analog_area([small, large, top], top="top")
        assert result["fins"] == 10
        assert result["device_area_um2"] == pytest.approx((2 + 10) * 27 * 108 / 1e6, rel=1e-9)


def test_unknown_subcircuit_fails():
    text = PAIR + ".subckt top a b vdd vss\nX1 a b vdd vss missing_block\n.ends top\n"
    with pytest.raises(area.AreaError, match="missing_block"):
        area.analog_area([text], top="top")


def test_device_without_nfin_fails():
    text = ".subckt bare a b vdd vss\nN1 a b vss vss nmos_lvt\n.ends bare\n"
    with pytest.raises(area.AreaError, match="no nfin"):
        area.analog_area([text], top="bare")


def test_unreadable_nfin_fails():
    text = ".subckt bare a b vdd vss\nN1 a b vss vss nmos_lvt nfin={2*n}\n.ends bare\n"
    with pytest.raises(area.AreaError, match="whole number"):
        area.analog_area([text], top="bare")


def test_element_without_area_rule_fails():
    text = ".subckt bare a b vdd vss\nM1 a b vss vss nch w=1u l=1u\n.ends bare\n"
    with pytest.raises(area.AreaError, match="no area rule"):
        area.analog_area([text], top="bare")


def test_analog_top_count_matches_the_decks():
    texts = [file.read_text() for file in sorted((ROOT / "circuits").glob("*.sp"))]
    assert area.analog_area(texts)["devices"] == path.device_count(texts)


# ------------------------------------------------------------------------------
# Controller
# ------------------------------------------------------------------------------

def test_flow_report_is_read(tmp_path):
    assert area.flow_area(flow_folder(tmp_path, REPORT)) == {"cell": 616.0, "core": 1277.9, "die": 1594.2}


def test_missing_flow_report_fails(tmp_path):
    with pytest.raises(area.AreaError, match="found 0"):
        area.flow_area(tmp_path)
    with pytest.raises(area.AreaError, match="missing"):
        area.flow_area(tmp_path / "absent")


@pytest.mark.parametrize("metrics", [
    "{not json",
    {key: value for key, value in REPORT.items() if key != "finish__design__instance__area__stdcell"},
    {**REPORT, "finish__design__instance__area__stdcell": 0},
    {**REPORT, "finish__design__die__area": "N/A"},
])
def test_garbled_flow_report_fails(tmp_path, metrics):
    with pytest.raises(area.AreaError):
        area.flow_area(flow_folder(tmp_path, metrics))


def test_command_fails_without_flow_report(tmp_path, capsys):
    assert area.main(["--flow", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""
