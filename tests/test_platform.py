# ----------------------------------------------------------------------------
# test_platform.py    the written flow platform folder on its own
# ----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess

import pytest

from elmwatch import generators, platform, site

from conftest import BUILD, CASES, ROOT
from test_site_lef import read_warnings

WRITTEN = BUILD / "platform" / "elmw_hv"
CELLS   = sorted(generators.ALL)
FLOW    = os.environ.get("FLOW_HOME", "")
NAMED   = ["TECH_LEF", "SC_LEF", "TYP_LIB_FILES", "SLOW_LIB_FILES", "LIB_FILES", "GDS_FILES", "KLAYOUT_TECH_FILE",
           "RCX_RULES", "CDL_FILE", "KLAYOUT_DRC_FILE", "TAPCELL_TCL", "PDN_TCL", "FASTROUTE_TCL", "SET_RC_TCL",
           "POST_GLOBAL_ROUTE_TCL"]


@pytest.fixture
def copied(tmp_path):
    """The folder that make platform wrote, moved away from the repository."""
    assert (WRITTEN / "config.mk").is_file(), f"{WRITTEN} is missing; run make platform first"
    return shutil.copytree(WRITTEN, tmp_path / "elmw_hv")


def flow_environment():
    environment = {name: value for name, value in os.environ.items()
                   if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "ELMW_ROOT", "PLATFORM_DIR")}
    assert (environment.get("FLOW_HOME") and os.path.isfile(f"{environment['FLOW_HOME']}/Makefile")), "FLOW_HOME holds no flow Makefile"
    return environment


def expand(folder, tmp_path, names, *assignments):
    """make's run of config.mk with PLATFORM_DIR at folder, printing the named values."""
    probe = tmp_path / "probe.mk"
    probe.write_text("include $(PLATFORM_DIR)/config.mk\nprint:\n" + "".join(f"\t@echo '{name}=$({name})'\n" for name in names))
    return subprocess.run(["make", "-s", "-f", str(probe), f"PLATFORM_DIR={folder}", *assignments, "print"], capture_output=True,
                          text=True, env=flow_environment(), timeout=60)


def settings(folder, tmp_path, names=NAMED):
    """Values of config.mk as make expands them, with PLATFORM_DIR at folder."""
    done = expand(folder, tmp_path, names)
    assert done.returncode == 0, done.stderr
    return dict(line.split("=", 1) for line in done.stdout.splitlines())


# ---- the folder's settings ----------------------------------------------------

def test_config_names_only_platform_kit_and_flow_paths(copied):
    text = (copied / "config.mk").read_text()
    assert "ELMW_ROOT" not in text and ".." not in text
    for line in text.splitlines():
        code = line.split("#")[0]
        for value in re.findall(r"(?:^|\s)(/\S+|\$\((?!PLATFORM_DIR|PDK_ROOT|FLOW_HOME)\w+\)/\S*)", code):
            pytest.fail(f"config.mk names {value} outside $(PLATFORM_DIR), $(PDK_ROOT) and $(FLOW_HOME)")


def test_every_named_file_lies_in_the_copy_or_the_kit(copied, tmp_path):
    found = settings(copied, tmp_path)
    for name in NAMED:
        paths = found[name].split()
        assert paths, f"{name} is empty"
        for path in paths:
            assert os.path.isfile(path), f"{name} names {path}, which is missing"
            assert path.startswith((str(copied), os.environ["PDK_ROOT"])), f"{name} names {path}"


def test_both_corners_are_offered_and_typical_is_the_default(copied, tmp_path):
    found = settings(copied, tmp_path)
    assert found["TYP_LIB_FILES"].split() == [f"{copied}/lib/elmw_hv_typ_3p30V_25C.lib"]
    assert found["SLOW_LIB_FILES"].split() == [f"{copied}/lib/elmw_hv_slow_3p00V_125C.lib"]
    assert found["LIB_FILES"] == found["TYP_LIB_FILES"]
    for name in ("typ_3p30V_25C", "slow_3p00V_125C"):
        assert (copied / "lib" / f"elmw_hv_{name}.lib").read_bytes() == (ROOT / "lib" / f"elmw_hv_{name}.lib").read_bytes()
    assert found["RCX_RULES"].endswith("/ihp-sg13g2/libs.tech/librelane/openrcx/IHP_rcx_patterns.rules")


@pytest.mark.parametrize("corners", ["", "typ", "slow", "typ slow", "slow typ"])
def test_the_platform_corners_are_accepted(copied, tmp_path, corners):
    done = expand(copied, tmp_path, ["CORNERS"], f"CORNERS={corners}")
    assert done.returncode == 0, done.stderr
    assert done.stdout == f"CORNERS={corners}\n"


