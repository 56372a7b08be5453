"""Tests of the corner header that the hand decks of the blocks include."""

import subprocess
import sys
from pathlib import Path

import pytest

from sim.blocks import header

SCRIPT = Path(header.__file__)


@pytest.fixture
def kit(tmp_path):
    """A stand-in kit tree with every process's card and the OSDI model."""
    models = tmp_path / "kit" / "asap7" / "models"
    (models / "ngspice").mkdir(parents=True)
    (models / "osdi").mkdir()
    for process in ("TT", "SS", "FF"):
        (models / "ngspice" / f"7nm_{process}.pm").write_text(f"* {process} card\n")
    (models / "osdi" / "bsimcmg.osdi").write_text("")
    return tmp_path / "kit"


def header_lines(directory):
    return (directory / "corner.sp").read_text().splitlines()


def deck_values(lines):
    """The .temp value and the .param assignments of a header."""
    temp = None
    params = {}
    for line in lines:
        words = line.split()
        if words and words[0] == ".temp":
            temp = float(words[1])
        if words and words[0] == ".param":
            params.update((key, float(value)) for key, value in
                          (word.split("=") for word in words[1:]))
    return temp, params


@pytest.mark.parametrize("corner, card, temp, params", [
    ("tt", "7nm_TT.pm", 25, {"vdd": 0.70, "rscale": 1.0, "cscale": 1.0, "wscale": 1.0}),
    ("ss", "7nm_SS.pm", 125, {"vdd": 0.665, "rscale": 1.2, "cscale": 1.2, "wscale": 1.0}),
    ("ff", "7nm_FF.pm", -40, {"vdd": 0.735, "rscale": 0.8, "cscale": 0.8, "wscale": 1.0}),
])
def test_known_corner_gives_its_card_temperature_and_params(kit, tmp_path, corner, card, temp,
                                                              params):
    out = header.write_header(corner, tmp_path / "run", pdk_root=str(kit))
    lines = header_lines(out)

    includes = [line.split()[1] for line in lines if line.startswith(".include")]
    assert includes == [str(kit / "asap7" / "models" / "ngspice" / card)]
    assert deck_values(lines) == (temp, params)

    init = (out / ".spiceinit").read_text().splitlines()
    assert "set num_threads=1" in init
    assert f"osdi {kit / 'asap7' / 'models' / 'osdi' / 'bsimcmg.osdi'}" in init


def test_corners_are_not_swapped(kit, tmp_path):
    slow = deck_values(header_lines(header.write_header("ss", tmp_path / "ss", str(kit))))
    fast = deck_values(header_lines(header.write_header("ff", tmp_path / "ff", str(kit))))
    assert slow[0] > fast[0]
    assert slow[1]["vdd"] < fast[1]["vdd"]
    assert slow[1]["rscale"] > fast[1]["rscale"]


def test_unknown_corner_fails(kit, tmp_path):
    with pytest.raises(header.HeaderError, match="unknown corner 'nokit'"):
        header.write_header("nokit", tmp_path / "run", pdk_root=str(kit))
    assert not (tmp_path / "run" / "corner.sp").exists()


def test_missing_kit_fails(tmp_path):
    with pytest.raises(header.HeaderError, match="missing"):
        header.write_header("tt", tmp_path / "run", pdk_root=str(tmp_path / "nokit"))
    with pytest.raises(header.HeaderError, match="PDK_ROOT"):
        header.write_header("tt", tmp_path / "run", pdk_root="")


def test_missing_card_of_one_process_fails(kit, tmp_path):
    (kit / "asap7" / "models" / "ngspice" / "7nm_SS.pm").unlink()
    header.write_header("tt", tmp_path / "tt", pdk_root=str(kit))
    with pytest.raises(header.HeaderError, match="7nm_SS.pm"):
        header.write_header("ss", tmp_path / "ss", pdk_root=str(kit))


def test_garbled_or_incomplete_table_fails(kit, tmp_path):
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[corner]\nname = tt\n")
    with pytest.raises(header.HeaderError, match="cannot read"):
        header.write_header("tt", tmp_path / "run", str(kit), limits=garbled)

    incomplete = tmp_path / "incomplete.toml"
    incomplete.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 0.7\ntemp = 25\n'
                          'params = { rscale = 1.0, cscale = 1.0 }\n')
    with pytest.raises(header.HeaderError, match="wscale"):
        header.write_header("tt", tmp_path / "run", str(kit), limits=incomplete)


def test_command_line_fails_plainly_on_nokit(kit, tmp_path):
    env = {"PDK_ROOT": str(kit), "PATH": "/usr/bin:/bin"}
    good = subprocess.run([sys.executable, str(SCRIPT), "tt", str(tmp_path / "tt")],
                          capture_output=True, text=True, env=env)
    assert good.returncode == 0, good.stderr
    assert (tmp_path / "tt" / "corner.sp").is_file()

    bad = subprocess.run([sys.executable, str(SCRIPT), "nokit", str(tmp_path / "bad")],
                         capture_output=True, text=True, env=env)
    assert bad.returncode != 0
    assert "unknown corner 'nokit'" in bad.stderr

    env["PDK_ROOT"] = str(tmp_path / "nokit")
    bad = subprocess.run([sys.executable, str(SCRIPT), "tt", str(tmp_path / "bad")],
                         capture_output=True, text=True, env=env)
    assert bad.returncode != 0
    assert "missing" in bad.stderr


def test_overrides_replace_only_what_they_name(kit, tmp_path):
    out = header.write_header("ss", tmp_path / "run", pdk_root=str(kit),
                              overrides={"temp": -40, "cscale": 0.8})
    lines = header_lines(out)
    assert lines[0].startswith("* corner ss with temp=-40 cscale=0.8:")
    assert any(line.endswith("7nm_SS.pm") for line in lines)
    assert deck_values(lines) == (-40, {"vdd": 0.665, "rscale": 1.2, "cscale": 0.8, "wscale": 1.0})


@pytest.mark.parametrize("overrides, message", [
    ({"process": 1}, "cannot be overridden"),
    ({"vdd": "low"}, "not a number"),
])
def test_bad_override_fails(kit, tmp_path, overrides, message):
    with pytest.raises(header.HeaderError, match=message):
        header.write_header("tt", tmp_path / "run", pdk_root=str(kit), overrides=overrides)
