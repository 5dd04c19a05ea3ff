# ------------------------------------------------------------------------------
# test_plots.py   jitter plot from jitter bench records
# ------------------------------------------------------------------------------

import copy
import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("plots", ROOT / "tools" / "plots.py")
plots = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(plots)

RECORD = {
    "corner": "tt_0p700v_25c", "edge": "rise", "band_hz": [1e6, 2.5e9], "rj_rms_ps": 0.31,
    "groups": [{"name": "ref_select",  "thermal_ps": 0.05, "flicker_ps": 0.02},
               {"name": "coarse_line", "thermal_ps": 0.21, "flicker_ps": 0.09},
               {"name": "fine_line",   "thermal_ps": 0.17, "flicker_ps": 0.06},
               {"name": "tile_buffer", "thermal_ps": 0.08, "flicker_ps": 0.03}],
}
CORNERS = ("tt_0p700v_25c", "ss_0p665v_125c", "ff_0p735v_m40c")


def corner_folders(tmp_path, change=None):
    folders = []
    for index, corner in enumerate(CORNERS):
        record = copy.deepcopy(RECORD)
        record["corner"] = corner
        record["edge"] = ("rise", "fall", "rise")[index]
        for group in record["groups"]:
            group["thermal_ps"] *= 1 + 0.3 * index
        if change and index == 1:
            change(record)
        folder = tmp_path / "jitter" / corner
        folder.mkdir(parents=True)
        (folder / "jitter.json").write_text(json.dumps(record))
        folders.append(folder)
    return folders


def test_good_records_draw_a_small_png(tmp_path):
    out = tmp_path / "plots"
    plots.main(["--jitter", *map(str, corner_folders(tmp_path)), "--out", str(out)])
    picture = out / "jitter_by_source.png"
    assert picture.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert picture.stat().st_size < 100_000


def test_record_is_read_as_written(tmp_path):
    record = plots.read_jitter(corner_folders(tmp_path)[0])
    assert record["edge"] == "rise" and record["band"] == (1e6, 2.5e9) and record["total"] == 0.31
    assert list(record["groups"]) == ["ref_select", "coarse_line", "fine_line", "tile_buffer"]
    assert record["groups"]["fine_line"] == {"thermal_ps": 0.17, "flicker_ps": 0.06}


def drop_total(record):
    del record["rj_rms_ps"]


def drop_flicker(record):
    del record["groups"][2]["flicker_ps"]


def negative_thermal(record):
    record["groups"][0]["thermal_ps"] = -0.05


def zero_flicker(record):
    record["groups"][3]["flicker_ps"] = 0.0


def text_value(record):
    record["groups"][1]["thermal_ps"] = "0.2"


def not_a_number(record):
    record["groups"][1]["thermal_ps"] = float("nan")


def upside_down_band(record):
    record["band_hz"] = [2.5e9, 1e6]


def wrong_corner(record):
    record["corner"] = "tt_0p700v_25c"


def renamed_group(record):
    record["groups"][0]["name"] = "select"


@pytest.mark.parametrize("change", [drop_total, drop_flicker, negative_thermal, zero_flicker, text_value,
                                    not_a_number, upside_down_band, wrong_corner, renamed_group])
def test_bad_record_fails_without_a_picture(tmp_path, change):
    out = tmp_path / "plots"
    with pytest.raises(SystemExit) as stop:
        plots.main(["--jitter", *map(str, corner_folders(tmp_path, change)), "--out", str(out)])
    assert str(stop.value.code).startswith("plots: ")
    assert not (out / "jitter_by_source.png").exists()


def test_missing_record_fails(tmp_path):
    folders = corner_folders(tmp_path)
    (folders[2] / "jitter.json").unlink()
    with pytest.raises(SystemExit) as stop:
        plots.main(["--jitter", *map(str, folders), "--out", str(tmp_path / "plots")])
    assert "jitter.json" in str(stop.value.code)


def test_unexpanded_glob_fails(tmp_path):
    with pytest.raises(SystemExit) as stop:
        plots.main(["--jitter", str(tmp_path / "jitter" / "*_*"), "--out", str(tmp_path / "plots")])
    assert "cannot read" in str(stop.value.code)
