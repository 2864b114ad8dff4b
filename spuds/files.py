import fcntl
import os
import tempfile
from pathlib import Path

from .errors import InputError


def _nearest(folder):
    """The folder itself or the nearest of its parents that exists."""
    folder = Path(os.path.abspath(folder))
    while not folder.exists() and folder != folder.parent:
        folder = folder.parent
    return folder


def _writable(folder, field, path):
    """Tries a real file in the nearest folder that exists, because os.access answers yes to root on a read-only mount."""
    nearest = _nearest(folder)
    if not nearest.is_dir():
        raise InputError(path, field, f"cannot be written, because {nearest} is a file")
    try:
        with tempfile.TemporaryFile(dir=nearest):
            pass
    except OSError as error:
        raise InputError(path, field, f"cannot be written in {nearest} ({error.strerror})") from None


def check(path, field="--out"):
    """Refuses an output file that cannot be written, before any work is done. Nothing is left behind."""
    path = Path(path)
    if path.is_dir():
        raise InputError(path, field, "is a folder, not a file")
    _writable(path.parent, field, path)


def check_folder(path, field="--out"):
    """Refuses an output folder that cannot be made or written in."""
    path = Path(path)
    if path.exists() and not path.is_dir():
        raise InputError(path, field, "is a file, not a folder")
    _writable(path, field, path)


def check_apart(outputs, inputs):
    """Refuses, before any run, an output that equals or lies inside an input, and a run folder that holds an input.
    outputs are (path, field, kind) with kind "file" or "folder", inputs are (path, field), and either may be a folder."""
    read = [(Path(path).resolve(), Path(path), field) for path, field in inputs]
    for path, field, kind in outputs:
        if kind not in ("file", "folder"):
            raise ValueError(f"an output is a file or a folder, not {kind!r}")
        written = Path(path).resolve()
        for resolved, shown_path, source in read:
            if written == resolved:
                raise InputError(path, field, f"is an input of the same command ({source} {shown_path})")
            if resolved in written.parents:
                raise InputError(path, field, f"lies inside {source} {shown_path}, an input of the same command")
            if kind == "folder" and written in resolved.parents:
                raise InputError(path, field, f"holds {source} {shown_path}, an input of the same command that the runs in it "
                                             "could overwrite")


def check_runs(folder, names, field="run folder"):
    """Refuses a run folder, or one of the named folders inside it, that is a file."""
    check_folder(folder, field)
    for name in names:
        path = Path(folder) / name
        if path.exists() and not path.is_dir():
            raise InputError(path, field, "is a file, not a folder, so the run cannot be made in it")


def _mode(path):
    if path.exists():
        return path.stat().st_mode & 0o7777
    mask = os.umask(0)
    os.umask(mask)
    return 0o666 & ~mask


def write_all(outputs, inputs=()):
    """Writes every (path, text, field) only once all of them can be written. Each text goes to a temporary file
    beside its output, and the temporary files replace the outputs only when every one of them is complete."""
    outputs = [(Path(path), text, field) for path, text, field in outputs]
    read = {Path(path).resolve(): Path(path) for path in inputs}
    seen = {}
    for path, _, field in outputs:
        check(path, field)
        if path.resolve() in read:
            raise InputError(path, field, f"is an input of the same command ({read[path.resolve()]})")
        if path.resolve() in seen:
            raise InputError(path, field, f"is the same file as {seen[path.resolve()]}")
        seen[path.resolve()] = field
    staged = []
    try:
        for path, text, field in outputs:
            path.parent.mkdir(parents=True, exist_ok=True)
            handle, name = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.", suffix=".part")
            staged.append((Path(name), path))
            with os.fdopen(handle, "w") as stream:
                stream.write(text)
            os.chmod(name, _mode(path))
    except OSError as error:
        for temporary, _ in staged:
            temporary.unlink(missing_ok=True)
        raise InputError(path, field, f"cannot be written ({error.strerror})") from None
    for temporary, path in staged:
        os.replace(temporary, path)


def check_built(path, field, root):
    """Refuses a run folder inside the project's own tree but outside its build folder, where the runs would land
    among the sources, and a copy of the project made in it would copy itself."""
    resolved, root = Path(path).resolve(), Path(root).resolve()
    build = root / "build"
    if (resolved == root or root in resolved.parents) and not (resolved == build or build in resolved.parents):
        place = resolved.relative_to(root).as_posix()
        raise InputError(path, field, f"lies inside the project's own tree ({place if place != '.' else 'its top'}), where "
                                      "the runs would be written among its sources; give a folder under build/ or outside "
                                      "the project")


class Lock:
    """Holds a run folder for one process. A second run into the folder is refused and told which process holds it.
    take() writes nothing, so that a run refused by a later check leaves the folder as it was, and hold() makes the
    lock file and names this process in it."""

    def __init__(self, path, field, command):
        self.path, self.field, self.command, self.handle = Path(path), field, command, None

    def _grab(self, handle):
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            handle.seek(0)
            holder = handle.read().strip() or "another process"
            handle.close()
            raise InputError(self.path.parent, self.field, f"is in use by {holder}, and a second run into it would corrupt "
                                                           f"it; wait for that run to end or give another {self.field}") from None
        self.handle = handle

    def take(self):
        if self.handle is None and self.path.is_file():
            self._grab(open(self.path, "r+"))
        return self

    def hold(self):
        if self.handle is None:
            self.path.parent.mkdir(parents=True, exist_ok=True)
            self._grab(open(self.path, "a+"))
        self.handle.seek(0)
        self.handle.truncate()
        self.handle.write(f"process {os.getpid()} ({self.command})\n")
        self.handle.flush()
        return self

    def release(self):
        if self.handle is not None:
            fcntl.flock(self.handle, fcntl.LOCK_UN)
            self.handle.close()
            self.handle = None

    def __enter__(self):
        return self.take()

    def __exit__(self, *exception):
        self.release()
