# ============================================================================
# test_merge_fingers.py  known answers for the finger merge
# ============================================================================

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))

import merge_fingers  # noqa: E402
from merge_fingers import MergeError  # noqa: E402


def device(name, drain, gate, source, ad, as_, w="2u", l="2u", model="sg13_lv_pmos", bulk="vin"):
    return (f"{name} {drain} {gate} {source} {bulk} {model} ad={ad}p pd=2u as={as_}p ps=3u "
            f"w={w} l={l} pre_layout=0\n")


def fields(line):
    parts = line.split()
    return parts[:6], dict(item.split("=", 1) for item in parts[6:])


# ----------------------------------------------------------------------------
# Merging
# ----------------------------------------------------------------------------

def test_parallel_fingers_become_one_device():
    lines = [".subckt cell a b c vin\n",
             device("X0", "a", "b", "c", 0.4, 0.2),
             device("X1", "a", "b", "c", 0.4, 0.2),
             device("X2", "a", "b", "c", 0.4, 0.2),
             "C0 a c 1.5f\n",
             ".ends\n"]
    out = merge_fingers.merge(lines)
    devices = [line for line in out if line.startswith("X")]
    assert len(devices) == 1
    nets, params = fields(devices[0])
    assert nets == ["X0", "a", "b", "c", "vin", "sg13_lv_pmos"]
    assert params["m"] == "3"
    assert merge_fingers.value(params["ad"]) == pytest.approx(0.4e-12)
    assert merge_fingers.value(params["as"]) == pytest.approx(0.2e-12)
    assert "C0 a c 1.5f\n" in out


def test_swapped_diffusions_keep_their_junctions():
    # the second finger lists c as its drain, so its 0.9 pF junction belongs to c
    lines = [device("X0", "a", "b", "c", 0.1, 0.3),
             device("X1", "c", "b", "a", 0.9, 0.5)]
    nets, params = fields(merge_fingers.merge(lines)[0])
    assert params["m"] == "2"
    assert merge_fingers.value(params["ad"]) == pytest.approx((0.1e-12 + 0.5e-12) / 2)
    assert merge_fingers.value(params["as"]) == pytest.approx((0.3e-12 + 0.9e-12) / 2)


def test_short_channels_stay_apart():
    lines = [device("X0", "a", "b", "c", 0.4, 0.2, l="0.13u"),
             device("X1", "a", "b", "c", 0.4, 0.2, l="0.13u")]
    assert merge_fingers.merge(lines) == lines


def test_other_gate_or_size_stays_apart():
    lines = [device("X0", "a", "b", "c", 0.4, 0.2),
             device("X1", "a", "g", "c", 0.4, 0.2),
             device("X2", "a", "b", "c", 0.4, 0.2, w="4u")]
    out = merge_fingers.merge(lines)
    assert len(out) == 3
    assert all(fields(line)[1]["m"] == "1" for line in out)


def test_width_times_count_is_kept():
    lines = [device("X%d" % index, "a", "b", "c", 0.4, 0.2, w="4u", l="1u") for index in range(24)]
    _, params = fields(merge_fingers.merge(lines)[0])
    assert merge_fingers.value(params["w"]) * int(params["m"]) == pytest.approx(96e-6)


# ----------------------------------------------------------------------------
# Garbled input
# ----------------------------------------------------------------------------

def test_device_without_length_fails():
    with pytest.raises(MergeError):
        merge_fingers.merge(["X0 a b c vin sg13_lv_pmos ad=0.4p pd=2u as=0.2p ps=3u w=2u\n"])


def test_unreadable_number_fails():
    with pytest.raises(MergeError):
        merge_fingers.merge([device("X0", "a", "b", "c", "x4", 0.2)])


def test_file_without_transistors_fails(tmp_path):
    source = tmp_path / "empty.spice"
    source.write_text(".subckt cell a b\nC0 a b 1f\n.ends\n")
    assert merge_fingers.main(["merge_fingers.py", str(source), str(tmp_path / "out.spice")]) == 1
