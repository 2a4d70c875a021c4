"""What the plot scripts write on a plot about where it came from, and the limits they draw.

`caption` names the run (a name given by hand, such as "CI 8a3a3c2"), the run folders that
the plot read and the commit of the checkout that drew it ("with changes" when tracked files
other than the plots differ from it).  A run folder is named by its path inside the git
checkout that holds it and that checkout's commit, never by a path of the machine
(`where`): "build/signoff/unmurk/spec/lane/tt in a checkout at bf87705"; a folder in no
checkout by its last two names.  Folders of one checkout are named together, their common
part once ("build/signoff/unmurk/spec/mismatch/{tt, ss, ff}").  `limit` reads one row of the
specification's locked limits (signoff/unmurk.limits.toml) so that a plot draws the limit
the sign-off judges, never a copy of its number.
"""
import subprocess
import textwrap
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "unmurk.limits.toml"


def _git(folder, *args):
    """git -C folder ARGS: its output, or None when git fails or the folder is in no checkout."""
    try:
        r = subprocess.run(["git", "-C", str(folder), *args], capture_output=True, text=True)
    except OSError:
        return None
    return r.stdout.strip() if r.returncode == 0 else None


def commit(top=ROOT):
    """The short commit of the checkout at `top` (default this project's), with ' with changes'
    when tracked files other than the plots differ from it; 'no git' outside a git checkout."""
    head = _git(top, "rev-parse", "--short", "HEAD")
    # the plots themselves are left out: a plot drawn after another is on the same tree
    dirty = _git(top, "status", "--porcelain", "--untracked-files=no", "--", ".", ":(exclude)plots")
    if not head or dirty is None:
        return "no git"
    return head + (" with changes" if dirty else "")


def checkout_of(folder):
    """(top, path inside it) of the git checkout that holds `folder`, or (None, None)."""
    p = Path(folder).resolve()
    top = _git(p if p.is_dir() else p.parent, "rev-parse", "--show-toplevel")
    if not top:
        return None, None
    top = Path(top).resolve()
    return (top, p.relative_to(top)) if p.is_relative_to(top) else (None, None)


def where(folders):
    """Run folders as a caption names them: each by its path inside its git checkout, with that
    checkout's commit ("in a checkout at C"); the folders of one checkout together, their common
    part named once; a folder in no checkout as ".../PARENT/NAME (in no git checkout)"."""
    groups, loose = {}, []
    for f in folders:
        top, rel = checkout_of(f)
        if top is None:
            loose.append(".../" + "/".join(Path(f).resolve().parts[-2:]))
        else:
            groups.setdefault(top, []).append(rel)
    parts = []
    for top, rels in groups.items():
        parts.append(f"{_together(rels)} in a checkout at {commit(top)}")
    if loose:
        parts.append(", ".join(loose) + " (in no git checkout)")
    return "; ".join(parts)


def _together(rels):
    """Paths with a common parent as PARENT/{a, b, c}; one path as it is."""
    names = [str(r) for r in dict.fromkeys(rels)]
    if len(names) == 1:
        return names[0]
    parents = {str(Path(n).parent) for n in names}
    if len(parents) == 1 and parents != {"."}:
        return f"{parents.pop()}/{{{', '.join(Path(n).name for n in names)}}}"
    return ", ".join(names)


def caption(folders=(), run="", how="", width=None):
    """The run's name, how it was made, the folders read, the commit drawn on; in lines of at
    most `width` characters when given (broken at spaces; a longer path stays whole)."""
    parts = []
    if run:
        parts.append(f"run {run}")
    if how:
        parts.append(how)
    if folders:
        parts.append("from " + where(folders))
    parts.append(f"drawn on commit {commit()}")
    text = "; ".join(parts)
    if not width:
        return text
    return "\n".join(textwrap.wrap(text, width, break_long_words=False, break_on_hyphens=False))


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
