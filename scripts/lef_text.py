"""Reads a LEF file as a list of tokens, for the report and check scripts."""

from text_files import read_text


class LefError(Exception):
    pass


def lef_tokens(path):
    text = read_text(path, LefError, "LEF")
    tokens = []
    for line in text.splitlines():
        tokens.extend(line.split("#", 1)[0].split())
    return tokens


def block_end(tokens, start, name, path, kind):
    """The index of the END that closes the block NAME whose body starts at START."""
    end = start
    while end + 1 < len(tokens) and not (tokens[end] == "END" and tokens[end + 1] == name):
        end += 1
    if end + 1 >= len(tokens):
        raise LefError(f"{path}: {kind} {name} has no END {name}")
    return end
