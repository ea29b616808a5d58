"""Corner crossing table"""

import pytest

from aubris import crossings


def run_folder(root, bench, corner, log, cpu="12.5 0.5"):
    folder = root / bench / corner
    folder.mkdir(parents=True)
    (folder / "sim.log").write_text(log)
    (folder / "time.txt").write_text(f"cpu_s = {cpu}\n")
    return folder


def test_reads_figures_status_and_time(tmp_path):
    print("reading a top run at sf_cold")
    folder = run_folder(tmp_path, "top", "sf_cold", "top sf_cold: ready_us=18.2, fs_ma=12.75, fs_error_pct=-0.081\nexit = 0\n")
    netlists = folder / "run" / "netlists"
    netlists.mkdir(parents=True)
    for name in ("bias.schematic.spice", "gm_ota.schematic.spice", "sense_bank.spice"):
        (netlists / name).write_text("")
    run = crossings.read_run(folder)
    assert run["figures"] == {"ready_us": 18.2, "fs_ma": 12.75, "fs_error_pct": -0.081}
    assert run["exit"] == 0
    assert run["cpu_s"] == pytest.approx(13.0)
    assert run["view"] == "sense_bank extracted; bias, gm_ota schematic"


def test_ignores_another_corners_figures(tmp_path):
    print("reading a log that also holds a tt line")
    folder = run_folder(tmp_path, "por", "fs_hot", "por tt: rise_v=2.7\npor fs_hot: rise_v=2.65\nexit = 0\n")
    assert crossings.read_run(folder)["figures"] == {"rise_v": 2.65}


def test_a_log_without_status_fails(tmp_path):
    print("reading a log cut short")
    folder = run_folder(tmp_path, "loop", "sf_cold", "loop sf_cold: pm_deg=77\n")
    with pytest.raises(crossings.CrossingError):
        crossings.read_run(folder)


def test_spread_against_typical():
    print("spreading 11.0 and 14.0 mA about 12.5 mA, in both orders")
    low = {"figures": {"fs_ma": 11.0}}
    high = {"figures": {"fs_ma": 14.0}}
    typical = {"figures": {"fs_ma": 12.5}}
    for order in ([("low", low), ("high", high)], [("high", high), ("low", low)]):
        runs = {("top", "tt"): typical, **{("top", name): run for name, run in order}}
        table = crossings.spread(runs)
        assert table["low"] == pytest.approx((11.0, -12.0))
        assert table["high"] == pytest.approx((14.0, 12.0))


def test_spread_needs_typical():
    print("spreading without a tt run")
    with pytest.raises(crossings.CrossingError):
        crossings.spread({("top", "fs_hot"): {"figures": {"fs_ma": 12.0}}})


def test_a_pin_run_alone_prints_without_a_spread(tmp_path, capsys):
    print("reading a folder with the ss_hot pin run only")
    run_folder(tmp_path, "pin", "ss_hot", "pin ss_hot code=128: dip_peak_lsb=1.5\npin ss_hot code=255: dip_peak_lsb=2.5, ramp_dev_lsb=0.6\nexit = 0\n")
    assert crossings.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "dip_peak_lsb (code=128) = 1.5" in out
    assert "dip_peak_lsb (code=255) = 2.5" in out
    assert "full scale" not in out


def test_top_runs_without_typical_fail(tmp_path):
    print("reading top at fs_hot with no tt run")
    run_folder(tmp_path, "top", "fs_hot", "top fs_hot: fs_ma=12.7\nexit = 0\n")
    assert crossings.main([str(tmp_path)]) == 1
