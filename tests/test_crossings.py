"""Operating limit and crossing verdict tests"""

import importlib.util
import json
import math
from pathlib import Path

import pytest

from measure.linearity import COLUMNS, SweepError, operating_limit, read_sweep

LSB = 2.6e-3
CODES = list(range(256))
BOUND = 0.75
ROOT = Path(__file__).resolve().parents[1]


def ramp():
    return [0.4 + code * LSB for code in CODES]


def clipped(knee_code, width_lsb=2.0):
    """Ramp that bends into a ceiling at knee_code, as an output stage does near its rail"""
    ceiling = 0.4 + knee_code * LSB
    width = width_lsb * LSB
    return [ceiling - width * math.log1p(math.exp((ceiling - volt) / width)) for volt in ramp()]


def write_sweep(path, volts, codes=None):
    codes = CODES if codes is None else codes
    lines = ["kirtrim linearity sweep"]
    for code, volt in zip(codes, volts):
        values = dict.fromkeys(COLUMNS, 0.23)
        values.update(code=code, vout=volt, vsum=0.4, vdump=0.4)
        lines += [f"{name} = {values[name]:.12e}" for name in COLUMNS]
    path.write_text("\n".join(lines) + "\n")


def load_script():
    spec = importlib.util.spec_from_file_location("crossings", ROOT / "scripts" / "crossings.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_ideal_ramp_gives_full_range():
    print("operating limit of an ideal ramp")
    assert operating_limit(CODES, ramp(), BOUND) == 255


def test_clip_from_200_stops_just_below():
    print("operating limit of a ramp clipped from code 200")
    top = operating_limit(CODES, clipped(200), BOUND)
    assert 190 <= top < 200


def test_hard_clip_matches_its_code():
    volts = [min(volt, 0.4 + 150 * LSB) for volt in ramp()]
    assert operating_limit(CODES, volts, BOUND) == 150


def test_limit_from_file(tmp_path):
    path = tmp_path / "linearity.txt"
    write_sweep(path, clipped(200))
    data = read_sweep(path)
    assert operating_limit(data["code"], data["vout"], BOUND) == operating_limit(CODES, clipped(200), BOUND)


def test_truncated_sweep_fails(tmp_path):
    print("truncated sweep")
    path = tmp_path / "linearity.txt"
    write_sweep(path, ramp()[:180], CODES[:180])
    data = read_sweep(path)
    with pytest.raises(SweepError):
        operating_limit(data["code"], data["vout"], BOUND)


def test_garbled_sweep_fails(tmp_path):
    print("garbled sweep")
    path = tmp_path / "linearity.txt"
    write_sweep(path, ramp())
    path.write_text(path.read_text().replace("vout = ", "vout = x", 1))
    with pytest.raises(SweepError):
        read_sweep(path)


def test_flat_sweep_fails():
    with pytest.raises(SweepError):
        operating_limit(CODES, [0.4] * 256, BOUND)


def test_run_without_figures_fails(tmp_path, monkeypatch):
    print("crossing verdicts from run folders")
    script = load_script()
    monkeypatch.setattr(script, "ROOT", tmp_path)
    rows = [{"name": "inl", "figure": "linearity.inl_lsb", "max": 0.75}]

    # no run folder at all
    assert script.result("hot", "linearity", rows)["verdict"].startswith("failed")

    # a run whose post crashed
    out = tmp_path / script.folder("hot", "linearity")
    out.mkdir(parents=True)
    record = {"command": "signoff sim", "commit": "abc", "date": "today", "exit": 1, "seconds": 5}
    (out / script.RECORD).write_text(json.dumps(record))
    (out / script.LOG).write_text("linearity hot: the post of bench linearity exited with 1: no file\n")
    assert script.result("hot", "linearity", rows)["verdict"].startswith("failed")

    # figures printed, but no judged value
    (out / script.LOG).write_text("linearity hot: inl_lsb=0.2, dnl_lsb=0.1\n")
    assert script.result("hot", "linearity", rows)["verdict"].startswith("failed")

    # judged and met, but signoff exited non-zero with no row to explain it
    (out / "spec").mkdir()
    (out / "spec" / "values.csv").write_text("row,where,value,unit,netlist\ninl,hot,0.2,LSB,schematic\n")
    assert script.result("hot", "linearity", rows)["verdict"].startswith("failed")

    # a row held at fewer corners explains the exit code
    figures = "linearity hot: inl_lsb=0.2, dnl_lsb=0.1\n"
    met = "row inl, met on the schematic: 0.2 LSB (at most 0.75) at hot\n"
    other = "row lsb_typ, missed on the schematic: 2.5 mV (at least 1.94, at most 2.06) at hot\n"
    (out / script.LOG).write_text(figures + met + other)
    entry = script.result("hot", "linearity", rows)
    assert entry["verdict"] == "met"
    assert entry["others"] == ["lsb_typ"]

    # a time-out is never a pass
    (out / script.LOG).write_text("linearity hot: timed out after 30 minutes\n" + met + other)
    assert script.result("hot", "linearity", rows)["verdict"].startswith("failed")

    # signoff's own verdict must agree
    (out / script.RECORD).write_text(json.dumps(dict(record, exit=0)))
    (out / script.LOG).write_text(figures + met.replace("met", "missed", 1))
    assert script.result("hot", "linearity", rows)["verdict"].startswith("failed")

    (out / script.LOG).write_text(figures + met.replace("met", "missed", 1))
    (out / "spec" / "values.csv").write_text("row,where,value,unit,netlist\ninl,hot,0.9,LSB,schematic\n")
    assert script.result("hot", "linearity", rows)["verdict"] == "missed inl"


def test_plan_covers_every_crossing():
    script = load_script()
    own, others = script.corners()
    runs = script.plan()
    assert len(own) == 19
    assert {bench for _, bench in runs} == set(script.BENCHES)
    assert "psrr" in script.BENCHES
    assert ("rhigh", "linearity") in runs
    assert len(runs) == 19 * len(script.BENCHES) + 1


def test_every_res_corner_has_a_tempco_pair():
    print("res corners run at 0 C and 70 C")
    script = load_script()
    own, _ = script.corners()
    for res in ("typ", "bcs", "wcs"):
        temps = {corner["temp"] for corner in own
                 if corner.get("res", "typ") == res and corner["process"] == "tt" and corner["vdd"] == 1.20}
        assert {0, 70} <= temps, res


def corner(name, temp, res="wcs", process="tt", vdd=1.20):
    return {"name": name, "process": process, "vdd": vdd, "temp": temp, "res": res}


def entry(lsb, verdict="met"):
    return {"verdict": verdict, "figures": {"lsb_mv": lsb}}


def test_tempco_of_a_pair():
    script = load_script()
    corners = [corner("cold", 0), corner("hot", 70), corner("other", 70, res="bcs")]
    found = script.tempco(corners, {"cold": entry(2.6529), "hot": entry(2.2544), "other": entry(1.35)})
    assert len(found) == 1
    assert found[0]["ppm"] == pytest.approx((2.2544 - 2.6529) / ((2.2544 + 2.6529) / 2) / 70 * 1e6)
    assert -2400 < found[0]["ppm"] < -2200


def test_tempco_needs_both_runs_met():
    print("a clipped cold run gives no coefficient")
    script = load_script()
    corners = [corner("cold", 0, vdd=1.08), corner("hot", 70, vdd=1.08)]
    found = script.tempco(corners, {"cold": entry(2.585, "missed dnl, inl"), "hot": entry(2.251)})
    assert found == []


def test_tempco_pairs_only_like_corners():
    script = load_script()
    corners = [corner("cold", 0, process="ss"), corner("hot", 70, process="ff"),
               corner("cold_low", 0, vdd=1.08), corner("hot_high", 70, vdd=1.32)]
    links = {name: entry(2.0) for name in ("cold", "hot", "cold_low", "hot_high")}
    assert script.tempco(corners, links) == []


def test_top_gain_from_the_sweep_file(tmp_path, monkeypatch):
    print("OTA gain at code 255 from a stability run's sweep file")
    script = load_script()
    monkeypatch.setattr(script, "ROOT", tmp_path)
    folder = tmp_path / script.folder("hot", "stability") / "spec" / "stability" / "hot"
    gain, reason = script.top_entry("hot")
    assert gain is None and reason

    # 255 codes with 80 dB, and the top code with 50 dB
    folder.mkdir(parents=True)
    lines = []
    for code in range(256):
        loop = 1e4 if code < 255 else 316.2
        for exponent in range(0, 41):
            frequency = 10 ** (exponent / 5)
            value = loop / (1 + 1j * frequency / 100)
            closed = value / (1 + value)
            lines.append(f" {frequency:.8e} {closed.real:.8e} {closed.imag:.8e}")
    (folder / "stability_ota.txt").write_text("\n".join(lines) + "\n")
    gain, reason = script.top_entry("hot")
    assert gain == pytest.approx(50, abs=0.1)
    assert reason == ""

    # a sweep file cut short
    (folder / "stability_ota.txt").write_text("\n".join(lines[:41 * 200]) + "\n")
    gain, reason = script.top_entry("hot")
    assert gain is None and "200 sweeps" in reason
