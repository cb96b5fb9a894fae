"""What the report generators share: refusing bad inputs, reading a run's JSON, the sileak build that wrote
the inputs and runs `sileak diff`, numbers in pW, and writing a report with no machine path in it."""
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


def sileak_build(prog, inputs):
    """The sileak version and commit that wrote every one of inputs, (path, JSON object) pairs, from the
    "sileak" of each. A report names the commit of its runs, so an input that names none, one written by a
    build from uncommitted changes or from outside a git tree, and inputs of two builds are refused."""
    builds = {}
    for path, d in inputs:
        s = d.get("sileak")
        if not isinstance(s, dict) or not isinstance(s.get("version"), str) or not isinstance(s.get("commit"), str):
            refuse(prog, "%s names no sileak version and commit: it was written by a sileak older than 0.1.0, "
                         "or not by sileak" % path)
        builds.setdefault((s["version"], s["commit"]), []).append(path)
    for (version, commit), paths in sorted(builds.items()):
        if commit == "unknown":
            refuse(prog, "%s: written by a sileak built outside a git tree, whose commit is unknown; build "
                         "sileak in a clone and run again" % ", ".join(paths))
        if commit.endswith("-dirty"):
            refuse(prog, "%s: written by a sileak built from commit %s with uncommitted changes, a run that no "
                         "checkout repeats; commit them or build a clean clone, and run again" % (
                             ", ".join(paths), commit[:-len("-dirty")]))
    if len(builds) > 1:
        refuse(prog, "the inputs come from %d sileak builds: %s" % (len(builds), "; ".join(
            "sileak %s at commit %s (%s)" % (v, c, ", ".join(p)) for (v, c), p in sorted(builds.items()))))
    return next(iter(builds))


def sileak_version(prog, binary):
    """(version, commit) from BINARY --version."""
    if not os.access(binary, os.X_OK):
        refuse(prog, "no %s: run the flow first" % binary)
    run = subprocess.run([binary, "--version"], capture_output=True, text=True)
    lines = run.stdout.splitlines()
    if run.returncode != 0 or len(lines) < 2 or not lines[0].startswith("sileak ") or not lines[1].startswith("commit "):
        refuse(prog, "%s --version did not name a version and a commit: %s" % (binary, (run.stdout + run.stderr).strip()))
    return lines[0][len("sileak "):], lines[1][len("commit "):]


def check_binary(prog, binary, build):
    """A command that a report runs now is reported as part of the run that wrote its inputs, so BINARY must
    be the same build as those inputs."""
    found = sileak_version(prog, binary)
    if found != build:
        refuse(prog, "%s is %s, but the libraries were written by %s; build that commit and run again" % (
            binary, build_text(found), build_text(build)))


def sileak_diff(prog, binary, lib, kit, csv=None):
    """Runs BINARY diff LIB KIT, with --csv CSV when given; the command as a list and its stdout."""
    cmd = [binary, "diff", lib, kit] + (["--csv", csv] if csv else [])
    run = subprocess.run(cmd, capture_output=True, text=True)
    if run.returncode != 0:
        refuse(prog, "%s failed: %s" % (" ".join(cmd), run.stdout + run.stderr))
    return cmd, run.stdout


def build_text(build):
    """(version, commit) as a report names it: sileak 0.1.0 at commit 0123456789ab."""
    return "sileak %s at commit %s" % (build[0], build[1][:12])


def write_report(path, lines):
    """Writes the lines, the kit root written $PDK_ROOT and paths under this checkout made relative."""
    text = "\n".join(lines) + "\n"
    root = os.environ.get("PDK_ROOT", "").rstrip("/")
    if root:
        text = text.replace(root + "/", "$PDK_ROOT/")
    text = text.replace(os.getcwd().rstrip("/") + "/", "")
    with open(path, "w") as f:
        f.write(text)
