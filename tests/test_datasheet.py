import json
import math
import shutil
import sys
from pathlib import Path

import pytest

from conftest import CASES

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))

from make_datasheet import (  # noqa: E402
    DatasheetError,
    dac_threshold,
    first_edge,
    match_status,
    measured_at,
    min_typ_max,
    plain_status,
    printed,
    read_model,
    read_status,
    read_values,
    recover_events,
    spread,
    trim_trips,
)

US = 1e-6


# values.csv
def test_values_by_row_with_corner_and_place():
    values = read_values(CASES / "datasheet_values.csv")
    assert values["trip_falling"] == [("tt", "tt", 1.4962), ("ss_cold", "ss_cold", 1.4973),
                                      ("ff_hot", "ff_hot", 1.5264)]
    assert values["offset_after_cal"][1] == ("tt", "tt sample 2", 1.5)
    assert values["slow_fall_hold"][0] == ("ss_cold", "ss_cold temp=-40", 0.0004)
    assert [corner for corner, _, _ in values["ramp_1v62_release"]] == ["ss_cold", "ss_cold"]


def test_values_skip_a_row_not_measured():
    assert "model_agreement" not in read_values(CASES / "datasheet_values.csv")


@pytest.mark.parametrize("name", ["datasheet_values_short.csv", "datasheet_values_text.csv",
                                  "datasheet_values_columns.csv", "no_such_values.csv"])
def test_values_refuse_garbled_or_missing_file(name):
    with pytest.raises(DatasheetError):
        read_values(CASES / name)


# least, typical and greatest
def test_spread_takes_typical_from_tt_alone():
    values = read_values(CASES / "datasheet_values.csv")
    offset = spread(values["offset_after_cal"])
    assert offset["min"] == -1.25
    assert offset["max"] == 1.5
    assert offset["typ"] == pytest.approx(0.5)
    assert offset["count"] == 4
    assert spread(values["trip_falling"])["typ"] == 1.4962


def test_spread_does_not_depend_on_order():
    entries = [("tt", "tt", 2.0), ("ss_cold", "ss_cold", -3.0), ("ff_hot", "ff_hot", 5.0)]
    for order in (entries, entries[::-1]):
        figures = spread(order)
        assert (figures["min"], figures["typ"], figures["max"]) == (-3.0, 2.0, 5.0)


def test_spread_without_tt_has_no_typical():
    figures = spread([("ss_cold", "ss_cold sample 1", 80.5), ("ss_cold", "ss_cold sample 2", 76.0)])
    assert figures["typ"] is None
    assert (figures["min"], figures["max"]) == (76.0, 80.5)
    assert spread([]) is None


def test_measured_at_names_corners_and_samples():
    values = read_values(CASES / "datasheet_values.csv")
    assert measured_at(values["trip_falling"][::-1]) == "tt, ss_cold, ff_hot"
    assert measured_at(values["offset_after_cal"]) == "2 samples at each of tt, ss_cold"
    assert measured_at(values["slow_fall_hold"]) == "ss_cold temp=-40, ss_cold temp=27"
    uneven = [("tt", "tt sample 1", 1.0), ("ff_hot", "ff_hot sample 1", 1.0),
              ("ff_hot", "ff_hot sample 2", 1.0)]
    assert measured_at(uneven) == "1 samples at tt, 2 samples at ff_hot"


# signoff's table
def test_status_read_in_table_order():
    table = read_status(CASES / "datasheet_table.md")
    assert table[0] == ("falling trip at the rail", "met on the schematic")
    assert table[1] == ("rail current", "missed")
    assert len(table) == 6


def test_status_in_plain_words():
    assert plain_status("met on the schematic") == "met"
    assert plain_status("missed") == "not met"
    assert plain_status("met (stretch)") == "met (stretch)"
    assert plain_status("measured on the schematic (stretch)") == "printed (stretch)"
    assert plain_status("not measured (stretch)") == "not measured (stretch)"
    with pytest.raises(DatasheetError):
        plain_status("passed")


def test_status_matched_to_rows_of_the_same_about_in_order():
    rows = [{"name": "iq_first", "about": "rail current"},
            {"name": "iq_second", "about": "rail current"},
            {"name": "trip", "about": "falling trip at the rail"},
            {"name": "other", "about": "absent"}]
    found = match_status(rows, read_status(CASES / "datasheet_table.md"))
    assert found == {"iq_first": "not met", "iq_second": "met", "trip": "met"}


