import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RULES = ROOT / "rules" / "hv33.toml"
CASES = Path(__file__).resolve().parent / "cases"


def set_value(text, key, value):
    """Replace the value of a bounded key, or a plain key, in rule-file text."""
    section, name = key.split(".") if "." in key else (None, key)
    lines = text.splitlines()
    current = None
    for number, line in enumerate(lines):
        header = re.match(r"\[(\w+)\]", line)
        if header:
            current = header.group(1)
            continue
        if current == section and re.match(rf"{name}\s*=", line):
            if "{ value =" in line:
                lines[number] = re.sub(r"value = [^,]+,", f"value = {value},", line)
            else:
                lines[number] = f"{name} = {value}"
            return "\n".join(lines) + "\n"
    raise KeyError(key)


def drop_key(text, key):
    section, name = key.split(".")
    lines = text.splitlines()
    current = None
    for number, line in enumerate(lines):
        header = re.match(r"\[(\w+)\]", line)
        if header:
            current = header.group(1)
        elif current == section and re.match(rf"{name}\s*=", line):
            del lines[number]
            return "\n".join(lines) + "\n"
    raise KeyError(key)


@pytest.fixture
def rule_text():
    return RULES.read_text()
