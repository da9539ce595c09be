"""The generated part of a page: the text between a begin and an end marker."""

import re


def fill(page, begin, end, body):
    """Put body between the page's markers; a page without both markers is an error."""
    text = page.read_text()
    if begin not in text or end not in text:
        raise ValueError(f"{page.name} has no {begin} ... {end} markers")
    text = re.sub(re.escape(begin) + ".*?" + re.escape(end), lambda _: f"{begin}\n{body}\n{end}", text, flags=re.S)
    page.write_text(text)
