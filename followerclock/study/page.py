from pathlib import Path

import jinja2

from followerclock import spice

TEMPLATE = spice.ROOT / "doc" / "templates" / "supply.rst"


def grid(header, rows, title=None):
    cells = [list(header)] + [[str(cell) for cell in row] for row in rows]
    widths = [max(len(row[i]) for row in cells) for i in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(cells[0], widths)).rstrip(), rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in cells[1:]]
    lines.append(rule)
    if title:
        return f".. table:: {title}\n\n" + "\n".join("   " + line for line in lines)
    return "\n".join(lines)


# float() first, so that an undefined figure raises jinja2's UndefinedError and not a format error

def number(value, spec="g"):
    return format(float(value), spec)


def milli(value, spec="g"):
    return format(float(value) * 1e3, spec)


def micro(value, spec="g"):
    return format(float(value) * 1e6, spec)


def volts(value, digits=3):
    return f"{float(value):.{digits}f} V"


def millivolts(value):
    return f"{float(value) * 1e3:.1f} mV"


def milliamps(value):
    return f"{float(value) * 1e3:.3f} mA"


def percent(value, spec=".2f"):
    return f"{float(value) * 100:{spec}}%"


def quantity(value, unit_name):
    if unit_name == "A":
        return milliamps(value)
    if unit_name == "count":
        return number(value)
    if unit_name == "mV":
        return f"{float(value) * 1e3:.4f} mV"
    if not unit_name:
        return number(value, ".3f")
    return volts(value, 4)


def relative(path):
    return Path(path).relative_to(spice.ROOT).as_posix()


def check_rows(checks):
    # a bare |x| in a table cell is a substitution reference in reStructuredText
    return [(name.replace("|", "\\|"), quantity(value, unit_name),
             f"{'≤' if sense == '<=' else '≥'} {quantity(limit, unit_name)}", "pass" if ok else "FAIL")
            for name, value, limit, sense, unit_name, ok in checks]


def render_page(values, template=TEMPLATE):
    template = Path(template)
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(template.parent),
                                     undefined=jinja2.StrictUndefined, trim_blocks=True, lstrip_blocks=True,
                                     keep_trailing_newline=True)
    environment.filters.update(number=number, milli=milli, micro=micro, volts=volts, millivolts=millivolts,
                               milliamps=milliamps, percent=percent)
    environment.globals["grid"] = grid
    return environment.get_template(template.name).render(values)
