# ============================================================================
# range.py   Range bench figures: a 10 ns and a 1 us reading
# ============================================================================
import sys

from . import post
from .whole import LogError, events, figures, measures


def from_file(path):
    if not path.is_file():
        raise LogError(f"{path}: no such file")
    text = path.read_text(errors="replace")
    return figures(events(text), measures(text, ("interval_ps",))["interval_ps"])


def main(argv):
    return post.main("range", argv, "run.log", from_file)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
