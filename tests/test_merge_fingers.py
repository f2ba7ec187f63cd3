import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
spec = importlib.util.spec_from_file_location("merge_fingers", ROOT / "layout" / "merge_fingers.py")
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)


def merged_devices():
    found = {}
    for line in merge_fingers.merge((CASES / "extracted_fingers.spice").read_text()).splitlines():
        words = line.split()
        if words and words[0].startswith("X") and "mos" in words[5]:
            found[words[0]] = (words[1:5], dict(word.split("=") for word in words[6:]))
    return found


def test_mirrored_fingers_become_one_instance():
    merged = merged_devices()
    assert sorted(merged) == ["X0", "X2", "X4", "X5", "X6", "X8"]
    nets, parameters = merged["X0"]
    assert nets == ["sp", "pbias", "vdd", "vdd"]
    assert parameters["m"] == "2"
    assert parameters["w"] == "2.5u" and parameters["ad"] == "0.5p" and parameters["as"] == "0.6p"
    assert merged["X2"][1]["m"] == "2"


def test_unequal_fingers_stay_apart():
    merged = merged_devices()
    assert merged["X4"][1]["m"] == "1" and merged["X5"][1]["l"] == "0.26u"
    assert merged["X6"][0][1] == "pbias"
    # the same nets but another junction area
    assert merged["X8"][1]["ad"] == "0.9p" and merged["X8"][1]["m"] == "1"


def test_other_lines_are_kept():
    text = merge_fingers.merge((CASES / "extracted_fingers.spice").read_text())
    assert "X7 out c0 cap_cmim l=2.85u w=2.85u" in text
    assert "Cw0 out in 1.5e-15" in text
    assert text.splitlines()[1] == ".subckt stage vdd vss pbias in out"
    assert text.splitlines()[-1] == ".ends stage"


def test_total_width_is_kept():
    width = 0.0
    for line in (CASES / "extracted_fingers.spice").read_text().splitlines():
        parsed = merge_fingers.transistor(line)
        if parsed:
            width += merge_fingers.value(parsed[3]["w"])
    merged = sum(merge_fingers.value(p["w"]) * int(p["m"]) for nets, p in merged_devices().values())
    assert merged == pytest.approx(width)


def test_garbled_or_missing_input_fails(tmp_path):
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge("X0 d g s b sg13_lv_nmos w=1u l=0.13u ad=1p as=1p pd=1u\n")
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge("X0 d g s b sg13_lv_nmos w=1x l=0.13u ad=1p as=1p pd=1u ps=1u\n")
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge("X0 d g s b sg13_lv_nmos w=1u l=0.13u ad=1p as=1p pd=1u ps=1u m=2\n")
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge("* nothing here\n.subckt empty a\n.ends empty\n")
    assert merge_fingers.main(["merge_fingers.py", str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()
