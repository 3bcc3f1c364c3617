"""Bench table loading for the post scripts"""

import os
import sys


def load(script, filename, read_table, figures, table_error, argv):
    """Read a bench's table from its run folder and return its figures, or None after saying why not."""
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, filename)
    print(f"{script}: reading {path}")
    try:
        with open(path) as handle:
            return figures(read_table(handle.read()))
    except (OSError, table_error) as error:
        print(f"{script}: {error}", file=sys.stderr)
        return None
