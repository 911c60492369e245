import contextlib
import importlib.util
import io
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
POST = ROOT / "tb" / "post"
LINE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")


def run(script, folder=None, signoff_dir=None):
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if signoff_dir is not None:
        env["SIGNOFF_DIR"] = str(signoff_dir)
    command = [sys.executable, str(POST / f"{script}.py")]
    if folder is not None:
        command.append(str(folder))
    return subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True, timeout=60)


def call(script, folder):
    """Runs a script inside this process, which is much quicker for the many failure cases."""
    if str(POST) not in sys.path:
        sys.path.insert(0, str(POST))
    import waves

    spec = importlib.util.spec_from_file_location(f"post_{script}", POST / f"{script}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)

    out, err, code = io.StringIO(), io.StringIO(), 0
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        try:
            waves.run(module.measure, [f"{script}.py", str(folder)])
        except SystemExit as stop:
            code = stop.code
    return subprocess.CompletedProcess([script], code, out.getvalue(), err.getvalue())


def figures(result):
    assert result.returncode == 0, result.stderr
    lines = []
    for line in result.stdout.splitlines():
        match = LINE.match(line)
        assert match, f"not a figure line: {line!r}"
        lines.append((match[1], float(match[2])))
    return lines


def failed(result):
    return result.returncode != 0 and result.stdout == "" and result.stderr.strip() != ""


def garble(path, word="oops"):
    # Put a word in place of the second value of the fifth data row.
    lines = Path(path).read_text().splitlines()
    values = lines[5].split()
    values[1] = word
    lines[5] = " " + "  ".join(values)
    Path(path).write_text("\n".join(lines) + "\n")


def drop_column(path, name):
    lines = [line.split() for line in Path(path).read_text().splitlines()]
    keep = [index for index, column in enumerate(lines[0]) if column != name]
    Path(path).write_text("".join(
        " " + "  ".join(line[index] for index in keep) + "\n" for line in lines))
