"""Core division measurement tests"""

import pytest

from measure import ladder
from measure.linearity import SweepError, read_records

LSB = 31.25e-9
CODES = list(range(256))


def write_sweep(path, currents, codes=None, gate=1.8e-9):
    codes = CODES if codes is None else codes
    lines = ["kirtrim ladder sweep"]
    for code, current in zip(codes, currents):
        lines.append(f"const.code = {code}")
        lines.append(f"isum = {current:.12e}")
        lines.append(f"idump = {255 * LSB + LSB - current:.12e}")
        lines.append(f"igate = {gate:.12e}")
    path.write_text("\n".join(lines) + "\n")


def read(path):
    return read_records(path, "kirtrim ladder sweep", ladder.COLUMNS)


def test_ideal_currents_give_zero(tmp_path):
    write_sweep(tmp_path / "ladder.txt", [code * LSB for code in CODES])
    results = ladder.figures(read(tmp_path / "ladder.txt"))
    assert results["dnl_lsb"] < 1e-9
    assert results["inl_lsb"] < 1e-9
    assert results["lsb_na"] == pytest.approx(31.25)
    assert results["gate_na_per_branch"] == pytest.approx(0.2)
    assert results["total_spread_pct"] < 1e-9


def test_heavy_msb_gives_its_error(tmp_path):
    # bit 7 a quarter LSB heavy: the step from 127 to 128 is 1.25 LSB
    currents = [(code + (0.25 if code >= 128 else 0.0)) * LSB for code in CODES]
    write_sweep(tmp_path / "ladder.txt", currents)
    results = ladder.figures(read(tmp_path / "ladder.txt"))
    assert results["dnl_code"] == 127
    assert results["dnl_lsb"] == pytest.approx(1.25 * 255 / 255.25 - 1, rel=1e-6)


@pytest.mark.parametrize("first, second", [(0.3, -0.2), (-0.2, 0.3)])
def test_worst_step_in_both_orders(tmp_path, first, second):
    errors = {64: first, 192: second}
    currents = []
    level = 0.0
    for code in CODES:
        level += errors.get(code, 0.0)
        currents.append((code + level) * LSB)
    write_sweep(tmp_path / "ladder.txt", currents)
    results = ladder.figures(read(tmp_path / "ladder.txt"))
    assert results["dnl_code"] == (63 if abs(first) > abs(second) else 191)


def test_sign_of_the_current_is_checked(tmp_path):
    write_sweep(tmp_path / "ladder.txt", [-code * LSB for code in CODES])
    with pytest.raises(SweepError):
        ladder.figures(read(tmp_path / "ladder.txt"))


def test_truncated_sweep_fails(tmp_path):
    write_sweep(tmp_path / "ladder.txt", [code * LSB for code in CODES[:200]], codes=CODES[:200])
    with pytest.raises(SweepError):
        ladder.figures(read(tmp_path / "ladder.txt"))


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "ladder.txt"
    write_sweep(path, [code * LSB for code in CODES])
    path.write_text(path.read_text().replace("isum = ", "isum = x", 1))
    with pytest.raises(SweepError):
        read(path)


def test_missing_sweep_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert ladder.main() == 1
    assert "ladder:" in capsys.readouterr().err
