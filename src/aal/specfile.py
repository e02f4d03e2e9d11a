"""The reader of the TOML files that every block's sizer and the stage's sizes file use."""

import tomllib
from pathlib import Path


def read_toml(path, error):
    """A TOML file as a table; a missing or garbled file raises error with the path."""
    try:
        return tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise error(f"{path}: no such file") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as cause:
        raise error(f"{path}: not a TOML file ({cause})") from None
