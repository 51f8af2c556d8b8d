import math
import tomllib
from pathlib import Path
from typing import Any

import pytest

from tarlo import record
from tarlo.record import RecordError

RECORD = Path(__file__).parent.parent / "records" / "column.toml"
DEVICES = ["PD_Q", "PU_Q"]  # one nmos, one pmos


def committed() -> dict[str, Any]:
    return tomllib.loads(RECORD.read_text())


def with_field(device: str, key: str, value: object) -> dict[str, Any]:
    table = committed()
    table["bitcell"][device][key] = value
    return table


def refused(table: dict[str, Any], field: str) -> None:
    with pytest.raises(RecordError) as error:
        record.from_table(table)
    assert str(error.value).startswith(f"{field}:")


# LIMITS
@pytest.mark.parametrize("device", DEVICES)
def test_width_under_minimum_fails(device: str) -> None:
    refused(with_field(device, "w", 0.145), f"bitcell.{device}.w")


@pytest.mark.parametrize("device", DEVICES)
def test_width_at_minimum_passes(device: str) -> None:
    sizing = record.from_table(with_field(device, "w", 0.15))
    assert getattr(sizing.bitcell, device).w == 0.15


@pytest.mark.parametrize("device", DEVICES)
def test_length_under_minimum_fails(device: str) -> None:
    refused(with_field(device, "l", 0.125), f"bitcell.{device}.l")


@pytest.mark.parametrize("device", DEVICES)
def test_length_at_minimum_passes(device: str) -> None:
    sizing = record.from_table(with_field(device, "l", 0.13))
    assert getattr(sizing.bitcell, device).l == 0.13


@pytest.mark.parametrize("device", DEVICES)
@pytest.mark.parametrize("key", ["w", "l"])
def test_off_grid_fails(device: str, key: str) -> None:
    refused(with_field(device, key, 0.152), f"bitcell.{device}.{key}")


@pytest.mark.parametrize("device", DEVICES)
@pytest.mark.parametrize("key", ["w", "l"])
def test_on_grid_passes(device: str, key: str) -> None:
    sizing = record.from_table(with_field(device, key, 0.155))
    assert getattr(getattr(sizing.bitcell, device), key) == 0.155


# MISSING AND GARBLED
def test_missing_device_fails() -> None:
    table = committed()
    del table["bitcell"]["PU_QB"]
    refused(table, "bitcell.PU_QB")


def test_missing_width_fails() -> None:
    table = committed()
    del table["bitcell"]["AX_Q"]["w"]
    refused(table, "bitcell.AX_Q.w")


@pytest.mark.parametrize("value", ["0.3", True, math.nan])
def test_garbled_value_fails(value: object) -> None:
    refused(with_field("RD_Q", "w", value), "bitcell.RD_Q.w")


def test_unknown_device_fails() -> None:
    table = committed()
    table["bitcell"]["PU_X"] = {"w": 0.3, "l": 0.2}
    refused(table, "bitcell.PU_X")


@pytest.mark.parametrize("fingers", [0, 1.5])
def test_bad_fingers_fail(fingers: object) -> None:
    refused(with_field("PD_QB", "fingers", fingers), "bitcell.PD_QB.fingers")


# KIT
def test_wrong_kit_fails() -> None:
    table = committed()
    table["kit"] = "nokit"
    refused(table, "kit")


def test_missing_kit_fails() -> None:
    table = committed()
    del table["kit"]
    refused(table, "kit")


# LOAD
def test_committed_record_loads() -> None:
    sizing = record.load(RECORD)
    assert sizing.kit == "ihp-sg13g2"
    assert len(sizing.bitcell.devices()) == 10


def test_missing_file_fails(tmp_path: Path) -> None:
    path = tmp_path / "column.toml"
    with pytest.raises(RecordError, match="column.toml: .+"):
        record.load(path)


def test_broken_toml_fails(tmp_path: Path) -> None:
    path = tmp_path / "column.toml"
    path.write_text('kit = "ihp-sg13g2\n[bitcell\n')
    with pytest.raises(RecordError, match="column.toml: .+"):
        record.load(path)


# READ PATH SECTION
READ = {"bitline_ff": 104.0, "replica_multiple": 0.22911, "sense_ps": 692}


def with_read(**changes: object) -> dict[str, Any]:
    table = committed()
    section = {**READ, **changes}
    table["read"] = {key: value for key, value in section.items() if value is not None}
    return table


def test_read_section_reads() -> None:
    sizing = record.from_table(with_read())
    assert sizing.read == record.Read(104.0, 0.22911, 692.0)


def test_read_section_may_be_absent() -> None:
    table = committed()
    table.pop("read", None)
    assert record.from_table(table).read is None


@pytest.mark.parametrize("key", sorted(READ))
def test_read_section_missing_a_key_fails(key: str) -> None:
    refused(with_read(**{key: None}), f"read.{key}")


@pytest.mark.parametrize("key", sorted(READ))
def test_read_section_value_not_positive_fails(key: str) -> None:
    refused(with_read(**{key: 0}), f"read.{key}")


def test_read_section_unknown_key_fails() -> None:
    refused(with_read(pulse_ps=300), "read.pulse_ps")


def test_unknown_section_fails() -> None:
    table = committed()
    table["periphery"] = {}
    refused(table, "periphery")
