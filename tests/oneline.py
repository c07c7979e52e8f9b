"""The check every reader test makes of the error it expects: one line, naming what it must."""


def one_line(err, *needles):
    """The text of a pytest.raises result: a single line holding each needle; returned."""
    text = str(err.value)
    assert "\n" not in text, text
    for needle in needles:
        assert str(needle) in text, (needle, text)
    return text
