"""Jinja2 templates"""

from pathlib import Path

import jinja2

_ENVIRONMENT = jinja2.Environment(
    loader=jinja2.FileSystemLoader(Path(__file__).parent),
    undefined=jinja2.StrictUndefined,
    trim_blocks=True,
    lstrip_blocks=True,
    keep_trailing_newline=True,
)

_ENVIRONMENT.filters["g"] = lambda value: f"{value:.6g}"


def render(template, **values):
    return _ENVIRONMENT.get_template(template).render(**values)


def render_text(text, **values):
    """A template given as text, with the same filters."""
    return _ENVIRONMENT.from_string(text).render(**values)
