"""Layouts of a sign-off configuration"""

import pathlib
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from geode import kit as kits  # noqa: E402


class ConfigError(ValueError):
    pass


def read(path):
    """A configuration with its included files, the first file's keys taking no value twice."""
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ConfigError(f"{path}: cannot be read ({error.strerror})") from None
    try:
        config = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise ConfigError(f"{path}: not TOML ({error})") from None
    includes = config.pop("include", [])
    for name in [includes] if isinstance(includes, str) else includes:
        included = read(ROOT / name)
        for key, value in included.items():
            if key in config and not isinstance(value, list):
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
    cells = {name: library.get("layout", "").format(cell=name) for name in library.get("cells", [])}
    for cell in config.get("cell", []):
        if "name" not in cell:
            raise ConfigError(f"{path}: a [[cell]] has no name")
        cells[cell["name"]] = cell.get("layout", library.get("layout", "")).format(cell=cell["name"])
    if not cells:
        raise ConfigError(f"{path}: no cell is listed")
    return kits.load(matches[0]), [(name, ROOT / layout if layout else None) for name, layout in cells.items()]
