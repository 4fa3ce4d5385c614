# Deliberate test bug: halves every falling-input hold of the committed Liberty.
# signoff runs it on a copy of the project, and the window bench must catch it.
"""Halve the hold_rising tables of lib/*.lib."""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
HOLD = re.compile(r"(timing_type : hold_rising;\s*fall_constraint \([^)]*\) \{\s*"
                  r"index_1 \([^)]*\);\s*index_2 \([^)]*\);\s*values \()([^)]*)(\);)")


def halve(match):
    values = re.sub(r"-?\d+(?:\.\d+)?(?:[eE]-?\d+)?",
                    lambda number: f"{float(number.group(0)) / 2:.5g}", match.group(2))
    return match.group(1) + values + match.group(3)


def main():
    paths = sorted((ROOT / "lib").glob("*.lib"))
    if not paths:
        raise SystemExit("no Liberty file under lib/ to damage")
    for path in paths:
        text, count = HOLD.subn(halve, path.read_text())
        if count == 0:
            raise SystemExit(f"{path} holds no hold_rising table")
        path.write_text(text)
        print(f"halved {count} hold tables in {path.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
