"""Output files: their folders checked before any work, and each file written whole or not at all."""

import os
import tempfile
from contextlib import contextmanager
from pathlib import Path

from .errors import ArwireError


class OutputError(ArwireError):
    pass


def blocking_file(path):
    """The nearest of `path`'s folders that exists as something other than a folder, or None."""
    for parent in Path(path).parents:
        if parent.exists():
            return None if parent.is_dir() else parent
    return None


def writable_folder(folder, make=True, output=None):
    """Make `folder` if it is missing (with `make`) and prove that a file can be made in it, so that a command
    refuses an output it cannot write before it runs anything. `output` is the file to be written there, which
    the refusal then names."""
    folder = Path(folder)
    named = f"{output}: " if output is not None else ""
    if folder.exists() and not folder.is_dir():
        raise OutputError(f"{named}{folder} is a file, not a folder")
    blocker = blocking_file(folder)
    if blocker is not None:
        raise OutputError(f"{named or f'{folder}: '}{blocker} is a file, not a folder")
    if not folder.is_dir():
        if not make:
            raise OutputError(f"{named}the folder {folder} does not exist")
        try:
            folder.mkdir(parents=True, exist_ok=True)
        except OSError as error:
            raise OutputError(f"{named}the folder {folder} cannot be made ({error.strerror})") from None
    try:
        descriptor, probe = tempfile.mkstemp(dir=folder, prefix=".arwire-probe-")
    except OSError as error:
        raise OutputError(f"{named}no file can be written in the folder {folder} ({error.strerror})") from None
    os.close(descriptor)
    os.unlink(probe)
    return folder


def new_file(path, what):
    """Refuse an output file that exists or whose folder does not exist or cannot be written: arwire writes
    only new files, and says so before it runs anything."""
    path = Path(path)
    if path.is_dir():
        raise OutputError(f"{path} is a folder; give the {what} to write")
    if path.exists() or path.is_symlink():
        raise OutputError(f"{path} exists; arwire writes only new files, so give another name or remove it")
    writable_folder(path.parent, make=False, output=path)
    return path


@contextmanager
def replacing(path, mode="w"):
    """A stream to `path` that becomes the file only when the block ends without error. An interrupt or a
    failure part way leaves whatever was there before, and no part of the new file."""
    path = Path(path)
    temporary = path.with_name(f".{path.name}.{os.getpid()}.part")
    try:
        with open(temporary, mode) as stream:
            yield stream
        os.replace(temporary, path)
    except OSError as error:
        temporary.unlink(missing_ok=True)
        raise OutputError(f"{path}: {error.strerror}") from None
    except BaseException:
        temporary.unlink(missing_ok=True)
        raise


def write_text(path, text):
    with replacing(path) as stream:
        stream.write(text)
    return Path(path)
