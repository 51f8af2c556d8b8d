import json
from pathlib import Path

import pytest

from tarlo import rules
from tarlo.rules import RuleError


@pytest.fixture(scope="module")
def kit_table() -> dict[str, object]:
    table: dict[str, object] = json.loads(rules.rule_file().read_text())["drc_rules"]
    return table


def text(table: dict[str, object]) -> str:
    return json.dumps({"drc_rules": table})


def test_kit_table_parses(kit_table: dict[str, object]) -> None:
    assert rules.parse(text(kit_table), "kit").nm("Cnt.a") == 160


def test_missing_rule_fails(kit_table: dict[str, object]) -> None:
    table = dict(kit_table)
    del table["Gat_a2"]
    with pytest.raises(RuleError, match=r"rule Gat\.a2 is missing"):
        rules.parse(text(table), "kit")


@pytest.mark.parametrize("value", ["0.16", True, None])
def test_rule_not_a_number_fails(kit_table: dict[str, object], value: object) -> None:
    table = dict(kit_table)
    table["Cnt_a"] = value
    with pytest.raises(RuleError, match=r"rule Cnt\.a .*not a number"):
        rules.parse(text(table), "kit")


def test_missing_table_fails(kit_table: dict[str, object]) -> None:
    with pytest.raises(RuleError, match="no drc_rules table"):
        rules.parse(json.dumps({"rules": kit_table}), "kit")


def test_area_rule_in_nm_fails() -> None:
    with pytest.raises(RuleError, match=r"Act\.d is an area"):
        rules.load().nm("Act.d")


def test_kit_loads() -> None:
    limits = rules.load()
    assert limits.nm("Cnt.a") == 160
    assert limits.um("Act.a") == pytest.approx(0.15)


def test_missing_kit_fails(tmp_path: Path) -> None:
    with pytest.raises(RuleError, match="cannot read"):
        rules.load(tmp_path)
