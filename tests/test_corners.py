import json
import re
from dataclasses import asdict, replace

import pytest

from benches import corner_file
from model.device import CONTROL, ENABLE, Gyrex
from model.parameters import CORNERS_FOLDER, FitError, LoopFit, load_corner
from tests.synthetic import typical_fit


def fit_data():
    return json.loads(json.dumps(asdict(typical_fit())))


def write_fit(path, data):
    path.write_text(json.dumps(data, indent=1))
    return path


# bad corner files
def test_a_good_file_loads(tmp_path):
    path = write_fit(tmp_path / "typical.json", fit_data())
    assert LoopFit.load(path) == typical_fit()


def test_a_file_that_is_not_utf8_names_the_file_and_the_field(tmp_path):
    data = fit_data()
    data["source"]["filter"] = "R1 14.0 kOhm at 25 \u00b0C"
    path = tmp_path / "typical.json"
    path.write_bytes(json.dumps(data, indent=1, ensure_ascii=False).encode("latin-1"))
    with pytest.raises(FitError) as error:
        LoopFit.load(path)
    message = str(error.value)
    assert str(path) in message and "not UTF-8" in message
    assert "byte 0xb0" in message and "'source'" in message


def test_a_byte_outside_any_string_still_names_the_file_and_line(tmp_path):
    path = tmp_path / "typical.json"
    text = json.dumps(fit_data(), indent=1).encode()
    path.write_bytes(text.replace(b'"vdd": 1.2', b'"vdd": 1.2\xff', 1))
    line = text[:text.index(b'"vdd"')].count(b"\n") + 1
    with pytest.raises(FitError, match=rf"{path}.*not UTF-8: byte 0xff at line {line}$"):
        LoopFit.load(path)


@pytest.mark.parametrize("field, place, value", [
    ("vdd", (), "1.2V"),
    ("resistor_ohm", (), "14000"),
    ("divider_delay_s", (), None),
    ("divider_release_cycles", (), "3.7"),
    ("preset_v", (), True),
    ("ring_hz", (1, 2, 3), "1.2V"),
    ("window_v", ("inner_low",), "0.42V"),
])
def test_a_string_where_a_number_belongs_names_the_file_and_the_field(tmp_path, field, place, value):
    data = fit_data()
    if place:
        target = data[field]
        for key in place[:-1]:
            target = target[key]
        target[place[-1]] = value
    else:
        data[field] = value
    path = write_fit(tmp_path / "typical.json", data)
    with pytest.raises(FitError) as error:
        LoopFit.load(path)
    message = str(error.value)
    assert str(path) in message and f"{field} holds {value!r} where a number belongs" in message


def test_a_file_without_the_release_count_is_refused(tmp_path):
    data = fit_data()
    del data["divider_release_cycles"]
    path = write_fit(tmp_path / "typical.json", data)
    with pytest.raises(FitError, match=rf"{path} does not match LoopFit.*divider_release_cycles"):
        LoopFit.load(path)


def test_a_ragged_table_names_its_field(tmp_path):
    data = fit_data()
    data["ring_hz"][0][0].pop()
    path = write_fit(tmp_path / "typical.json", data)
    with pytest.raises(FitError, match=rf"{path}: ring_hz is not a regular array"):
        LoopFit.load(path)


def test_a_file_that_is_not_an_object_is_refused(tmp_path):
    path = tmp_path / "typical.json"
    path.write_text("[1.2, 25.0]\n")
    with pytest.raises(FitError, match=str(path)):
        LoopFit.load(path)


# the generator
def test_corner_file_writes_every_corner_with_its_run(tmp_path, monkeypatch):
    monkeypatch.setattr(corner_file, "CORNERS_FOLDER", tmp_path / "corners")
    (tmp_path / "corners").mkdir()
    paths = []
    for corner in ("typical", "slow", "fast"):
        (tmp_path / corner).mkdir()
        paths.append(tmp_path / corner / "fit.json")
        replace(typical_fit(), corner=corner).save(paths[-1])
    assert corner_file.main([*map(str, paths), "--run", "model bench on abc1234"]) == 0
    for corner in ("typical", "slow", "fast"):
        fit = LoopFit.load(tmp_path / "corners" / f"{corner}.json")
        assert fit.corner == corner
        assert fit.source["run"] == "model bench on abc1234" and "corner_file" in fit.source["generator"]


@pytest.mark.parametrize("broken", ["missing", "garbled", "duplicate"])
def test_corner_file_writes_nothing_unless_every_fit_loads(tmp_path, monkeypatch, broken):
    monkeypatch.setattr(corner_file, "CORNERS_FOLDER", tmp_path / "corners")
    (tmp_path / "corners").mkdir()
    good = tmp_path / "typical.json"
    typical_fit().save(good)
    other = tmp_path / "slow.json"
    if broken == "garbled":
        other.write_text('{"corner": "slow", "vdd": ')
    elif broken == "duplicate":
        typical_fit().save(other)
    assert corner_file.main([str(good), str(other), "--run", "model bench on abc1234"]) == 1
    assert not any((tmp_path / "corners").iterdir())


# the shipped corners
CORNER_SUPPLY = {"typical": (1.2, 25.0), "slow": (1.14, 125.0), "fast": (1.26, -40.0)}


def test_the_package_ships_each_corner_from_one_run():
    assert sorted(path.stem for path in CORNERS_FOLDER.glob("*.json")) == sorted(CORNER_SUPPLY)
    runs = {load_corner(corner).source["run"] for corner in CORNER_SUPPLY}
    assert len(runs) == 1
    run = runs.pop()
    assert run.startswith("signoff sim signoff/gyrex.toml model --corner typical,slow,fast ")
    assert re.search(r" on [0-9a-f]{7,}(-dirty)?$", run)


@pytest.mark.parametrize("corner", sorted(CORNER_SUPPLY))
def test_each_shipped_corner_locks_at_n_20(corner):
    fit = load_corner(corner)
    assert fit.corner == corner and (fit.vdd, fit.temp_c) == CORNER_SUPPLY[corner]
    chip = Gyrex(fit)
    chip.write(CONTROL, ENABLE)
    trace = chip.run(10e-6)
    assert len(trace.time_s) == 500
    assert trace.locked[-1] and trace.ratio[-1] == 20 and trace.select_vco[-1]
    assert trace.frequency_hz[-1] == pytest.approx(20 * fit.reference_hz, rel=1e-3)
    assert not trace.calibration_failed.any() and not trace.lock_lost.any()
