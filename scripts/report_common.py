"""What the report generators share: refusing bad inputs, reading a run's JSON, numbers in pW, the commit,
and writing a report with no machine path in it."""
import json
import os
import subprocess
import sys
import traceback


def refuse(prog, message):
    """Refuses the inputs or the command line: the message on stderr, exit status 2."""
    sys.stderr.write("%s: %s\n" % (prog, message))
    sys.exit(2)


def check_out(prog, path):
    """The report's folder must exist and take files. Checked before any input is read."""
    folder = os.path.dirname(os.path.abspath(path))
    if not os.path.isdir(folder):
        refuse(prog, "cannot write %s: there is no folder %s" % (path, folder))
    if os.path.isdir(path):
        refuse(prog, "cannot write %s: it is a folder" % path)
    if not os.access(folder, os.W_OK | os.X_OK):
        refuse(prog, "cannot write %s: the folder %s does not take files" % (path, folder))


def load_json(prog, path, keys, what):
    """The JSON object in the file at path; refuses it when it does not read or lacks one of keys ("not WHAT")."""
    try:
        with open(path) as f:
            d = json.load(f)
    except OSError as e:
        refuse(prog, "cannot read %s: %s" % (path, e.strerror or e))
    except ValueError as e:
        refuse(prog, "%s is not JSON: %s" % (path, e))
    if not isinstance(d, dict):
        refuse(prog, "%s holds no JSON object: not %s" % (path, what))
    for k in keys:
        if k not in d:
            refuse(prog, "%s has no %s: not %s" % (path, k, what))
    return d


def guarded(prog, main):
    """Runs main. An input whose content is not what the generator reads (a missing key, a value of
    another type, a file that cannot be read) is refused with exit status 2 instead of a traceback; the
    message names the line of the generator that read it."""
    try:
        main()
    except (OSError, KeyError, IndexError, TypeError, ValueError, AttributeError, ZeroDivisionError) as e:
        where = traceback.extract_tb(e.__traceback__)[-1]
        refuse(prog, "the inputs are garbled: %s: %s (read at %s:%d)" % (
            type(e).__name__, e, os.path.basename(where.filename), where.lineno))


def short(cell):
    """sky130_fd_sc_hd__nand3_1 -> nand3_1"""
    return cell.split("__", 1)[-1]


def pw(w):
    """W as pW, four significant digits."""
    return "%.4g" % (w * 1e12)


def git(*args):
    return subprocess.run(["git"] + list(args), capture_output=True, text=True).stdout.strip()


def write_report(path, lines):
    """Writes the lines, the kit root written $PDK_ROOT and paths under this checkout made relative."""
    text = "\n".join(lines) + "\n"
    root = os.environ.get("PDK_ROOT", "").rstrip("/")
    if root:
        text = text.replace(root + "/", "$PDK_ROOT/")
    text = text.replace(os.getcwd().rstrip("/") + "/", "")
    with open(path, "w") as f:
        f.write(text)
