"""Linearity measurement tests"""

import pytest

from measure import linearity
from measure.linearity import COLUMNS, SweepError, figures, read_sweep, transfer, worst

LSB = 2e-3
CODES = list(range(256))


def ramp(errors=None):
    errors = errors or {}
    return [0.4 + code * LSB + errors.get(code, 0.0) * LSB for code in CODES]


def write_sweep(path, volts, codes=None, headroom=None):
    codes = CODES if codes is None else codes
    headroom = headroom or {}
    lines = ["kirtrim linearity sweep"]
    for code, volt in zip(codes, volts):
        values = {"code": code, "vout": volt, "vsum": 0.4, "vdump": 0.401, "vrfb": 0.512,
                  "vxr": 0.23, "vxt": 0.23, "vhead": headroom.get(code, 0.45)}
        for bit in range(8):
            values[f"vx{bit}"] = 0.23 + (1e-4 if code >> bit & 1 else 0.0)
        for name in COLUMNS:
            prefix = "const." if name == "code" else ""
            lines.append(f"{prefix}{name} = {values[name]:.12e}")
    path.write_text("\n".join(lines) + "\n")


def test_ideal_ramp_gives_zero():
    lsb, dnl, inl = transfer(CODES, ramp())
    assert lsb == pytest.approx(LSB)
    assert max(abs(value) for value in dnl) < 1e-9
    assert max(abs(value) for value in inl) < 1e-9


def test_missing_step_gives_minus_one():
    # code 100 repeats code 99, and every later code sits one step lower
    volts = [0.4 + LSB * (code if code < 100 else code - 1) for code in CODES]
    _, dnl, _ = transfer(CODES, volts)
    assert dnl[99] == pytest.approx(-1, abs=1e-9)
    assert max(abs(value) for index, value in enumerate(dnl) if index != 99) < 0.01


def test_reversed_codes_are_caught():
    with pytest.raises(SweepError):
        transfer(CODES[::-1], ramp())


def test_truncated_sweep_fails(tmp_path):
    path = tmp_path / "linearity.txt"
    write_sweep(path, ramp()[:200], CODES[:200])
    with pytest.raises(SweepError):
        transfer(read_sweep(path)["code"], read_sweep(path)["vout"])


def test_cut_record_fails(tmp_path):
    path = tmp_path / "linearity.txt"
    write_sweep(path, ramp())
    path.write_text("\n".join(path.read_text().splitlines()[:-3]) + "\n")
    with pytest.raises(SweepError):
        read_sweep(path)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "linearity.txt"
    write_sweep(path, ramp())
    path.write_text(path.read_text().replace("vout = 5.", "vout = five", 1))
    with pytest.raises(SweepError):
        read_sweep(path)


def test_worst_in_both_orders():
    assert worst([0.1, -0.4, 0.3]) == (0.4, 1)
    assert worst([0.3, -0.4, 0.1][::-1]) == (0.4, 1)
    assert worst([0.2, 0.5]) == (0.5, 1)
    assert worst([0.5, 0.2]) == (0.5, 0)


def test_error_size_and_sign():
    _, dnl, inl = transfer(CODES, ramp({100: 0.3}))
    assert dnl[99] == pytest.approx(0.3, abs=0.01)
    assert dnl[100] == pytest.approx(-0.3, abs=0.01)
    assert inl[100] == pytest.approx(0.3, abs=0.01)
    _, doubled, _ = transfer(CODES, ramp({100: 0.6}))
    assert doubled[99] == pytest.approx(0.6, abs=0.01)
    _, flipped, _ = transfer(CODES, ramp({100: -0.3}))
    assert flipped[99] == pytest.approx(-0.3, abs=0.01)


def test_figures_from_file(tmp_path, monkeypatch, capsys):
    path = tmp_path / "linearity.txt"
    write_sweep(path, ramp({128: 0.2}))
    results = figures(read_sweep(path), 8e-6, 0.4)
    assert results["dnl_lsb"] == pytest.approx(0.2, abs=0.01)
    assert results["dnl_code"] in (127, 128)
    assert results["rfb_kohm"] == pytest.approx(64.0)
    assert results["x_shift_mv"] == pytest.approx(0.1)
    assert results["sum_dump_mv"] == pytest.approx(1.0)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert linearity.main() == 0
    assert "dnl_lsb = 0.2" in capsys.readouterr().out


@pytest.mark.parametrize("low_code", [0, 97, 255])
def test_iref_headroom_is_the_smallest_over_the_codes(tmp_path, low_code):
    path = tmp_path / "linearity.txt"
    write_sweep(path, ramp(), headroom={low_code: 0.308, (low_code + 128) % 256: 0.35})
    assert figures(read_sweep(path), 8e-6, 0.4)["iref_headroom_v"] == pytest.approx(0.308)


def test_iref_headroom_is_printed_in_volts(tmp_path, monkeypatch, capsys):
    write_sweep(tmp_path / "linearity.txt", ramp(), headroom={200: 0.3081})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert linearity.main() == 0
    assert "iref_headroom_v = 0.3081\n" in capsys.readouterr().out


def test_sweep_without_the_headroom_column_fails(tmp_path):
    # a deck that still prints the old record, without vhead after vx0
    path = tmp_path / "linearity.txt"
    write_sweep(path, ramp())
    path.write_text("\n".join(line for line in path.read_text().splitlines()
                              if not line.startswith("vhead")) + "\n")
    with pytest.raises(SweepError, match="expected vhead"):
        read_sweep(path)


def test_headroom_column_out_of_order_fails(tmp_path):
    path = tmp_path / "linearity.txt"
    write_sweep(path, ramp())
    lines = path.read_text().splitlines()
    # swap vx0 and vhead of the first record
    lines[15], lines[16] = lines[16], lines[15]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(SweepError, match="expected vx0"):
        read_sweep(path)


@pytest.mark.parametrize("shift", [0.0, 0.61e-3, -1.19e-3])
def test_offset_is_code_zero_less_vref(tmp_path, shift):
    path = tmp_path / "linearity.txt"
    write_sweep(path, [volt + shift for volt in ramp()])
    results = figures(read_sweep(path), 8e-6, 0.4)
    assert results["offset_mv"] == pytest.approx(shift * 1e3, abs=1e-9)
    assert results["lsb_mv"] == pytest.approx(2.0)


def test_offset_follows_the_corner_vref(tmp_path, monkeypatch, capsys):
    write_sweep(tmp_path / "linearity.txt", [volt + 0.0505 for volt in ramp()])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VREF", "0.45")
    assert linearity.main() == 0
    printed = capsys.readouterr().out
    assert "offset_mv = 0.5\n" in printed
    assert printed.index("lsb_mv") < printed.index("offset_mv")


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert linearity.main() == 1
