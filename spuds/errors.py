import re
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
    except IsADirectoryError:
        raise InputError(path, "(file)", "is a folder, not a file") from None
    except UnicodeDecodeError:
        raise InputError(path, "(file)", "is not text") from None
    except tomllib.TOMLDecodeError as error:
        raise InputError(path, "(file)", f"is not TOML: {error}{_line(path, error)}") from None
    except OSError as error:
        raise InputError(path, "(file)", f"cannot be read ({error.strerror})") from None


def _line(path, error):
    """The line that tomllib points at, which names the key it could not take."""
    found = re.search(r"at line (\d+)", str(error))
    if not found:
        return ""
    lines = path.read_text().splitlines()
    number = int(found.group(1))
    return f" ({lines[number - 1].strip()!r})" if 0 < number <= len(lines) else ""


def read_text(path, field="(file)"):
    """A text file, or an InputError that names it."""
    path = Path(path)
    try:
        return path.read_text()
    except FileNotFoundError:
        raise InputError(path, field, "does not exist") from None
    except IsADirectoryError:
        raise InputError(path, field, "is a folder, not a file") from None
    except UnicodeDecodeError:
        raise InputError(path, field, "is not text") from None
    except OSError as error:
        raise InputError(path, field, f"cannot be read ({error.strerror})") from None


def shown(value):
    """A value as it appears in a refusal, cut to 40 characters."""
    text = repr(value)
    return text if len(text) <= 40 else text[:37] + "..."


def known_keys(path, table, allowed, prefix=""):
    """Refuses the first key of a table that the reader does not know, so that a misspelt key is never ignored."""
    for key, value in table.items():
        if key not in allowed:
            raise InputError(path, f"{prefix}{key}", f"is not a known key (value {shown(value)}); known keys: {', '.join(allowed)}")


class Stopped(Exception):
    """A run stopped by Ctrl-C, with where it stopped and how to go on."""
