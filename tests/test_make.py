import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


# HELPERS

def fresh_clone(destination):
    """The tracked and unignored files of the working tree, without anything built."""
    listed = subprocess.run(["git", "ls-files", "--cached", "--others", "--exclude-standard", "-z"],
                            cwd=ROOT, capture_output=True, check=True).stdout
    names = [name for name in listed.decode().split("\0") if name]
    assert names, "git lists no file in the working tree"
    for name in names:
        source = ROOT / name
        if source.is_file():
            target = destination / name
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, target)
    assert not (destination / "build").exists()
    return destination


def make(folder, *arguments):
    return subprocess.run(["make", *arguments], cwd=folder, capture_output=True, text=True, timeout=60)


def layouts(config):
    """GDS files that a configuration simulates, from its layout keys."""
    data = tomllib.loads(Path(config).read_text())
    found = [cell["layout"] for cell in data.get("cell", []) if "layout" in cell]
    if not found:
        raise ValueError(f"{config} names no layout")
    return found


def cosim_library(deck):
    """The co-simulation library that the channel's dut reads, as a path from the project's root."""
    match = re.search(r'simulation="\$ROOT/([^"]+)"', Path(deck).read_text())
    if not match:
        raise ValueError(f"{deck} names no d_cosim library")
    return match.group(1)


def missing_steps(commands, gds_files, library):
    """What a dry run of make would leave unbuilt: layouts not drawn, or no co-simulation library."""
    missing = []
    for gds in gds_files:
        script = f"layout/{Path(gds).stem}.tcl"
        drawn = re.search(rf"GDS_OUT={re.escape(gds)} magic .*{re.escape(script)}", commands)
        if not drawn:
            missing.append(gds)
    built = "ngspice vlnggen" in commands and re.search(rf"\bcp \S+ {re.escape(library)}\b", commands)
    if not built:
        missing.append(library)
    return missing


# THE CHECK ITSELF

DRAWN = ("GDS_OUT=build/layout/core.gds magic -dnull -noconsole -rcfile x.magicrc layout/core.tcl > log\n"
         "GDS_OUT=build/layout/bias.gds magic -dnull -noconsole -rcfile x.magicrc layout/bias.tcl > log\n")
LIBRARY = ("cd build/cosim && ngspice vlnggen -- --top-module trim_sar_cosim ../../rtl/trim_sar_cosim.v\n"
           "cp build/cosim/trim_sar_cosim.so build/trim_sar.so\n")
GDS = ["build/layout/core.gds", "build/layout/bias.gds"]


def test_missing_steps_accepts_every_step():
    assert missing_steps(DRAWN + LIBRARY, GDS, "build/trim_sar.so") == []


def test_missing_steps_names_an_undrawn_layout():
    commands = DRAWN.splitlines()[0] + "\n" + LIBRARY
    assert missing_steps(commands, GDS, "build/trim_sar.so") == ["build/layout/bias.gds"]


def test_missing_steps_names_a_layout_drawn_from_another_script():
    commands = DRAWN.replace("layout/bias.tcl", "layout/core.tcl") + LIBRARY
    assert missing_steps(commands, GDS, "build/trim_sar.so") == ["build/layout/bias.gds"]


def test_missing_steps_names_the_library():
    assert missing_steps(DRAWN, GDS, "build/trim_sar.so") == ["build/trim_sar.so"]
    assert missing_steps(DRAWN + LIBRARY.splitlines()[0], GDS, "build/trim_sar.so") == ["build/trim_sar.so"]


def test_no_layout_key_fails(tmp_path):
    config = tmp_path / "bare.toml"
    config.write_text('[library]\ncells = ["core"]\n')
    with pytest.raises(ValueError):
        layouts(config)


# FRESH CLONE

@pytest.fixture(scope="module")
def clone(tmp_path_factory):
    return fresh_clone(tmp_path_factory.mktemp("clone"))


def test_setup_channel_builds_what_the_channel_bench_reads(clone):
    result = make(clone, "-n", "setup", "channel")
    assert result.returncode == 0, result.stderr
    gds_files = layouts(clone / "signoff" / "column.toml")
    assert len(gds_files) == 4
    library = cosim_library(clone / "benches" / "calibration_logic.spice")
    assert missing_steps(result.stdout, gds_files, library) == []


@pytest.mark.parametrize("target, config", [
    ("calibration-level", "benches/calibration_level.toml"),
    ("shared-offset", "signoff/shared.toml"),
    ("shared-rules", "benches/shared_rules.toml"),
])
def test_records_build_what_they_read(clone, target, config):
    result = make(clone, "-n", target)
    assert result.returncode == 0, result.stderr
    gds_files = layouts(clone / config)
    assert len(gds_files) >= 4
    library = cosim_library(clone / "benches" / "calibration_logic.spice")
    assert missing_steps(result.stdout, gds_files, library) == []


def test_shared_records_simulate_the_drawn_demux(clone):
    for config in ("signoff/shared.toml", "benches/shared_rules.toml"):
        assert "build/layout/demux.gds" in layouts(clone / config)


@pytest.mark.parametrize("target, first", [
    ("linearity", "make setup check"),
    ("calibration", "make setup check"),
    ("plots", "make setup check"),
    ("datasheet", "make setup check"),
])
def test_records_stop_without_a_whole_run(clone, target, first):
    result = make(clone, target)
    assert result.returncode != 0
    assert first in result.stdout
    assert not (clone / "build" / "records").exists()


RECORDS = {
    "calibration-level": "build/records/calibration_level/report.json",
    "shared-offset": "build/records/shared_offset/spec/values.csv",
    "shared-rules": "build/records/shared_rules/spec/shared_rules/tt/run.log",
}


@pytest.mark.parametrize("absent", RECORDS)
def test_datasheet_stops_without_a_record(tmp_path, absent):
    clone = fresh_clone(tmp_path)
    for config in (clone / "signoff").glob("*.toml"):
        if not config.name.endswith(".limits.toml"):
            report = clone / "build" / "signoff" / config.stem / "report.json"
            report.parent.mkdir(parents=True)
            report.write_text("{}")
    for target, record in RECORDS.items():
        if target != absent:
            (clone / record).parent.mkdir(parents=True, exist_ok=True)
            (clone / record).write_text("")
    result = make(clone, "datasheet")
    assert result.returncode != 0
    assert f"make {absent}" in result.stdout
    assert "doc/plots.py" not in result.stdout