@pytest.mark.parametrize("name", ["datasheet_table_garbled.md", "datasheet_values.csv",
                                  "no_such_table.md"])
def test_status_refuses_garbled_or_missing_table(name):
    with pytest.raises(DatasheetError):
        read_status(CASES / name)


# printed figures
def test_printed_figures():
    text = (CASES / "datasheet_log.txt").read_text()
    found = printed(text, ["trip15_v", "trip0_v", "span_high_pct"])
    assert found == {"trip15_v": 1.62747, "trip0_v": 1.28957, "span_high_pct": 10.7269}


@pytest.mark.parametrize("name", ["twice_v", "text_v", "trip3_v", "trip"])
def test_printed_refuses_two_values_text_or_absence(name):
    with pytest.raises(DatasheetError):
        printed((CASES / "datasheet_log.txt").read_text(), [name])


# trim table
def test_trim_without_line_follows_the_divider_steps():
    params = {"DIV_RATIO": 0.5, "DIV_STEP": 0.01, "VREF_LINE": 0.0}
    table = trim_trips(params, 9, 1.5)
    assert table[9][2] == pytest.approx(1.5)
    assert table[8][2] == pytest.approx(1.5 / 1.01)
    assert table[15][2] == pytest.approx(1.5 * 1.07 / 1.01)
    assert table[15][3] == pytest.approx(7.0)
    assert table[0][3] == pytest.approx(-8.0)
    assert table[0][1] == pytest.approx(0.5 / 0.92)


def test_trim_with_line_takes_it_from_the_ratio():
    params = {"DIV_RATIO": 0.5, "DIV_STEP": 0.01, "VREF_LINE": 0.02}
    table = trim_trips(params, 9, 1.5)
    ratio_9, ratio_15, ratio_8 = 0.5 / 1.01, 0.5 / 1.07, 0.5
    assert table[15][2] == pytest.approx(1.5 * (ratio_9 - 0.02) / (ratio_15 - 0.02))
    assert table[15][3] == pytest.approx(((ratio_8 - 0.02) / (ratio_15 - 0.02) - 1) * 100)
    assert table[15][3] > 7.0
    assert table[0][3] < -8.0 + 0.5


def test_trim_refuses_a_fit_without_a_trip():
    with pytest.raises(DatasheetError):
        trim_trips({"DIV_RATIO": 0.5, "DIV_STEP": 0.01, "VREF_LINE": 0.6}, 9, 1.5)
    with pytest.raises(DatasheetError):
        trim_trips({"DIV_RATIO": 0.5, "DIV_STEP": 0.01, "VREF_LINE": 0.0}, 16, 1.5)


# DAC fit
def test_dac_threshold_from_bit_weights():
    params = {"OFFSET": -0.002, "DAC_W0": 0.001, "DAC_W1": 0.002, "DAC_W2": 0.004,
              "DAC_W3": 0.008, "DAC_W4": 0.016}
    assert dac_threshold(params, 16) == pytest.approx(-0.002)
    assert dac_threshold(params, 0) == pytest.approx(-0.018)
    assert dac_threshold(params, 31) == pytest.approx(0.013)
    assert dac_threshold(params, 17) == pytest.approx(-0.001)
    assert dac_threshold(params, 15) == pytest.approx(-0.003)


# model.json
def test_model_read():
    model = read_model(CASES / "datasheet_model")
    assert model["trim_code"] == 9
    assert len(model["dac_thresholds"]) == 32
    assert dac_threshold(model["params"], 5) == pytest.approx(model["dac_thresholds"][5])


def garbled_model(tmp_path, change):
    record = json.loads((CASES / "datasheet_model" / "model.json").read_text())
    change(record)
    (tmp_path / "model.json").write_text(json.dumps(record))
    return tmp_path


@pytest.mark.parametrize("change", [
    lambda r: r["divider_ratios"].pop(),
    lambda r: r["dac_thresholds"].__setitem__(3, math.nan),
    lambda r: r["params"].pop("DIV_STEP"),
    lambda r: r.pop("reference"),
    lambda r: r["reference"]["27"][1].pop(),
    lambda r: r.__setitem__("transistor_fall", "1.5 V"),
])
def test_model_refuses_garbled_record(tmp_path, change):
    with pytest.raises(DatasheetError):
        read_model(garbled_model(tmp_path, change))