@pytest.mark.parametrize("corners, named", [("typ fast", "fast"), ("fast", "fast"), ("slow typ ff", "ff"), ("TYP slow", "TYP"),
                                            ("typ fast slower", "fast slower")])
def test_another_corner_stops_with_one_line(copied, tmp_path, corners, named):
    done = expand(copied, tmp_path, ["CORNERS"], f"CORNERS={corners}")
    errors = [line for line in (done.stdout + done.stderr).splitlines() if "***" in line]
    assert done.returncode != 0
    assert len(errors) == 1 and f"CORNERS names {named}, but the elmw_hv platform has the corners typ and slow only" in errors[0], errors


def test_a_missing_file_is_named(copied):
    assert platform.missing(copied) == []
    (copied / "lib" / "elmw_hv_slow_3p00V_125C.lib").unlink()
    for path in (copied / "gds").glob("*.gds"):
        path.unlink()
    assert platform.missing(copied) == ["$(PLATFORM_DIR)/lib/elmw_hv_slow_3p00V_125C.lib", "$(PLATFORM_DIR)/gds/elmw_hv_*.gds"]


def test_a_missing_config_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        platform.missing(tmp_path)


# ---- the folder's views ---------------------------------------------------------

def test_library_lef_has_the_site_first_and_every_cell(copied):
    text = (copied / "elmw_hv.lef").read_text()
    assert text.index("\nSITE elmw_hv_site\n") < text.index("\nMACRO ")
    assert platform.macro_names(text) == CELLS
    assert "NOWIREEXTENSIONATPIN" not in text


def test_library_lef_reads_without_warnings(copied, tmp_path):
    assert read_warnings([copied / "elmw_hv.lef"], tmp_path) == []


def test_every_cell_has_its_gds_and_schematic(copied):
    assert sorted(path.stem for path in (copied / "gds").glob("*.gds")) == CELLS
    cdl = (copied / "cdl" / "elmw_hv.cdl").read_text()
    assert cdl.startswith("* elmw_hv.cdl, written by elmwatch.platform")
    assert sorted(re.findall(r"^\.SUBCKT (\S+)", cdl, re.M)) == CELLS


