"""Layouts of a sign-off configuration"""

import pathlib
import sys
import tomllib

import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from geode import kit as kits  # noqa: E402


class ConfigError(ValueError):
    pass


class LayoutError(ValueError):
    pass


def read(path, within=()):
    """A configuration with its included files, the first file's keys taking no value twice."""
    path = pathlib.Path(path)
    if path.resolve() in within:
        raise ConfigError(f"{path}: includes itself")
    try:
        text = path.read_text()
    except OSError as error:
        raise ConfigError(f"{path}: cannot be read ({error.strerror})") from None
    try:
        config = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise ConfigError(f"{path}: not TOML ({error})") from None
    includes = config.pop("include", [])
    includes = [includes] if isinstance(includes, str) else includes
    if not isinstance(includes, list) or not all(isinstance(name, str) for name in includes):
        raise ConfigError(f"{path}: include must be a path or a list of paths")
    for name in includes:
        included = read(ROOT / name, (*within, path.resolve()))
        for key, value in included.items():
            if key in config and not (isinstance(value, list) and isinstance(config[key], list)):
                raise ConfigError(f"{path}: {key} is given again in {name}")
            config[key] = config.get(key, []) + value if isinstance(value, list) else value
    return config


def layouts(path):
    """The kit of a configuration and its cells as (name, GDS path or None where the layout is "")."""
    config = read(path)
    signoff_kit = config.get("kit")
    matches = [name for name in kits.KITS if kits.load(name).signoff == signoff_kit]
    if not matches:
        raise ConfigError(f"{path}: kit {signoff_kit!r} is none of the project's kits")

    # library cells, then listed cells, a listed cell taking the place of a library cell of its name
    library = config.get("library", {})
    names = library.get("cells", [])
    if not isinstance(library, dict) or not isinstance(names, list):
        raise ConfigError(f"{path}: [library] cells must be a list of names")
    listed = config.get("cell", [])
    if not isinstance(listed, list):
        raise ConfigError(f"{path}: cells are listed as [[cell]], not [cell]")
    def fill(template, name):
        try:
            return template.format(cell=name)
        except (KeyError, IndexError, ValueError, AttributeError):
            raise ConfigError(f"{path}: the layout {template!r} of {name} takes no field but {{cell}}") from None

    cells = {name: fill(library.get("layout", ""), name) for name in names}
    seen = set()
    for cell in listed:
        if "name" not in cell:
            raise ConfigError(f"{path}: a [[cell]] has no name")
        if cell["name"] in seen:
            raise ConfigError(f"{path}: the [[cell]] {cell['name']} is listed twice")
        seen.add(cell["name"])
        cells[cell["name"]] = fill(cell.get("layout", library.get("layout", "")), cell["name"])
    if not cells:
        raise ConfigError(f"{path}: no cell is listed")
    return kits.load(matches[0]), [(name, ROOT / layout if layout else None) for name, layout in cells.items()]


def top_cell(path):
    """The layout of a GDS file and its single top cell."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: cannot be read as GDS ({str(error).splitlines()[0]})") from None
    cells = layout.top_cells()
    if len(cells) != 1:
        names = ", ".join(sorted(cell.name for cell in cells)) or "none"
        raise LayoutError(f"{path}: needs exactly one top cell, has {len(cells)} ({names})")
    return layout, cells[0]
