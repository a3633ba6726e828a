# Deck templates

from pathlib import Path
from string import Template

FOLDER = Path(__file__).parent


def render(template, **fields):
    """A deck from overt/decks/TEMPLATE.sp; a missing field is an error."""
    return Template((FOLDER / f"{template}.sp").read_text()).substitute(fields)
