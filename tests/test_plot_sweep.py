"""The sweep plot reads exactly 32 codes a corner and refuses anything else."""

import pytest

from devtick.plot_sweep import main, read_table


def write_table(path, codes):
    lines = ["code,f_hz,epc_pj,p_uw"] + [f"{code},{1e4 * 1.4 ** code},0.7,0.2" for code in range(codes)]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def test_reads_a_full_table(tmp_path):
    path = tmp_path / "sweep_table.csv"
    write_table(path, 32)
    codes, frequencies, energies = read_table(path)
    assert codes == list(range(32))
    assert frequencies[1] / frequencies[0] == pytest.approx(1.4)
    assert energies[5] == 0.7


def test_refuses_short_and_garbled_tables(tmp_path):
    path = tmp_path / "sweep_table.csv"
    write_table(path, 31)
    with pytest.raises(ValueError, match="31 codes"):
        read_table(path)
    path.write_text("code,f_hz,epc_pj,p_uw\n0,fast,0.7,0.2\n")
    with pytest.raises(ValueError):
        read_table(path)


def test_writes_a_plot(tmp_path):
    for corner in ("typ", "slow", "fast"):
        write_table(tmp_path / "sweep" / corner / "sweep_table.csv", 32)
    output = tmp_path / "sweep.png"
    assert main([str(tmp_path), str(output)]) == 0
    assert output.stat().st_size > 1000
