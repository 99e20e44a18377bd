# ----------------------------------------------------------------------------
# test_crossings.py    crossings configuration writer
# ----------------------------------------------------------------------------

import tomllib

import pytest

from orpal.crossings import (
    CONFIG,
    CROSSINGS,
    CrossingError,
    block_benches,
    config_text,
    crossing_corner,
    parse_rows,
    read_config,
)

BLOCK_BENCHES = ["bias", "osc", "clkbuf", "divider", "delay_cell", "swap_mux", "retimer",
                 "pfd", "cp_cell", "loop_filter", "vctrl_monitor"]


@pytest.fixture(scope="module")
def project():
    return read_config(CONFIG)


def test_every_block_bench_is_listed(project):
    assert block_benches(project[1]) == BLOCK_BENCHES


def test_configuration_holds_only_the_include_and_corners(project):
    written = tomllib.loads(config_text(CROSSINGS, project[0]))
    assert set(written) == {"include", "corner"}
    assert written["include"] == CONFIG
    assert [corner["name"] for corner in written["corner"]] == [c.name for c in CROSSINGS]


def test_crossing_moves_only_its_settings(project):
    corners = {corner["name"]: corner for corner in project[0]}
    written = tomllib.loads(config_text(CROSSINGS, project[0]))
    for crossing, corner in zip(CROSSINGS, written["corner"]):
        flat = {key: corner[key] for key in ("process", "vdd", "temp")} | corner["params"]
        base = {key: corners[crossing.corner][key] for key in ("process", "vdd", "temp")}
        base |= corners[crossing.corner]["params"]
        other = {key: corners[crossing.other][key] for key in ("vdd", "temp")}
        other |= corners[crossing.other]["params"]
        for key, value in flat.items():
            assert value == (other[key] if key in crossing.moved else base[key]), (crossing.name, key)


def test_passives_crossings(project):
    by_name = {crossing.name: crossing_corner(crossing, project[0]) for crossing in CROSSINGS}
    assert by_name["slow_passives_low"]["process"] == "ss"
    assert by_name["slow_passives_low"]["rfac"] == by_name["slow_passives_low"]["cfac"] == 0.8
    assert by_name["fast_passives_high"]["process"] == "ff"
    assert by_name["fast_passives_high"]["rfac"] == by_name["fast_passives_high"]["cfac"] == 1.2


def test_missing_corner_is_an_error(project):
    corners = [corner for corner in project[0] if corner["name"] != "ff"]
    with pytest.raises(CrossingError):
        crossing_corner(CROSSINGS[0], corners)


def test_row_lines_are_read():
    text = ("bias slow_passives_low: vbn_v=0.23377\n"
            "row bias_supply, met on the schematic: 0.543048 % (at most 2) at slow_passives_low\n"
            "Not a sign-off.\n")
    assert parse_rows(text) == [("bias_supply", "met on the schematic",
                                 "0.543048 % (at most 2) at slow_passives_low")]
    with pytest.raises(CrossingError):
        parse_rows("row bias_supply met\n")
