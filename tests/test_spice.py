import os
import stat
import sys
from pathlib import Path

import pytest

from hushspur import spice

SECTIONS = {
    "cornerMOSlv.lib": ["mos_tt", "mos_ss", "mos_ff"],
    "cornerMOShv.lib": ["mos_tt", "mos_ss", "mos_ff"],
    "cornerRES.lib": ["res_typ", "res_wcs", "res_bcs"],
    "cornerCAP.lib": ["cap_typ", "cap_wcs", "cap_bcs"],
    "cornerHBT.lib": ["hbt_typ", "hbt_wcs", "hbt_bcs"],
    "cornerDIO.lib": ["dio_tt", "dio_ss", "dio_ff"],
}

SIGNOFF_NAMES = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER")


@pytest.fixture
def fake_kit(tmp_path, monkeypatch):
    """A PDK_ROOT holding an ihp-sg13g2 folder with the files that the helpers read."""
    ngspice = tmp_path / "pdk" / "ihp-sg13g2" / "libs.tech" / "ngspice"
    models = ngspice / "models"
    models.mkdir(parents=True)
    for name, sections in SECTIONS.items():
        (models / name).write_text("".join(f".LIB {section}\n.ENDL {section}\n" for section in sections))
    (models / "sg13g2_bondpad.lib").write_text("* pad\n")
    (ngspice / ".spiceinit").write_text("osdi 'psp103.osdi'\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    for name in SIGNOFF_NAMES:
        monkeypatch.delenv(name, raising=False)
    return models


@pytest.fixture
def project(tmp_path):
    analog = tmp_path / "project" / "analog"
    analog.mkdir(parents=True)
    for name in ("pfd", "cp", "pll_core", "vco_coil"):
        (analog / f"{name}.spice").write_text(f".subckt {name} a b\n.ends {name}\n")
    return tmp_path / "project"


# corner header

def test_corner_header_lines(fake_kit):
    assert spice.corner_header("ss_hot").splitlines() == [
        f".lib {fake_kit}/cornerMOSlv.lib mos_ss",
        f".lib {fake_kit}/cornerMOShv.lib mos_ss",
        f".lib {fake_kit}/cornerRES.lib res_wcs",
        f".lib {fake_kit}/cornerCAP.lib cap_wcs",
        f".lib {fake_kit}/cornerHBT.lib hbt_wcs",
        f".lib {fake_kit}/cornerDIO.lib dio_ss",
        f".include {fake_kit}/sg13g2_bondpad.lib",
        ".temp 125",
        ".param vdd=1.14",
        ".option seed=1",
    ]
    cold = spice.corner_header("ff_cold")
    assert f"cornerRES.lib res_bcs\n" in cold and "mos_ff" in cold and ".temp -40\n" in cold and "vdd=1.26\n" in cold
    typical = spice.corner_header("tt")
    assert "cap_typ\n" in typical and "dio_tt\n" in typical and ".temp 27\n" in typical and "vdd=1.2\n" in typical


def test_corner_header_of_installed_kit():
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT must name the installed kit"
    for corner in spice.CORNERS:
        header = spice.corner_header(corner)
        assert sum(line.startswith(".lib ") for line in header.splitlines()) == 6
        for line in header.splitlines():
            words = line.split()
            if words[0] in (".lib", ".include"):
                assert Path(words[1]).is_file()


def test_corner_header_rejects_wrong_kit_and_corner(fake_kit, monkeypatch):
    with pytest.raises(spice.KitError, match="nokit"):
        spice.corner_header("tt", kit="nokit")
    with pytest.raises(ValueError):
        spice.corner_header("sf_hot")
    (fake_kit / "cornerHBT.lib").write_text(".LIB hbt_typ\n.ENDL hbt_typ\n")
    with pytest.raises(spice.KitError, match="hbt_wcs"):
        spice.corner_header("ss_hot")
    (fake_kit / "cornerDIO.lib").unlink()
    with pytest.raises(spice.KitError):
        spice.corner_header("tt")
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(spice.KitError, match="PDK_ROOT"):
        spice.corner_header("tt")


# netlist and environment

def test_leaf_netlist_leaves_out_core_and_coil(project):
    text = spice.leaf_netlist(project)
    assert text.index(".subckt cp ") < text.index(".subckt pfd ")
    assert "pll_core" not in text and "vco_coil" not in text


def test_leaf_netlist_without_cells_fails(tmp_path):
    (tmp_path / "analog").mkdir()
    with pytest.raises(FileNotFoundError):
        spice.leaf_netlist(tmp_path)


def test_environment_from_signoff(fake_kit, monkeypatch, tmp_path):
    monkeypatch.chdir(tmp_path)
    for name, value in zip(SIGNOFF_NAMES, ("h.spice", "n.spice", str(tmp_path), "ss_hot")):
        monkeypatch.setenv(name, value)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    found = spice.environment([])
    assert found == spice.Environment(tmp_path / "h.spice", tmp_path / "n.spice", tmp_path, "ss_hot", 1.14)
    monkeypatch.setenv("SIGNOFF_VDD", "1.08")
    assert spice.environment([]).vdd == 1.08
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_cold")
    monkeypatch.delenv("SIGNOFF_VDD")
    with pytest.raises(spice.SetupError, match="SIGNOFF_VDD"):
        spice.environment([])
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_hot")
    with pytest.raises(ValueError):
        spice.environment(["--corner", "tt"])
    monkeypatch.delenv("SIGNOFF_NETLIST")
    with pytest.raises(spice.SetupError, match="SIGNOFF_NETLIST"):
        spice.environment([])


def test_environment_of_hand_run(fake_kit, project, tmp_path, monkeypatch):
    run = tmp_path / "run"
    found = spice.environment(["--corner", "ff_cold", "--run", str(run)], root=project)
    assert found.corner == "ff_cold" and found.workdir == run and found.vdd == 1.26
    header = found.header.read_text()
    assert "mos_ff" in header and header.rstrip().endswith(f".include {project / 'analog' / 'vco_coil.spice'}")
    assert ".subckt pfd" in found.netlist.read_text()
    assert (run / ".spiceinit").read_text() == "osdi 'psp103.osdi'\nset num_threads=1\n"

    monkeypatch.chdir(tmp_path)
    typical = spice.environment(["--run", "typical"], root=project)
    assert typical.workdir == tmp_path / "typical" and typical.header.is_absolute()
    assert typical.corner == "tt" and typical.vdd == 1.2 and "mos_tt" in typical.header.read_text()
    with pytest.raises(ValueError):
        spice.environment(["--corner", "tt"], root=project)
    with pytest.raises(SystemExit):
        spice.environment(["--corner", "nocorner", "--run", str(run)], root=project)


def test_prepare_run_dir_needs_kit(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(spice.KitError):
        spice.prepare_run_dir(tmp_path / "run")


# ngspice logs

CLEAN_LOG = """Note: No compatibility mode selected!
Circuit: pump bench
Warning: Model issue on line 12: error: ignored bin limits
warning, can't find model 'sg13_lv_nmos' in library, trying again
No. of Data Rows : 229
tr                  =  5.997589e-09 targ=  7.233048e-09 trig=  1.235459e-09
freq_error_ppm = 12.5
error_ps = 0.4
Error = 3
"""

FAILED_MEASURE = """  Measurements for Transient Analysis
Error: measure  never  when(WHEN) : out of interval
 .meas tran never when v(b)=5 rise=1 failed!
tr                  =  5.997589e-09 targ=  7.233048e-09 trig=  1.235459e-09
"""


def test_log_errors_pass_warnings_and_figures():
    assert spice.log_errors(CLEAN_LOG) == []


@pytest.mark.parametrize("line", [
    "Error: Could not find include file nothere.spice",
    "ERROR: fatal error in ngspice, exit(1)",
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-09, timestep = 1.25e-22: trouble with node",
    "run simulation(s) aborted",
    "Error: unknown subckt: x1 a 0 nosuch",
    "Fatal error in osdi load",
    "Too few parameters for subcircuit type \"cp\" (instance: xcp)",
])
def test_log_errors_catch_each_pattern(line):
    assert spice.log_errors(CLEAN_LOG + line + "\n") == [line.strip()]


def test_failed_measure_is_an_error_unless_allowed():
    assert spice.failed_measures(FAILED_MEASURE) == ["never"]
    assert len(spice.log_errors(FAILED_MEASURE)) == 2
    assert spice.log_errors(FAILED_MEASURE, may_fail=["NEVER"]) == []
    assert len(spice.log_errors(FAILED_MEASURE, may_fail=["other"])) == 2


def test_parse_figures():
    text = "f_low_ghz = 5.52\n  spur_dbc = -61.25 \nx_value = \nspur_dbc = -63e0\nv(out) = 1\n" + CLEAN_LOG
    assert spice.parse_figures(text) == {
        "f_low_ghz": 5.52, "spur_dbc": -63.0, "freq_error_ppm": 12.5, "error_ps": 0.4, "Error": 3.0}


# ngspice runs

@pytest.fixture
def fake_ngspice(tmp_path):
    """A stand-in for ngspice that prints its deck, the kit name it was given, and exits as the deck says."""
    program = tmp_path / "fake_ngspice"
    program.write_text(f"""#!{sys.executable}
import os, sys
assert sys.argv[1] == "-b"
text = open(sys.argv[2]).read()
print(text, end="")
print("pdk_is_kit =", int(os.environ.get("PDK") == "ihp-sg13g2"))
sys.exit(3 if "exit three" in text else 0)
""")
    program.chmod(program.stat().st_mode | stat.S_IXUSR)
    return program


def test_run_ngspice_returns_log(fake_ngspice, tmp_path):
    deck = tmp_path / "deck.spice"
    deck.write_text("spur_dbc = -61.5\nWarning: harmless\n")
    text = spice.run_ngspice(deck, tmp_path, tmp_path / "run.log", executable=str(fake_ngspice))
    assert spice.parse_figures(text) == {"spur_dbc": -61.5, "pdk_is_kit": 1.0}
    assert (tmp_path / "run.log").read_text() == text


@pytest.mark.parametrize("body", ["Error: unknown subckt\n", "exit three\n", " .meas tran t1 when v(a)=2 failed!\n"])
def test_run_ngspice_raises_on_failure(fake_ngspice, tmp_path, body):
    deck = tmp_path / "deck.spice"
    deck.write_text("spur_dbc = -61.5\n" + body)
    with pytest.raises(spice.NgspiceError):
        spice.run_ngspice(deck, tmp_path, tmp_path / "run.log", executable=str(fake_ngspice))


def test_run_ngspice_allows_listed_measure(fake_ngspice, tmp_path):
    deck = tmp_path / "deck.spice"
    deck.write_text(" .meas tran t1 when v(a)=2 failed!\n")
    spice.run_ngspice(deck, tmp_path, tmp_path / "run.log", may_fail=["t1"], executable=str(fake_ngspice))


def test_run_ngspice_missing_program_fails(tmp_path):
    deck = tmp_path / "deck.spice"
    deck.write_text("* empty\n")
    with pytest.raises((OSError, spice.NgspiceError)):
        spice.run_ngspice(deck, tmp_path, tmp_path / "run.log", executable=str(tmp_path / "absent"))
