"""Sizing report from the design point"""

import jinja2

from catkin_sizer.netlist import TEMPLATE_FOLDER


def formatted(value, spec):
    """A figure in Python's format, which fails on a figure that the design point lacks."""
    if isinstance(value, jinja2.Undefined):
        raise jinja2.UndefinedError("the design point lacks a figure that the report prints")
    return format(value, spec)


def render_report(design):
    """The sizing report in Markdown, from the design point as written to design.json."""
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATE_FOLDER), undefined=jinja2.StrictUndefined,
                                     keep_trailing_newline=True)
    environment.filters["number"] = formatted
    return environment.get_template("report.md.j2").render(design=design)
