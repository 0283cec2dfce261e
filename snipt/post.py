# ============================================================================
# post.py   Command line shared by the bench post scripts
# ============================================================================
import os
import sys
from pathlib import Path


def main(name, argv, default_file, compute):
    """Print compute(path) as 'name = value' lines; on any error print none and fail."""
    path = Path(argv[1]) if len(argv) > 1 else Path(os.environ.get("SIGNOFF_DIR", ".")) / default_file
    try:
        result = compute(path)
    except ValueError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    for key, value in result.items():
        print(f"{key} = {value:.6g}")
    return 0
