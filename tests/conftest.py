from pathlib import Path

CASES = Path(__file__).parent / "cases"


def case(name: str, folder: Path, target: str | None = None) -> Path:
    """Copy a case into folder without its leading '*' lines, which name what wrote it."""
    lines = (CASES / name).read_text().splitlines(keepends=True)
    while lines and lines[0].startswith("*"):
        lines.pop(0)
    path = folder / (target or name)
    path.write_text("".join(lines))
    return path
