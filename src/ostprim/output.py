import contextlib
import os
import re
import shutil
import tempfile
import tomllib

from .kits.base import ParameterError


class OutputError(Exception):
    """A build folder that cannot be written; it is left as it was."""


def umask():
    # Reading the umask sets it for a moment, which another thread could see. ostprim
    # writes from one thread.
    mask = os.umask(0o022)
    os.umask(mask)
    return mask


def file_mode():
    """The mode that open() gives a new file."""
    return 0o666 & ~umask()


def reason(error):
    return error.strerror or str(error)


def not_text(error):
    """One line for a file that is not UTF-8 text."""
    return f"it is not UTF-8 text (byte 0x{error.object[error.start]:02x} at offset {error.start})"


def read_toml(path, what):
    """A user's TOML file, or a ParameterError of one line naming it as what."""
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except UnicodeDecodeError as error:
        raise ParameterError(f"cannot read the {what} {path}: {not_text(error)}") from error
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ParameterError(f"cannot read the {what} {path}: {error}") from error


@contextlib.contextmanager
def staged(out_dir):
    """A temporary folder beside out_dir to write every file into. Its files are moved
    into out_dir once the block ends without error. On any error out_dir is left as it
    was and the temporary folder is removed.

    Files of out_dir that are not written again are left alone, so that a folder named
    by mistake loses nothing. What a killed build left beside out_dir is cleared first."""
    if os.path.lexists(out_dir) and not os.path.isdir(out_dir):
        raise OutputError(f"cannot write into {out_dir}: it is a file, not a folder")
    real = os.path.realpath(out_dir)  # beside the folder a link names, so on its file system
    base, parent = os.path.basename(real), os.path.dirname(real)
    made = []
    try:
        missing = parent
        while not os.path.isdir(missing):
            if os.path.lexists(missing):
                raise OutputError(f"cannot write into {out_dir}: {missing} is a file, not a folder")
            made.insert(0, missing)
            missing = os.path.dirname(missing)
        for folder in made:
            os.mkdir(folder)
        clear_leftovers(parent, base, out_dir)
        staging = tempfile.mkdtemp(dir=parent, prefix=f".{base}.new.")
    except OSError as error:
        remove(made)
        raise OutputError(f"cannot write into {out_dir}: {reason(error)}") from error

    failed = True
    try:
        yield staging
        move_in(staging, out_dir, f".{base}.old.")
        failed = False
    except OSError as error:
        raise OutputError(f"cannot write into {out_dir}: {reason(error)}; it is left as it was") from error
    finally:
        shutil.rmtree(staging, ignore_errors=True)
        if failed:
            remove(made)


def clear_leftovers(parent, base, out_dir):
    """Finish what a killed build left beside out_dir. Its staging folder is removed.
    An earlier file that was set aside goes back where its new file never arrived, and
    is dropped where the new one did."""
    leftover = re.compile(rf"\.{re.escape(base)}\.(new|old)\.[a-z0-9_]{{8}}$")  # mkdtemp's names
    for name in sorted(os.listdir(parent)):
        path = os.path.join(parent, name)
        found = leftover.match(name)
        if not found or not os.path.isdir(path) or os.path.islink(path):
            continue
        if found.group(1) == "new":
            shutil.rmtree(path)
        else:
            for file in sorted(os.listdir(path)):
                target = os.path.join(out_dir, file)
                if os.path.isdir(out_dir) and not os.path.lexists(target):
                    os.rename(os.path.join(path, file), target)
            shutil.rmtree(path)


def remove(folders):
    for folder in reversed(folders):
        with contextlib.suppress(OSError):
            os.rmdir(folder)


def move_in(staging, out_dir, prefix):
    """Move every file of staging into out_dir. The files they replace are set aside
    first and put back if a move fails, so out_dir holds either every new file or none."""
    names = sorted(os.listdir(staging))
    if not os.path.isdir(out_dir):
        os.chmod(staging, 0o777 & ~umask())  # mkdtemp makes it private
        os.rename(staging, out_dir)
        return

    # FOLDERS IN THE WAY
    for name in names:
        target = os.path.join(out_dir, name)
        if os.path.isdir(target) and not os.path.islink(target):
            raise OutputError(f"cannot write {target}: it is a folder; {out_dir} is left as it was")

    # SWAP
    aside = tempfile.mkdtemp(dir=os.path.dirname(staging), prefix=prefix)
    done = []  # (name, whether an earlier file was set aside)
    try:
        for name in names:
            target = os.path.join(out_dir, name)
            earlier = os.path.lexists(target)
            if earlier:
                os.rename(target, os.path.join(aside, name))
            done.append((name, earlier))
            os.rename(os.path.join(staging, name), target)
    except OSError:
        for name, earlier in reversed(done):
            target = os.path.join(out_dir, name)
            if not os.path.lexists(os.path.join(staging, name)):
                os.unlink(target)
            if earlier:
                os.rename(os.path.join(aside, name), target)
        os.rmdir(aside)
        raise
    shutil.rmtree(aside, ignore_errors=True)
