"""What the plot scripts write on a plot about where it came from, and the limits they draw.

`caption` names the run (a name given by hand, such as "CI 8a3a3c2"), the run folder that
the plot read (relative to the project when it lies inside it) and the commit of the
checkout that drew it ("with changes" when tracked files differ from it): a committed plot
then says which run made it.  `limit` reads one row of the specification's locked limits
(signoff/unmurk.limits.toml) so that a plot draws the limit the sign-off judges, never a
copy of its number.
"""
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "unmurk.limits.toml"


def commit():
    """The checkout's short commit, with ' with changes' when tracked files other than the
    plots differ from it; 'no git' outside a git checkout."""
    try:
        head = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"], capture_output=True,
                              text=True, check=True).stdout.strip()
        # the plots themselves are left out: a plot drawn after another is on the same tree
        dirty = subprocess.run(["git", "-C", str(ROOT), "status", "--porcelain", "--untracked-files=no", "--",
                                ".", ":(exclude)plots"], capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "no git"
    return head + (" with changes" if dirty else "")


def where(folder):
    """A folder as the caption names it: relative to the project when inside it."""
    p = Path(folder).resolve()
    try:
        return str(p.relative_to(ROOT))
    except ValueError:
        return str(p)


def caption(folders=(), run="", how="", width=None):
    """The run's name, how it was made, the folders read, the commit drawn on; in lines of at
    most `width` characters when given (broken between its parts where it can)."""
    parts = []
    if run:
        parts.append(f"run {run}")
    if how:
        parts.append(how)
    if folders:
        names = [where(f) for f in folders]
        parts.append("from " + (", ".join(names) if len(names) < 3 else f"{names[0]} and {len(names) - 1} more"))
    parts.append(f"drawn on commit {commit()}")
    if not width:
        return "; ".join(parts)
    lines, line = [], ""
    for part in parts:
        piece = part if not line else f"{line}; {part}"
        if line and len(piece) > width:
            lines.append(line + ";")
            line = part
        else:
            line = piece
    lines.append(line)
    return "\n".join(lines)


def limit(name, path=LIMITS):
    """The [[spec]] row `name` of the locked limits as a dict (min, max, unit, corners, ...).
    Raises KeyError when the file holds no such row and ValueError when it can't be read."""
    try:
        rows = tomllib.loads(Path(path).read_text()).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise ValueError(f"plotinfo: {path} can't be read ({e})") from None
    for row in rows:
        if row.get("name") == name:
            return row
    raise KeyError(f"plotinfo: no row '{name}' in {path}")
