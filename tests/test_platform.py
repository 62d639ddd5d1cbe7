# Tests of the ORFS platform
import re
import shutil

import pytest

from conftest import ROOT
from gridtmrgen.block import platform

VIEWS = (ROOT / "views" / "lef", ROOT / "views" / "liberty" / "tt", ROOT / "build" / "gds")
SUFFIX = {"lef": "lef", "liberty": "lib", "gds": "gds"}


def copy_views(tmp_path, drop=None, drop_kind=None):
    folders = []
    for kind, source in zip(("lef", "liberty", "gds"), VIEWS):
        folder = tmp_path / kind
        shutil.copytree(source, folder)
        if drop and kind == drop_kind:
            (folder / f"{drop}.{SUFFIX[kind]}").unlink()
        folders.append([folder])
    return folders


def test_platform_of_the_library(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    out = platform.write(tmp_path / "hv33", *copy_views(tmp_path))
    tracks = (out / "make_tracks.tcl").read_text()
    assert "make_tracks Metal2 -x_offset 0.24 -x_pitch 0.48" in tracks
    library = (out / "hv33.lef").read_text()
    macros = set(re.findall(r"^MACRO (\S+)", library, re.M))
    assert set(platform.ROW_CELLS) <= macros and "hvtmrdff_x1" in macros
    assert "SITE CoreSiteHV33" in library
    for name in ("hv33.lef", "config.mk", "pdn.tcl", "tapcell.tcl"):
        assert "sg13g2_" not in re.sub(r"\S*sg13g2_tech\.lef", "", (out / name).read_text()), name


@pytest.mark.parametrize("drop, kind, words", [
    ("hvtiehi", "lef", "row cells hvtiehi have no LEF"),
    ("hvinv_x4", "liberty", "hvinv_x4 has a LEF but no Liberty"),
    ("hvbuf_x2", "gds", "hvbuf_x2 has a LEF but no GDS"),
])
def test_missing_view_refused(tmp_path, monkeypatch, drop, kind, words):
    monkeypatch.chdir(ROOT)
    with pytest.raises(platform.PlatformError, match=words):
        platform.write(tmp_path / "hv33", *copy_views(tmp_path, drop, kind))


def test_flow_home_needed(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(platform.PlatformError, match="FLOW_HOME is not set"):
        platform.write(tmp_path / "hv33", *copy_views(tmp_path))


def test_garbled_lef_refused(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    folders = copy_views(tmp_path)
    path = folders[0][0] / "hvinv_x1.lef"
    path.write_text(path.read_text().replace("END LIBRARY", "END LIBRAR"))
    with pytest.raises(platform.PlatformError, match="hvinv_x1.lef is not a LEF of the library"):
        platform.write(tmp_path / "hv33", *folders)
