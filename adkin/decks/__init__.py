from pathlib import Path

import jinja2

DECK_DIR = Path(__file__).parent

_environment = jinja2.Environment(
    loader=jinja2.FileSystemLoader(DECK_DIR),
    undefined=jinja2.StrictUndefined,
    keep_trailing_newline=True,
    trim_blocks=True,
    lstrip_blocks=True,
)


def render(template, **values):
    return _environment.get_template(f"{template}.sp.j2").render(**values)
