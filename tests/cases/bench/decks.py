import re


def with_load(deck_text, ohms):
    """The tran deck with another value of .param rload, the load element left as it is."""
    text, count = re.subn(r"^(\.param\b.*\brload=)\S+", rf"\g<1>{ohms}", deck_text, flags=re.MULTILINE)
    if count != 1:
        raise ValueError(f"the deck sets rload {count} times")
    return text
