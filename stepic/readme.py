"""A generated block of the README, between its start and end markers."""

import re


class BlockError(LookupError):
    pass


def replace_block(text, start, end, block):
    """The text with everything from start to end, markers included, replaced by block."""
    pattern = re.compile(re.escape(start) + r".*?" + re.escape(end), re.S)
    if not pattern.search(text):
        raise BlockError(f"no block between '{start}' and '{end}'")
    return pattern.sub(lambda _: block, text)
