"""Netlist templates"""

import jinja2

ENVIRONMENT = jinja2.Environment(
    loader=jinja2.PackageLoader("hoist", "templates"),
    undefined=jinja2.StrictUndefined,
    keep_trailing_newline=True,
)


def render(template, **values):
    return ENVIRONMENT.get_template(template).render(**values)
