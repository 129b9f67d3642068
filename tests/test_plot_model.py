"""The model plot reads the model bench's table of every corner and reports the largest error of each."""

import pytest

from devtick.plot_model import main, plot, read_table


def write_table(path, codes, error_at=None):
    lines = ["code,tap_v,feed_a,f_hz,f_model_hz,error_pct,epc_j,epc_model_j,p_w,p_model_w"]
    for code in range(codes):
        error = -12.5 if code == error_at else 1.0
        frequency = 2e3 * 1.4 ** code
        lines.append(f"{code},0.4,1e-9,{frequency},{frequency * (1 + error / 100)},{error},1e-12,1e-12,1e-7,1e-7")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def test_largest_error_of_each_corner(tmp_path):
    for corner, code in (("typ", 3), ("slow", 30), ("fast", None)):
        write_table(tmp_path / "model" / corner / "model_table.csv", 32, code)
    output = tmp_path / "model.png"
    errors = plot(tmp_path, output)
    assert errors == pytest.approx({"typ": 12.5, "slow": 12.5, "fast": 1.0})
    assert output.stat().st_size > 1000


def test_missing_corner_or_short_table_fails(tmp_path, capsys):
    write_table(tmp_path / "model" / "typ" / "model_table.csv", 32)
    write_table(tmp_path / "model" / "slow" / "model_table.csv", 32)
    assert main([str(tmp_path), str(tmp_path / "model.png")]) == 1
    assert "fast" in capsys.readouterr().err

    path = tmp_path / "short.csv"
    write_table(path, 31)
    with pytest.raises(ValueError, match="31 codes"):
        read_table(path)
    path.write_text("code,f_hz,f_model_hz,error_pct\n" + "".join(f"{code},1,1,x\n" for code in range(32)))
    with pytest.raises(ValueError):
        read_table(path)
