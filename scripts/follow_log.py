#!/usr/bin/env python3
"""Run a command and print, while it runs, the lines that a log file gains.

`signoff sim` keeps a bench's stdout and stderr in the run folder's command.log
and prints the figures only when the bench ends; the make targets that run a long
bench (make lane, make model) start it through this script, so that the bench's
progress lines (each stage's start and cost, the time left) reach the console as
the bench writes them.

Run: `python3 scripts/follow_log.py LOG -- COMMAND ...`.  The log is taken only
once it is written after the command started (signoff empties a bench's run
folder first, so an older log of the same path is never printed), and is opened
again when it is replaced.  Each line is printed with a "  | " prefix; the
command's own output is left as it is.  The exit status is the command's; a
command that cannot start fails.
"""
import os
import subprocess
import sys
import time

POLL_S = 1.0


def main(argv):
    if len(argv) < 3 or argv[1] != "--":
        print("usage: follow_log.py LOG -- COMMAND ...", file=sys.stderr)
        return 2
    log, cmd = argv[0], argv[2:]
    start = time.time()
    try:
        proc = subprocess.Popen(cmd)
    except OSError as e:
        print(f"follow_log: FAILED: cannot start {cmd[0]}: {e}", file=sys.stderr)
        return 1
    fh, ino, rest = None, None, ""

    def drain():
        nonlocal rest
        chunk = fh.read()
        if not chunk:
            return
        rest += chunk
        *lines, rest = rest.split("\n")
        for line in lines:
            print(f"  | {line}", flush=True)

    try:
        while True:
            done = proc.poll() is not None
            try:
                st = os.stat(log)
            except OSError:
                st = None
            if st is not None and st.st_mtime >= start - 1 and st.st_ino != ino:
                if fh is not None:
                    drain()
                    fh.close()
                fh, ino, rest = open(log, errors="replace"), st.st_ino, ""
            if fh is not None:
                drain()
            if done:
                if fh is not None and rest:
                    print(f"  | {rest}", flush=True)
                return proc.returncode if proc.returncode >= 0 else 128 - proc.returncode
            time.sleep(POLL_S)
    except KeyboardInterrupt:
        proc.wait()
        return proc.returncode or 130
    finally:
        if fh is not None:
            fh.close()


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