def test_one_verilog_file_holds_every_cell_model(copied, tmp_path):
    text = (copied / "verilog" / "elmw_hv.v").read_text()
    assert text.startswith("// elmw_hv.v, written by elmwatch.platform")
    assert sorted(re.findall(r"^module (\w+)", text, re.M)) == CELLS
    for cell in CELLS:
        assert (ROOT / "cells" / cell / f"{cell}.v").read_text().rstrip() in text
    roots = [word for cell in CELLS for word in ("-s", cell)]
    done = subprocess.run(["iverilog", "-g2012", "-Wall", *roots, "-o", str(tmp_path / "library.vvp"), str(copied / "verilog" / "elmw_hv.v")],
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0 and not done.stderr.strip(), done.stderr


def test_drc_deck_runs_under_the_flow_variable_names(copied, tmp_path):
    included = re.search(r"^# %include (\S+)$", (copied / "drc" / "elmw_hv.drc").read_text(), re.M)
    assert included and included[1].startswith(os.environ["PDK_ROOT"]) and os.path.isfile(included[1])
    report = tmp_path / "inv.lyrdb"
    done = subprocess.run(["klayout", "-zz", "-rd", f"in_gds={copied / 'gds' / 'elmw_hv_inv_1.gds'}", "-rd", f"report_file={report}",
                           "-r", str(copied / "drc" / "elmw_hv.drc")], capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stderr[-2000:]
    assert "Number of DRC errors for maximum rule set: 0" in done.stdout
    assert report.is_file() and "<value>" not in report.read_text()


# ---- the writer's failures ------------------------------------------------------

def test_a_cell_without_gds_fails(tmp_path):
    (tmp_path / "gds").mkdir()
    with pytest.raises(platform.PlatformError, match="elmw_hv_buf_1.gds is missing"):
        platform.write(tmp_path / "elmw_hv", gds_folder=tmp_path / "gds")


def test_a_cell_without_schematic_fails(tmp_path):
    shutil.copytree(ROOT / "cells", tmp_path / "cells")
    (tmp_path / "cells" / "elmw_hv_tie_1" / "elmw_hv_tie_1.spice").unlink()
    with pytest.raises(platform.PlatformError, match="elmw_hv_tie_1.spice is missing"):
        platform.write(tmp_path / "elmw_hv", cell_folder=tmp_path / "cells")


def test_a_cell_without_model_fails(tmp_path):
    shutil.copytree(ROOT / "cells", tmp_path / "cells")
    (tmp_path / "cells" / "elmw_hv_settoff_1" / "elmw_hv_settoff_1.v").unlink()
    with pytest.raises(platform.PlatformError, match="elmw_hv_settoff_1.v is missing"):
        platform.write(tmp_path / "elmw_hv", cell_folder=tmp_path / "cells")


def test_a_model_of_another_module_fails(tmp_path):
    shutil.copytree(ROOT / "cells", tmp_path / "cells")
    model = tmp_path / "cells" / "elmw_hv_inv_1" / "elmw_hv_inv_1.v"
    model.write_text(model.read_text().replace("module elmw_hv_inv_1 ", "module elmw_hv_inv_2 "))
    with pytest.raises(platform.PlatformError, match="elmw_hv_inv_1.v holds no module elmw_hv_inv_1"):
        platform.write(tmp_path / "elmw_hv", cell_folder=tmp_path / "cells")


def test_a_missing_liberty_fails(tmp_path):
    (tmp_path / "lib").mkdir()
    shutil.copy(ROOT / "lib" / "elmw_hv_typ_3p30V_25C.lib", tmp_path / "lib")
    with pytest.raises(platform.PlatformError, match=r"\$\(PLATFORM_DIR\)/lib/elmw_hv_slow_3p00V_125C.lib"):
        platform.write(tmp_path / "elmw_hv", lib_folder=tmp_path / "lib")


def test_a_missing_site_lef_fails(tmp_path):
    shutil.copy(ROOT / "lef" / "elmw_hv_inv_1.lef", tmp_path)
    with pytest.raises(platform.PlatformError, match=f"{site.FILE_NAME} is missing"):
        platform.write(tmp_path / "elmw_hv", lef_folder=tmp_path)


@pytest.mark.parametrize("guards", [0, 2])
def test_config_needs_one_source_guard(guards):
    text = (platform.SOURCE / "config.mk").read_text()
    guard = platform.GUARD.search(text)[0]
    changed = text.replace(guard, guard * guards)
    with pytest.raises(platform.PlatformError, match=f"holds {guards} source-folder guards"):
        platform.written_config(changed)


# ---- a design on the folder -------------------------------------------------------

def floorplan(platform_dir, work, *assignments):
    return subprocess.run(["make", "-f", f"{FLOW}/Makefile", f"DESIGN_CONFIG={CASES / 'two_cells' / 'config.mk'}",
                           f"PLATFORM_DIR={platform_dir}", f"WORK_HOME={work}", "NUM_CORES=1", *assignments, "floorplan"],
                          cwd=work.parent, capture_output=True, text=True, env=flow_environment(), timeout=600)


def test_two_cells_floorplan_from_the_copy_alone(copied, tmp_path):
    done = floorplan(copied, tmp_path / "work")
    log = done.stdout + done.stderr
    assert done.returncode == 0, log[-3000:]
    assert (tmp_path / "work" / "results" / "elmw_hv" / "two_cells" / "base" / "2_floorplan.odb").is_file()
    assert re.search(r"^read_liberty -corner slow \S+/lib/elmw_hv_slow_3p00V_125C.lib$", log, re.M), log[-3000:]
    assert not re.search(r"No rule to make target|No such file|can't read", log), log[-3000:]
    assert str(ROOT) not in re.sub(re.escape(str(CASES / "two_cells")), "", log), "the flow read a file of the repository"


def test_the_source_folder_stops_with_one_line(tmp_path):
    done = floorplan(platform.SOURCE, tmp_path / "work")
    errors = [line for line in (done.stdout + done.stderr).splitlines() if "***" in line]
    assert done.returncode != 0
    assert len(errors) == 1 and "run make platform and point PLATFORM_DIR at build/platform/elmw_hv" in errors[0], errors
    assert not (tmp_path / "work").exists()


def test_a_flow_with_a_fast_corner_stops_before_synthesis(copied, tmp_path):
    done = floorplan(copied, tmp_path / "work", "CORNERS=typ fast")
    log = done.stdout + done.stderr
    errors = [line for line in log.splitlines() if "***" in line]
    assert done.returncode != 0
    assert len(errors) == 1 and "CORNERS names fast, but the elmw_hv platform has the corners typ and slow only" in errors[0], errors
    assert "FAST_LIB_FILES" not in log
    assert not (tmp_path / "work").exists()