def test_model_refuses_missing_or_broken_file(tmp_path):
    with pytest.raises(DatasheetError):
        read_model(tmp_path)
    shutil.copy(CASES / "datasheet_model" / "model.json", tmp_path / "model.json")
    text = (tmp_path / "model.json").read_text()
    (tmp_path / "model.json").write_text(text[: len(text) // 2])
    with pytest.raises(DatasheetError):
        read_model(tmp_path)


# recover waveform
def recover_waves(release=93.6):
    rail = [(0, 0), (10, 1.8), (120, 1.8), (120.1, 1.4), (130, 1.4), (130.1, 1.8), (160, 1.8),
            (161, 0.8), (181, 0.8), (182, 1.8), (300, 1.8)]

    def logic(*edges):
        points, level = [(0, 0.0)], 0.0
        for time in edges:
            points += [(time - 0.0005, level), (time + 0.0005, 1.8 - level)]
            level = 1.8 - level
        return points + [(300, level)]

    signals = {
        "v(vdd)": rail,
        "v(xdut.por_ok)": logic(11, 160.9, 184),
        "v(xdut.ref_ok)": logic(45, 161, 217),
        "v(xdut.cal_en)": logic(57, 89, 229, 261),
        "v(cal_done)": logic(93, 161, 265),
        "v(rst_n)": logic(release, 121, 130.5, 161.2, 265.6) if release else logic(),
        "v(cmp)": logic(9.5),
    }
    grid = sorted({t for points in signals.values() for t, _ in points})

    def at(points, time):
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if t0 <= time <= t1:
                return v0 if t1 == t0 else v0 + (v1 - v0) * (time - t0) / (t1 - t0)
        return points[-1][1]

    waves = {name: [at(points, t) for t in grid] for name, points in signals.items()}
    waves["time"] = [t * US for t in grid]
    return waves


def test_recover_events_known_answer():
    events = recover_events(recover_waves())
    expected = {
        "rail_up": 9.0, "por_ok": 11, "ref_ok": 45, "cal_en": 57, "cal_en_off": 89,
        "cal_done": 93, "release": 93.6, "bo_start": 120.045, "bo_assert": 121,
        "bo_back": 130.055, "bo_release": 130.5, "dip_start": 160.18, "dip_assert": 161.2,
        "dip_por_off": 160.9, "dip_back": 181.82, "dip_por_ok": 184, "dip_ref_ok": 217, "dip_cal_en": 229,
        "dip_release": 265.6,
    }
    for key, time in expected.items():
        assert events[key] == pytest.approx(time * US, abs=1e-12), key
    assert events["bo_rail"] == pytest.approx(1.4)
    assert events["dip_rail"] == pytest.approx(0.8)
    assert events["bo_cal_en_max"] == pytest.approx(0.0)
    assert events["bo_por_min"] == pytest.approx(1.8)


def test_recover_without_release_fails():
    with pytest.raises(DatasheetError):
        recover_events(recover_waves(release=None))


def test_first_edge_keeps_rise_and_fall_apart():
    waves = {"time": [0, 1, 2, 3, 4], "x": [0, 1.8, 0, 1.8, 0]}
    assert first_edge(waves, "x", "rise") == pytest.approx(0.5)
    assert first_edge(waves, "x", "fall") == pytest.approx(1.5)
    assert first_edge(waves, "x", "rise", after=1) == pytest.approx(2.5)
    with pytest.raises(DatasheetError):
        first_edge(waves, "x", "rise", after=3)


def test_cells_of_one_value_or_many():
    assert min_typ_max(None) == ("", "", "")
    assert min_typ_max(spread([("tt", "tt", 9.111)])) == ("", "9.111", "")
    assert min_typ_max(spread([("ss_cold", "ss_cold", 1.5)])) == ("1.5", "", "")
    many = spread([("ff_hot", "ff_hot", 3.0), ("tt", "tt", 2.0), ("ss_cold", "ss_cold", 1.0)])
    assert min_typ_max(many) == ("1", "2", "3")
