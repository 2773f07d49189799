"""Reads a LEF file as a list of tokens, for the report and check scripts."""


class LefError(Exception):
    pass


def lef_tokens(path):
    try:
        with open(path, encoding="utf-8") as lef:
            text = lef.read()
    except OSError as error:
        raise LefError(f"{path}: cannot read the LEF ({error.strerror})") from None
    except UnicodeDecodeError:
        raise LefError(f"{path}: not a text LEF") from None
    tokens = []
    for line in text.splitlines():
        tokens.extend(line.split("#", 1)[0].split())
    return tokens
