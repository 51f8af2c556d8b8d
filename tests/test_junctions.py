from pathlib import Path

import pytest

from tarlo import record, rules
from tarlo.layout import bitcell
from tarlo.layout.junctions import Junctions, junctions
from tarlo.layout.shapes import GATPOLY, Box, Drawing
from tarlo.record import Bitcell

RECORD = Path(__file__).parent.parent / "records" / "searched.toml"


@pytest.fixture(scope="module")
def cell() -> Bitcell:
    return record.load(RECORD).bitcell


@pytest.fixture(scope="module")
def drawn(cell: Bitcell) -> dict[str, Junctions]:
    return junctions(cell)


# READ STACK
def test_read_stack_junctions_of_the_searched_record(drawn: dict[str, Junctions]) -> None:
    access, driver = drawn["RA_Q"], drawn["RD_Q"]
    assert [access.ad, access.pd, access.as_, access.ps] == pytest.approx([0.291, 2.68, 0.1318, 1.3], abs=1e-9)
    assert [driver.ad, driver.pd] == pytest.approx([0.1318, 1.3], abs=1e-9)


def test_middle_node_is_shared_between_its_two_gates(drawn: dict[str, Junctions]) -> None:
    assert drawn["RA_Q"].as_ == pytest.approx(drawn["RD_Q"].ad, abs=1e-9)
    assert drawn["RA_Q"].ps == pytest.approx(drawn["RD_Q"].pd, abs=1e-9)


def test_both_sides_mirror_each_other(cell: Bitcell, drawn: dict[str, Junctions]) -> None:
    assert set(drawn) == {device.name for device in cell.devices()}
    for name in ("PU", "PD", "AX", "RD", "RA"):
        first, second = drawn[f"{name}_Q"], drawn[f"{name}_QB"]
        for key in ("ad", "as_", "pd", "ps"):
            assert getattr(first, key) == pytest.approx(getattr(second, key), abs=1e-9), (name, key)


# MISSING DIFFUSION
def test_device_without_a_drain_island_fails(cell: Bitcell, monkeypatch: pytest.MonkeyPatch) -> None:
    original = bitcell.draw

    def covered(sized: Bitcell, table: rules.Rules) -> tuple[Drawing, bitcell.Floorplan, bitcell.Painter]:
        # poly over everything right of RA_Q's gate leaves it no RBL diffusion
        drawing, plan, painter = original(sized, table)
        _, x1 = plan.gates["RA_Q"]
        y0, y1 = plan.gate_y("RA_Q")
        drawing.add(GATPOLY, Box(x1, y0 - 200, plan.width, y1 + 200))
        return drawing, plan, painter

    assert junctions(cell)["RA_Q"].ad > 0
    monkeypatch.setattr(bitcell, "draw", covered)
    with pytest.raises(bitcell.LayoutError, match=r"RA_Q: drawn diffusion borders \['SQ'\], not its drain RBL"):
        junctions(cell)
