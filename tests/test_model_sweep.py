import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("model_sweep", ROOT / "scripts" / "model_sweep.py")
model_sweep = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model_sweep)


def test_corner_names_and_bias():
    assert model_sweep.corner_name("ss", 1.08, -40) == "ss_1p08V_m40C"
    assert model_sweep.corner_name("ff", 1.32, 85) == "ff_1p32V_85C"
    # the locked corners' PTAT figures
    assert model_sweep.ptat(85) == pytest.approx(11.932e-6, rel=1e-4)
    assert model_sweep.ptat(-40) == pytest.approx(7.768e-6, rel=1e-4)
    assert len(model_sweep.corner_list().split(",")) == 27


def test_generated_corners_match_the_committed_file(tmp_path):
    model_sweep.write_corners(tmp_path / "sweep.toml")
    assert (tmp_path / "sweep.toml").read_text() == (ROOT / "review" / "model_sweep.toml").read_text()


def fake_runs(root, scale=lambda name: 1.0, drop=None):
    for process, vdd, temp in model_sweep.grid():
        name = model_sweep.corner_name(process, vdd, temp)
        folder = root / "spec" / "model_sweep" / name
        folder.mkdir(parents=True)
        lines = []
        for c in range(8):
            if drop != (name, c):
                lines.append(f"fc_c{c} = {0.5 * (c + 1) * scale(name):.5f}")
            lines.append(f"q_c{c} = {0.70 + 0.001 * c:.4f}")
        (folder / "command.log").write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("low,high", [("ss_1p08V_85C", "ff_1p32V_m40C"),
                                      ("ff_1p32V_m40C", "ss_1p08V_85C")])
def test_table_finds_extremes_in_either_place(tmp_path, capsys, low, high):
    fake_runs(tmp_path, lambda name: 0.8 if name == low else 1.2 if name == high else 1.0)
    model_sweep.write_table(tmp_path, tmp_path / "table.rst")
    out = capsys.readouterr().out
    assert f"lowest cutoff error -20.0% at {low}" in out
    assert f"highest cutoff error +20.0% at {high}" in out
    assert "Q from 0.700 to 0.707" in out


def test_table_fails_on_a_missing_figure(tmp_path):
    fake_runs(tmp_path, drop=("tt_1p20V_27C", 3))
    with pytest.raises(SystemExit, match="fc_c3"):
        model_sweep.write_table(tmp_path, tmp_path / "table.rst")


def test_table_fails_on_a_missing_run(tmp_path):
    fake_runs(tmp_path)
    (tmp_path / "spec" / "model_sweep" / "ff_1p08V_27C" / "command.log").unlink()
    with pytest.raises(SystemExit, match="missing"):
        model_sweep.write_table(tmp_path, tmp_path / "table.rst")


def test_table_fails_on_a_garbled_figure(tmp_path):
    fake_runs(tmp_path)
    log = tmp_path / "spec" / "model_sweep" / "ss_1p20V_85C" / "command.log"
    log.write_text(log.read_text().replace("q_c4 = 0.7040", "q_c4 = 0.70.40"))
    with pytest.raises(SystemExit, match="q_c4"):
        model_sweep.write_table(tmp_path, tmp_path / "table.rst")
