# ---------------------------------------------------------------------------
#  config.py               read config/library.toml
# ---------------------------------------------------------------------------

import tomllib
from pathlib import Path

DEFAULT = Path("config/library.toml")


class ConfigError(RuntimeError):
    pass


def load(path=DEFAULT):
    path = Path(path)
    if not path.is_file():
        raise ConfigError(f"configuration {path} is missing")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ConfigError(f"configuration {path} cannot be read: {error}") from error


def corner(config, name):
    for entry in config["corner"]:
        if entry["name"] == name:
            return entry
    raise ConfigError(f"corner {name} is not in the configuration")


def cell(config, name):
    for entry in config["cell"]:
        if entry["name"] == name:
            return entry
    raise ConfigError(f"cell {name} is not in the configuration")


def device(config, name):
    for entry in config["device"]:
        if entry["name"] == name:
            return entry
    raise ConfigError(f"device {name} is not in the configuration")
