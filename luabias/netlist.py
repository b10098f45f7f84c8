from pathlib import Path

import jinja2

from luabias.errors import LuabiasError

ROOT = Path(__file__).resolve().parent.parent
TEMPLATES = ROOT / "templates"

# unit numbering of the binary array: branch b holds 2**b units
BRANCH_UNITS = {0: [1], 1: [2, 3], 2: [4, 5, 6, 7], 3: [8, 9, 10, 11, 12, 13, 14, 15]}


def environment():
    return jinja2.Environment(
        loader=jinja2.FileSystemLoader(str(TEMPLATES)),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )


def cdac_context(sizes, generator):
    try:
        branches = []
        for driven in sizes["switch_driven"]:
            index = driven["branch"]
            branches.append({"index": index, "units": BRANCH_UNITS[index], "driven": driven})
        return {
            "generator": generator,
            "branches": branches,
            "cu": sizes["cu"],
            "top": sizes["switch_top"],
            "dummies": sizes["array"]["dummies"],
        }
    except KeyError as missing:
        raise LuabiasError(f"sizes: missing key {missing}") from None


def render(template, context):
    try:
        return environment().get_template(template).render(**context)
    except jinja2.UndefinedError as undefined:
        raise LuabiasError(f"{template}: {undefined}") from None
    except jinja2.TemplateNotFound:
        raise LuabiasError(f"no template {TEMPLATES / template}") from None
    except jinja2.TemplateSyntaxError as problem:
        raise LuabiasError(f"{template}, line {problem.lineno}: {problem.message}") from None


def write_cdac(sizes, path, generator):
    text = render("cdac.spice.j2", cdac_context(sizes, generator))
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def write_cell(template, context, path, generator):
    text = render(template, dict(context, generator=generator))
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path
