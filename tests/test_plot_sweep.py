"""The sweep plot reads exactly 32 codes a corner, draws the corners that ran, and refuses anything else."""

import pytest

from devtick.plot_sweep import decade_axis, draw, hertz_axis, main, plot, read_macro_energy, read_table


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


def test_writes_a_plot(tmp_path, capsys):
    for corner in ("typ", "slow", "fast"):
        write_table(tmp_path / "sweep" / corner / "sweep_table.csv", 32)
    output = tmp_path / "sweep.png"
    assert main([str(tmp_path), str(output)]) == 0
    assert output.stat().st_size > 1000
    assert "typ, slow, fast" in capsys.readouterr().out


@pytest.mark.parametrize("corners", [["slow"], ["fast", "typ"]])
def test_draws_the_corners_that_ran(tmp_path, corners):
    for corner in corners:
        write_table(tmp_path / "sweep" / corner / "sweep_table.csv", 32)
    output = tmp_path / "sweep.png"
    assert plot(tmp_path, output, source="extracted cero_ring") == [
        corner for corner in ("typ", "slow", "fast") if corner in corners]
    assert output.stat().st_size > 1000


def test_missing_tables_fail(tmp_path, capsys):
    output = tmp_path / "sweep.png"
    assert main([str(tmp_path), str(output)]) == 1
    assert "no sweep/CORNER/sweep_table.csv" in capsys.readouterr().err

    # a corner that is asked for must be there
    write_table(tmp_path / "sweep" / "typ" / "sweep_table.csv", 32)
    assert main([str(tmp_path), str(output), "typ", "slow"]) == 1
    assert "slow" in capsys.readouterr().err
    assert not output.exists()
    assert main([str(tmp_path), str(output), "typ"]) == 0


@pytest.mark.parametrize("text", [
    "code,f_hz,epc_pj,p_uw\n0,6180,0.7,0.2\n",
    "code,f_hz,p_uw\n" + "".join(f"{code},6180,0.2\n" for code in range(32)),
    "code,f_hz,epc_pj,p_uw\n" + "".join(f"{code},6180,0.7,0.2\n" for code in range(31)) + "31,,0.7,0.2\n",
])
def test_a_garbled_table_fails(tmp_path, capsys, text):
    write_table(tmp_path / "sweep" / "typ" / "sweep_table.csv", 32)
    path = tmp_path / "sweep" / "fast" / "sweep_table.csv"
    path.parent.mkdir(parents=True)
    path.write_text(text)
    output = tmp_path / "sweep.png"
    assert main([str(tmp_path), str(output)]) == 1
    assert "fast" in capsys.readouterr().err
    assert not output.exists()


def test_macro_energy_is_power_over_frequency(tmp_path):
    path = tmp_path / "sweep_table.csv"
    path.write_text("code,f_hz,epc_pj,p_uw\n0,1e4,0.7,0.2\n1,1e6,0.7,1.0\n")
    assert read_macro_energy(path) == pytest.approx([20.0, 1.0])

    path.write_text("code,f_hz,epc_pj,p_uw\n0,1e4,0.7,\n")
    with pytest.raises(ValueError):
        read_macro_energy(path)
    path.write_text("code,f_hz,epc_pj\n0,1e4,0.7\n")
    with pytest.raises(ValueError):
        read_macro_energy(path)


# what the job draws

def visible_labels(axis):
    figure = axis.figure
    figure.canvas.draw()
    low, high = axis.get_ylim()
    return [label.get_text() for label in axis.get_yticklabels()
            if low <= label.get_position()[1] <= high and label.get_text()]


def test_the_axes_label_readable_values():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (energy, frequency) = plt.subplots(2, 1)
    energy.semilogy([0, 31], [92.0, 1.3])
    decade_axis(energy)
    assert visible_labels(energy) == ["2", "5", "10", "20", "50", "100"]

    frequency.semilogy([0, 31], [2e3, 24e6])
    hertz_axis(frequency)
    labels = visible_labels(frequency)
    assert {"10 kHz", "1 MHz"} <= set(labels) and all(label.endswith("Hz") for label in labels)
    plt.close(figure)


def test_draws_tables_with_their_conditions(tmp_path):
    paths = {}
    for corner in ("slow", "typ"):
        paths[corner] = tmp_path / f"sweep.{corner}.csv"
        write_table(paths[corner], 32)
    output = tmp_path / "sweep.png"
    labels = {"slow": "slow: ss, 1.62 V, 0 C", "typ": "typ: tt, 1.8 V, 27 C"}
    assert draw(paths, output, "extracted cero_ring; schematic of tap_mux", labels) == ["slow", "typ"]
    assert output.stat().st_size > 1000

    write_table(paths["typ"], 30)
    with pytest.raises(ValueError, match="30 codes"):
        draw(paths, tmp_path / "short.png", "extracted cero_ring")
    assert not (tmp_path / "short.png").exists()
