import subprocess
import sys

import pytest

sys.path.insert(0, "flow")

from merge_fingers import MergeError, merge, read_subcircuits, schematic_units  # noqa: E402

CASES = "tests/cases"


def units():
    return schematic_units(read_subcircuits([f"{CASES}/merge_schematic.spice"]), "top")


def merged_devices(text):
    devices = {}
    for line in merge(text, units()):
        words = line.split()
        if len(words) > 5 and words[5] == "sg13_lv_nmos":
            devices[words[0]] = (words[1:5], dict(word.split("=") for word in words[6:]))
    return devices


def test_schematic_units_flatten_with_inner_names():
    found = units()
    assert sorted(map(sorted, found.values())) == [[1], [2, 2]]
    assert any(key[1] == ("op", "xp_tail") for key in found)


def test_four_fingers_become_two_units_with_shared_areas():
    devices = merged_devices(open(f"{CASES}/merge_extracted.spice").read())
    pairs = [(nodes, params) for nodes, params in devices.values() if params["ng"] == "2"]
    assert len(pairs) == 2
    for nodes, params in pairs:
        assert nodes == ["OP", "IP", "xp_tail", "VSS"]
        assert params["w"] == "2u"
        # X1 has drain and source swapped, so its 0.2p still lands on OP
        assert float(params["ad"]) == pytest.approx(0.4e-12, rel=1e-6)
        assert float(params["as"]) == pytest.approx(0.2e-12, rel=1e-6)
        assert float(params["pd"]) == pytest.approx(2.8e-6, rel=1e-6)
        assert float(params["ps"]) == pytest.approx(2.0e-6, rel=1e-6)
    singles = [params for nodes, params in devices.values() if params["ng"] == "1"]
    assert len(singles) == 1
    assert singles[0]["w"] == "3u"


def test_units_with_m_are_refused(tmp_path):
    schematic = tmp_path / "m.spice"
    schematic.write_text(open(f"{CASES}/merge_schematic.spice").read().replace("ng=1", "ng=1 m=2"))
    with pytest.raises(MergeError, match="uses m"):
        schematic_units(read_subcircuits([str(schematic)]), "top")


def test_capacitors_and_resistors_pass_unchanged():
    lines = merge(open(f"{CASES}/merge_extracted.spice").read(), units())
    assert "Cw0 OP ON 1.5e-15" in lines
    assert "X5 xp_tail VSS VSS rppd l=4u w=0.5u b=0" in lines
    assert lines[0].startswith(".subckt top") and lines[-1].startswith(".ends")


def test_a_missing_finger_stops_the_merge():
    with pytest.raises(MergeError, match="3 fingers extracted, 4 in the schematic"):
        merge(open(f"{CASES}/merge_extracted_short.spice").read(), units())


def test_a_garbled_number_stops_the_merge():
    with pytest.raises(MergeError):
        merge(open(f"{CASES}/merge_extracted_garbled.spice").read(), units())


def test_a_device_on_other_nets_stops_the_merge():
    text = open(f"{CASES}/merge_extracted.spice").read().replace("X4 ON IN", "X4 ON IP")
    with pytest.raises(MergeError, match="groups differ"):
        merge(text, units())


def test_command_fails_without_writing(tmp_path):
    output = tmp_path / "out.spice"
    result = subprocess.run([sys.executable, "flow/merge_fingers.py", f"{CASES}/merge_extracted_short.spice",
                             str(output), "top", f"{CASES}/merge_schematic.spice"],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert not output.exists()
