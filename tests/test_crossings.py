import crossings

CONFIG = """include = "benches/benches.toml"
kind = "models"

[[corner]]
name = "cold"
process = "ff"
vdd = 1.32
temp = -40
res = "bcs"
params = { vddh = 3.6 }

[[corner]]
name = "hot"
process = "ss"
vdd = 1.08
temp = 105
res = "wcs"
params = { vddh = 3.0 }
"""


def project(tmp_path, figures, views=None):
    """A crossings configuration and a sign-off folder with runs of the given benches: {bench: {corner: log text}}."""
    tmp_path.mkdir(parents=True, exist_ok=True)
    (tmp_path / "crossings.toml").write_text(CONFIG)
    out = tmp_path / "out"
    (out / "netlists").mkdir(parents=True)
    (out / "command").write_text("signoff sim benches/crossings.toml --out build/crossings\n")
    cells = "* The cells of bench\n"
    for cell, view in (views or {"preamp": "schematic", "bias": "schematic"}).items():
        cells += f"* {cell}{', extracted by Magic' if view == 'extracted' else ''}\n.subckt {cell}\n.ends\n"
        if view == "merged":
            cells = cells.replace(f"* {cell}\n", f"* {cell}, extracted by the project\n* {cell}\n")
    for bench, logs in figures.items():
        for corner, text in logs.items():
            run = out / "spec" / bench / corner
            run.mkdir(parents=True)
            (run / "run.log").write_text(text)
            (run / "cells.spice").write_text(cells)
    return tmp_path / "crossings.toml", out


def every_bench(cold, hot):
    """Every bench at both crossings, each printing its figures with the values given for that crossing."""
    return {bench: {"cold": "".join(f"{name} = {cold}\n" for name in names),
                    "hot": "".join(f"{name} = {hot}\n" for name in names)}
            for bench, names in crossings.FIGURES.items()}


def row_of(text, bench, name):
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if line.strip() == f"- {name}"
                 and any(f"* - {bench}" in above for above in lines[max(0, index - 30):index]))
    return [line.strip()[2:] for line in lines[start + 2:start + 4]]


def test_figures_land_under_their_crossing_in_both_orders(tmp_path, capsys):
    for cold, hot in ((1.5, 2.5), (2.5, 1.5)):
        config, out = project(tmp_path / str(cold), every_bench(cold, hot))
        assert crossings.main([str(config), str(out), str(tmp_path / "table.rst")]) == 0
        text = (tmp_path / "table.rst").read_text()
        assert row_of(text, "preamp", "gain") == [f"{cold:.3g}", f"{hot:.3g}"]
        assert "     - cold\n     - hot" in text
        assert "   * - hot\n     - ss\n     - 1.08 V\n     - 3.0 V\n     - 105 C\n     - wcs" in text


def test_last_printed_value_counts(tmp_path):
    figures = every_bench(1, 1)
    figures["preamp"]["cold"] = "gain = 9\n" + figures["preamp"]["cold"].replace("gain = 1\n", "") + "gain = 3.25\n"
    config, out = project(tmp_path, figures)
    assert crossings.main([str(config), str(out), str(tmp_path / "table.rst")]) == 0
    assert row_of((tmp_path / "table.rst").read_text(), "preamp", "gain")[0] == "3.25"


def test_schematic_and_extracted_views_are_named(tmp_path):
    config, out = project(tmp_path, every_bench(1, 2))
    assert crossings.main([str(config), str(out), str(tmp_path / "table.rst")]) == 0
    assert "extracted" not in (tmp_path / "table.rst").read_text()
    config, out = project(tmp_path / "drawn", every_bench(1, 2), {"preamp": "extracted", "bias": "schematic"})
    assert crossings.main([str(config), str(out), str(tmp_path / "table.rst")]) == 0
    assert "extracted preamp, schematic otherwise" in (tmp_path / "table.rst").read_text()


def test_a_netlist_of_the_project_counts_as_extracted(tmp_path):
    config, out = project(tmp_path, every_bench(1, 2), {"preamp": "merged", "bias": "schematic"})
    assert crossings.main([str(config), str(out), str(tmp_path / "table.rst")]) == 0
    assert "extracted preamp, schematic otherwise" in (tmp_path / "table.rst").read_text()


def test_failed_run_is_written_and_fails(tmp_path, capsys):
    figures = every_bench(1, 2)
    figures["track_hold"]["cold"] = "Warning: singular matrix:  check node vb\nError: Transient op failed, timestep too small\n"
    config, out = project(tmp_path, figures)
    assert crossings.main([str(config), str(out), str(tmp_path / "table.rst")]) == 1
    text = (tmp_path / "table.rst").read_text()
    assert row_of(text, "track_hold", "settling_mv") == ["failed", "2"]
    assert "- track_hold at cold: Error: Transient op failed, timestep too small" in text


def test_garbled_figure_counts_as_missing(tmp_path, capsys):
    figures = every_bench(1, 2)
    figures["coder"]["hot"] = figures["coder"]["hot"].replace("discharge_ns = 2", "discharge_ns = fast")
    config, out = project(tmp_path, figures)
    assert crossings.main([str(config), str(out), str(tmp_path / "table.rst")]) == 1
    assert row_of((tmp_path / "table.rst").read_text(), "coder", "discharge_ns") == ["1", "failed"]


def test_missing_bench_fails(tmp_path, capsys):
    figures = every_bench(1, 2)
    del figures["ladder"]
    config, out = project(tmp_path, figures)
    assert crossings.main([str(config), str(out), str(tmp_path / "table.rst")]) == 1
    assert "ladder at cold: not run" in capsys.readouterr().out


def test_missing_command_fails(tmp_path, capsys):
    config, out = project(tmp_path, every_bench(1, 2))
    (out / "command").unlink()
    assert crossings.main([str(config), str(out), str(tmp_path / "table.rst")]) == 1
    assert "no such file" in capsys.readouterr().out
    assert not (tmp_path / "table.rst").exists()


def test_configuration_without_corners_fails(tmp_path, capsys):
    config, out = project(tmp_path, every_bench(1, 2))
    config.write_text('kind = "models"\n')
    assert crossings.main([str(config), str(out), str(tmp_path / "table.rst")]) == 1
    assert "names no corner" in capsys.readouterr().out
