"""Run folders, figures and the footer shared by the datasheet plot scripts."""

import math
import re
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^(\w+)\s*=\s*({NUMBER})\s*$")
SIZE_LIMIT = 100_000


def fail(message):
    sys.exit(f"{Path(sys.argv[0]).name}: {message}")


def runs(out, bench):
    """Every run folder that signoff sim left for the bench under its --out folder."""
    out = Path(out)
    folder = out / "spec" / bench
    if not folder.is_dir():
        fail(f"{out} has no {bench} runs ({folder} is missing)")
    found = sorted(path for path in folder.iterdir() if (path / "run.log").is_file())
    if not found:
        fail(f"{folder} holds no run.log")
    return found


def figures(run):
    """Name-to-value of every 'name = number' line in the run's log, the last one winning."""
    values = {}
    for line in (run / "run.log").read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def columns(path, names, made_by):
    """The float columns of a whitespace table whose first line names exactly these columns."""
    if not path.is_file():
        fail(f"{path} is missing ({made_by})")
    rows = path.read_text().splitlines()
    if not rows or rows[0].split() != list(names):
        fail(f"{path} does not start with the columns '{' '.join(names)}'")
    found = [[] for _ in names]
    for number, row in enumerate(rows[1:], start=2):
        fields = row.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            values = []
        if len(values) != len(names) or not all(map(math.isfinite, values)):
            fail(f"{path} line {number} is not {len(names)} finite numbers: {row!r}")
        for column, value in zip(found, values):
            column.append(value)
    if len(found[0]) < 2:
        fail(f"{path} holds fewer than two rows")
    return found


def need(run, values, *names):
    missing = [name for name in names if name not in values]
    if missing:
        fail(f"{run / 'run.log'} has no {', '.join(missing)}")
    return [values[name] for name in names]


def condition(run):
    """Process, supply and temperature from the first line of the run's deck."""
    first = (run / "run.sp").read_text().splitlines()[0]
    if not first.startswith("* run at "):
        fail(f"{run / 'run.sp'} does not start with signoff's '* run at' line")
    return ", ".join(first[len("* run at "):].split(", ")[:3])


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, check=True,
                              capture_output=True, text=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               check=True, capture_output=True, text=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        fail(f"cannot read the commit of {ROOT}: {error}")
    return f"commit {head}" + (", tree dirty" if dirty else "")


def figure(title):
    plt.rcParams.update({"font.size": 9})
    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    ax.set_title(title, fontsize=10)
    ax.grid(True, which="major", alpha=0.4)
    return fig, ax


def save(fig, path, command, run=None):
    """Writes the PNG with the run named in a footer (by default this tree's commit), and checks its size."""
    fig.text(0.01, 0.012, f"{command}; {run or commit()}", fontsize=6.5, color="0.35")
    fig.tight_layout(rect=(0, 0.035, 1, 1))
    path = Path(path)
    fig.savefig(path, dpi=100)
    plt.close(fig)
    size = path.stat().st_size
    if size > SIZE_LIMIT:
        fail(f"{path} is {size} bytes, over {SIZE_LIMIT}")
    print(f"{path}: {size} bytes")
