import re


def with_load(deck_text, ohms):
    """The tran deck with another value on its load element, the rload parameter of the sizing left as it is."""
    text, count = re.subn(r"^(RLOAD\s+\S+\s+\S+\s+)\S+$", rf"\g<1>{ohms}", deck_text,
                          flags=re.MULTILINE | re.IGNORECASE)
    if count != 1:
        raise ValueError(f"the deck holds {count} load elements")
    return text
