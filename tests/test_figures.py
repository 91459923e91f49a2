# =====================================================================
# test_figures.py        Datasheet plots from a sign-off run
# =====================================================================

from dhavo import figures


def test_missing_run_fails(tmp_path):
    assert figures.main([str(tmp_path / "none"), str(tmp_path)]) == 1
    assert not list(tmp_path.glob("*.png"))


def test_garbled_ac_file_fails(tmp_path):
    run = tmp_path / "run"
    for corner in ("typ", "slow_hot"):
        folder = run / "spec" / "rx_eye" / corner
        folder.mkdir(parents=True)
        (folder / "eye.png").write_bytes(b"png")
    for corner in figures.CORNERS:
        folder = run / "spec" / "core_ac" / corner
        folder.mkdir(parents=True)
        (folder / "core_ac.dat").write_text("frequency zt zt\n1e6 oops\n")
    assert figures.main([str(run), str(tmp_path)]) == 1
    assert not (tmp_path / "zt_corners.png").exists()
