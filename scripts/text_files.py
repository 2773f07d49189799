"""Reading and writing the text files of the report and check scripts, with errors that name the file."""

import math
import os
import tomllib


def read_text(path, error, what):
    try:
        with open(path, encoding="utf-8") as handle:
            return handle.read()
    except OSError as failure:
        raise error(f"{path}: cannot read the {what} ({failure.strerror})") from None
    except UnicodeDecodeError:
        raise error(f"{path}: not a text {what}") from None


def read_toml(path, error, what):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as failure:
        raise error(f"{path}: cannot read the {what} ({failure.strerror})") from None
    except tomllib.TOMLDecodeError as failure:
        raise error(f"{path}: {failure}") from None


def finite_number(text):
    """The number that text spells, or None when it spells no finite number."""
    try:
        value = float(text)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def write_text(path, text):
    folder = os.path.dirname(path)
    if folder:
        os.makedirs(folder, exist_ok=True)
    with open(path, "w", encoding="utf-8") as output:
        output.write(text)
