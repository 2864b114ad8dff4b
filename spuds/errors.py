import tomllib
from pathlib import Path


class InputError(Exception):
    """A missing or garbled input, named by its file and field."""

    def __init__(self, path, field, problem):
        super().__init__(f"{path}: {field}: {problem}")
        self.path, self.field, self.problem = str(path), field, problem


def read_toml(path, missing="does not exist"):
    """A TOML file as a dict, or an InputError that names the file."""
    path = Path(path)
    try:
        return tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise InputError(path, "(file)", missing) from None
    except UnicodeDecodeError:
        raise InputError(path, "(file)", "is not text") from None
    except tomllib.TOMLDecodeError as error:
        raise InputError(path, "(file)", f"is not TOML: {error}") from None
